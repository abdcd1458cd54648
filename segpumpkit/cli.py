# ------------------------------------------------------------------------------
# cli.py    the segpump command
# ------------------------------------------------------------------------------

import argparse
import os
import sys

from . import rules
from .mim import MimArray, unit_bounds
from .mos import SwitchPair
from .abut import AbuttedStages
from .pump import Pump
from .row import GateRow
from .stage import BypassSwitch, PumpStage
from .tech import KIT

CFLY_UNITS = 4     # units of one flying capacitor


def parser():
    top = argparse.ArgumentParser(prog="segpump", description="SegmentedPumpKit layout primitives for sky130A")
    commands = top.add_subparsers(dest="command", required=True)

    mim = commands.add_parser("mim-array", help="array of cap_mim_m3_1 units")
    mim.add_argument("--unit-pf", type=float, required=True)
    mim.add_argument("--count", type=int, required=True)
    mim.add_argument("--name", default="cfly")
    mim.add_argument("--stack", action="store_true", help="cap_mim_m3_2 over each cap_mim_m3_1 unit")
    mim.add_argument("--out", default=None)
    mim.add_argument("--kit", default=KIT)

    switch = commands.add_parser("switch", help="cross-coupled g5v0d10v5 switch pair")
    switch.add_argument("--kind", required=True)
    switch.add_argument("--w", type=float, required=True)
    switch.add_argument("--l", type=float, required=True)
    switch.add_argument("--fingers", type=int, required=True)
    switch.add_argument("--ring", required=True)
    switch.add_argument("--name", default="")
    switch.add_argument("--out", default=None)
    switch.add_argument("--kit", default=KIT)

    row = commands.add_parser("row", help="a NAND and a chain of inverters as one row of 01v8 gate columns")
    row.add_argument("--count", type=int, default=2, help="inverters after the NAND")
    row.add_argument("--wn", type=float, default=0.42, help="each nMOS width, um")
    row.add_argument("--wp", type=float, default=0.84, help="each pMOS width, um")
    row.add_argument("--thick", action="store_true", help="g5v0d10v5 devices at L = 0.5 um")
    row.add_argument("--name", default="gaterow")
    row.add_argument("--out", default=None)
    row.add_argument("--kit", default=KIT)

    pump = commands.add_parser("pump", help="the charge pump block, netlist only so far")
    pump.add_argument("--stages", type=int, required=True)
    pump.add_argument("--cfly-pf", type=float, required=True)
    pump.add_argument("--no-bypass", dest="bypass", action="store_false")
    pump.add_argument("--stack", action="store_true", help="stacked MIM units in the flying capacitors")
    pump.add_argument("--out", default=None)
    pump.add_argument("--kit", default=KIT)

    stage = commands.add_parser("stage", help="one pump stage with its drivers, bypass switch and shifter")
    stage.add_argument("--cfly-pf", type=float, required=True)
    stage.add_argument("--no-bypass", dest="bypass", action="store_false")
    stage.add_argument("--stack", action="store_true", help="stacked MIM units in the flying capacitors")
    stage.add_argument("--out", default=None)
    stage.add_argument("--kit", default=KIT)

    stages = commands.add_parser("stages", help="pump stages abutted in one row, joined by their rails")
    stages.add_argument("--count", type=int, default=3, help="stages, 2 or 3")
    stages.add_argument("--cfly-pf", type=float, required=True, help="each flying capacitor, pF")
    stages.add_argument("--stack", action="store_true", help="stacked MIM units in the flying capacitors")
    stages.add_argument("--name", default="stage3")
    stages.add_argument("--out", default=None)
    stages.add_argument("--kit", default=KIT)

    check = commands.add_parser("check", help="the library's rule check on a GDS file: guard rings, capm.10, cap2m.8")
    check.add_argument("gds")
    return top


def flying_capacitor(total_pf, kit, stack=False):
    smallest, largest = (CFLY_UNITS * bound for bound in unit_bounds(stack)[:2])
    if not smallest <= total_pf <= largest:
        raise ValueError(f"cfly_pf: {total_pf} pF is outside {smallest:.4f} to {largest:.2f} pF, "
                         f"what {CFLY_UNITS} MIM units hold")
    return MimArray(unit_pf=total_pf / CFLY_UNITS, count=CFLY_UNITS, name="cfly_stacked" if stack else "cfly",
                    stack=stack, kit=kit)


def build(arguments):
    if arguments.command == "pump":
        return Pump(stages=arguments.stages, cfly=flying_capacitor(arguments.cfly_pf, arguments.kit, arguments.stack),
                    bypass=arguments.bypass, kit=arguments.kit)
    if arguments.command == "stage":
        switch = BypassSwitch(kit=arguments.kit) if arguments.bypass else None
        return PumpStage(cfly=flying_capacitor(arguments.cfly_pf, arguments.kit, arguments.stack), bypass=switch,
                         kit=arguments.kit)
    if arguments.command == "stages":
        stage = PumpStage(cfly=flying_capacitor(arguments.cfly_pf, arguments.kit, arguments.stack),
                          bypass=BypassSwitch(kit=arguments.kit), kit=arguments.kit)
        return AbuttedStages(count=arguments.count, stage=stage, name=arguments.name, kit=arguments.kit)
    if arguments.command == "row":
        return GateRow(count=arguments.count, wn=arguments.wn, wp=arguments.wp, thick=arguments.thick, name=arguments.name,
                       kit=arguments.kit)
    if arguments.command == "mim-array":
        return MimArray(unit_pf=arguments.unit_pf, count=arguments.count, name=arguments.name, stack=arguments.stack,
                        kit=arguments.kit)
    return SwitchPair(kind=arguments.kind, w=arguments.w, l=arguments.l, fingers=arguments.fingers,
                      ring=arguments.ring, name=arguments.name, kit=arguments.kit)


def run_check(path):
    try:
        findings, counts = rules.check(path)
    except (OSError, ValueError) as error:
        print(f"segpump check: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"{path}: {finding}")
    if findings:
        return 1
    print(f"{path}: {counts['devices']} g5v0d10v5 device regions and {counts['deep n-wells']} deep n-wells, "
          f"each inside its guard ring; {counts['capm']} capm and {counts['capm2']} capm2 shapes checked, "
          f"clear of capm.10 and cap2m.8")
    return 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "check":
        return run_check(arguments.gds)
    try:
        part = build(arguments)
    except ValueError as error:
        print(f"segpump: error: {error}", file=sys.stderr)
        return 2
    part.write(arguments.out or os.path.join("build", part.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
