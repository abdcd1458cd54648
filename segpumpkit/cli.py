# ------------------------------------------------------------------------------
# cli.py    the segpump command
# ------------------------------------------------------------------------------

import argparse
import os
import sys

from . import rules
from .mim import MimArray
from .mos import SwitchPair
from .tech import KIT


def parser():
    top = argparse.ArgumentParser(prog="segpump", description="SegmentedPumpKit layout primitives for sky130A")
    commands = top.add_subparsers(dest="command", required=True)

    mim = commands.add_parser("mim-array", help="array of cap_mim_m3_1 units")
    mim.add_argument("--unit-pf", type=float, required=True)
    mim.add_argument("--count", type=int, required=True)
    mim.add_argument("--name", default="cfly")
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

    check = commands.add_parser("check", help="the library's guard-ring rule check on a GDS file")
    check.add_argument("gds")
    return top


def build(arguments):
    if arguments.command == "mim-array":
        return MimArray(unit_pf=arguments.unit_pf, count=arguments.count, name=arguments.name, kit=arguments.kit)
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
          f"each inside its guard ring")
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
