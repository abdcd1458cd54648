# ------------------------------------------------------------------------------
# test_circuits.py    decoder, clock generator and stage in ngspice
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from segpumpkit.noc import NonOverlapClock
from segpumpkit.pump import Pump

LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def simulate(body, folder, pump=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = folder / "pump.spice"
    netlist.write_text((pump or Pump(bypass=False)).spice())
    deck = folder / "deck.sp"
    deck.write_text(f"circuit test\n.lib {LIBRARY} tt\n.include {netlist}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert "failed" not in result.stdout, result.stdout
    return {name: float(value) for name, value in figures.items() if re.match(r"^[-+0-9.eE]+$", value)}


def test_decoder_enables_stage_k_from_code_k(tmp_path):
    control = []
    for code in range(4):
        control += [f"alter vb1 dc={1.8 * (code % 2)}", f"alter vb2 dc={1.8 * (code // 2)}", "op"]
        control += [f"let code{code}_en{stage} = v(en{stage})" for stage in (1, 2, 3)]
        control += [f"print code{code}_en{stage}" for stage in (1, 2, 3)]
    body = """
xd bit1 bit2 en1 en2 en3 vin 0 decoder
vin  vin  0 1.8
vb1  bit1 0 0
vb2  bit2 0 0
.control
set num_threads=1
""" + "\n".join(control) + "\nquit\n.endc\n"
    figures = simulate(body, tmp_path)
    for code in range(4):
        for stage in (1, 2, 3):
            level = figures[f"code{code}_en{stage}"]
            expected = 1.8 if code >= stage else 0.0
            assert level == pytest.approx(expected, abs=0.01), (code, stage)


CLOCK = """
xc clk p1 p2 vin 0 noc
vin  vin  0 1.8
vclk clk  0 pulse(0 1.8 0 0.2n 0.2n 24.8n 50n)
cp1  p1   0 50f
cp2  p2   0 50f
.control
set num_threads=1
tran 0.01n 160n
meas tran rise_edge trig v(p2) val=0.9 fall=2 targ v(p1) val=0.9 rise=2
meas tran fall_edge trig v(p1) val=0.9 fall=2 targ v(p2) val=0.9 rise=2
let both = v(p1) * v(p2)
meas tran overlap max both from=20n to=160n
quit
.endc
"""


def test_clock_phases_never_overlap(tmp_path):
    figures = simulate(CLOCK, tmp_path)
    assert figures["rise_edge"] > 1.0e-9
    assert figures["fall_edge"] > 1.0e-9
    assert figures["overlap"] < 0.9 * 0.9


def test_clock_without_long_stage_is_faster(tmp_path):
    # what the planted fault does: a whole stage out, the loop keeps its sense
    full = simulate(CLOCK, tmp_path)
    short = simulate(CLOCK, tmp_path, Pump(bypass=False, clock=NonOverlapClock(delay=(0.15,))))
    assert short["rise_edge"] < full["rise_edge"] / 2
    assert short["fall_edge"] < full["fall_edge"] / 2
    assert short["overlap"] < 0.9 * 0.9


STAGE = """
xs nin nout p1 p2 en vin 0 stage
vin  vin  0 1.8
vnin nin  0 1.8
vout nout 0 3.5
ven  en   0 EN
vp1  p1   0 pulse(0 1.8 1.5n 0.2n 0.2n 23.1n 50n)
vp2  p2   0 pulse(0 1.8 26.5n 0.2n 0.2n 23.1n 50n)
.control
set num_threads=1
tran 0.05n 300n 0 0.5n
meas tran pa_high max v(xs.pa) from=100n to=300n
meas tran pa_low min v(xs.pa) from=100n to=300n
meas tran pb_high max v(xs.pb) from=100n to=300n
meas tran pb_low min v(xs.pb) from=100n to=300n
meas tran share_mid find v(xs.pa) at=126.2n
quit
.endc
"""


def test_disabled_stage_holds_plates_at_ground(tmp_path):
    figures = simulate(STAGE.replace("EN", "0", 1), tmp_path)
    for name in ("pa_high", "pb_high"):
        assert abs(figures[name]) < 0.05, name
    for name in ("pa_low", "pb_low"):
        assert abs(figures[name]) < 0.05, name


def test_enabled_stage_swings_both_plates(tmp_path):
    figures = simulate(STAGE.replace("EN", "1.8", 1), tmp_path)
    for name in ("pa_high", "pb_high"):
        assert figures[name] > 1.7, name
    for name in ("pa_low", "pb_low"):
        assert figures[name] < 0.1, name
    # halfway through the dead time after phase 1 the shared plate sits in between
    assert 0.3 < figures["share_mid"] < 1.5
