# ------------------------------------------------------------------------------
# windows.py    windows, clock periods and averages over them
# ------------------------------------------------------------------------------

import numpy as np

from .numbers import MeasureError, microseconds


def period_edges(start, stop, period, least=1):
    if period <= 0:
        raise MeasureError(f"period {period:g} s is not positive")
    if stop <= start:
        raise MeasureError(f"window {microseconds(start)} to {microseconds(stop)} is empty")
    ratio = (stop - start) / period
    count = round(ratio)
    if abs(ratio - count) > 1e-6:
        raise MeasureError(f"window of {microseconds(stop - start)} is not a whole number "
                           f"of {period * 1e9:g} ns periods")
    if count < least:
        raise MeasureError(f"window holds {count} periods, at least {least} needed")
    edges = start + period * np.arange(count + 1)
    edges[-1] = stop
    return edges


def check_window(waveforms, start, stop):
    first, last = waveforms.time[0], waveforms.time[-1]
    slack = 1e-9 * (last - first)
    if start < first - slack or stop > last + slack:
        raise MeasureError(f"window {microseconds(start)} to {microseconds(stop)} lies outside the run, "
                           f"which covers {microseconds(first)} to {microseconds(last)}")


def window(time, values, start, stop):
    """Samples inside the window, with the signal interpolated at both ends."""
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    held = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return times, held


def average(times, values):
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (times[-1] - times[0])


def period_averages(time, values, edges):
    return np.array([average(*window(time, values, low, high)) for low, high in zip(edges[:-1], edges[1:])])


def running_average(times, values, width):
    """Mean over the width before each sample time, from one width into the samples on."""
    charge = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(times) / 2)])
    steps = np.diff(times)

    def integral(at):
        index = np.clip(np.searchsorted(times, at, side="right") - 1, 0, len(times) - 2)
        into = at - times[index]
        slope = np.divide(values[index + 1] - values[index], steps[index],
                          out=np.zeros_like(into), where=steps[index] > 0)
        return charge[index] + values[index] * into + slope * into ** 2 / 2

    first = times[0] + width
    ends = np.concatenate([[first], times[times > first]])
    return ends, (integral(ends) - integral(ends - width)) / width
