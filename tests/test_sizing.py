# ------------------------------------------------------------------------------
# test_sizing.py    hand output voltage and efficiency bound
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from segpumpkit.sizing import efficiency_bound, output_resistance, output_voltage

# n = 3, Vin 1.8 V, 100 uA, 20 MHz, C = 20 pF (both flying capacitors of a stage)
# by hand: (n + 1) Vin = 7.2 V, n I/(fC) = 3 x 100e-6 / (20e6 x 20e-12) = 0.75 V
HAND_OUTPUT      = 6.45
# with beta 0.05 each boost is 1.8/1.05 = 1.7143 V: 1.8 + 3 x 1.7143 - 0.75
HAND_OUTPUT_BETA = 6.1929


def test_output_against_hand_calculation():
    assert output_voltage(3, 1.8, 100e-6, 20e6, 20e-12) == pytest.approx(HAND_OUTPUT, abs=1e-4)
    assert output_voltage(3, 1.8, 100e-6, 20e6, 20e-12, beta=0.05) == pytest.approx(HAND_OUTPUT_BETA, abs=1e-4)
    assert output_resistance(3, 20e6, 20e-12) == pytest.approx(7500)


def test_output_drop_and_stage_count():
    assert output_voltage(3, 1.8, 100e-6, 20e6, 20e-12, drop=0.6) == pytest.approx(HAND_OUTPUT - 0.6)
    assert output_voltage(1, 1.8, 0, 20e6, 20e-12) == pytest.approx(3.6)


def test_bound_without_parasitic_is_voltage_ratio():
    for vout in (5.5, 6.2, 7.0):
        assert efficiency_bound(vout, 1.8, 3, 0.0) == pytest.approx(vout / (4 * 1.8))


def test_bound_figures_of_the_plan():
    # 3.444/(4 + 0.2 x 9/0.5556) and 3.444/(4 + 0.02 x 9/0.5556)
    assert efficiency_bound(6.2, 1.8, 3, 0.2) == pytest.approx(0.4757, abs=5e-4)
    assert efficiency_bound(6.2, 1.8, 3, 0.02) == pytest.approx(0.7966, abs=5e-4)


def test_bound_falls_with_alpha():
    assert efficiency_bound(6.2, 1.8, 3, 0.01) > efficiency_bound(6.2, 1.8, 3, 0.02)


def test_bound_edge_of_its_range():
    efficiency_bound(7.19, 1.8, 3, 0.01)
    with pytest.raises(ValueError, match="^vout:"):
        efficiency_bound(7.2, 1.8, 3, 0.01)
    with pytest.raises(ValueError, match="^vout:"):
        efficiency_bound(7.21, 1.8, 3, 0.01)


@pytest.mark.parametrize("call, field", [
    (lambda: output_voltage(3, 1.8, 100e-6, 0, 20e-12), "frequency"),
    (lambda: output_voltage(3, 1.8, 100e-6, 20e6, -1e-12), "capacitance"),
    (lambda: output_voltage(0, 1.8, 100e-6, 20e6, 20e-12), "stages"),
    (lambda: output_voltage(3, 1.8, -1e-6, 20e6, 20e-12), "current"),
    (lambda: output_voltage(3, 1.8, 100e-6, 20e6, 20e-12, beta=-0.01), "beta"),
    (lambda: efficiency_bound(6.2, 1.8, 3, -0.01), "alpha"),
    (lambda: efficiency_bound(6.2, 0, 3, 0.01), "vin"),
])
def test_bad_input_names_its_field(call, field):
    with pytest.raises(ValueError, match=f"^{field}:"):
        call()


# ------------------------------------------------------------------------------
# Second opinion: the schematic full bench
# ------------------------------------------------------------------------------

ROOT = pathlib.Path(__file__).parent.parent


def test_full_bench_at_tt_within_ten_percent_of_hand_output(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "pump3" / "pump3.spice").is_file():
        pytest.fail("build/pump3/pump3.spice is missing: run make views first")

    # a run folder of its own, since signoff empties and locks its default one under build/signoff
    result = subprocess.run(["signoff", "sim", "signoff/pump3.toml", "full", "--schematic", "--corner", "tt",
                             "--samples", "0", "--out", str(tmp_path / "signoff")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^full tt: .*\bvout_v=([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert match, result.stdout
    hand = output_voltage(3, 1.8, 100e-6, 20e6, 20e-12)
    assert float(match[1]) == pytest.approx(hand, rel=0.10)
