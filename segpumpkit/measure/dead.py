# ------------------------------------------------------------------------------
# dead.py    non-overlap dead time of two clock phases
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .numbers import MeasureError, microseconds
from .options import in_folder, needed
from .raw import read_raw
from .windows import check_window, period_edges


def crossings(time, values, level):
    high = values >= level
    index = np.nonzero(high[1:] != high[:-1])[0]
    before, after = values[index], values[index + 1]
    times = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    rising = high[index + 1]
    return times[rising], times[~rising]


def high_spans(time, values, rises, falls, level):
    starts = np.concatenate([[time[0]] if values[0] >= level else [], rises])
    ends = np.concatenate([falls, [time[-1]] if values[-1] >= level else []])
    return starts, ends


@dataclass(frozen=True)
class Edge:
    dead:    float
    falling: str
    rising:  str
    time:    float


def dead_times(waveforms, phases, period, start, stop, vdd):
    """Dead time at each fall of a phase inside the window, to the next rise of the other."""
    level = vdd / 2
    bounds = period_edges(start, stop, period)
    check_window(waveforms, start, stop)
    signals = [waveforms.node(phase) for phase in phases]
    crossed = [crossings(waveforms.time, values, level) for values in signals]

    # stuck phases
    for phase, (rises, falls) in zip(phases, crossed):
        for low, high in zip(bounds[:-1], bounds[1:]):
            for label, times in (("rising", rises), ("falling", falls)):
                if not np.any((times >= low) & (times < high)):
                    raise MeasureError(f"{phase} has no {label} crossing of {level:g} V in the period "
                                       f"from {microseconds(low)}, the phase is stuck")

    # overlap
    spans = [high_spans(waveforms.time, values, *pair, level) for values, pair in zip(signals, crossed)]
    lower = np.maximum(np.maximum(spans[0][0][:, None], spans[1][0][None, :]), start)
    upper = np.minimum(np.minimum(spans[0][1][:, None], spans[1][1][None, :]), stop)
    overlap = upper > lower
    if np.any(overlap):
        first = np.argmin(np.where(overlap, lower, np.inf))
        length = (upper - lower).flat[first]
        raise MeasureError(f"{phases[0]} and {phases[1]} are both above {level:g} V for {length * 1e9:.4f} ns "
                           f"from {microseconds(lower.flat[first])}, so there is no dead time")

    # edges
    edges = []
    for this, other in ((0, 1), (1, 0)):
        rises, falls = crossed[this]
        other_rises = crossed[other][0]
        for fall in falls[(falls >= start) & (falls < stop)]:
            following = np.searchsorted(other_rises, fall)
            if following == len(other_rises):
                raise MeasureError(f"{phases[other]} never rises after {phases[this]} falls at {microseconds(fall)}")
            rise = other_rises[following]
            again = rises[rises > fall]
            if len(again) and again[0] < rise:
                raise MeasureError(f"{phases[this]} falls at {microseconds(fall)} and rises again at "
                                   f"{microseconds(again[0])} before {phases[other]} rises")
            edges.append(Edge(float(rise - fall), phases[this], phases[other], float(fall)))
    return edges


def run_dead(arguments):
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    vdd = needed(arguments.vdd, "--vdd", "SIGNOFF_VDD")
    if vdd <= 0:
        raise MeasureError(f"vdd {vdd:g} V is not positive")

    phases = [phase.lower() for phase in arguments.phases]
    edges = dead_times(read_raw(raw), phases, arguments.period, arguments.start, arguments.stop, vdd)
    least = min(edges, key=lambda edge: edge.dead)
    print(f"dead: least of {len(edges)} edges from {least.falling} falling at {microseconds(least.time)} "
          f"to {least.rising} rising")
    print(f"dead_ns = {least.dead * 1e9:.4f}")
    return 0
