# ------------------------------------------------------------------------------
# efficiency.py    power efficiency and ripple at a DC load
# ------------------------------------------------------------------------------

import argparse
import re

import numpy as np

from .numbers import MeasureError, microseconds
from .options import in_folder
from .raw import read_raw
from .windows import average, check_window, period_edges, window


# Largest fall of the period-averaged output over the window. The pump draws
# nearly the same input per unit of output current at any output level, so a
# window over a falling output reads high.
FALL_LIMIT = 10e-3


def source_pair(text):
    name, colon, node = text.partition(":")
    if not colon or not name or not node:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME:NODE")
    return name.lower(), node.lower()


def measure_efficiency(waveforms, output, load, cout, sources, start, stop, period):
    edges = period_edges(start, stop, period, least=2)
    check_window(waveforms, start, stop)
    time = waveforms.time

    # input
    powers = {}
    for name, node in sources:
        times, volts = window(time, waveforms.node(node), start, stop)
        amperes = window(time, waveforms.current(name), start, stop)[1]
        powers[name] = -average(times, volts * amperes)
    supplied = sum(powers.values())
    if supplied <= 0:
        raise MeasureError(f"input power {supplied * 1e6:.4f} uW is not positive")

    # output
    vout = waveforms.node(output)
    mean = average(*window(time, vout, start, stop))
    first = average(*window(time, vout, edges[0], edges[1]))
    last = average(*window(time, vout, edges[-2], edges[-1]))

    # rounded to a nanovolt, so that float noise cannot refuse a fall of exactly the limit
    fall = first - last
    if round(fall, 9) > FALL_LIMIT:
        raise MeasureError(f"output falls {fall * 1e3:.1f} mV over the window ({first:.4f} V to {last:.4f} V), "
                           f"more than {FALL_LIMIT * 1e3:g} mV, so no efficiency is read")

    # each period average stands for the middle of its period, so the energy
    # change is taken over the time between those middles
    stored = 0.5 * cout * (last ** 2 - first ** 2) / (stop - start - period)
    delivered = load * mean + stored

    # ripple
    ripples = []
    for low, high in zip(edges[:-1], edges[1:]):
        held = window(time, vout, low, high)[1]
        ripples.append(held.max() - held.min())
    worst = int(np.argmax(ripples))

    return {
        "supplied":  supplied,
        "delivered": delivered,
        "powers":    powers,
        "mean":      mean,
        "first":     first,
        "last":      last,
        "ripple":    ripples[worst],
        "ripple_at": edges[worst],
    }


def run_efficiency(arguments):
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    if arguments.load < 0 or arguments.cout < 0:
        raise MeasureError("load and output capacitor must not be negative")
    names = [name for name, _ in arguments.sources]
    if len(set(names)) != len(names):
        raise MeasureError("a source is named twice in --sources")

    result = measure_efficiency(read_raw(raw), arguments.output.lower(), arguments.load, arguments.cout,
                                arguments.sources, arguments.start, arguments.stop, arguments.period)
    print(f"efficiency: output averages {result['mean']:.4f} V, {result['first']:.4f} V in the first period "
          f"and {result['last']:.4f} V in the last")
    print(f"efficiency: largest ripple in the period from {microseconds(result['ripple_at'])}")
    print(f"efficiency_pct = {100 * result['delivered'] / result['supplied']:.4f}")
    print(f"ripple_mv = {result['ripple'] * 1e3:.4f}")
    print(f"pin_uw = {result['supplied'] * 1e6:.4f}")
    print(f"pout_uw = {result['delivered'] * 1e6:.4f}")
    for name, power in result["powers"].items():
        label = re.sub(r"\W", "_", name)
        print(f"power_{label}_uw = {power * 1e6:.4f}")
    return 0
