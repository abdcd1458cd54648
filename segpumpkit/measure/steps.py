# ------------------------------------------------------------------------------
# steps.py    start-up, drift before load steps and reverse current
# ------------------------------------------------------------------------------

import numpy as np

from .numbers import MeasureError, microseconds
from .options import in_folder
from .raw import read_raw
from .windows import average, check_window, period_averages, period_edges, running_average, window


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def measure_startup(waveforms, node, period, settle):
    """Settled value and the end of the first period of the final run at or above 90 % of it."""
    time, values = waveforms.time, waveforms.node(node)
    end = time[-1]
    if abs(time[0]) > 1e-9 * end:
        raise MeasureError(f"run starts at {microseconds(time[0])}, not at 0, so start-up cannot be timed")
    edges = period_edges(0.0, end, period, least=2)
    period_edges(end - settle, end, period)
    check_window(waveforms, end - settle, end)

    # settled value
    settled = average(*window(time, values, end - settle, end))
    if settled <= 0:
        raise MeasureError(f"{node} averages {settled:.4f} V over the last {microseconds(settle)}, "
                           f"not above 0 V, so nothing started")
    level = 0.9 * settled

    # last upward crossing
    averages = period_averages(time, values, edges)
    above = averages >= level
    if above[0]:
        raise MeasureError(f"{node} averages {averages[0]:.4f} V in the first period, already at or above "
                           f"90 % of its settled {settled:.4f} V, so nothing started")
    if not above[-1]:
        fall = edges[np.nonzero(above)[0][-1] + 1]
        raise MeasureError(f"{node} falls below 90 % of its settled {settled:.4f} V from the period at "
                           f"{microseconds(fall)} on, so it does not stay started to the end of the run")
    last_below = np.nonzero(~above)[0][-1]
    return settled, level, edges[last_below + 2]


def run_startup(arguments):
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    node = arguments.node.lower()
    settled, level, time = measure_startup(read_raw(raw), node, arguments.period, arguments.settle)
    print(f"startup: {node} holds 90 % of its settled {settled:.4f} V, {level:.4f} V, "
          f"from the period ending at {microseconds(time)} on")
    print(f"startup_us = {time * 1e6:.4f}")
    print(f"vhigh_end_v = {settled:.4f}")
    return 0


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def step_drifts(waveforms, node, period, befores, span):
    """Last period average minus the first over the span before each step."""
    values = waveforms.node(node)
    drifts = []
    for before in befores:
        edges = period_edges(before - span, before, period, least=2)
        check_window(waveforms, before - span, before)
        averages = period_averages(waveforms.time, values, edges)
        drifts.append(float(averages[-1] - averages[0]))
    return drifts


def run_drift(arguments):
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    node = arguments.node.lower()
    drifts = step_drifts(read_raw(raw), node, arguments.period, arguments.before, arguments.span)
    for before, drift in zip(arguments.before, drifts):
        print(f"drift: {node} drifts {drift * 1e3:+.4f} mV over the {microseconds(arguments.span)} "
              f"before the step at {microseconds(before)}")
    worst = max(drifts, key=abs)
    print(f"drift_mv = {worst * 1e3:.4f}")
    return 0


# ------------------------------------------------------------------------------
# Reverse current
# ------------------------------------------------------------------------------

def reverse_current(waveforms, source, start, stop, period):
    """Largest one-period mean of the current pushed back into a source, with the end of its period."""
    period_edges(start, stop, period)
    check_window(waveforms, start, stop)
    times, amperes = window(waveforms.time, waveforms.current(source), start, stop)
    ends, averages = running_average(times, amperes, period)
    worst = int(np.argmax(averages))
    return float(averages[worst]), float(ends[worst])


# A period counts as taking charge back above this floor, so that the
# leakage of an open switch cannot join two steps into one run.
CHARGE_FLOOR = 10e-15


def reverse_charge(waveforms, source, start, stop, period):
    """Largest charge back into a source over a run of periods that each take some back, with the run's ends."""
    edges = period_edges(start, stop, period)
    check_window(waveforms, start, stop)
    charges = period_averages(waveforms.time, waveforms.current(source), edges) * np.diff(edges)

    largest, first, last = 0.0, None, None
    total, begin = 0.0, None
    for index, charge in enumerate(charges):
        if charge <= CHARGE_FLOOR:
            total, begin = 0.0, None
            continue
        if begin is None:
            begin = index
        total += charge
        if total > largest:
            largest, first, last = total, begin, index

    if first is None:
        return 0.0, None, None
    return float(largest), float(edges[first]), float(edges[last])


def run_reverse(arguments):
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    source = arguments.source.lower()
    waveforms = read_raw(raw)
    amperes, time = reverse_current(waveforms, source, arguments.start, arguments.stop, arguments.period)
    coulombs, first, last = reverse_charge(waveforms, source, arguments.start, arguments.stop, arguments.period)
    # a source that only delivers takes no current back, and reads 0
    print(f"reverse: largest one-period mean of i({source}) is {amperes * 1e3:+.4f} mA, over the period "
          f"ending at {microseconds(time)}")
    print(f"reverse_ma = {max(amperes, 0.0) * 1e3:.4f}")
    if first is None:
        print(f"reverse: no period took charge back into i({source})")
    else:
        print(f"reverse: largest charge back into i({source}) over the periods "
              f"from {microseconds(first)} to {microseconds(last)}")
    print(f"reverse_pc = {coulombs * 1e12:.4f}")
    return 0
