# ------------------------------------------------------------------------------
# test_measure.py    sign-off figures read from ngspice runs
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from segpumpkit import measure

ROOT    = pathlib.Path(__file__).parent.parent
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

THICK = "sky130_fd_pr__nfet_g5v0d10v5"
THIN  = "sky130_fd_pr__nfet_01v8"


def simulate(deck, folder, name="run.sp"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout


def measured(arguments, capsys):
    status = measure.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    return status, figures, out, err


def failed(arguments, capsys, says):
    status, figures, out, err = measured(arguments, capsys)
    assert status == 2, out
    assert figures == {}
    lines = err.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"measure {arguments[0]}: ")
    assert re.search(says, lines[0]), lines[0]


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.endswith('#branch') else kinds[name[0]]}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("3u",    3e-6),
    ("50n",   50e-9),
    ("100p",  100e-12),
    ("100u",  100e-6),
    ("1.8",   1.8),
    ("1.8V",  1.8),
    ("50ns",  50e-9),
    ("2.5k",  2.5e3),
    ("1m",    1e-3),
    ("1meg",  1e6),
    ("-2m",   -2e-3),
    ("1e-6",  1e-6),
    (".5u",   0.5e-6),
    ("10mil", 254e-6),
])
def test_spice_number(text, value):
    assert measure.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "3 u", "1..2", "fifty", "5-", "1u5"])
def test_spice_number_refuses(text):
    with pytest.raises(ValueError):
        measure.spice_number(text)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

RC_DECK = """rc step
vin in 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.1n 20n
write binary.raw
set filetype=ascii
write ascii.raw
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    simulate(RC_DECK, folder)
    return folder


def test_binary_and_ascii_agree(rc_run):
    binary = measure.read_raw(rc_run / "binary.raw")
    ascii = measure.read_raw(rc_run / "ascii.raw")
    assert sorted(binary.vectors) == sorted(ascii.vectors) == ["i(vin)", "time", "v(in)", "v(out)"]
    assert len(binary.time) > 100
    for name in binary.vectors:
        np.testing.assert_allclose(ascii.vectors[name], binary.vectors[name], rtol=1e-14, atol=0)
    assert binary.node("OUT") is binary.vectors["v(out)"]
    assert not binary.node("gnd").any() and not binary.node("0").any()
    assert binary.current("vin").min() < -1e-4


@pytest.mark.parametrize("damage, says", [
    (lambda data: None,                                                     "cannot read"),
    (lambda data: b"",                                                      "is empty"),
    (lambda data: data[:-100],                                              "truncated"),
    (lambda data: data.replace(b"No. Points:", b"No. Pts:"),                "unknown header field"),
    (lambda data: data.replace(b"No. Variables: 4", b"No. Variables: four"), "no whole number"),
    (lambda data: data.replace(b"\tv(out)\tvoltage", b"\tv(out)\tvoltage\tdims=1"), "not index, name and type"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"),          "only real"),
    (lambda data: bytes(range(256)) * 8,                                    "not an ngspice raw file"),
    (lambda data: re.sub(rb"No. Points: *\d+", b"No. Points: 0", data.partition(b"Binary:\n")[0]) + b"Binary:\n",
     "empty waveform"),
], ids=["missing", "empty", "truncated", "unknown field", "count", "dims", "complex", "binary noise", "no points"])
def test_damaged_raw_fails(rc_run, tmp_path, damage, says):
    path = tmp_path / "damaged.raw"
    data = damage((rc_run / "binary.raw").read_bytes())
    if data is not None:
        path.write_bytes(data)
    with pytest.raises(measure.MeasureError, match=says):
        measure.read_raw(path)


def test_missing_vector_fails(rc_run):
    waveforms = measure.read_raw(rc_run / "binary.raw")
    with pytest.raises(measure.MeasureError, match=r"no vector v\(mid\)"):
        waveforms.node("mid")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

NETLIST = """* cells of the netlist test
.SUBCKT Stage A B VDD
+ params: w=1
XMN1 A B 0 0 sky130_fd_pr__nfet_g5v0d10v5
* a comment inside a continued line
+ w = {w} l=0.5   $ continued
XMP1 A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; inline comment
R1 A MID 1k
XC1 A MID sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ENDS Stage
.subckt top in out
x1 in inner vdd stage
x2 inner out vdd stage
.ends
.subckt stage a b vdd
xsecond a b 0 0 sky130_fd_pr__nfet_01v8
.ends
"""

DECK = """xtitle a b c d sky130_fd_pr__nfet_01v8
.lib /nowhere/sky130.lib.spice tt
.include cells.spice
.global vdd
.param w=2
xdut in out top
m0 out in gnd 0 sky130_fd_pr__nfet_01v8__model w=1 l=0.15
.control
xcontrol a b c d sky130_fd_pr__nfet_01v8
.endc
.end
xafter a b c d sky130_fd_pr__nfet_01v8
"""


def flattened(folder, deck=DECK):
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "run.sp").write_text(deck)
    circuit = measure.Circuit()
    measure.read_spice(folder / "cells.spice", circuit, include=True)
    measure.read_spice(folder / "run.sp", circuit, title=True)
    return measure.mos_devices(circuit)


def test_netlist_flattens_hierarchy(tmp_path):
    # the first definition of stage is the one simulated
    devices = {device.name: (device.model, device.nets) for device in flattened(tmp_path)}
    assert devices == {
        "xdut.x1.xmn1": (THICK, ("in", "xdut.inner", "0", "0")),
        "xdut.x1.xmp1": ("sky130_fd_pr__pfet_01v8", ("in", "xdut.inner", "vdd", "vdd")),
        "xdut.x2.xmn1": (THICK, ("xdut.inner", "out", "0", "0")),
        "xdut.x2.xmp1": ("sky130_fd_pr__pfet_01v8", ("xdut.inner", "out", "vdd", "vdd")),
        "m0":           ("sky130_fd_pr__nfet_01v8__model", ("out", "in", "0", "0")),
    }


@pytest.mark.parametrize("line, says", [
    ("xdut in out missing",                "neither the deck nor the netlist defines"),
    ("xdut in top",                        "has 1 nodes, subcircuit top has 2 ports"),
    ("xdevice a b c sky130_fd_pr__nfet_01v8", "has 3 terminals"),
])
def test_netlist_that_cannot_be_read_fails(line, says, tmp_path):
    with pytest.raises(measure.MeasureError, match=says):
        flattened(tmp_path, DECK.replace("xdut in out top", line))


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def stress_run(folder, devices, writes="write stress.raw"):
    """Each device (name, model, drain, gate, source) sits in its own leg of cell
    xdut and is fed through an inner gate net, with its terminal voltages reached
    at 5 ns and held to 10 ns."""
    cells = ["* cells of a stress test"]
    ports, sources = [], []
    for name, model, *volts in devices:
        length = 0.5 if "g5v0d10v5" in model else 0.15
        cells += [f".subckt leg_{name} d g s", "rgate g gate 1k",
                  f"xm d gate s 0 {model} w=1 l={length}", ".ends"]
        for terminal, value in zip("dgs", volts):
            ports.append(f"{name}_{terminal}")
            sources.append(f"v{name}_{terminal} {name}_{terminal} 0 pwl(0 0 5n {value})")
    cells.append(f".subckt cell {' '.join(ports)}")
    cells += [f"x{name} {name}_d {name}_g {name}_s leg_{name}" for name, *_ in devices]
    cells.append(".ends")
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")

    deck = "\n".join([
        "stress bench",
        f".lib {LIBRARY} tt",
        ".include cells.spice",
        f"xdut {' '.join(ports)} cell",
        *sources,
        ".control",
        "set num_threads=1",
        "tran 0.1n 10n",
        writes,
        "quit",
        ".endc",
        ".end",
    ])
    simulate(deck + "\n", folder)
    return ["stress", "--dir", folder, "--netlist", folder / "cells.spice", "--raw", "stress.raw"]


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    # thick device d 4 V, g 1 V, s 0.5 V: gs 0.5, ds 3.5, gd 3.0, so 3.5 V on ds
    # thin device d 1.2 V, g 1.5 V, s 0.2 V: gs 1.3, ds 1.0, gd 0.3, so 1.3 V on gs
    folder = tmp_path_factory.mktemp("stress")
    return stress_run(folder, [("hv", THICK, 4, 1, 0.5), ("lv", THIN, 1.2, 1.5, 0.2)],
                      "write stress.raw\nwrite part.raw v(hv_d) v(hv_s)")


def test_stress_matches_hand_values(hand_run, capsys):
    status, figures, out, err = measured(hand_run, capsys)
    assert status == 0, err
    assert figures["vstress_v"] == pytest.approx(3.5, abs=1e-3)
    assert figures["vstress_lv_v"] == pytest.approx(1.3, abs=1e-3)
    assert f"stress: worst device xdut.xhv.xm ({THICK}) ds 3.5000 V at 0.0050 us" in out
    assert f"stress: worst 01v8 device xdut.xlv.xm ({THIN}) gs 1.3000 V at 0.0050 us" in out
    assert all("=" not in line for line in out.splitlines() if not re.match(r"^\w+ = \S+$", line))


def test_stress_of_one_device(tmp_path, capsys):
    # one thin device alone, d 1.2 V, g 1.5 V, s 0.2 V: gs 1.3 V is its worst
    arguments = stress_run(tmp_path, [("lv", THIN, 1.2, 1.5, 0.2)])
    status, figures, out, err = measured(arguments, capsys)
    assert status == 0, err
    assert figures["vstress_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["vstress_lv_v"] == pytest.approx(1.3, abs=1e-3)


def test_stress_just_past_limits(tmp_path, capsys):
    arguments = stress_run(tmp_path, [("hv", THICK, 5.51, 0, 0), ("lv", THIN, 0, 1.96, 0)])
    status, figures, out, err = measured(arguments, capsys)
    assert status == 0, err
    assert figures["vstress_v"] > 5.5
    assert figures["vstress_lv_v"] > 1.95


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_stress_names_larger_device(order, tmp_path, capsys):
    devices = [("lower", THICK, 4.0, 0, 0), ("higher", THICK, 4.5, 0, 0),
               ("thinlower", THIN, 1.0, 0, 0), ("thinhigher", THIN, 0, 1.4, 0)]
    if order == "reversed":
        devices.reverse()
    status, figures, out, err = measured(stress_run(tmp_path, devices), capsys)
    assert status == 0, err
    assert figures["vstress_v"] == pytest.approx(4.5, abs=1e-3)
    assert figures["vstress_lv_v"] == pytest.approx(1.4, abs=1e-3)
    assert "worst device xdut.xhigher.xm " in out
    assert "worst 01v8 device xdut.xthinhigher.xm " in out


@pytest.mark.parametrize("content, says", [
    (None,              "cannot read raw file"),
    (b"",               "is empty"),
    (b"Title: x\nno header at all\n" * 4, "not an ngspice raw file"),
], ids=["missing", "empty", "garbled"])
def test_stress_bad_raw_fails(hand_run, tmp_path, capsys, content, says):
    path = tmp_path / "bad.raw"
    if content is not None:
        path.write_bytes(content)
    failed([*hand_run[:-1], path], capsys, says)


def test_stress_net_missing_from_raw_fails(hand_run, capsys):
    failed([*hand_run[:-1], "part.raw"], capsys, r"no vector v\(.*\), a terminal of xdut\.x(hv|lv)\.xm")


def test_stress_without_thin_device_fails(tmp_path, capsys):
    failed(stress_run(tmp_path, [("hv", THICK, 4, 1, 0.5)]), capsys, "no 01v8 device")


# ------------------------------------------------------------------------------
# Dead time
# ------------------------------------------------------------------------------

def clock_run(folder, first_dead, second_dead, stuck=False):
    """Two ideal 20 MHz phases with 0.1 ns edges. first_dead runs from ph1 falling
    to ph2 rising and second_dead from ph2 falling to ph1 rising, both in ns at
    the 0.9 V crossings, which sit halfway up each edge."""
    period, edge, delay = 50.0, 0.1, 1.0
    high = (period - first_dead - second_dead) / 2
    second_rise = delay + edge / 2 + high + first_dead
    first = f"pulse(0 1.8 {delay:.4f}n {edge}n {edge}n {high - edge:.4f}n {period}n)"
    second = f"pulse(0 1.8 {second_rise - edge / 2:.4f}n {edge}n {edge}n {high - edge:.4f}n {period}n)"
    deck = f"""two phases
vph1 ph1 0 {first}
vph2 ph2 0 {'dc 0' if stuck else second}
.control
set num_threads=1
tran 0.05n 350n
write clock.raw
quit
.endc
.end
"""
    simulate(deck, folder)
    return ["dead", "--dir", folder, "--raw", "clock.raw", "--period", "50n", "--start", "100n", "--stop", "300n",
            "--vdd", "1.8"]


@pytest.mark.parametrize("phases", [("ph1", "ph2"), ("ph2", "ph1")], ids=["ph1 first", "ph2 first"])
def test_dead_time_at_both_edges(phases, tmp_path, capsys):
    arguments = clock_run(tmp_path, 1.5, 1.5)
    status, figures, out, err = measured([*arguments, "--phases", *phases], capsys)
    assert status == 0, err
    assert figures["dead_ns"] == pytest.approx(1.5, abs=0.02)
    assert "least of 8 edges" in out


@pytest.mark.parametrize("dead, phases, edge", [
    ((1.5, 1.2), ("ph1", "ph2"), "from ph2 falling"),
    ((1.5, 1.2), ("ph2", "ph1"), "from ph2 falling"),
    ((1.2, 1.5), ("ph1", "ph2"), "from ph1 falling"),
    ((1.2, 1.5), ("ph2", "ph1"), "from ph1 falling"),
], ids=["1.2 after ph2, ph1 first", "1.2 after ph2, ph2 first", "1.2 after ph1, ph1 first", "1.2 after ph1, ph2 first"])
def test_dead_time_takes_least_edge(dead, phases, edge, tmp_path, capsys):
    arguments = clock_run(tmp_path, *dead)
    status, figures, out, err = measured([*arguments, "--phases", *phases], capsys)
    assert status == 0, err
    assert figures["dead_ns"] == pytest.approx(1.2, abs=0.02)
    assert edge in out


def test_short_dead_time_reads_below_limit(tmp_path, capsys):
    arguments = clock_run(tmp_path, 0.98, 0.98)
    status, figures, out, err = measured([*arguments, "--phases", "ph1", "ph2"], capsys)
    assert status == 0, err
    assert figures["dead_ns"] < 1.0
    assert figures["dead_ns"] == pytest.approx(0.98, abs=0.02)


def test_dead_time_from_environment(tmp_path, capsys, monkeypatch):
    clock_run(tmp_path, 1.5, 1.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status, figures, out, err = measured(["dead", "--raw", "clock.raw", "--phases", "ph1", "ph2", "--period", "50n",
                                          "--start", "100n", "--stop", "300n"], capsys)
    assert status == 0, err
    assert figures["dead_ns"] == pytest.approx(1.5, abs=0.02)


def test_dead_time_without_vdd_fails(tmp_path, capsys, monkeypatch):
    arguments = clock_run(tmp_path, 1.5, 1.5)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    failed([*arguments[:-2], "--phases", "ph1", "ph2"], capsys, "neither --vdd nor SIGNOFF_VDD")


def test_stuck_phase_fails(tmp_path, capsys):
    arguments = clock_run(tmp_path, 1.5, 1.5, stuck=True)
    failed([*arguments, "--phases", "ph1", "ph2"], capsys, "ph2 has no rising crossing .* stuck")


def test_overlapping_phases_fail(tmp_path, capsys):
    arguments = clock_run(tmp_path, -0.5, 1.5)
    failed([*arguments, "--phases", "ph1", "ph2"], capsys, "both above 0.9 V for 0.5000 ns .* no dead time")


# ------------------------------------------------------------------------------
# Efficiency
# ------------------------------------------------------------------------------

def supply_run(folder, preset):
    """VIN 1.8 V through 1 kohm to vhigh, with a 100 uA sink and 100 pF on vhigh."""
    deck = f"""resistive supply
vin vin 0 dc 1.8
rsupply vin vhigh 1k
iload vhigh 0 dc 100u
cout vhigh 0 100p
.ic v(vhigh)={preset}
.control
set num_threads=1
tran 1n 1u
write supply.raw
quit
.endc
.end
"""
    simulate(deck, folder)
    return ["efficiency", "--dir", folder, "--raw", "supply.raw", "--output", "vhigh", "--load", "100u",
            "--cout", "100p", "--sources", "vin:vin"]


SETTLED = ["--start", "0.5u", "--stop", "1u", "--period", "50n"]


def test_efficiency_of_resistive_supply(tmp_path, capsys):
    # settled vhigh = 1.8 V - 1 kohm * 100 uA = 1.7 V, Pin = 1.8 V * 100 uA = 180 uW,
    # Pout = 1.7 V * 100 uA = 170 uW, so efficiency = 1.7 / 1.8 = 94.44 %
    status, figures, out, err = measured([*supply_run(tmp_path, 1.7), *SETTLED], capsys)
    assert status == 0, err
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.7 / 1.8, rel=0.005)
    assert figures["pin_uw"] == pytest.approx(180, rel=0.005)
    assert figures["pout_uw"] == pytest.approx(170, rel=0.005)
    assert figures["power_vin_uw"] == figures["pin_uw"]
    assert figures["ripple_mv"] < 0.01


def test_charging_output_does_not_read_high(tmp_path, capsys):
    arguments = supply_run(tmp_path, 0.5)
    status, figures, out, err = measured([*arguments, "--start", "0", "--stop", "300n", "--period", "50n"], capsys)
    assert status == 0, err
    assert figures["efficiency_pct"] < 100 * 1.7 / 1.8


@pytest.mark.parametrize("change, says", [
    (["--sources", "vin:vin", "vpump:vin"], r"no vector i\(vpump\)"),
    (["--stop", "2u"],                      "outside the run"),
    (["--stop", "0.975u"],                  "not a whole number"),
], ids=["source missing", "past the end", "part period"])
def test_efficiency_cannot_run(change, says, tmp_path, capsys):
    arguments = [*supply_run(tmp_path, 1.7), *SETTLED]
    option, *values = change
    place = arguments.index(option)
    arguments[place + 1:place + 2] = values
    failed(arguments, capsys, says)


@pytest.mark.parametrize("first, second", [(20, 50), (50, 20)])
def test_ripple_is_largest_period(first, second, tmp_path, capsys):
    # 1.7 V with a triangle of the given mV peak to peak in each 50 ns period,
    # fed from 1.8 V at 100 uA
    time = np.arange(9) * 12.5e-9
    shape = np.array([0, 0.5, 0, -0.5])
    vhigh = 1.7 + 1e-3 * np.concatenate([first * shape, second * shape, [0]])
    write_ascii_raw(tmp_path / "ripple.raw", {"time": time, "v(vin)": np.full(9, 1.8),
                                              "i(vin)": np.full(9, -100e-6), "v(vhigh)": vhigh})
    status, figures, out, err = measured(["efficiency", "--dir", tmp_path, "--raw", "ripple.raw", "--output", "vhigh",
                                          "--load", "100u", "--cout", "100p", "--sources", "vin:vin",
                                          "--start", "0", "--stop", "100n", "--period", "50n"], capsys)
    assert status == 0, err
    assert figures["ripple_mv"] == pytest.approx(50, abs=1e-6)
    assert figures["pin_uw"] == pytest.approx(180, rel=1e-9)
    assert figures["pout_uw"] == pytest.approx(170, rel=1e-9)


def test_falling_output_is_refused(tmp_path, capsys):
    # vhigh falls from 5.0 V to 4.9 V over 1 us under 20 mV of ripple, so its
    # period averages fall 95 mV, from 4.9975 V in the first period to 4.9025 V
    # in the last
    time = np.arange(81) * 12.5e-9
    ripple = 20e-3 * np.resize([0, 0.5, 0, -0.5], 81)
    write_ascii_raw(tmp_path / "falling.raw", {"time": time, "v(vin)": np.full(81, 1.8),
                                               "i(vin)": np.full(81, -300e-6), "v(vhigh)": 5.0 - 0.1e6 * time + ripple})
    failed(["efficiency", "--dir", tmp_path, "--raw", "falling.raw", "--output", "vhigh", "--load", "100u",
            "--cout", "100p", "--sources", "vin:vin", "--start", "0", "--stop", "1u", "--period", "50n"], capsys,
           r"^measure efficiency: output falls 95\.0 mV over the window \(4\.9975 V to 4\.9025 V\), "
           r"more than 10 mV, so no efficiency is read$")


def ramp_raw(folder, fall):
    """vhigh under 20 mV of ripple over 21 periods of 50 ns, ramping so that it
    averages 5 V and its period averages fall by the given volts from the first
    period to the last, whose middles lie 1 us apart. VIN gives 300 uA at 1.8 V."""
    time = np.arange(85) * 12.5e-9
    ripple = 20e-3 * np.resize([0, 0.5, 0, -0.5], 85)
    write_ascii_raw(folder / "ramp.raw", {"time": time, "v(vin)": np.full(85, 1.8), "i(vin)": np.full(85, -300e-6),
                                          "v(vhigh)": 5.0 + fall * (0.525e-6 - time) / 1e-6 + ripple})
    return ["efficiency", "--dir", folder, "--raw", "ramp.raw", "--output", "vhigh", "--load", "100u",
            "--cout", "100p", "--sources", "vin:vin", "--start", "0", "--stop", "1.05u", "--period", "50n"]


@pytest.mark.parametrize("fall, pout", [
    (5e-3,    497.5),
    (9.5e-3,  495.25),
    (10e-3,   495.0),
    (-20e-3,  510.0),
], ids=["falls 5 mV", "falls 9.5 mV", "falls 10 mV", "rises 20 mV"])
def test_output_within_fall_limit_is_read(fall, pout, tmp_path, capsys):
    # vhigh averages 5 V, so Pout = 100 uA x 5 V - 100 pF x 5 V x fall / 1 us,
    # 500 uW - 2.5 uW = 497.5 uW for a 5 mV fall, against 540 uW in
    status, figures, out, err = measured(ramp_raw(tmp_path, fall), capsys)
    assert status == 0, err
    assert figures["pin_uw"] == pytest.approx(540, abs=1e-4)
    assert figures["pout_uw"] == pytest.approx(pout, abs=1e-4)
    assert figures["efficiency_pct"] == pytest.approx(100 * pout / 540, abs=1e-4)
    assert "efficiency: output averages 5.0000 V, " in out


@pytest.mark.parametrize("fall, says", [
    (20e-3,   r"^measure efficiency: output falls 20\.0 mV over the window \(5\.0100 V to 4\.9900 V\), "
              r"more than 10 mV, so no efficiency is read$"),
    (10.5e-3, r"^measure efficiency: output falls 10\.5 mV over the window \(5\.005\d V to 4\.994\d V\), "
              r"more than 10 mV, so no efficiency is read$"),
], ids=["falls 20 mV", "falls 10.5 mV"])
def test_output_falling_past_limit_is_refused(fall, says, tmp_path, capsys):
    failed(ramp_raw(tmp_path, fall), capsys, says)


def test_efficiency_refusal_as_signoff_command(tmp_path):
    arguments = ramp_raw(tmp_path, 20e-3)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "segpumpkit.measure", *map(str, arguments)], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == ("measure efficiency: output falls 20.0 mV over the window (5.0100 V to 4.9900 V), "
                             "more than 10 mV, so no efficiency is read\n")


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_run(folder, lines):
    deck = "\n".join(["start-up from 0 V", *lines, ".control", "set num_threads=1", "tran 5n 5u 0 5n",
                      "write startup.raw", "quit", ".endc", ".end"])
    simulate(deck + "\n", folder)
    return ["startup", "--dir", folder, "--raw", "startup.raw", "--node", "vhigh", "--period", "50n"]


def test_startup_of_rc_rise(tmp_path, capsys):
    # 1.8 V reached at 1 ns through 10 kohm into 44.3 pF, tau 0.443 us, so
    # 90 % at 0.5 ns + 0.443 us * ln 10 = 1.0205 us. The first period whose
    # middle passes that ends at 1.05 us.
    arguments = startup_run(tmp_path, ["vin vin 0 pwl(0 0 1n 1.8)", "r1 vin vhigh 10k", "c1 vhigh 0 44.3p"])
    status, figures, out, err = measured([*arguments, "--settle", "1u"], capsys)
    assert status == 0, err
    hand = 0.5e-3 + 10e3 * 44.3e-12 * np.log(10) * 1e6
    assert hand <= figures["startup_us"] < hand + 0.05
    assert figures["startup_us"] == pytest.approx(1.05, abs=1e-4)
    assert figures["vhigh_end_v"] == pytest.approx(1.8, abs=1e-3)
    assert "startup: vhigh holds 90 % of its settled 1.7999 V, 1.6199 V, from the period ending at 1.0500 us" in out


def test_startup_that_sags_at_the_end_fails(tmp_path, capsys):
    # 1.8 V to 4.6 us, then 1.2 V from 4.7 us. The last 1 us averages
    # 0.6 * 1.8 + 0.1 * 1.5 + 0.3 * 1.2 = 1.59 V, whose 90 % is 1.431 V.
    arguments = startup_run(tmp_path, ["vhigh vhigh 0 pwl(0 0 1u 1.8 4.6u 1.8 4.7u 1.2)"])
    failed([*arguments, "--settle", "1u"], capsys,
           r"vhigh falls below 90 % of its settled 1.5900 V from the period at 4.6500 us on")


def test_startup_already_high_fails(tmp_path, capsys):
    arguments = startup_run(tmp_path, ["vhigh vhigh 0 pwl(0 0 1n 1.8)"])
    failed([*arguments, "--settle", "1u"], capsys, "in the first period, already at or above 90 % .* nothing started")


def test_startup_that_stays_low_fails(tmp_path, capsys):
    arguments = startup_run(tmp_path, ["vhigh vhigh 0 pwl(0 0 1u -1)"])
    failed([*arguments, "--settle", "1u"], capsys, "not above 0 V, so nothing started")


@pytest.mark.parametrize("change, says", [
    (["--settle", "0.975u"], "not a whole number"),
    (["--settle", "6u"],     "outside the run"),
    (["--settle", "0"],      "is empty"),
    (["--period", "60n"],    "window of 5.0000 us is not a whole number of 60 ns periods"),
    (["--node", "vlow"],     r"no vector v\(vlow\)"),
], ids=["part period", "past the start", "no settling", "run in part periods", "node missing"])
def test_startup_cannot_run(change, says, tmp_path, capsys):
    arguments = [*startup_run(tmp_path, ["vhigh vhigh 0 pwl(0 0 1u 1.8)"]), "--settle", "1u"]
    option, *values = change
    place = arguments.index(option)
    arguments[place + 1:place + 2] = values
    failed(arguments, capsys, says)


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def drift_raw(folder, changes):
    """vhigh at 1.7 V under 20 mV of ripple, ramping in the 0.5 us before each
    step so that it changes by the given volts between the middles of the first
    and last periods of that span, 0.45 us apart."""
    time = np.arange(241) * 12.5e-9
    vhigh = 1.7 + 20e-3 * np.resize([0, 0.5, 0, -0.5], len(time))
    for before, volts in changes:
        vhigh += volts / 0.45e-6 * np.clip(time - (before - 0.5e-6), 0, 0.5e-6)
    write_ascii_raw(folder / "drift.raw", {"time": time, "v(vhigh)": vhigh})
    arguments = ["drift", "--dir", folder, "--raw", "drift.raw", "--node", "vhigh", "--period", "50n",
                 "--span", "0.5u", "--before"]
    return arguments + [f"{before * 1e6:g}u" for before, _ in changes]


@pytest.mark.parametrize("volts", [10e-3, -10e-3], ids=["rising", "falling"])
def test_drift_of_ramp(volts, tmp_path, capsys):
    status, figures, out, err = measured(drift_raw(tmp_path, [(1e-6, volts)]), capsys)
    assert status == 0, err
    assert figures["drift_mv"] == pytest.approx(volts * 1e3, abs=1e-6)
    assert f"drift: vhigh drifts {volts * 1e3:+.4f} mV over the 0.5000 us before the step at 1.0000 us" in out


def test_drift_just_past_limit(tmp_path, capsys):
    status, figures, out, err = measured(drift_raw(tmp_path, [(1e-6, 20.4e-3)]), capsys)
    assert status == 0, err
    assert figures["drift_mv"] > 20
    assert figures["drift_mv"] == pytest.approx(20.4, abs=1e-6)


@pytest.mark.parametrize("first, second, larger", [
    (8e-3,   -12e-3, -12e-3),
    (-12e-3, 8e-3,   -12e-3),
    (12e-3,  -8e-3,  12e-3),
    (-8e-3,  12e-3,  12e-3),
])
def test_drift_takes_largest_step(first, second, larger, tmp_path, capsys):
    status, figures, out, err = measured(drift_raw(tmp_path, [(1e-6, first), (2e-6, second)]), capsys)
    assert status == 0, err
    assert figures["drift_mv"] == pytest.approx(larger * 1e3, abs=1e-6)
    assert f"drifts {first * 1e3:+.4f} mV over the 0.5000 us before the step at 1.0000 us" in out
    assert f"drifts {second * 1e3:+.4f} mV over the 0.5000 us before the step at 2.0000 us" in out


@pytest.mark.parametrize("change, says", [
    (["--span", "0.475u"],                 "not a whole number"),
    (["--before", "1u", "3.5u"],           "outside the run"),
    (["--before", "0.25u"],                "outside the run"),
    (["--span", "50n"],                    "1 periods, at least 2 needed"),
    (["--node", "vlow"],                   r"no vector v\(vlow\)"),
], ids=["part period", "past the end", "before the start", "one period", "node missing"])
def test_drift_cannot_run(change, says, tmp_path, capsys):
    arguments = drift_raw(tmp_path, [(1e-6, 10e-3)])
    option, *values = change
    place = arguments.index(option)
    arguments[place + 1:place + 2] = values
    failed(arguments, capsys, says)


# ------------------------------------------------------------------------------
# Reverse current
# ------------------------------------------------------------------------------

def discharge_run(folder, excesses):
    """VIN 1.8 V, and a 100 pF capacitor for each excess, charged that far above
    1.8 V and switched onto vin through 10 kohm at 0.5 us, 2.5 us and so on,
    for 1 us each."""
    lines = ["discharges into vin", "vin vin 0 dc 1.8", ".model switch sw vt=0.5 vh=0 ron=10k roff=1e12"]
    for index, excess in enumerate(excesses):
        lines += [f"c{index} cap{index} 0 100p",
                  f"s{index} cap{index} vin control{index} 0 switch",
                  f"vcontrol{index} control{index} 0 pulse(0 1 {0.5 + 2 * index}u 1n 1n 1u 10u)",
                  f".ic v(cap{index})={1.8 + excess}"]
    stop = 0.5 + 2 * len(excesses)
    lines += [".control", "set num_threads=1", f"tran 1n {stop}u", "write discharge.raw", "quit", ".endc", ".end"]
    simulate("\n".join(lines) + "\n", folder)
    return ["reverse", "--dir", folder, "--raw", "discharge.raw", "--source", "vin", "--period", "50n",
            "--start", "0", "--stop", f"{stop}u"]


def first_period_ma(excess):
    # C dV/dt over the first period, 100 pF * excess * (1 - exp(-50 ns / 1 us)) / 50 ns
    return 1e3 * 100e-12 * excess * (1 - np.exp(-0.05)) / 50e-9


def test_reverse_of_discharge(tmp_path, capsys):
    # 1.5 V excess, 150 uA at first, 0.1463 mA over the first period
    status, figures, out, err = measured(discharge_run(tmp_path, [1.5]), capsys)
    assert status == 0, err
    assert figures["reverse_ma"] == pytest.approx(first_period_ma(1.5), rel=0.1)
    assert re.search(r"reverse: largest one-period mean of i\(vin\) is \+0\.14\d\d mA, over the period ending at 0\.55\d\d us", out)


@pytest.mark.parametrize("excesses, ending", [([1.5, 1.0], "0.55"), ([1.0, 1.5], "2.55")])
def test_reverse_takes_larger_discharge(excesses, ending, tmp_path, capsys):
    status, figures, out, err = measured(discharge_run(tmp_path, excesses), capsys)
    assert status == 0, err
    assert figures["reverse_ma"] == pytest.approx(first_period_ma(1.5), rel=0.1)
    assert f"over the period ending at {ending}" in out


def delivering_run(folder):
    supply_run(folder, 1.7)
    return ["reverse", "--dir", folder, "--raw", "supply.raw", "--source", "vin", *SETTLED]


def test_reverse_of_delivering_source_reads_zero(tmp_path, capsys):
    # vin delivers a steady 100 uA
    status, figures, out, err = measured(delivering_run(tmp_path), capsys)
    assert status == 0, err
    assert figures["reverse_ma"] == 0
    assert re.search(r"largest one-period mean of i\(vin\) is -0\.(0999|1000|1001) mA", out)


def test_reverse_averages_over_a_period(tmp_path, capsys):
    # 100 uA delivered, a 2 ns spike of 2.1 mA back at 0.3 us, which averages
    # to -58 uA over its period, and 150 uA back from 1.001 us to 1.1 us
    time = np.array([0, 0.3, 0.301, 0.302, 1.0, 1.001, 1.1, 1.101, 1.5]) * 1e-6
    amperes = np.array([-100, -100, 2000, -100, -100, 150, 150, -100, -100]) * 1e-6
    write_ascii_raw(tmp_path / "spike.raw", {"time": time, "v(vin)": np.full(9, 1.8), "vin#branch": amperes})
    status, figures, out, err = measured(["reverse", "--dir", tmp_path, "--raw", "spike.raw", "--source", "vin",
                                          "--start", "0", "--stop", "1.5u", "--period", "50n"], capsys)
    assert status == 0, err
    assert figures["reverse_ma"] == pytest.approx(0.15, abs=1e-9)
    assert "over the period ending at 1.1000 us" in out

    status, figures, out, err = measured(["reverse", "--dir", tmp_path, "--raw", "spike.raw", "--source", "vin",
                                          "--start", "0", "--stop", "0.5u", "--period", "50n"], capsys)
    assert status == 0, err
    assert figures["reverse_ma"] == 0
    assert "largest one-period mean of i(vin) is -0.0580 mA" in out


@pytest.mark.parametrize("change, says", [
    (["--source", "vpump"], r"no vector i\(vpump\) or vpump#branch"),
    (["--stop", "2u"],      "outside the run"),
    (["--stop", "0.975u"],  "not a whole number"),
], ids=["source missing", "past the end", "part period"])
def test_reverse_cannot_run(change, says, tmp_path, capsys):
    arguments = delivering_run(tmp_path)
    option, *values = change
    place = arguments.index(option)
    arguments[place + 1:place + 2] = values
    failed(arguments, capsys, says)


def discharge_pc(excess):
    # C dV over the whole discharge, 100 pF * excess * (1 - exp(-1 us / 1 us))
    return 1e12 * 100e-12 * excess * (1 - np.exp(-1))


def test_reverse_charge_of_discharge(tmp_path, capsys):
    # 1.5 V excess, 100 pF x 1.5 V x (1 - exp(-1)) = 94.82 pC
    status, figures, out, err = measured(discharge_run(tmp_path, [1.5]), capsys)
    assert status == 0, err
    assert figures["reverse_pc"] == pytest.approx(discharge_pc(1.5), rel=0.1)


@pytest.mark.parametrize("excesses, periods", [
    ([1.5, 1.0], "from 0.5000 us to 1.5000 us"),
    ([1.0, 1.5], "from 2.5000 us to 3.5000 us"),
])
def test_reverse_charge_takes_larger_discharge(excesses, periods, tmp_path, capsys):
    status, figures, out, err = measured(discharge_run(tmp_path, excesses), capsys)
    assert status == 0, err
    assert figures["reverse_pc"] == pytest.approx(discharge_pc(1.5), rel=0.1)
    assert f"reverse: largest charge back into i(vin) over the periods {periods}" in out


def test_reverse_charge_of_delivering_source_is_zero(tmp_path, capsys):
    # vin delivers a steady 100 uA
    status, figures, out, err = measured(delivering_run(tmp_path), capsys)
    assert status == 0, err
    assert "reverse: no period took charge back into i(vin)" in out
    assert "\nreverse_pc = 0.0000\n" in out


def charge_runs_raw(folder):
    """Triangles of current between zeros at the 50 ns period edges. Each takes back
    25 fC per uA of its peak, so the periods read -10, 15, -5, 10, 20, -10, -10
    and -10 pC."""
    time = np.arange(17) * 25e-9
    amperes = np.zeros(17)
    amperes[1::2] = np.array([-400, 600, -200, 400, 800, -400, -400, -400]) * 1e-6
    write_ascii_raw(folder / "runs.raw", {"time": time, "v(vin)": np.full(17, 1.8), "i(vin)": amperes})
    return ["reverse", "--dir", folder, "--raw", "runs.raw", "--source", "vin", "--start", "0", "--stop", "0.4u",
            "--period", "50n"]


def test_reverse_charge_takes_larger_run(tmp_path, capsys):
    # runs of 15 pC and 30 pC parted by 5 pC delivered, where one run across
    # the gap would read 40 pC and the total taken back is 45 pC
    status, figures, out, err = measured(charge_runs_raw(tmp_path), capsys)
    assert status == 0, err
    assert figures["reverse_pc"] == pytest.approx(30.0, abs=1e-9)
    assert "reverse: largest charge back into i(vin) over the periods from 0.1500 us to 0.2000 us" in out


def test_reverse_charge_just_past_limit(tmp_path, capsys):
    # 100 pF x 0.325 V x (1 - exp(-1)) = 20.54 pC against the 20 pC limit
    status, figures, out, err = measured(discharge_run(tmp_path, [0.325]), capsys)
    assert status == 0, err
    assert figures["reverse_pc"] == pytest.approx(discharge_pc(0.325), rel=0.1)
    assert figures["reverse_pc"] > 20


@pytest.mark.parametrize("damage, says", [
    (None,                                                         r"cannot read raw file .*missing\.raw"),
    (lambda text: text.replace("1.800000000000000e+00", "1.8v", 1), "a value is not a real number"),
], ids=["missing", "garbled"])
def test_reverse_charge_bad_raw_fails(damage, says, tmp_path, capsys):
    arguments = charge_runs_raw(tmp_path)
    if damage is None:
        arguments[arguments.index("--raw") + 1] = "missing.raw"
    else:
        raw = tmp_path / "runs.raw"
        raw.write_text(damage(raw.read_text()))
    failed(arguments, capsys, says)


# ------------------------------------------------------------------------------
# Isolated p-wells
# ------------------------------------------------------------------------------

def well_raw(folder, first, second):
    """pw1 rises first volts above na at 0.25 us and pw2 second volts above nc
    at 0.75 us. nb sits at 5 V, so pw1 is reverse biased to it throughout."""
    time = np.array([0, 0.25, 0.5, 0.75, 1.0]) * 1e-6
    zero = np.zeros(5)
    write_ascii_raw(folder / "wells.raw", {
        "time":   time,
        "v(pw1)": np.array([0, first, 0, 0, 0]),
        "v(na)":  zero,
        "v(nb)":  np.full(5, 5.0),
        "v(pw2)": np.array([1, 1, 1, 1 + second, 1]),
        "v(nc)":  np.ones(5),
    })
    return ["pwell", "--dir", folder, "--raw", "wells.raw", "--well"]


@pytest.mark.parametrize("first, second, worst", [
    (0.3, 0.5, "from well pw2 to node nc at 0.7500 us"),
    (0.5, 0.3, "from well pw1 to node na at 0.2500 us"),
])
@pytest.mark.parametrize("wells", [["pw1:na,nb", "pw2:nc"], ["pw2:nc", "pw1:nb,na"]], ids=["pw1 first", "pw2 first"])
def test_pwell_takes_larger_forward_bias(first, second, worst, wells, tmp_path, capsys):
    status, figures, out, err = measured([*well_raw(tmp_path, first, second), *wells], capsys)
    assert status == 0, err
    assert figures["pwell_fwd_v"] == pytest.approx(0.5, abs=1e-9)
    assert f"pwell: 3 well and node pairs, largest forward bias {worst}" in out


def test_pwell_in_reverse_bias_reads_negative(tmp_path, capsys):
    status, figures, out, err = measured([*well_raw(tmp_path, 0.3, 0.5), "pw1:nb"], capsys)
    assert status == 0, err
    assert figures["pwell_fwd_v"] == pytest.approx(-4.7, abs=1e-9)


@pytest.mark.parametrize("wells, says", [
    (["pw1:na,nd"],          r"no vector v\(nd\), an n\+ node of well pw1"),
    (["pw1:na", "pw3:nc"],   r"no vector v\(pw3\), the well pw3"),
    (["pw1:na", "pw1:nb"],   "a well is named twice"),
], ids=["node missing", "well missing", "well twice"])
def test_pwell_cannot_run(wells, says, tmp_path, capsys):
    failed([*well_raw(tmp_path, 0.3, 0.5), *wells], capsys, says)


# ------------------------------------------------------------------------------
# Plate parasitics
# ------------------------------------------------------------------------------

PAIR_LINE = re.compile(r"^plates: (\S+) flying (\S+) pF in (\d+) MIM devices, (\S+) fF on the top plate, "
                       r"(\S+) fF on the bottom of which (\S+) fF to the substrate$", re.MULTILINE)


SUBSTRATE = ["--substrate", "VSS", "untied_substrate"]


def plates(cases, name, pairs, capsys):
    return measured(["plates", "--netlist", cases / name, "--plates", *pairs, *SUBSTRATE], capsys)


def test_plates_match_hand_values(cases, capsys):
    # kit MIM: 2 fF/um2 x (w + 0.15) x (l + 0.15) x m, and mult does not count
    # A:PA  flying 4 x 2 x 10 x 10 + 10 = 810 fF
    #       bottom 5.67 + 2.43 = 8.1 fF, all of it to the substrate, alpha 8.1 / 810 = 0.01
    #       top 4.05 + 8.1 + 4.05 = 16.2 fF, beta 16.2 / 810 = 0.02
    # B:PB  flying 2 x 10 x 20 + 2 x 5 x 5 + 50 = 500 fF
    #       bottom 4.05 + 1.95 = 6 fF, alpha_all 6 / 500 = 0.012
    #       of which 1.95 fF to the substrate, alpha 1.95 / 500 = 0.0039
    #       top 8.1 + 0.9 = 9 fF, beta 9 / 500 = 0.018
    status, figures, out, err = plates(cases, "plates_hand.spice", ["A:PA", "b:pb"], capsys)
    assert status == 0, err
    assert figures == pytest.approx({"alpha": 0.01, "alpha_all": 0.012, "beta": 0.02}, rel=1e-4)
    rows = [(label, float(flying), int(devices), float(top), float(bottom), float(ground))
            for label, flying, devices, top, bottom, ground in PAIR_LINE.findall(out)]
    assert rows == [
        ("a:pa", pytest.approx(0.81, rel=1e-4), 1, pytest.approx(16.2, rel=1e-4), pytest.approx(8.1, rel=1e-4),
         pytest.approx(8.1, rel=1e-4)),
        ("b:pb", pytest.approx(0.5, rel=1e-4),  2, pytest.approx(9.0, rel=1e-4),  pytest.approx(6.0, rel=1e-4),
         pytest.approx(1.95, rel=1e-4)),
    ]


@pytest.mark.parametrize("name, alpha, beta", [
    # flying 2 x 9.5 x 10 + 10 = 200 fF
    ("plates_above.spice", (1.502 + 0.5) / 200, 4.002 / 200),
    ("plates_below.spice", (1.498 + 0.5) / 200, 3.998 / 200),
])
def test_plates_just_past_targets(name, alpha, beta, cases, capsys):
    status, figures, out, err = plates(cases, name, ["TOP:BOT"], capsys)
    assert status == 0, err
    assert figures["alpha"] == pytest.approx(alpha, rel=1e-4)
    assert figures["beta"] == pytest.approx(beta, rel=1e-4)
    above = "above" in name
    assert (figures["alpha"] > 0.01) == above
    assert (figures["beta"] > 0.02) == above


def test_plates_count_substrate_nets_only(cases, capsys):
    # the substrate named as VSS alone leaves the 2.43 fF to untied_substrate out
    status, figures, out, err = measured(["plates", "--netlist", cases / "plates_hand.spice", "--plates", "A:PA",
                                          "--substrate", "VSS"], capsys)
    assert status == 0, err
    assert figures["alpha"] == pytest.approx(5.67 / 810, rel=1e-4)
    assert figures["alpha_all"] == pytest.approx(8.1 / 810, rel=1e-4)


def test_plates_count_both_devices_of_a_stacked_unit(cases, capsys):
    # 2 fF/um2: 10 x 10 um2 below, 10 x 5 um2 above and 10 fF of wiring, 310 fF in all
    status, figures, out, err = plates(cases, "plates_stacked.spice", ["TOP:BOT"], capsys)
    assert status == 0, err
    assert figures["alpha"] == pytest.approx(3 / 310, abs=5e-6)
    assert figures["beta"] == pytest.approx(0.6 / 310, abs=5e-6)
    assert "in 2 MIM devices" in out


# A:PA has the larger alpha and beta, B:PB the larger alpha_all, so each order
# puts one worst ratio on the first pair and another on the second
@pytest.mark.parametrize("pairs", [["A:PA", "B:PB"], ["B:PB", "A:PA"]], ids=["a first", "b first"])
def test_plates_take_worst_pair(pairs, cases, capsys):
    status, figures, out, err = plates(cases, "plates_hand.spice", pairs, capsys)
    assert status == 0, err
    assert figures == pytest.approx({"alpha": 0.01, "alpha_all": 0.012, "beta": 0.02}, rel=1e-4)
    assert "plates: largest alpha on a:pa, largest alpha_all on b:pb, largest beta on a:pa" in out


@pytest.mark.parametrize("name, pairs, says", [
    ("plates_no_flying.spice",   ["TOP:BOT"],         "no sky130_fd_pr__cap_mim_m3_1 between top and bot"),
    ("plates_garbled.spice",     ["TOP:BOT"],         "capacitor line 'Cw1 BOT untied_substrate 2..5f'"),
    ("plates_garbled_mim.spice", ["TOP:BOT"],         "w=nine in .* is not a number"),
    ("plates_missing.spice",     ["TOP:BOT"],         "cannot read .*plates_missing.spice"),
    ("plates_schematic.spice",   ["TOP:BOT"],         "no wiring capacitor"),
    ("plates_hand.spice",        ["A:PA", "C:PC"],    "no net c, pc"),
    ("plates_hand.spice",        ["A:PA", "A:PB"],    "a plate is named twice"),
], ids=["flying missing", "garbled capacitor", "garbled mim", "missing file", "schematic", "unknown plate",
        "plate twice"])
def test_plates_cannot_run(name, pairs, says, cases, capsys):
    failed(["plates", "--netlist", cases / name, "--plates", *pairs, *SUBSTRATE], capsys, says)


@pytest.mark.parametrize("substrate, says", [
    (["GND"],       "no net gnd"),
    (["VSS", "PA"], "a plate is also named as substrate"),
], ids=["unknown substrate", "plate as substrate"])
def test_plates_substrate_cannot_run(substrate, says, cases, capsys):
    failed(["plates", "--netlist", cases / "plates_hand.spice", "--plates", "A:PA", "--substrate", *substrate],
           capsys, says)


def test_plates_without_top_drops_what_beta_counts(cases, tmp_path, capsys):
    bare = tmp_path / "bare.spice"
    status, figures, out, err = measured(["plates", "--netlist", cases / "plates_hand.spice", "--plates", "A:PA",
                                          "B:PB", *SUBSTRATE, "--without-top", bare], capsys)
    assert status == 0, err
    names = {line.split()[0] for line in bare.read_text().splitlines() if line.startswith("Cw")}

    # Cw3, Cw4, Cw5 and Cw8 load a top plate; Cw0 and Cw6 join a pair and stay
    assert names == {"Cw0", "Cw1", "Cw2", "Cw6", "Cw7", "Cw9", "Cw10"}
    status, figures, out, err = measured(["plates", "--netlist", bare, "--plates", "A:PA", "B:PB", *SUBSTRATE],
                                         capsys)
    assert status == 0, err
    assert figures["beta"] == 0.0
    assert figures["alpha_all"] == pytest.approx(0.01, rel=1e-4)
    assert "b:pb flying 0.5000 pF in 2 MIM devices, 0.0000 fF on the top plate, 1.9500 fF on the bottom" in out


def test_plates_as_signoff_command(cases):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_NETLIST=str(cases / "plates_hand.spice"))
    result = subprocess.run([sys.executable, "-m", "segpumpkit.measure", "plates", "--plates", "A:PA", "B:PB",
                             *SUBSTRATE], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE) == [
        ("alpha", "0.01000"), ("alpha_all", "0.01200"), ("beta", "0.02000")]


# ------------------------------------------------------------------------------
# Switching power
# ------------------------------------------------------------------------------

# hand figures at 20 MHz: na swings 1.8 V, nb 0.9 V in the opposite sense, so
# 2.7 V across Cw1, which goes to na and nb as 1.8 to 0.9
#   Cw0 na-0    10 fF  20 MHz x 10 fF x 1.8^2 = 0.648 uW, on na
#   Cw1 na-nb    5 fF  20 MHz x 5 fF x 2.7^2  = 0.729 uW, 0.486 on na and 0.243 on nb
#   Cw2 nb-vss  20 fF  20 MHz x 20 fF x 0.9^2 = 0.324 uW, on nb
#   Cw3 nb-nb    7 fF  no voltage across it
TWO_NETS = {
    "cap_one_ff":     15.0,
    "power_one_uw":   0.648 + 0.486,
    "cap_two_ff":     25.0,
    "power_two_uw":   0.243 + 0.324,
    "cap_rails_ff":   30.0,
    "power_rails_uw": 0.0,
    "cap_total_ff":   35.0,
    "power_total_uw": 1.701,
}

CLASSES = ["one:na", "two:NB", "rails:vss,gnd"]


def switching_raw(path, period, drop=()):
    """Six periods: na rises to 1.8 V at a tenth of the period and falls at six
    tenths, nb falls from 0.9 V as na rises, MID rides 1.8 V above na."""
    corners = np.array([0, 0.1, 0.12, 0.6, 0.62])
    time = np.concatenate([period * (index + corners) for index in range(6)] + [[6 * period]])
    level = np.interp(time % period, period * np.array([*corners, 1]), [0, 0, 1, 1, 0, 0])
    vectors = {
        "time":        time,
        "v(na)":       1.8 * level,
        "v(nb)":       0.9 * (1 - level),
        "v(vss)":      np.zeros_like(time),
        "v(xdut.mid)": 1.8 + 1.8 * level,
    }
    write_ascii_raw(path, {name: values for name, values in vectors.items() if name not in drop})
    return path


def power(netlist, raw, classes=CLASSES, period="50n", extra=()):
    seconds = measure.spice_number(period)
    return ["power", "--netlist", netlist, "--raw", raw, "--period", period, "--start", f"{seconds:g}",
            "--stop", f"{5 * seconds:g}", *extra, "--classes", *classes]


@pytest.mark.parametrize("netlist, period, scale", [
    ("power_two_nets.spice",         "50n",  1.0),
    ("power_two_nets_doubled.spice", "50n",  2.0),
    ("power_two_nets.spice",         "100n", 0.5),
], ids=["hand", "double capacitance", "half frequency"])
def test_power_matches_hand_figures(netlist, period, scale, cases, tmp_path, capsys):
    raw = switching_raw(tmp_path / "switching.raw", measure.spice_number(period))
    status, figures, out, err = measured(power(cases / netlist, raw, period=period), capsys)
    assert status == 0, err
    capacitance = 2.0 if "doubled" in netlist else 1.0
    expected = {name: value * (scale if name.startswith("power") else capacitance)
                for name, value in TWO_NETS.items()}
    expected["cap_flying_pf"] = 0.0
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-9), name
    if scale != 1.0:
        assert figures["power_total_uw"] != pytest.approx(TWO_NETS["power_total_uw"], rel=1e-3)
    assert f"power: class rails, 2 nets, {expected['cap_rails_ff']:.4f} fF, 0.0000 uW" in out


@pytest.mark.parametrize("classes", [["one:na", "two:nb"], ["two:nb", "one:na"]], ids=["na first", "nb first"])
def test_power_split_is_the_same_in_both_orders(classes, cases, tmp_path, capsys):
    raw = switching_raw(tmp_path / "switching.raw", 50e-9)
    status, figures, out, err = measured(power(cases / "power_two_nets.spice", raw, classes), capsys)
    assert status == 0, err
    assert figures["power_one_uw"] == pytest.approx(1.134, rel=1e-3)
    assert figures["power_two_uw"] == pytest.approx(0.567, rel=1e-3)
    assert figures["cap_rest_ff"] == pytest.approx(30.0, rel=1e-3)
    assert figures["power_rest_uw"] == pytest.approx(0.0, abs=1e-9)


def test_power_counts_capacitor_within_class_once(cases, tmp_path, capsys):
    raw = switching_raw(tmp_path / "switching.raw", 50e-9)
    status, figures, out, err = measured(power(cases / "power_two_nets.spice", raw, ["both:na,nb"]), capsys)
    assert status == 0, err
    assert figures["cap_both_ff"] == pytest.approx(35.0, rel=1e-3)
    assert figures["power_both_uw"] == pytest.approx(1.701, rel=1e-3)


def test_power_of_cell_in_its_bench(cases, tmp_path, capsys):
    # MID swings 1.8 V with na, so 2.7 V across Cw1 and 1.8 V across Cw2
    #   Cw1 mid-nb    5 fF  0.729 uW, 0.486 on MID and 0.243 on nb
    #   Cw2 mid-vss  20 fF  20 MHz x 20 fF x 1.8^2 = 1.296 uW, on MID
    #   X0 and Cw3   flying 2 fF/um2 x 10.15 um x 10.15 um + 1 fF = 207.045 fF
    # the bench's 1 pF on na would add 64.8 uW
    raw = switching_raw(tmp_path / "switching.raw", 50e-9)
    status, figures, out, err = measured(power(cases / "power_cell.spice", raw, ["plate:na", "inner:xdut.mid"],
                                               extra=["--deck", cases / "power_bench.sp"]), capsys)
    assert status == 0, err
    assert figures == pytest.approx({
        "cap_plate_ff":   10.0,
        "power_plate_uw": 0.648,
        "cap_inner_ff":   25.0,
        "power_inner_uw": 0.486 + 1.296,
        "cap_rest_ff":    35.0,
        "power_rest_uw":  0.243,
        "cap_total_ff":   35.0,
        "power_total_uw": 2.673,
        "cap_flying_pf":  0.207045,
    }, rel=1e-3)
    assert "power: flying 0.2070 pF in 1 MIM devices, counted apart" in out


@pytest.mark.parametrize("netlist, classes, says", [
    ("power_two_nets.spice",  ["one:na", "two:nb,na"],  "net na is named in class one and again in class two"),
    ("power_two_nets.spice",  ["one:na,na"],            "net na is named in class one and again in class one"),
    ("power_two_nets.spice",  ["one:na", "one:nb"],     "class one is named twice"),
    ("power_two_nets.spice",  ["rest:na"],              "class rest holds the nets that no class names"),
    ("power_two_nets.spice",  ["one:na", "two:nc"],     "no net nc"),
    ("power_garbled.spice",   ["one:na"],               "capacitor cw1 'cw1 na nb 5..f' has no value in farads"),
    ("power_missing.spice",   ["one:na"],               "cannot read .*power_missing.spice"),
    ("power_schematic.spice", ["one:na"],               "no wiring capacitor"),
    ("power_cell.spice",      ["one:na"],               "no wiring capacitor"),
], ids=["net in two classes", "net twice in a class", "class twice", "rest named", "net missing",
        "garbled netlist", "missing netlist", "schematic", "cell without its bench"])
def test_power_cannot_run(netlist, classes, says, cases, tmp_path, capsys):
    raw = switching_raw(tmp_path / "switching.raw", 50e-9)
    failed(power(cases / netlist, raw, classes), capsys, says)


@pytest.mark.parametrize("text", ["two:", "two", ":na", "two:na,,nb"])
def test_power_class_that_cannot_be_read_fails(text, cases, tmp_path, capsys):
    raw = switching_raw(tmp_path / "switching.raw", 50e-9)
    with pytest.raises(SystemExit) as stop:
        measure.main([str(argument) for argument in power(cases / "power_two_nets.spice", raw, [text])])
    assert stop.value.code == 2
    assert f"measure power: error: argument --classes: '{text}' is not NAME:NET,NET" in capsys.readouterr().err


@pytest.mark.parametrize("drop, classes, says", [
    (["v(nb)"],  CLASSES,    r"no vector v\(nb\), a net of class two"),
    (["v(vss)"], ["one:na"], r"no vector v\(vss\), a net of class rest"),
], ids=["class net", "net of the rest"])
def test_power_net_missing_from_raw_fails(drop, classes, says, cases, tmp_path, capsys):
    raw = switching_raw(tmp_path / "switching.raw", 50e-9, drop)
    failed(power(cases / "power_two_nets.spice", raw, classes), capsys, says)


@pytest.mark.parametrize("window, says", [
    (["--start", "100n", "--stop", "100n"], "is empty"),
    (["--start", "100n", "--stop", "125n"], "not a whole number"),
    (["--start", "100n", "--stop", "400n"], "lies outside the run"),
], ids=["empty", "part of a period", "past the run"])
def test_power_window_cannot_run(window, says, cases, tmp_path, capsys):
    raw = switching_raw(tmp_path / "switching.raw", 50e-9)
    arguments = ["power", "--netlist", cases / "power_two_nets.spice", "--raw", raw, "--period", "50n", *window,
                 "--classes", *CLASSES]
    failed(arguments, capsys, says)


@pytest.mark.parametrize("content, says", [
    (None,                                "cannot read raw file"),
    (b"Title: x\nno header at all\n" * 4, "not an ngspice raw file"),
], ids=["missing", "garbled"])
def test_power_bad_raw_fails(content, says, cases, tmp_path, capsys):
    path = tmp_path / "bad.raw"
    if content is not None:
        path.write_bytes(content)
    failed(power(cases / "power_two_nets.spice", path), capsys, says)


# ------------------------------------------------------------------------------
# Raw files of the supply checks
# ------------------------------------------------------------------------------

SUPPLY_CHECKS = {
    "efficiency": ["--output", "vhigh", "--load", "100u", "--cout", "100p", "--sources", "vin:vin", "--start", "0",
                   "--stop", "1u", "--period", "50n"],
    "startup":    ["--node", "vhigh", "--period", "50n", "--settle", "1u"],
    "drift":      ["--node", "vhigh", "--period", "50n", "--before", "1u", "--span", "0.5u"],
    "reverse":    ["--source", "vin", "--start", "0", "--stop", "1u", "--period", "50n"],
    "pwell":      ["--well", "pw1:na"],
}


@pytest.mark.parametrize("content, says", [
    (None,                                "cannot read raw file"),
    (b"Title: x\nno header at all\n" * 4, "not an ngspice raw file"),
], ids=["missing", "garbled"])
@pytest.mark.parametrize("kind", SUPPLY_CHECKS)
def test_supply_check_bad_raw_fails(kind, content, says, tmp_path, capsys):
    path = tmp_path / "bad.raw"
    if content is not None:
        path.write_bytes(content)
    failed([kind, "--raw", path, *SUPPLY_CHECKS[kind]], capsys, says)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, says", [
    (["dead", "--raw", "missing.raw", "--phases", "ph1", "ph2", "--period", "50n", "--start", "0", "--stop", "1u",
      "--vdd", "1.8"], "measure dead: cannot read raw file .*missing.raw"),
    (["efficiency", "--raw", "missing.raw", "--output", "vhigh", "--load", "100u", "--cout", "100p",
      "--sources", "vin:vin", "--start", "0", "--stop", "1u", "--period", "50n"],
     "measure efficiency: cannot read raw file .*missing.raw"),
    (["dead", "--raw", "missing.raw", "--phases", "ph1", "ph2", "--period", "fifty", "--start", "0", "--stop", "1u"],
     "measure dead: error: argument --period: 'fifty' is not a number"),
    (["startup", "--raw", "missing.raw", "--node", "vhigh", "--period", "50n", "--settle", "1u"],
     "measure startup: cannot read raw file .*missing.raw"),
    (["pwell", "--raw", "missing.raw", "--well", "pw1"],
     "measure pwell: error: argument --well: 'pw1' is not WELL:NODE,NODE"),
], ids=["dead", "efficiency", "bad number", "startup", "bad well"])
def test_command_fails_in_one_line(arguments, says, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "segpumpkit.measure", *arguments], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert re.match(says, lines[0]), lines[0]


# ------------------------------------------------------------------------------
# Driver wiring and the extraction's extra input
# ------------------------------------------------------------------------------

def wiring(cases, name, group, capsys):
    return measured(["plates", "--netlist", cases / name, "--plates", "A:PA", "--substrate", "VSS",
                     "--wiring", group], capsys)


def test_wiring_matches_hand_sum(cases, capsys):
    # 3 to VSS, 2 between the two nets once, 4.5 to VIN and 0.4999 to A; the MIM,
    # PA's 10 fF and DA_U0's 1 fF to itself do not count
    status, figures, out, err = wiring(cases, "wiring_hand.spice", "driver:DA_U0,da_u1", capsys)
    assert status == 0, err
    assert figures["driver_ff"] == pytest.approx(9.9999, abs=1e-4)
    status, figures, out, err = wiring(cases, "wiring_hand.spice", "driver:da_u0", capsys)
    assert figures["driver_ff"] == pytest.approx(5.0, abs=1e-4)


@pytest.mark.parametrize("name, above", [("wiring_above.spice", True), ("wiring_below.spice", False)])
def test_wiring_just_past_the_row(name, above, cases, capsys):
    status, figures, out, err = wiring(cases, name, "driver:DA_U0,DA_U1", capsys)
    assert status == 0, err
    assert (figures["driver_ff"] > 25.0) == above
    assert figures["driver_ff"] == pytest.approx(25.0, abs=0.002)


def test_wiring_of_a_missing_net_fails(cases, capsys):
    failed(["plates", "--netlist", cases / "wiring_hand.spice", "--plates", "A:PA", "--substrate", "VSS",
            "--wiring", "driver:DA_U0,DA_X"], capsys, "no net da_x")


@pytest.mark.parametrize("group, says", [
    ("driver:", "is not NAME:NET"),
    ("driver:DA_U0,DA_U0", "names a net twice"),
    ("DA_U0,DA_U1", "is not NAME:NET"),
], ids=["empty", "twice", "no name"])
def test_wiring_group_garbled(group, says, cases, capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(["plates", "--netlist", str(cases / "wiring_hand.spice"), "--plates", "A:PA",
                      "--substrate", "VSS", "--wiring", group])
    assert stop.value.code == 2
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("extracted, schematic, uw, points", [
    ("efficiency_extracted.txt", "efficiency_schematic.txt", 14.5217, 3.2993),
    ("efficiency_schematic.txt", "efficiency_extracted.txt", -14.5217, -3.2993),
], ids=["extracted higher", "schematic higher"])
def test_extra_against_hand_difference(extracted, schematic, uw, points, cases, capsys):
    # 396.0230 - 381.5013 uW and 86.6665 - 83.3672 points
    status, figures, out, err = measured(["extra", "--extracted", cases / extracted, "--schematic",
                                          cases / schematic], capsys)
    assert status == 0, err
    assert figures == pytest.approx({"extra_uw": uw, "extra_points": points}, abs=1e-4)


@pytest.mark.parametrize("name, says", [
    ("efficiency_no_power.txt", "no pin_uw"),
    ("efficiency_garbled.txt", "'381.5O13' is not a number"),
    ("efficiency_twice.txt", "pin_uw printed twice"),
    ("none.txt", "cannot read"),
])
def test_extra_cannot_run(name, says, cases, capsys):
    failed(["extra", "--extracted", cases / name, "--schematic", cases / "efficiency_schematic.txt"], capsys, says)
