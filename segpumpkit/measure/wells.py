# ------------------------------------------------------------------------------
# wells.py    forward bias of isolated p-wells
# ------------------------------------------------------------------------------

import argparse
from dataclasses import dataclass

import numpy as np

from .numbers import MeasureError, microseconds
from .options import in_folder
from .raw import read_raw


def well_nodes(text):
    well, colon, nodes = text.partition(":")
    nodes = nodes.split(",")
    if not colon or not well or not all(nodes):
        raise argparse.ArgumentTypeError(f"'{text}' is not WELL:NODE,NODE")
    return well.lower(), [node.lower() for node in nodes]


@dataclass(frozen=True)
class Bias:
    well:  str
    node:  str
    volts: float
    time:  float


def well_bias(waveforms, wells):
    """Largest v(well) - v(node) of each well and n+ node over the whole run."""
    found = []
    for well, nodes in wells:
        try:
            body = waveforms.node(well)
        except MeasureError as error:
            raise MeasureError(f"{error}, the well {well}") from None
        for node in nodes:
            try:
                difference = body - waveforms.node(node)
            except MeasureError as error:
                raise MeasureError(f"{error}, an n+ node of well {well}") from None
            index = int(np.argmax(difference))
            found.append(Bias(well, node, float(difference[index]), float(waveforms.time[index])))
    return found


def run_pwell(arguments):
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    names = [well for well, _ in arguments.well]
    if len(set(names)) != len(names):
        raise MeasureError("a well is named twice in --well")

    found = well_bias(read_raw(raw), arguments.well)
    worst = max(found, key=lambda bias: bias.volts)
    print(f"pwell: {len(found)} well and node pairs, largest forward bias from well {worst.well} "
          f"to node {worst.node} at {microseconds(worst.time)}")
    print(f"pwell_fwd_v = {worst.volts:.4f}")
    return 0
