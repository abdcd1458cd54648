# ------------------------------------------------------------------------------
# test_mim_stack.py    stacked MIM units, drawn, listed and extracted
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess

import klayout.db as db
import pytest

from segpumpkit.cli import main
from segpumpkit.mim import MimArray, smallest_stacked_side, stacked_capacitance
from segpumpkit.tech import LAYERS
from segpumpkit.views import read_gds

from test_spice import LIBRARY, simulate

SWEEP = "signoff/sweep.toml"


def region(layout, name):
    cell = layout.top_cells()[0]
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


@pytest.fixture(scope="module")
def stacked(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stacked")
    assert main(["mim-array", "--unit-pf", "2.5", "--count", "4", "--stack", "--name", "mim_stacked",
                 "--out", str(folder)]) == 0
    return folder


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def test_spice_names_both_devices(stacked):
    text = (stacked / "mim_stacked.spice").read_text()
    assert "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=25.165 l=25.165 m=4 mult=4" in text
    assert "XC2 BOT TOP sky130_fd_pr__cap_mim_m3_2 w=24.685 l=24.385 m=4 mult=4" in text


def test_plain_array_stays_the_default():
    text = MimArray(unit_pf=2.5, count=4).spice()
    assert "cap_mim_m3_1" in text and "cap_mim_m3_2" not in text


def test_gds_has_both_plates_and_no_via3_under_capm2(stacked):
    layout = read_gds(stacked / "mim_stacked.gds")
    capm, capm2, via3 = (region(layout, name) for name in ("capm", "capm2", "via3"))
    assert capm.count() == 4 and capm2.count() == 4
    assert (capm2 - capm).is_empty()
    near = capm2.sized(int(0.14 / layout.dbu))
    assert (via3 & near).is_empty()
    assert not (via3 & capm).is_empty()


def test_footprint_under_six_tenths_of_the_plain_array(stacked):
    layout = read_gds(stacked / "mim_stacked.gds")
    stack = layout.top_cells()[0].dbbox()
    plain = MimArray(unit_pf=2.5, count=4).plate()
    assert stack.width() * stack.height() < 0.6 * plain.width * plain.height


def test_stack_is_a_flag():
    with pytest.raises(ValueError, match="stack: 'yes' is neither True nor False"):
        MimArray(unit_pf=2.5, count=4, stack="yes")


def test_unit_too_small_for_the_stack_fails():
    smallest = stacked_capacitance(smallest_stacked_side())
    MimArray(unit_pf=smallest * 1.001, count=1, stack=True)
    with pytest.raises(ValueError, match=r"unit_pf: .* outside .* stacked unit of 1\.98"):
        MimArray(unit_pf=smallest * 0.999, count=1, stack=True)


# ------------------------------------------------------------------------------
# Extracted capacitance
# ------------------------------------------------------------------------------

def test_extracted_capacitance_matches_the_two_devices_by_hand(stacked, tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    head = open(SWEEP).read().split("[library]")[0]
    config = tmp_path / "stack.toml"
    config.write_text(head + f'[library]\ncells = ["mim_stacked"]\nlayout = "{stacked}/{{cell}}.gds"\n'
                             f'schematic = "{stacked}/{{cell}}.spice"\n')
    result = subprocess.run(["signoff", "extract", str(config), "mim_stacked"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = tmp_path / "build/extracted/mim_stacked.spice"
    text = netlist.read_text()
    assert text.count("cap_mim_m3_1") == 4 and text.count("cap_mim_m3_2") == 4
    wiring = sum(float(value) for value in re.findall(r"^C\S* (?:TOP BOT|BOT TOP) (\S+)", text, re.MULTILINE))

    # 1 V at 1 MHz across the plates
    deck = f"""mim_stacked capacitance
.lib {LIBRARY} tt
.include {netlist}
X1 top 0 mim_stacked
V1 top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let farads = abs(imag(i(V1))) / (2 * 3.14159265358979 * 1e6)
print farads
quit
.endc
.end
"""
    figures = simulate(deck, tmp_path)

    # 2 fF/um2 and 0.15 um of width offset: 4 x ((25.165 + 0.15)^2 + (24.685 + 0.15)(24.385 + 0.15)) um2
    hand = 4 * 2e-15 * (25.315 ** 2 + 24.835 * 24.535)
    assert hand == pytest.approx(10.0014e-12, rel=1e-4)
    assert figures["farads"] - wiring == pytest.approx(hand, rel=0.002)
