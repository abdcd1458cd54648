# ------------------------------------------------------------------------------
# test_circuits.py    decoder, clock, stage, rail and shifter in ngspice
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
VIN     = 1.8
HALF    = VIN / 2
EDGE    = 0.1       # ns, every bit and input edge


def simulate(body, folder, pump=None, corner="tt", temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"no sky130A model library at {LIBRARY}")
    netlist = folder / "pump.spice"
    netlist.write_text((pump or Pump(bypass=False)).spice())
    deck = folder / "deck.sp"
    deck.write_text(f"circuit test\n.lib {LIBRARY} {corner}\n.temp {temp}\n.include {netlist}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert "failed" not in result.stdout, result.stdout
    return {name: float(value) for name, value in figures.items() if re.match(r"^[-+0-9.eE]+$", value)}


def pwl(first, edges):
    points, level = [f"0 {first:g}"], first
    for time, new in edges:
        points += [f"{time:g}n {level:g}", f"{time + EDGE:g}n {new:g}"]
        level = new
    return f"pwl({' '.join(points)})"


def deck(lines, control):
    return "\n".join([*lines, ".control", "set num_threads=1", *control, "quit", ".endc"]) + "\n"


def grouped(figures, cases):
    # no case name may begin another's
    return {case: {name[len(case) + 1:]: value for name, value in figures.items() if name.startswith(f"{case}_")}
            for case in cases}


# ------------------------------------------------------------------------------
# Decoder truth table
# ------------------------------------------------------------------------------

HOLD = 200     # ns each code is held, far past the select delay


@pytest.fixture(scope="module")
def code_levels(tmp_path_factory):
    codes = range(4)
    bit1 = pwl(0, [(HOLD * code, VIN * (code & 1)) for code in codes[1:]])
    bit2 = pwl(0, [(HOLD * code, VIN * (code >> 1)) for code in codes[1:]])
    lines = ["xd bit1 bit2 en1 en2 en3 s1 s2 s3 s4 vin 0 decoder",
             f"vin  vin  0 {VIN}",
             f"vb1  bit1 0 {bit1}",
             f"vb2  bit2 0 {bit2}"]
    # trapezoidal integration rings by about 10 mV on the held levels, gear does not
    control = ["option method=gear", f"tran 0.1n {HOLD * len(codes)}n 0 1n"]
    for code in codes:
        end = HOLD * (code + 1) - 10
        control += [f"meas tran code{code}_en{stage} find v(en{stage}) at={end}n" for stage in (1, 2, 3)]
        control += [f"meas tran code{code}_s{select} find v(s{select}) at={end}n" for select in (1, 2, 3, 4)]
    return simulate(deck(lines, control), tmp_path_factory.mktemp("codes"))


def test_decoder_enables_stage_k_from_code_k(code_levels):
    for code in range(4):
        for stage in (1, 2, 3):
            level = code_levels[f"code{code}_en{stage}"]
            expected = 1.8 if code >= stage else 0.0
            assert level == pytest.approx(expected, abs=0.01), (code, stage)


def test_decoder_selects_one_switch_for_each_code(code_levels):
    for code in range(4):
        for select in (1, 2, 3, 4):
            level = code_levels[f"code{code}_s{select}"]
            expected = VIN if select == code + 1 else 0.0
            assert level == pytest.approx(expected, abs=0.01), (code, select)


# ------------------------------------------------------------------------------
# Break-before-make of the selects
# ------------------------------------------------------------------------------

STEP     = 20.0     # ns, the first bit edge
STOP     = 70.0     # ns
FALL_MAX = 2.0      # ns from the step to the old select crossing VIN/2
GAP_MIN  = 5.0      # ns with no select above VIN/2

# name, old code, new code, BIT2 edge less BIT1 edge in ns
CODE_STEPS = [
    ("down_together",    3, 0,  0.0),
    ("down_bit1_leads",  3, 0,  2.0),
    ("down_bit2_leads",  3, 0, -2.0),
    ("cross_together",   1, 2,  0.0),
    ("cross_bit1_leads", 1, 2,  2.0),
    ("cross_bit2_leads", 1, 2, -2.0),
]


@pytest.fixture(scope="module")
def code_steps(tmp_path_factory):
    lines, control = [f"vin vin 0 {VIN}"], [f"tran 0.02n {STOP:g}n 0 0.1n"]
    for name, old, new, skew in CODE_STEPS:
        bit1_edge, bit2_edge = STEP + max(0.0, -skew), STEP + max(0.0, skew)
        selects = [f"{name}_s{select}" for select in (1, 2, 3, 4)]
        enables = [f"{name}_en{stage}" for stage in (1, 2, 3)]
        lines += [f"x{name} {name}_b1 {name}_b2 {' '.join(enables)} {' '.join(selects)} vin 0 decoder",
                  f"v{name}_b1 {name}_b1 0 {pwl(VIN * (old & 1), [(bit1_edge, VIN * (new & 1))])}",
                  f"v{name}_b2 {name}_b2 0 {pwl(VIN * (old >> 1), [(bit2_edge, VIN * (new >> 1))])}"]

        # selects above VIN/2 at each time point
        control += [f"let {name}_on = " + " + ".join(f"(v({select}) gt {HALF:g})" for select in selects),
                    f"meas tran {name}_most max {name}_on",
                    f"meas tran {name}_fall when v({selects[old]})={HALF:g} fall=1",
                    f"meas tran {name}_rise when v({selects[new]})={HALF:g} rise=1",
                    f"meas tran {name}_old_end find v({selects[old]}) at={STOP - 1:g}n",
                    f"meas tran {name}_new_end find v({selects[new]}) at={STOP - 1:g}n"]
        control += [f"meas tran {name}_other{index + 1} max v({select})"
                    for index, select in enumerate(selects) if index not in (old, new)]
    figures = simulate(deck(lines, control), tmp_path_factory.mktemp("steps"))
    return grouped(figures, [step[0] for step in CODE_STEPS])


@pytest.mark.parametrize("name, old, new, skew", CODE_STEPS, ids=[step[0] for step in CODE_STEPS])
def test_select_breaks_before_it_makes(name, old, new, skew, code_steps):
    figures = code_steps[name]
    fall = figures["fall"] * 1e9 - STEP
    gap = (figures["rise"] - figures["fall"]) * 1e9
    print(f"{name}: old select falls {fall:.2f} ns after the step, gap {gap:.1f} ns")

    assert figures["most"] <= 1
    assert 0 < fall < FALL_MAX, fall
    assert gap >= GAP_MIN, gap
    assert figures["old_end"] < 0.1
    assert figures["new_end"] > VIN - 0.1

    # a skewed step passes through a third code, which the delayed bits mask
    for index in (1, 2, 3, 4):
        if index not in (old + 1, new + 1):
            assert figures[f"other{index}"] < HALF, index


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


# ------------------------------------------------------------------------------
# One stage
# ------------------------------------------------------------------------------

# phase 1 from 1.5 ns and phase 2 from 26.5 ns, and the stage bench's phases
SPREAD = ("pulse(0 1.8 1.5n 0.2n 0.2n 23.1n 50n)", "pulse(0 1.8 26.5n 0.2n 0.2n 23.1n 50n)")
BENCH  = ("pulse(0 1.8 11.8n 0.2n 0.2n 23n 50n)", "pulse(1.8 0 10n 0.2n 0.2n 26.6n 50n)")


def stage_deck(sources, control, enable="en", supply="1.8", phases=SPREAD):
    """One stage on its phases, with the sources and the control lines of a case."""
    lines = [f"xs nin nout p1 p2 {enable} vin 0 stage",
             f"vin  vin  0 {supply}",
             *sources,
             f"vp1  p1   0 {phases[0]}",
             f"vp2  p2   0 {phases[1]}"]
    return deck(lines, control)


def stage_plates(enable):
    sources = ["vnin nin  0 1.8", "vout nout 0 3.5", f"ven  en   0 {enable}"]
    control = ["tran 0.05n 300n 0 0.5n",
               "meas tran pa_high max v(xs.pa) from=100n to=300n",
               "meas tran pa_low min v(xs.pa) from=100n to=300n",
               "meas tran pb_high max v(xs.pb) from=100n to=300n",
               "meas tran pb_low min v(xs.pb) from=100n to=300n",
               "meas tran share_mid find v(xs.pa) at=126.2n"]
    return stage_deck(sources, control)


def test_disabled_stage_holds_plates_at_ground(tmp_path):
    figures = simulate(stage_plates("0"), tmp_path)
    for name in ("pa_high", "pb_high"):
        assert abs(figures[name]) < 0.05, name
    for name in ("pa_low", "pb_low"):
        assert abs(figures[name]) < 0.05, name


def test_enabled_stage_swings_both_plates(tmp_path):
    figures = simulate(stage_plates("1.8"), tmp_path)
    for name in ("pa_high", "pb_high"):
        assert figures[name] > 1.7, name
    for name in ("pa_low", "pb_low"):
        assert figures[name] < 0.1, name
    # halfway through the dead time after phase 1 the shared plate sits in between
    assert 0.3 < figures["share_mid"] < 1.5


CORNERS = [("tt", 27), ("ss", -40)]     # nominal and the slow cold corner of the stage tests

# A disabled stage 3 while N2 climbs at power-up, as a start-up straight into
# code 10 (doc/design_review.rst, V5)
POWER_UP = stage_deck(
    ["vnin nin  0 pwl(0 0 100n 1.8 3u 4.9)", "cout nout 0 1p", "rout nout 0 100meg"],
    ["option method=gear",
     "tran 0.5n 4u 0 2n",
     "let under_a = v(nin) - v(xs.a)",
     "let under_b = v(nin) - v(xs.b)",
     "meas tran a_min min v(xs.a)",
     "meas tran b_min min v(xs.b)",
     "meas tran a_under max under_a",
     "meas tran b_under max under_b",
     "meas tran pa_high max v(xs.pa) from=200n to=4u",
     "meas tran pb_high max v(xs.pb) from=200n to=4u"],
    enable="0", supply="pwl(0 0 100n 1.8)")


@pytest.mark.parametrize("corner, temp", CORNERS)
def test_disabled_stage_keeps_its_plates_near_its_input_at_power_up(corner, temp, tmp_path):
    figures = simulate(POWER_UP, tmp_path, corner=corner, temp=temp)
    for plate in ("a", "b"):
        assert figures[f"{plate}_min"] > -0.3, plate
        assert figures[f"{plate}_under"] < 4.5, plate
        assert figures[f"p{plate}_high"] < 0.05, plate


# Enabled inside a dead time with both plates held at VSS, as at the step from
# code 00 to 11 (doc/design_review.rst, P12). Phase 2 falls at 310 ns and
# phase 1 rises at 311.8 ns.
DEAD_ENABLE = stage_deck(
    ["vnin nin  0 2.56", "cout nout 0 100p", "ven  en   0 pwl(0 0 310.4n 0 310.6n 1.8)",
     ".ic v(nout)=2.58 v(xs.a)=3.36 v(xs.b)=2.56"],
    ["option method=gear",
     "tran 0.05n 400n 0 0.25n",
     "meas tran pa_min min v(xs.pa) from=300n to=400n",
     "meas tran pb_min min v(xs.pb) from=300n to=400n",
     "meas tran pa_high max v(xs.pa) from=300n to=400n"],
    phases=BENCH)


@pytest.mark.parametrize("corner, temp", CORNERS)
def test_stage_enabled_in_a_dead_time_keeps_its_plates_above_vss(corner, temp, tmp_path):
    figures = simulate(DEAD_ENABLE, tmp_path, corner=corner, temp=temp)
    assert figures["pa_min"] > -0.05
    assert figures["pb_min"] > -0.05
    # and the stage then pumps
    assert figures["pa_high"] > 1.7


# Disabled inside phase 1, which runs from 201.7 to 224.8 ns. The high plate
# keeps its phase and both plates go to VSS from the dead time on, as at the
# steps down from code 11 (doc/sizing.rst, section 12.3). B then charges from
# the output source through MP2 for about 40 ns, which lifts PB by 0.08 V
# through its pull-down, so the end is read from 270 ns.
PHASE_DISABLE = stage_deck(
    ["vnin nin  0 1.8", "vout nout 0 3.5", "ven  en   0 pwl(0 1.8 210n 1.8 210.2n 0)"],
    ["tran 0.05n 300n 0 0.25n",
     "meas tran pa_kept min v(xs.pa) from=211n to=224n",
     "meas tran pa_end max v(xs.pa) from=270n to=300n",
     "meas tran pb_end max v(xs.pb) from=270n to=300n",
     "meas tran pa_min min v(xs.pa) from=200n to=300n",
     "meas tran pb_min min v(xs.pb) from=200n to=300n"])


@pytest.mark.parametrize("corner, temp", CORNERS)
def test_stage_disabled_in_a_phase_waits_for_the_dead_time(corner, temp, tmp_path):
    figures = simulate(PHASE_DISABLE, tmp_path, corner=corner, temp=temp)
    assert figures["pa_kept"] > 1.7
    assert figures["pa_end"] < 0.05 and figures["pb_end"] < 0.05
    assert figures["pa_min"] > -0.05 and figures["pb_min"] > -0.05


# ------------------------------------------------------------------------------
# VLOW rail
# ------------------------------------------------------------------------------

PUMPED   = 6.2     # V, VHIGH with three stages running
BYPASSED = VIN     # V, VHIGH with code 00


def test_rail_follows_vhigh_and_flags_the_bypass(tmp_path):
    lines = ["xr vhigh vlow vcas floor lowv vin 0 rail",
             f"vin   vin   0 {VIN}",
             f"vhigh vhigh 0 {PUMPED}"]
    control = []
    for case, vhigh in (("pumped", PUMPED), ("bypassed", BYPASSED)):
        control += [f"alter vhigh dc={vhigh}", "op"]
        for node in ("vlow", "vcas", "floor", "lowv"):
            control += [f"let {case}_{node} = v({node})", f"print {case}_{node}"]
    figures = simulate(deck(lines, control), tmp_path, Pump())

    assert 1.0 < figures["pumped_vlow"] < 3.0
    assert VIN + 0.5 < figures["pumped_vcas"] < PUMPED - 2.5
    assert figures["pumped_floor"] > figures["pumped_vcas"] + 0.5
    assert figures["pumped_lowv"] < 0.2

    # two equal pMOS diodes span VHIGH to FLOOR, a third FLOOR to the tap that VCAS passes
    diode = (PUMPED - figures["pumped_floor"]) / 2
    assert abs(figures["pumped_floor"] - diode - figures["pumped_vcas"]) < 0.3

    assert figures["bypassed_lowv"] > 1.6
    assert figures["bypassed_vlow"] < 0.2
    assert abs(figures["bypassed_vcas"] - VIN) < 0.1


# ------------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------------

RISE   = 20.0      # ns, IN goes high
FALL   = 120.0     # ns, IN goes low
FINISH = 220.0     # ns


@pytest.fixture(scope="module")
def shifter_levels(tmp_path_factory):
    # IN is written both ways, so neither state is only the operating point
    lines = [f"vin   vin 0 {VIN}",
             f"vsel  in  0 {pwl(0, [(RISE, VIN), (FALL, 0)])}"]
    control = [f"tran 0.05n {FINISH:g}n 0 0.5n"]
    for case, vhigh in (("pumped", PUMPED), ("bypassed", BYPASSED)):
        rails = " ".join(f"{node}_{case}" for node in ("vhigh", "vlow", "vcas", "floor"))
        lines += [f"xr_{case} {rails} lowv_{case} vin 0 rail",
                  f"xs_{case} in lowv_{case} out_{case} outb_{case} {rails} vin 0 shifter",
                  f"vh_{case} vhigh_{case} 0 {vhigh}"]
        for state, at in (("in_high", FALL - 10), ("in_low", FINISH - 10)):
            control += [f"meas tran {case}_{state}_{node} find v({node}_{case}) at={at:g}n"
                        for node in ("out", "outb", "vlow", "vhigh")]
    figures = simulate(deck(lines, control), tmp_path_factory.mktemp("shifter"), Pump())
    return grouped(figures, [f"{case}_{state}" for case in ("pumped", "bypassed") for state in ("in_high", "in_low")])


@pytest.mark.parametrize("state, low, high", [("in_high", "out", "outb"), ("in_low", "outb", "out")])
def test_shifter_swings_between_vlow_and_vhigh(state, low, high, shifter_levels):
    levels = shifter_levels[f"pumped_{state}"]
    assert levels["vlow"] + 0.3 < levels[low] < levels["vlow"] + 1.8
    assert abs(levels[high] - levels["vhigh"]) < 0.05


@pytest.mark.parametrize("state, low, high", [("in_high", "out", "outb"), ("in_low", "outb", "out")])
def test_shifter_pulls_to_ground_when_bypassed(state, low, high, shifter_levels):
    levels = shifter_levels[f"bypassed_{state}"]
    assert levels[low] < 0.1
    assert abs(levels[high] - levels["vhigh"]) < 0.05


# ------------------------------------------------------------------------------
# Step-down guard
# ------------------------------------------------------------------------------

NODE    = 3.3      # V, the guarded node, about N1 in code 01
HELD    = 0.3      # V above the node, which must hold the switch open
RELEASE = 0.2      # V above the node, the most the release may lie


def guard_lines(vhigh, select):
    return ["xr vhigh vlow vcas floor lowv vin 0 rail",
            "xg node sel go vhigh vlow vcas floor vin 0 guard",
            f"vin   vin  0 {VIN}",
            f"vnode node 0 {NODE}",
            f"vsel  sel  0 {select}",
            f"vhigh vhigh 0 {vhigh}"]


@pytest.fixture(scope="module")
def guard_release(tmp_path_factory):
    control = [f"dc vhigh {NODE - 0.3:g} {NODE + 0.6:g} 0.002",
               f"meas dc release find v(vhigh) when v(xg.out)={HALF} cross=1",
               f"meas dc out_held find v(xg.out) at={NODE + HELD:g}",
               f"meas dc hold_held find v(xg.hold) at={NODE + HELD:g}"]
    return simulate(deck(guard_lines(NODE, VIN), control), tmp_path_factory.mktemp("release"), Pump())


def test_guard_releases_just_above_its_node(guard_release):
    assert NODE < guard_release["release"] <= NODE + RELEASE
    assert guard_release["out_held"] < 0.1
    assert guard_release["hold_held"] > VIN - 0.1


@pytest.fixture(scope="module")
def guard_latch(guard_release, tmp_path_factory):
    # held at 0.3 V above, released on a fall to 0.3 V below, 50 mV of ripple around the
    # release level, cleared by SEL falling, then held again when SEL returns
    # with VHIGH 0.3 V above
    release = guard_release["release"]
    select = pwl(0, [(50, VIN), (2200, 0), (2500, VIN)])
    ramp = (f"pwl(0 {NODE + HELD} 400n {NODE + HELD} 1150n {NODE - HELD} 1200n {release:.4f} "
            f"2300n {release:.4f} 2400n {NODE + HELD})")
    lines = guard_lines("0", 0)[:4] + [f"vsel  sel  0 {select}",
                                        f"vramp vhigh ripple {ramp}",
                                        "vripple ripple 0 sin(0 0.05 10meg 1.2u)"]
    control = ["tran 0.1n 3u 0 1n",
               "meas tran held max v(go) from=100n to=400n",
               "meas tran released find v(go) at=1190n",
               "meas tran rippled min v(go) from=1200n to=2200n",
               "meas tran hold_in_ripple min v(xg.out) from=1200n to=2200n",
               "meas tran cleared find v(go) at=2300n",
               "meas tran held_again max v(go) from=2550n to=3000n"]
    return simulate(deck(lines, control), tmp_path_factory.mktemp("guard"), Pump())


def test_guard_holds_the_switch_open_above_its_node(guard_latch):
    assert guard_latch["held"] < 0.1


def test_guard_release_is_held_through_ripple(guard_latch):
    assert guard_latch["released"] > VIN - 0.1
    assert guard_latch["hold_in_ripple"] < HALF
    assert guard_latch["rippled"] > VIN - 0.1


def test_guard_release_is_cleared_by_a_code_change(guard_latch):
    assert guard_latch["cleared"] < 0.1
    assert guard_latch["held_again"] < 0.1
