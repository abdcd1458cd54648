# ------------------------------------------------------------------------------
# test_bounds.py    parameter bounds of every dataclass
# ------------------------------------------------------------------------------

import pytest

from segpumpkit import DeepNwell, GuardRing, MimArray, Mosfet, SwitchPair
from segpumpkit.guard import BOUNDS as GUARD_BOUNDS
from segpumpkit.guard import StepGuard
from segpumpkit.logic import LevelShifter
from segpumpkit.mim import SIDE_MAX, unit_capacitance
from segpumpkit.mos import FINGER_MIN
from segpumpkit.rings import Rect
from segpumpkit.stage import BypassSwitch


def fails(field, build):
    with pytest.raises(ValueError) as error:
        build()
    assert str(error.value).startswith(f"{field}:"), str(error.value)


# ------------------------------------------------------------------------------
# Mosfet
# ------------------------------------------------------------------------------

def test_mosfet_length_bound():
    Mosfet("nfet_g5v0d10v5", 4.0, 0.5)
    fails("l", lambda: Mosfet("nfet_g5v0d10v5", 4.0, 0.495))
    Mosfet("nfet_01v8", 4.0, 0.15)
    fails("l", lambda: Mosfet("nfet_01v8", 4.0, 0.145))


def test_mosfet_length_grid():
    Mosfet("pfet_g5v0d10v5", 4.0, 0.505)
    fails("l", lambda: Mosfet("pfet_g5v0d10v5", 4.0, 0.502))


def test_mosfet_finger_width_bound():
    Mosfet("nfet_g5v0d10v5", 0.84, 0.5, fingers=2)
    fails("w", lambda: Mosfet("nfet_g5v0d10v5", 0.83, 0.5, fingers=2))


def test_mosfet_finger_width_grid():
    Mosfet("nfet_g5v0d10v5", 20.0, 0.5, fingers=4)
    fails("w", lambda: Mosfet("nfet_g5v0d10v5", 20.0, 0.5, fingers=3))


def test_mosfet_fingers_bound():
    Mosfet("nfet_g5v0d10v5", 1.0, 0.5, fingers=1)
    fails("fingers", lambda: Mosfet("nfet_g5v0d10v5", 1.0, 0.5, fingers=0))
    fails("fingers", lambda: Mosfet("nfet_g5v0d10v5", 1.0, 0.5, fingers=-2))


def test_mosfet_unknown_kind_and_kit():
    fails("kind", lambda: Mosfet("nfet_g5v0d16v0", 4.0, 0.5))
    fails("kit", lambda: Mosfet("nfet_g5v0d10v5", 4.0, 0.5, kit="nokit"))


# ------------------------------------------------------------------------------
# SwitchPair
# ------------------------------------------------------------------------------

def test_switch_pair_finger_bound():
    SwitchPair("nfet_g5v0d10v5", 2 * FINGER_MIN, 0.5, 2, "dnw")
    fails("w", lambda: SwitchPair("nfet_g5v0d10v5", 2 * FINGER_MIN - 0.01, 0.5, 2, "dnw"))


def test_switch_pair_ring():
    fails("ring", lambda: SwitchPair("nfet_g5v0d10v5", 20, 0.5, 4, "ring"))
    fails("ring", lambda: SwitchPair("pfet_g5v0d10v5", 20, 0.5, 4, "dnw"))
    fails("ring", lambda: SwitchPair("nfet_g5v0d10v5", 20, 0.5, 4, "ntap"))


def test_switch_pair_kind_kit_and_names():
    fails("kind", lambda: SwitchPair("nmos", 20, 0.5, 4, "dnw"))
    fails("kit", lambda: SwitchPair("nfet_g5v0d10v5", 20, 0.5, 4, "dnw", kit="nokit"))
    assert SwitchPair("nfet_g5v0d10v5", 20, 0.5, 4, "dnw").name == "nswitch"
    assert SwitchPair("pfet_g5v0d10v5", 40, 0.5, 8, "ntap").name == "pswitch"


# ------------------------------------------------------------------------------
# MimArray
# ------------------------------------------------------------------------------

def test_mim_unit_bounds():
    smallest = unit_capacitance(1.0)
    largest = unit_capacitance(SIDE_MAX)
    MimArray(unit_pf=smallest * 1.001, count=1)
    fails("unit_pf", lambda: MimArray(unit_pf=smallest * 0.999, count=1))
    MimArray(unit_pf=largest * 0.999, count=1)
    fails("unit_pf", lambda: MimArray(unit_pf=largest * 1.001, count=1))


def test_mim_count_and_kit():
    MimArray(unit_pf=2.5, count=1)
    fails("count", lambda: MimArray(unit_pf=2.5, count=0))
    fails("count", lambda: MimArray(unit_pf=2.5, count=-1))
    fails("kit", lambda: MimArray(unit_pf=2.5, count=4, kit="nokit"))


# ------------------------------------------------------------------------------
# GuardRing and DeepNwell
# ------------------------------------------------------------------------------

def test_guard_ring_kind_and_area():
    GuardRing("ptap", Rect(0, 0, 1, 1))
    fails("kind", lambda: GuardRing("nwell", Rect(0, 0, 1, 1)))
    fails("well", lambda: GuardRing("ptap", Rect(0, 0, 1, 1), well=True))
    fails("inner", lambda: GuardRing("ntap", Rect(0, 0, 0, 1)))


def test_deep_nwell_area_bound():
    DeepNwell(Rect(0, 0, 0.005, 0.005))
    fails("inner", lambda: DeepNwell(Rect(0, 0, 0, 1)))
    fails("inner", lambda: DeepNwell(Rect(0, 0, 1, -1)))


# ------------------------------------------------------------------------------
# StepGuard
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field", sorted(GUARD_BOUNDS))
def test_guard_bounds(field):
    low, high = GUARD_BOUNDS[field]
    StepGuard(**{field: low})
    StepGuard(**{field: high})
    step = 1 if field == "ratio" else 0.01
    fails(field, lambda: StepGuard(**{field: low - step}))
    fails(field, lambda: StepGuard(**{field: high + step}))


def test_guard_ratio_is_whole():
    fails("ratio", lambda: StepGuard(ratio=16.5))
    fails("ratio", lambda: StepGuard(ratio=True))


def test_guard_refuses_text():
    fails("compare_w", lambda: StepGuard(compare_w="2"))


def test_guard_refuses_a_wrong_kit():
    fails("kit", lambda: StepGuard(kit="nokit"))


def test_bypass_switch_refuses_a_guard_of_another_kind():
    fails("guard", lambda: BypassSwitch(guard=LevelShifter()))
