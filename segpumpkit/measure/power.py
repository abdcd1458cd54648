# ------------------------------------------------------------------------------
# power.py    switching power of wiring capacitance by class of nets
# ------------------------------------------------------------------------------

import argparse
import re
from dataclasses import dataclass

import numpy as np

from ..tech import MIM_MODELS, mim_parameters
from .netlist import Capacitor, Circuit, called, flat_net, instance, mim_farads, read_spice, wiring_farads
from .numbers import GROUND, MeasureError
from .options import in_folder, needed
from .raw import read_raw
from .windows import check_window, period_edges, window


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
