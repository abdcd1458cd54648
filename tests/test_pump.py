# ------------------------------------------------------------------------------
# test_pump.py    bounds and netlists of the pump core parts
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from segpumpkit import MimArray
from segpumpkit.logic import PMOS_L, Driver, EnableLatch, Inverter, Nand, Nor, fingered
from segpumpkit.noc import LONG_MAX, NonOverlapClock
from segpumpkit.pump import Pump
from segpumpkit.stage import BypassSwitch, PumpStage

ROOT = pathlib.Path(__file__).parent.parent
PUMP = ["pump", "--stages", "3", "--cfly-pf", "10", "--no-bypass"]


def fails(field, build):
    with pytest.raises(ValueError) as error:
        build()
    assert str(error.value).startswith(f"{field}:"), str(error.value)


def segpump(arguments, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "segpumpkit", *arguments], cwd=folder,
                          capture_output=True, text=True, env=environment)


# ------------------------------------------------------------------------------
# Gates and drivers
# ------------------------------------------------------------------------------

def test_fingers_of_at_most_five_microns():
    assert fingered("nfet_01v8", 5.0, 0.15).fingers == 1
    assert fingered("nfet_01v8", 5.01, 0.15).fingers == 2
    assert fingered("pfet_g5v0d10v5", 20.0, 0.5).fingers == 4
    fails("w", lambda: fingered("nfet_01v8", 0.0, 0.15))
    fails("w", lambda: fingered("nfet_01v8", 0.41, 0.15))


def test_gates_refuse_short_channel_and_wrong_kit():
    Inverter(0.42, 0.84)
    fails("l", lambda: Inverter(0.42, 0.84, l=0.14))
    fails("kit", lambda: Nand(0.5, 0.5, kit="nokit"))
    fails("kit", lambda: Nor(0.5, 1.0, kit="nokit"))
    fails("kit", lambda: EnableLatch(kit="nokit"))


def test_thin_pmos_no_shorter_than_the_leakage_length():
    assert Inverter(0.42, 0.84).pmos.l == PMOS_L
    assert Inverter(0.42, 0.84, l=0.5).pmos.l == 0.5
    assert Inverter(0.42, 0.84, lp=0.15).pmos.l == 0.15
    assert Nor(0.5, 2.0).pmos.l == PMOS_L
    assert Nand(1.0, 1.0, l=0.5, thick=True).pmos.l == 0.5
    assert Driver().pull_up.l == PMOS_L


def test_driver_taper_bounds():
    Driver(taper=1.5)
    Driver(taper=10)
    fails("taper", lambda: Driver(taper=1.49))
    fails("taper", lambda: Driver(taper=10.01))


def test_enable_latch_enables_in_a_phase_and_disables_in_a_dead_time():
    lines = EnableLatch().devices("E", "EN", "SHARE", "ENL", "ENB", "VIN", "VSS")
    devices = {line.split()[0]: line.split()[1:5] for line in lines}
    # both input devices next to the stored node on the complement of SHARE,
    # so the nMOS passes an enable in a phase and the pMOS a disable in a dead time
    assert devices["XMNEIB"][:2] == ["E_X", "E_DB"] and devices["XMPEIB"][:2] == ["E_X", "E_DB"]
    assert devices["XMNEC"][:2] == ["E_DB", "SHARE"]
    # each middle node held at its rail while its side is shut
    assert devices["XMNEIK"] == ["EI_N", "SHARE", "VSS", "VSS"]
    assert devices["XMPEIK"] == ["EI_P", "SHARE", "VIN", "VIN"]
    # a weak keeper, no clocked stack, holds the stored node
    assert devices["XMNEK"][1] == "ENL" and devices["XMPEK"][1] == "ENL"
    assert not any(name.startswith(("XMPEF", "XMNEF")) for name in devices)
    # the disable follows the enable through one more inverter
    assert devices["XMNEL"][:2] == ["ENB", "ENL"] and devices["XMPEL"][:2] == ["ENB", "ENL"]


def test_driver_holds_plate_low_when_disabled():
    # pull-down gate is OR(other phase, disable): its NOR takes both
    lines = Driver().devices("DA", "P1", "P2", "EN", "ENB", "PA", "VIN", "VSS")
    nor_inputs = {line.split()[2] for line in lines if line.startswith("XMNDAD0")}
    assert nor_inputs == {"P2", "ENB"}


# ------------------------------------------------------------------------------
# Clock generator
# ------------------------------------------------------------------------------

def test_clock_delay_bounds():
    NonOverlapClock(delay=(0.15,))
    NonOverlapClock(delay=(LONG_MAX,))
    fails("delay", lambda: NonOverlapClock(delay=()))
    fails("delay", lambda: NonOverlapClock(delay=(0.145,)))
    fails("delay", lambda: NonOverlapClock(delay=(LONG_MAX + 0.005,)))
    fails("delay", lambda: NonOverlapClock(delay=(1.002,)))


def test_clock_chain_is_non_inverting():
    # two inverters a stage: the feedback keeps its sense whatever the stage count
    for delay in ((3.8,), (0.15, 3.8), (0.15, 0.15, 3.8)):
        text = NonOverlapClock(delay=delay).spice()
        chain = [line for line in text.splitlines() if line.startswith("XMNL1")]
        assert len(chain) == 2 * len(delay)


# ------------------------------------------------------------------------------
# Stage and pump
# ------------------------------------------------------------------------------

def test_stage_refuses_what_it_cannot_draw():
    fails("cfly", lambda: PumpStage(cfly=10e-12))
    fails("w", lambda: PumpStage(switch_n=0.4))
    fails("kit", lambda: PumpStage(kit="nokit"))


def test_stage_netlist_holds_both_flying_capacitors():
    text = PumpStage().spice()
    assert "XC1 A PA cfly" in text and "XC2 B PB cfly" in text
    assert text.startswith(".subckt stage NIN NOUT P1 P2 EN VIN VSS")


def test_pump_bounds():
    Pump(stages=1, bypass=False)
    Pump(stages=3, bypass=False)
    fails("stages", lambda: Pump(stages=0, bypass=False))
    fails("stages", lambda: Pump(stages=4, bypass=False))
    fails("stages", lambda: Pump(stages=2.0, bypass=False))
    fails("cfly", lambda: Pump(cfly=10, bypass=False))
    fails("kit", lambda: Pump(bypass=False, kit="nokit"))


def test_bypass_stage_holds_its_switch_guard_and_shifter():
    text = PumpStage(bypass=BypassSwitch()).spice()
    assert text.startswith(".subckt stage NIN NOUT P1 P2 EN SEL LOWV VHIGH VLOW VCAS FLOOR VIN VSS\n")
    assert "XBGD NOUT SEL BGO VHIGH VLOW VCAS FLOOR VIN VSS guard\n" in text
    assert "XBSH BGO LOWV BG BGB VHIGH VLOW VCAS FLOOR VIN VSS shifter\n" in text
    assert "XMB VHIGH BG NOUT BW " in text
    assert "XC1 A PA cfly" in text and "XC2 B PB cfly" in text


def test_pump_bounds_with_the_bypass_path():
    Pump()
    Pump(stages=3, cfly=MimArray(unit_pf=2.5, count=4), bypass=True)
    fails("stages", lambda: Pump(stages=1))
    fails("stages", lambda: Pump(stages=2, bypass=True))
    fails("kit", lambda: Pump(kit="nokit"))


@pytest.mark.parametrize("bypass, stage", [
    (True,  PumpStage()),
    (False, PumpStage(bypass=BypassSwitch())),
])
def test_pump_refuses_a_stage_whose_bypass_switch_differs(bypass, stage):
    with pytest.raises(ValueError, match=f"^stage: its bypass switch does not match bypass={bypass}"):
        Pump(bypass=bypass, stage=stage)


def test_pump_refuses_a_stage_with_another_capacitor():
    stage = PumpStage(cfly=MimArray(unit_pf=2.0, count=4))
    fails("stage", lambda: Pump(bypass=False, stage=stage))


def test_pump_chains_its_stages():
    text = Pump(stages=3, bypass=False).top()
    assert "XS1 VIN N1 PH1 PH2 EN1 VIN VSS stage" in text
    assert "XS2 N1 N2 PH1 PH2 EN2 VIN VSS stage" in text
    assert "XS3 N2 VHIGH PH1 PH2 EN3 VIN VSS stage" in text
    assert "XS1 VIN VHIGH" in Pump(stages=1, bypass=False).top()


def test_pump_chains_its_stages_through_the_bypass_switches():
    lines = Pump().top().splitlines()
    assert "XRAIL VHIGH VLOW VCAS FLOOR LOWV VIN VSS rail" in lines
    assert "XB1GD VIN S1 B1GO VHIGH VLOW VCAS FLOOR VIN VSS guard" in lines
    assert "XB1SH B1GO LOWV B1G B1GB VHIGH VLOW VCAS FLOOR VIN VSS shifter" in lines
    assert [line for line in lines if line.startswith("XMB1 ")][0].startswith("XMB1 VHIGH B1G VIN B1W ")
    stages = [line for line in lines if line.startswith("XS")]
    assert stages == ["XS1 VIN N1 PH1 PH2 EN1 S2 LOWV VHIGH VLOW VCAS FLOOR VIN VSS stage",
                      "XS2 N1 N2 PH1 PH2 EN2 S3 LOWV VHIGH VLOW VCAS FLOOR VIN VSS stage",
                      "XS3 N2 N3 PH1 PH2 EN3 S4 LOWV VHIGH VLOW VCAS FLOOR VIN VSS stage"]


@pytest.mark.parametrize("bypass", [True, False])
def test_every_instance_matches_its_subckt(bypass):
    # a port count off by one only shows once ngspice reads the deck
    ports, instances = {}, []
    for line in Pump(bypass=bypass).spice().splitlines():
        words = line.split()
        if line.startswith(".subckt "):
            ports[words[1]] = len(words) - 2
        elif line.startswith("X") and "=" not in line:
            instances.append(words)
    assert instances
    for words in instances:
        assert words[-1] in ports, words
        assert len(words) - 2 == ports[words[-1]], words


# ------------------------------------------------------------------------------
# segpump pump
# ------------------------------------------------------------------------------

def test_pump_command_writes_the_netlist_only(tmp_path):
    result = segpump([*PUMP, "--out", "out"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["pump3.spice"]
    assert "GDS and LEF of the pump are not built yet" in result.stdout
    text = (tmp_path / "out" / "pump3.spice").read_text()
    assert ".subckt pump3 VIN VSS CLK BIT1 BIT2 VHIGH" in text
    for part in ("cfly", "stage", "noc", "decoder"):
        assert f".subckt {part} " in text


@pytest.mark.parametrize("arguments, field", [
    (["pump", "--stages", "0", "--cfly-pf", "10", "--no-bypass"], "stages"),
    (["pump", "--stages", "4", "--cfly-pf", "10", "--no-bypass"], "stages"),
    (["pump", "--stages", "3", "--cfly-pf", "400", "--no-bypass"], "cfly_pf"),
    (["pump", "--stages", "3", "--cfly-pf", "0.001", "--no-bypass"], "cfly_pf"),
    ([*PUMP, "--kit", "nokit"], "kit"),
])
def test_pump_command_bad_parameter_writes_nothing(arguments, field, tmp_path):
    result = segpump([*arguments, "--out", "out"], tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"segpump: error: {field}:")
    assert list(tmp_path.iterdir()) == []
