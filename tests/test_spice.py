# ------------------------------------------------------------------------------
# test_spice.py    the committed SPICE views simulate as drawn
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

VIEWS   = pathlib.Path(__file__).parent.parent / "views"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def simulate(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items() if re.match(r"^[-+0-9.eE]+$", value)}


def test_cfly_holds_ten_picofarads(tmp_path):
    # 1 uA for 1 us (plus half of each 1 ns edge) into 10 pF is 0.1001 V
    deck = f"""cfly capacitance
.lib {LIBRARY} tt
.include {VIEWS / 'cfly.spice'}
X1 top 0 cfly
I1 0 top PULSE(0 1u 0 1n 1n 1u 2u)
.control
set num_threads=1
tran 1n 1.1u
meas tran vtop find v(top) at=1.05u
quit
.endc
.end
"""
    figures = simulate(deck, tmp_path)
    charge = 1e-6 * 1.001e-6
    assert charge / figures["vtop"] == pytest.approx(10.0e-12, rel=0.01)


@pytest.mark.parametrize("cell, ports, body", [
    ("nswitch", "a b 0 0 dnw 0", "vdnw dnw 0 5"),
    ("pswitch", "a b 0 0 0", ""),
])
def test_pair_is_cross_coupled(cell, ports, body, tmp_path):
    # the drain whose gate partner is high conducts, the other does not, in both orders
    sign = 1 if cell == "nswitch" else -1
    deck = f"""{cell} cross-coupling
.lib {LIBRARY} tt
.include {VIEWS / (cell + '.spice')}
X1 {ports} {cell}
{body}
va a 0 dc {sign * 0.1}
vb b 0 dc {sign * 5}
.control
set num_threads=1
op
let ia_first = abs(i(va))
let ib_first = abs(i(vb))
print ia_first
print ib_first
alter va dc={sign * 5}
alter vb dc={sign * 0.1}
op
let ia_second = abs(i(va))
let ib_second = abs(i(vb))
print ia_second
print ib_second
quit
.endc
.end
"""
    figures = simulate(deck, tmp_path)
    assert figures["ia_first"] > 1e-5
    assert figures["ib_second"] > 1e-5
    assert figures["ib_first"] < figures["ia_first"] / 100
    assert figures["ia_second"] < figures["ib_second"] / 100
