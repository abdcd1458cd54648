# ------------------------------------------------------------------------------
# command.py    the measure command and its subcommands
# ------------------------------------------------------------------------------

import argparse
import os
import sys

from .dead import run_dead
from .efficiency import run_efficiency, source_pair
from .extra import run_extra
from .numbers import MeasureError, spice_number
from .plates import net_group, plate_pair, run_plates
from .power import net_class, run_power
from .steps import run_drift, run_reverse, run_startup
from .stress import run_stress
from .wells import run_pwell, well_nodes


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(2)


def number(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def parser():
    environment = os.environ.get
    top = Parser(prog="measure", description="figures of a sign-off run from its ngspice raw file or netlist")
    kinds = top.add_subparsers(dest="kind", required=True)

    stress = kinds.add_parser("stress", help="largest abs(Vgs), abs(Vds) or abs(Vgd) of every MOS device")
    stress.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    stress.add_argument("--deck", default="run.sp")
    stress.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"))
    stress.add_argument("--raw", required=True)

    dead = kinds.add_parser("dead", help="least non-overlap dead time of two clock phases")
    dead.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    dead.add_argument("--raw", required=True)
    dead.add_argument("--phases", nargs=2, required=True, metavar="NODE")
    dead.add_argument("--period", type=number, required=True)
    dead.add_argument("--start", type=number, required=True)
    dead.add_argument("--stop", type=number, required=True)
    dead.add_argument("--vdd", type=number, default=environment("SIGNOFF_VDD"))

    efficiency = kinds.add_parser("efficiency", help="power efficiency and ripple at a DC load")
    efficiency.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    efficiency.add_argument("--raw", required=True)
    efficiency.add_argument("--output", required=True, metavar="NODE")
    efficiency.add_argument("--load", type=number, required=True)
    efficiency.add_argument("--cout", type=number, required=True)
    efficiency.add_argument("--sources", type=source_pair, nargs="+", required=True, metavar="NAME:NODE")
    efficiency.add_argument("--start", type=number, required=True)
    efficiency.add_argument("--stop", type=number, required=True)
    efficiency.add_argument("--period", type=number, required=True)

    startup = kinds.add_parser("startup", help="time to hold 90 %% of the settled output from 0 V")
    startup.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    startup.add_argument("--raw", required=True)
    startup.add_argument("--node", required=True)
    startup.add_argument("--period", type=number, required=True)
    startup.add_argument("--settle", type=number, required=True)

    drift = kinds.add_parser("drift", help="largest output drift before a load step")
    drift.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    drift.add_argument("--raw", required=True)
    drift.add_argument("--node", required=True)
    drift.add_argument("--period", type=number, required=True)
    drift.add_argument("--before", type=number, nargs="+", required=True, metavar="TIME")
    drift.add_argument("--span", type=number, required=True)

    reverse = kinds.add_parser("reverse", help="largest current and charge pushed back into a source")
    reverse.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    reverse.add_argument("--raw", required=True)
    reverse.add_argument("--source", required=True)
    reverse.add_argument("--start", type=number, required=True)
    reverse.add_argument("--stop", type=number, required=True)
    reverse.add_argument("--period", type=number, required=True)

    pwell = kinds.add_parser("pwell", help="largest forward bias of isolated p-wells")
    pwell.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    pwell.add_argument("--raw", required=True)
    pwell.add_argument("--well", type=well_nodes, nargs="+", required=True, metavar="WELL:NODE,NODE")

    plates = kinds.add_parser("plates", help="bottom- and top-plate parasitics over the flying capacitance")
    plates.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"))
    plates.add_argument("--plates", type=plate_pair, nargs="+", required=True, metavar="TOP:BOTTOM")
    plates.add_argument("--substrate", nargs="+", required=True, metavar="NET")
    plates.add_argument("--without-top", default=None, metavar="FILE")
    plates.add_argument("--wiring", type=net_group, nargs="+", default=[], metavar="NAME:NET,NET",
                        help="wiring capacitance on a group of nets, printed as NAME_ff in fF")

    power = kinds.add_parser("power", help="switching power f C dV^2 of the wiring capacitance, by class of nets")
    power.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    power.add_argument("--raw", required=True)
    power.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"))
    power.add_argument("--deck", default=None)
    power.add_argument("--classes", type=net_class, nargs="+", required=True, metavar="NAME:NET,NET")
    power.add_argument("--period", type=number, required=True)
    power.add_argument("--start", type=number, required=True)
    power.add_argument("--stop", type=number, required=True)

    extra = kinds.add_parser("extra", help="input power and efficiency points an extraction adds to a bench")
    extra.add_argument("--extracted", required=True, metavar="LOG", help="measure efficiency's output, extracted")
    extra.add_argument("--schematic", required=True, metavar="LOG", help="measure efficiency's output, schematic")
    return top


COMMANDS = {
    "stress":     run_stress,
    "dead":       run_dead,
    "efficiency": run_efficiency,
    "startup":    run_startup,
    "drift":      run_drift,
    "reverse":    run_reverse,
    "pwell":      run_pwell,
    "plates":     run_plates,
    "power":      run_power,
    "extra":      run_extra,
}


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return COMMANDS[arguments.kind](arguments)
    except MeasureError as error:
        print(f"measure {arguments.kind}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
