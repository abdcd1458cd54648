# ------------------------------------------------------------------------------
# measure.py    sign-off figures of ngspice runs and extracted netlists
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from .tech import MIM_MODEL, MIM_MODELS, mim_parameters


class MeasureError(Exception):
    pass


GROUND = ("0", "gnd")
MOS    = re.compile(r"sky130_fd_pr__[np]fet_")


def microseconds(seconds):
    return f"{seconds * 1e6:.4f} us"


# ------------------------------------------------------------------------------
# SPICE numbers
# ------------------------------------------------------------------------------

SCALES = {
    "t": 1e12,
    "g": 1e9,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")


def spice_number(text):
    """A number with an optional scale factor, read as ngspice reads it (3u, 50n, 1meg, 1.8V)."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value, suffix = float(match[1]), match[2]
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SCALES.get(suffix[:1], 1.0)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

HEADER_FIELDS = {"title", "date", "command", "option", "plotname", "flags", "no. variables", "no. points"}


@dataclass
class Waveforms:
    path:    str
    time:    np.ndarray
    vectors: dict

    def vector(self, name):
        name = name.lower()
        if name not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name}")
        return self.vectors[name]

    def node(self, net):
        net = net.lower()
        if net in GROUND:
            return np.zeros_like(self.time)
        return self.vector(f"v({net})")

    def current(self, source):
        # older ngspice releases name a source current vin#branch in the raw file
        source = source.lower()
        for name in (f"i({source})", f"{source}#branch"):
            if name in self.vectors:
                return self.vectors[name]
        raise MeasureError(f"{self.path}: no vector i({source}) or {source}#branch")


def read_raw(path):
    """Time and vectors of a real, one-plot ngspice raw file, binary or ascii."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror}") from None
    if not data:
        raise MeasureError(f"raw file {path} is empty")

    # header
    markers = [(data.find(word), word) for word in (b"\nBinary:\n", b"\nValues:\n")]
    markers = sorted((place, word) for place, word in markers if place >= 0)
    if not markers:
        raise MeasureError(f"{path}: no Binary: or Values: line, not an ngspice raw file")
    place, word = markers[0]
    try:
        header = data[:place].decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: header is not text, not an ngspice raw file") from None
    fields, names = read_header(path, header)
    body = data[place + len(word):]

    # data
    count, points = len(names), integer(path, fields, "no. points")
    if count != integer(path, fields, "no. variables"):
        raise MeasureError(f"{path}: header counts {fields['no. variables']} variables but lists {count}")
    if points < 2:
        raise MeasureError(f"{path}: empty waveform, {points} points")
    if word == b"\nBinary:\n":
        table = binary_table(path, body, points, count)
    else:
        table = ascii_table(path, body, points, count)

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waveforms(path, time, {name: table[:, index] for index, name in enumerate(names)})


def read_header(path, header):
    lines = header.split("\n")
    fields, names, index = {}, [], 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line:
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{path}: garbled header line '{line}'")
        if key == "variables":
            count = integer(path, fields, "no. variables")
            names = [variable(path, position, lines[index + position] if index + position < len(lines) else "")
                     for position in range(count)]
            index += count
            continue
        if key == "dimensions":
            raise MeasureError(f"{path}: a plot with dimensions is not read, only a plain transient")
        if key not in HEADER_FIELDS:
            raise MeasureError(f"{path}: unknown header field '{key}'")
        fields[key] = value.strip()

    flags = set(fields.get("flags", "").lower().split())
    if "real" not in flags or not flags <= {"real", "padded"}:
        raise MeasureError(f"{path}: flags '{fields.get('flags', '')}' are not read, only real")
    if not names:
        raise MeasureError(f"{path}: header lists no variables")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a variable name appears twice")
    if names[0] != "time":
        raise MeasureError(f"{path}: first variable is {names[0]}, not time, so not a transient run")
    return fields, names


def integer(path, fields, key):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no whole number for '{key}'") from None


def variable(path, position, line):
    words = line.split()
    if len(words) != 3:
        # dims=, grid= and the like change how the data are laid out
        raise MeasureError(f"{path}: variable line '{line.strip()}' is not index, name and type alone")
    if words[0] != str(position):
        raise MeasureError(f"{path}: variable line '{line.strip()}' is out of order")
    return words[1].lower()


def binary_table(path, body, points, count):
    size = points * count * 8
    if len(body) < size:
        raise MeasureError(f"{path}: truncated, {len(body)} of {size} bytes of data")
    if len(body) > size:
        raise MeasureError(f"{path}: data past the {points} points of the header, a second plot is not read")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def ascii_table(path, body, points, count):
    words = body.split()
    size = points * (count + 1)
    if len(words) < size:
        raise MeasureError(f"{path}: truncated, {len(words)} of {size} values")
    if len(words) > size:
        raise MeasureError(f"{path}: data past the {points} points of the header, a second plot is not read")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a real number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    return table[:, 1:]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

WORD = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


@dataclass
class Subcircuit:
    name:  str
    ports: list
    body:  list = field(default_factory=list)


@dataclass
class Circuit:
    subcircuits: dict = field(default_factory=dict)
    top:         list = field(default_factory=list)
    globals:     set  = field(default_factory=lambda: set(GROUND))


@dataclass(frozen=True)
class Device:
    name:  str
    model: str
    nets:  tuple     # drain, gate, source, body


def read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"(^|\s)[;$].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line '{line}' continues nothing")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def words(line):
    return WORD.findall(re.sub(r"\s*=\s*", "=", line))


def read_spice(path, circuit, title=False, include=False, parents=()):
    """Adds the subcircuits and top-level elements of a file. A subcircuit's first definition stays, as in ngspice."""
    text = read_text(path)
    if title:
        text = text.partition("\n")[2]
    current, control = None, False
    for line in logical_lines(text):
        tokens = words(line)
        first = tokens[0].lower()
        if control:
            control = first != ".endc"
            continue

        if first == ".control":
            control = True
        elif first in (".include", ".inc"):
            if include and len(tokens) > 1:
                name = os.path.join(os.path.dirname(path), tokens[1].strip("'\""))
                if name in parents:
                    raise MeasureError(f"{path}: includes {name} within itself")
                read_spice(name, circuit, include=True, parents=(*parents, path))
        elif first == ".subckt":
            if current:
                raise MeasureError(f"{path}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise MeasureError(f"{path}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            current = Subcircuit(tokens[1].lower(), ports)
        elif first == ".ends":
            if not current:
                raise MeasureError(f"{path}: .ends without .subckt")
            circuit.subcircuits.setdefault(current.name, current)
            current = None
        elif first == ".global":
            circuit.globals.update(token.lower() for token in tokens[1:])
        elif first == ".end":
            break
        elif not first.startswith("."):
            (current.body if current else circuit.top).append([token.lower() for token in tokens])

    if control:
        raise MeasureError(f"{path}: .control without .endc")
    if current:
        raise MeasureError(f"{path}: .subckt {current.name} without .ends")


def flat_net(circuit, ports, prefix, name):
    """A subcircuit's net as the raw file names it, from the instance's path and ports."""
    if name in GROUND:
        return "0"
    if name in circuit.globals:
        return name
    return ports.get(name, prefix + name)


def instance(path, tokens, net):
    """Model or subcircuit of an instance line, with its nodes as net names them."""
    plain = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if not plain:
        raise MeasureError(f"instance {path} names no model or subcircuit")
    return plain[-1], [net(node) for node in plain[:-1]]


def called(circuit, model, nodes, path, parents):
    """The subcircuit an instance calls, with its ports bound to the instance's nodes."""
    cell = circuit.subcircuits[model]
    if model in parents:
        raise MeasureError(f"subcircuit {model} contains itself through {path}")
    if len(nodes) != len(cell.ports):
        raise MeasureError(f"instance {path} has {len(nodes)} nodes, subcircuit {model} has {len(cell.ports)} ports")
    return cell, dict(zip(cell.ports, nodes))


def mos_devices(circuit):
    found = []

    def visit(body, prefix, ports, parents):
        def net(name):
            return flat_net(circuit, ports, prefix, name)

        for tokens in body:
            kind = tokens[0][0]
            if kind not in "xm":
                continue
            path = prefix + tokens[0]
            model, nodes = instance(path, tokens, net)

            if MOS.match(model):
                if len(nodes) != 4:
                    raise MeasureError(f"device {path} has {len(nodes)} terminals, "
                                       f"expected drain, gate, source and body")
                found.append(Device(path, model, tuple(nodes)))
            elif kind == "x" and model in circuit.subcircuits:
                cell, bound = called(circuit, model, nodes, path, parents)
                visit(cell.body, path + ".", bound, (*parents, model))
            elif kind == "x" and not model.startswith("sky130_fd_pr__"):
                raise MeasureError(f"instance {path} calls subcircuit {model}, "
                                   f"which neither the deck nor the netlist defines")

    visit(circuit.top, "", {}, ())
    return found


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stress:
    device: Device
    pair:   str
    volts:  float
    time:   float


def device_stress(waveforms, devices):
    found = []
    for device in devices:
        try:
            drain, gate, source = (waveforms.node(net) for net in device.nets[:3])
        except MeasureError as error:
            raise MeasureError(f"{error}, a terminal of {device.name}") from None
        worst = None
        for pair, difference in (("gs", gate - source), ("ds", drain - source), ("gd", gate - drain)):
            magnitude = np.abs(difference)
            index = int(np.argmax(magnitude))
            if worst is None or magnitude[index] > worst.volts:
                worst = Stress(device, pair, float(magnitude[index]), float(waveforms.time[index]))
        found.append(worst)
    return found


def run_stress(arguments):
    deck = in_folder(arguments.dir, arguments.deck, "--deck")
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    netlist = needed(arguments.netlist, "--netlist", "SIGNOFF_NETLIST")

    circuit = Circuit()
    read_spice(netlist, circuit, include=True)
    read_spice(deck, circuit, title=True)
    devices = mos_devices(circuit)
    if not devices:
        raise MeasureError(f"no sky130 MOS device in {deck} and {netlist}")
    if not any("_01v8" in device.model for device in devices):
        raise MeasureError(f"no 01v8 device in {deck} and {netlist}, so vstress_lv_v has nothing to judge")

    found = device_stress(read_raw(raw), devices)
    worst = max(found, key=lambda stress: stress.volts)
    worst_low = max((stress for stress in found if "_01v8" in stress.device.model), key=lambda stress: stress.volts)

    low = sum("_01v8" in device.model for device in devices)
    print(f"stress: {len(devices)} MOS devices, {low} of them 01v8")
    for label, stress in (("device", worst), ("01v8 device", worst_low)):
        print(f"stress: worst {label} {stress.device.name} ({stress.device.model}) {stress.pair} "
              f"{stress.volts:.4f} V at {microseconds(stress.time)}")
    print(f"vstress_v = {worst.volts:.4f}")
    print(f"vstress_lv_v = {worst_low.volts:.4f}")
    return 0


# ------------------------------------------------------------------------------
# Windows and periods
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Dead time
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Efficiency
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Isolated p-wells
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Plate parasitics
# ------------------------------------------------------------------------------

def plate_pair(text):
    top, colon, bottom = text.lower().partition(":")
    if not colon or not top or not bottom or ":" in bottom:
        raise argparse.ArgumentTypeError(f"'{text}' is not TOP:BOTTOM")
    if top == bottom:
        raise argparse.ArgumentTypeError(f"'{text}' names one net as both plates")
    return top, bottom


@dataclass(frozen=True)
class Capacitor:
    nets:   tuple
    farads: float
    mim:    bool


@dataclass
class Plates:
    top:       str
    bottom:    str
    flying:    float = 0.0
    devices:   int   = 0
    on_top:    float = 0.0
    on_bottom: float = 0.0
    to_ground: float = 0.0

    @property
    def label(self):
        return f"{self.top}:{self.bottom}"

    @property
    def alpha(self):
        return self.to_ground / self.flying

    @property
    def alpha_all(self):
        return self.on_bottom / self.flying

    @property
    def beta(self):
        return self.on_top / self.flying


def positive(path, line, key, text):
    try:
        value = spice_number(text)
    except ValueError:
        raise MeasureError(f"{path}: {key}={text} in '{line}' is not a number") from None
    if value <= 0:
        raise MeasureError(f"{path}: {key}={text} in '{line}' is not positive")
    return value


def mim_farads(path, line, parameters, area, offset):
    """C = ca (w + dw) (l + dw) m, the kit model's own form."""
    # The kit model has no perimeter term, though xschem's symbol label shows
    # one. It reads mult only to scale mismatch, so ngspice multiplies by m
    # alone; the library's netlists write m and mult both as the unit count.
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"{path}: MIM device without {key} in '{line}'")
    width, length = (positive(path, line, key, parameters[key]) for key in ("w", "l"))
    count = positive(path, line, "m", parameters.get("m", "1"))
    positive(path, line, "mult", parameters.get("mult", "1"))
    return area * 1e-12 * (width + offset) * (length + offset) * count


def wiring_farads(label, tokens):
    """Value of a capacitor line of name, two nets and a value; label names the line in errors."""
    if len(tokens) != 4:
        raise MeasureError(f"{label} is not name, two nets and a value")
    try:
        farads = spice_number(tokens[3])
    except ValueError:
        raise MeasureError(f"{label} has no value in farads") from None
    if farads < 0:
        raise MeasureError(f"{label} is negative")
    return farads


def plate_capacitors(path):
    """Wiring capacitors and MIM devices of every line at any level, with the nets they join."""
    try:
        area, offset = mim_parameters()
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the kit's MIM parameters: {error}") from None

    capacitors, nets, control = [], set(), False
    for line in logical_lines(read_text(path)):
        tokens = [token.lower() for token in words(line)]
        first = tokens[0]
        if control:
            control = first != ".endc"
            continue

        if first == ".control":
            control = True
        elif first == ".end":
            break
        elif first.startswith("c"):
            farads = wiring_farads(f"{path}: capacitor line '{line}'", tokens)
            capacitors.append(Capacitor(tuple(tokens[1:3]), farads, False))
            nets.update(tokens[1:3])
        elif first.startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token and token != "params:"]
            if not plain:
                raise MeasureError(f"{path}: instance line '{line}' names no model or subcircuit")
            nodes, model = plain[:-1], plain[-1]
            nets.update(nodes)
            if model not in MIM_MODELS:
                continue
            if len(nodes) != 2:
                raise MeasureError(f"{path}: {model} with {len(nodes)} terminals in '{line}'")
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            farads = mim_farads(path, line, parameters, area, offset)
            capacitors.append(Capacitor(tuple(nodes), farads, True))

    if control:
        raise MeasureError(f"{path}: .control without .endc")
    return capacitors, nets


def plate_loads(capacitors, pairs, substrate):
    """Flying capacitance and the capacitance from each plate to the substrate and to every other net."""
    found = []
    for top, bottom in pairs:
        plates = Plates(top, bottom)
        for capacitor in capacitors:
            ends = set(capacitor.nets)
            if ends == {top, bottom}:
                plates.flying += capacitor.farads
                plates.devices += capacitor.mim
            elif ends == {top} or ends == {bottom}:
                continue
            elif top in ends:
                plates.on_top += capacitor.farads
            elif bottom in ends:
                plates.on_bottom += capacitor.farads
                if ends - {bottom} <= substrate:
                    plates.to_ground += capacitor.farads
        if not plates.devices:
            raise MeasureError(f"no {MIM_MODEL} between {top} and {bottom}, the flying capacitor is missing")
        found.append(plates)
    return found


def without_top(text, pairs):
    """The netlist less every wiring capacitor that beta counts, for the drop it causes."""
    tops = {top: bottom for top, bottom in pairs}
    kept = []
    for line in text.split("\n"):
        tokens = line.lower().split()
        if len(tokens) == 4 and tokens[0].startswith("c"):
            ends = set(tokens[1:3])
            counted = [top for top in tops if top in ends and ends != {top, tops[top]} and ends != {top}]
            if counted:
                continue
        kept.append(line)
    return "\n".join(kept)


def run_plates(arguments):
    netlist = needed(arguments.netlist, "--netlist", "SIGNOFF_NETLIST")
    names = [name for pair in arguments.plates for name in pair]
    substrate = {name.lower() for name in arguments.substrate}
    if substrate & set(names):
        raise MeasureError("a plate is also named as substrate")
    if len(set(names)) != len(names):
        raise MeasureError("a plate is named twice in --plates")

    capacitors, nets = plate_capacitors(netlist)
    if all(capacitor.mim for capacitor in capacitors):
        raise MeasureError(f"{netlist}: no wiring capacitor, so a schematic and not an extraction")
    absent = [name for name in names if name not in nets]
    if not substrate & nets:
        absent.append(" or ".join(sorted(substrate)))
    if absent:
        raise MeasureError(f"{netlist}: no net {', '.join(absent)}")

    found = plate_loads(capacitors, arguments.plates, substrate)
    for plates in found:
        print(f"plates: {plates.label} flying {plates.flying * 1e12:.4f} pF in {plates.devices} MIM devices, "
              f"{plates.on_top * 1e15:.4f} fF on the top plate, {plates.on_bottom * 1e15:.4f} fF on the bottom "
              f"of which {plates.to_ground * 1e15:.4f} fF to the substrate")
    if arguments.without_top:
        kept = without_top(read_text(netlist), arguments.plates)
        with open(arguments.without_top, "w") as handle:
            handle.write(kept)
        print(f"plates: wrote {arguments.without_top} without the top plates' parasitics")

    alpha = max(found, key=lambda plates: plates.alpha)
    alpha_all = max(found, key=lambda plates: plates.alpha_all)
    beta = max(found, key=lambda plates: plates.beta)
    print(f"alpha = {alpha.alpha:.5f}")
    print(f"alpha_all = {alpha_all.alpha_all:.5f}")
    print(f"beta = {beta.beta:.5f}")
    print(f"plates: largest alpha on {alpha.label}, largest alpha_all on {alpha_all.label}, "
          f"largest beta on {beta.label}")
    return 0


# ------------------------------------------------------------------------------
# Switching power
# ------------------------------------------------------------------------------

REST = "rest"


def net_class(text):
    name, colon, nets = text.lower().partition(":")
    members = [net.strip() for net in nets.split(",")]
    if not colon or not name.strip() or not all(members):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME:NET,NET")
    return name.strip(), ["0" if net in GROUND else net for net in members]


def cell_capacitors(circuit, lines, bench):
    """Capacitors and MIM devices of the netlist's lines and of every subcircuit called, with nets as in a raw file.

    The bench's own capacitors and devices do not count, and only nets that a
    counted line reaches are nets of the netlist.
    """
    try:
        area, offset = mim_parameters()
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the kit's MIM parameters: {error}") from None
    capacitors, nets = [], set()

    def visit(body, prefix, ports, parents, counted):
        def net(name):
            return flat_net(circuit, ports, prefix, name)

        for tokens in body:
            path, kind, line = prefix + tokens[0], tokens[0][0], " ".join(tokens)

            if kind == "c":
                farads = wiring_farads(f"capacitor {path} '{line}'", tokens)
                if counted:
                    ends = (net(tokens[1]), net(tokens[2]))
                    capacitors.append(Capacitor(ends, farads, False))
                    nets.update(ends)
                continue

            if kind not in "xm":
                if counted:
                    nets.update(net(node) for node in tokens[1:3])
                continue
            model, nodes = instance(path, tokens, net)

            # the kit's model gives both MIM capacitors the same area and width parameters
            if model in MIM_MODELS:
                if len(nodes) != 2:
                    raise MeasureError(f"instance {path} of {model} has {len(nodes)} terminals")
                parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                farads = mim_farads(path, line, parameters, area, offset)
                if counted:
                    capacitors.append(Capacitor(tuple(nodes), farads, True))
                    nets.update(nodes)
            elif kind == "x" and model in circuit.subcircuits:
                cell, bound = called(circuit, model, nodes, path, parents)
                visit(cell.body, path + ".", bound, (*parents, model), True)
            elif kind == "x" and not model.startswith("sky130_fd_pr__"):
                raise MeasureError(f"instance {path} calls subcircuit {model}, "
                                   f"which neither the bench nor the netlist defines")
            elif counted:
                nets.update(nodes)

    visit(lines, "", {}, (), True)
    visit(bench, "", {}, (), False)
    return capacitors, nets


@dataclass
class NetClass:
    name:   str
    nets:   list
    farads: float = 0.0
    watts:  float = 0.0

    @property
    def label(self):
        return re.sub(r"\W", "_", self.name)


@dataclass
class Switching:
    classes: list
    farads:  float
    watts:   float
    flying:  float
    devices: int


def period_swings(time, values, edges):
    """Peak-to-peak swing in each period, with the signal interpolated at both ends of the period."""
    swings = []
    for low, high in zip(edges[:-1], edges[1:]):
        held = window(time, values, low, high)[1]
        swings.append(held.max() - held.min())
    return np.array(swings)


def switching_power(waveforms, capacitors, classes, period, start, stop):
    """Power f C dV^2 of the wiring capacitors, by class of nets.

    dV of a capacitor is the peak-to-peak swing of the voltage across it in one
    period, and its power is f C times the mean of dV^2 over the window's
    periods. A capacitor between two nets that swing alike thus counts nothing,
    and one between two nets that swing in opposite senses counts the sum of
    both swings, squared.

    A class's capacitance is that of every capacitor with an end on one of its
    nets, once even where both ends are. A capacitor between two nets of one
    class gives that class all its power. One between nets of two classes
    splits its power in proportion to each net's own swing, the mean of its
    peak-to-peak swings, so that a capacitor from a switching net to a quiet
    rail falls to the switching net and the classes add up to the total.
    Nets that no class names form the class rest. A capacitor with both ends
    on one net has no voltage across it and counts nowhere. MIM devices, and
    wiring capacitors across the two nets of one, are flying capacitance and
    count apart, without power.
    """
    edges = period_edges(start, stop, period)
    check_window(waveforms, start, stop)

    # the window's samples and one more at each end, for speed
    first = max(int(np.searchsorted(waveforms.time, start)) - 1, 0)
    last = int(np.searchsorted(waveforms.time, stop, side="right")) + 1
    time = waveforms.time[first:last]

    owner = {net: name for name, members in classes for net in members}
    found = {name: NetClass(name, list(members)) for name, members in classes}
    volts, swings = {}, {}

    def voltage(net):
        if net not in volts:
            try:
                volts[net] = waveforms.node(net)[first:last]
            except MeasureError as error:
                raise MeasureError(f"{error}, a net of class {owner.get(net, REST)}") from None
            swings[net] = period_swings(time, volts[net], edges).mean()
        return volts[net]

    for net in owner:
        voltage(net)

    plates = {frozenset(capacitor.nets) for capacitor in capacitors if capacitor.mim}
    result = Switching([], 0.0, 0.0, 0.0, 0)
    for capacitor in capacitors:
        if capacitor.mim or frozenset(capacitor.nets) in plates:
            result.flying += capacitor.farads
            result.devices += capacitor.mim
            continue
        one, other = capacitor.nets
        if one == other:
            continue

        across = period_swings(time, voltage(one) - voltage(other), edges)
        watts = capacitor.farads * np.mean(across ** 2) / period
        result.farads += capacitor.farads
        result.watts += watts

        ends = []
        for net in capacitor.nets:
            name = owner.get(net, REST)
            if name not in found:
                found[name] = NetClass(name, [])
            if name == REST and net not in found[name].nets:
                found[name].nets.append(net)
            ends.append(found[name])
        ends[0].farads += capacitor.farads
        if ends[0] is ends[1]:
            ends[0].watts += watts
            continue
        ends[1].farads += capacitor.farads
        total = swings[one] + swings[other]
        share = swings[one] / total if total > 0 else 0.5
        ends[0].watts += watts * share
        ends[1].watts += watts * (1 - share)

    result.classes = list(found.values())
    return result


def run_power(arguments):
    netlist = needed(arguments.netlist, "--netlist", "SIGNOFF_NETLIST")
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    names = [name for name, _ in arguments.classes]
    if REST in names:
        raise MeasureError(f"class {REST} holds the nets that no class names, and is not given")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasureError(f"class {', '.join(twice)} is named twice in --classes")
    named = {}
    for name, members in arguments.classes:
        for net in members:
            if net in named:
                raise MeasureError(f"net {net} is named in class {named[net]} and again in class {name}")
            named[net] = name

    circuit = Circuit()
    read_spice(netlist, circuit)
    own = len(circuit.top)
    if arguments.deck:
        read_spice(in_folder(arguments.dir, arguments.deck, "--deck"), circuit, title=True)
    capacitors, nets = cell_capacitors(circuit, circuit.top[:own], circuit.top[own:])
    if all(capacitor.mim for capacitor in capacitors):
        raise MeasureError(f"{netlist}: no wiring capacitor, so a schematic and not an extraction")
    absent = [net for net in named if net not in nets]
    if absent:
        raise MeasureError(f"{netlist}: no net {', '.join(absent)}")

    result = switching_power(read_raw(raw), capacitors, arguments.classes, arguments.period, arguments.start,
                             arguments.stop)
    for found in result.classes:
        print(f"power: class {found.name}, {len(found.nets)} nets, {found.farads * 1e15:.4f} fF, "
              f"{found.watts * 1e6:.4f} uW")
    print(f"power: flying {result.flying * 1e12:.4f} pF in {result.devices} MIM devices, counted apart")
    for found in result.classes:
        print(f"cap_{found.label}_ff = {found.farads * 1e15:.4f}")
        print(f"power_{found.label}_uw = {found.watts * 1e6:.4f}")
    print(f"cap_total_ff = {result.farads * 1e15:.4f}")
    print(f"power_total_uw = {result.watts * 1e6:.4f}")
    print(f"cap_flying_pf = {result.flying * 1e12:.6f}")
    return 0


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(2)


def number(text):
    try:
        return spice_number(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def in_folder(folder, name, option):
    if os.path.isabs(name):
        return name
    if not folder:
        raise MeasureError(f"{option} {name} is a name in the run folder, and neither --dir nor SIGNOFF_DIR is given")
    return os.path.join(folder, name)


def needed(value, option, variable):
    if value is None:
        raise MeasureError(f"neither {option} nor {variable} is given")
    return value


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

    power = kinds.add_parser("power", help="switching power f C dV^2 of the wiring capacitance, by class of nets")
    power.add_argument("--dir", default=environment("SIGNOFF_DIR"))
    power.add_argument("--raw", required=True)
    power.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"))
    power.add_argument("--deck", default=None)
    power.add_argument("--classes", type=net_class, nargs="+", required=True, metavar="NAME:NET,NET")
    power.add_argument("--period", type=number, required=True)
    power.add_argument("--start", type=number, required=True)
    power.add_argument("--stop", type=number, required=True)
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
}


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return COMMANDS[arguments.kind](arguments)
    except MeasureError as error:
        print(f"measure {arguments.kind}: {' '.join(str(error).split())}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
