# ------------------------------------------------------------------------------
# extra.py    input and efficiency an extraction adds to a bench
# ------------------------------------------------------------------------------

import math
import re

from .netlist import read_text
from .numbers import MeasureError

FIGURES = ("efficiency_pct", "pin_uw")


def figures(path):
    """The efficiency and input power that measure efficiency printed, each exactly once."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise MeasureError(f"{path}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: {match[1]} '{match[2]}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match[1]} is {value}")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def run_extra(arguments):
    extracted = figures(arguments.extracted)
    schematic = figures(arguments.schematic)
    print(f"extra: extracted {extracted['pin_uw']:.4f} uW at {extracted['efficiency_pct']:.4f} %, "
          f"schematic {schematic['pin_uw']:.4f} uW at {schematic['efficiency_pct']:.4f} %")
    print(f"extra_uw = {extracted['pin_uw'] - schematic['pin_uw']:.4f}")
    print(f"extra_points = {schematic['efficiency_pct'] - extracted['efficiency_pct']:.4f}")
    return 0
