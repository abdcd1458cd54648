# ------------------------------------------------------------------------------
# netlist.py    subcircuits, MOS devices and capacitors of SPICE netlists
# ------------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field

from .numbers import GROUND, MeasureError, spice_number


MOS  = re.compile(r"sky130_fd_pr__[np]fet_")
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
# Capacitors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitor:
    nets:   tuple
    farads: float
    mim:    bool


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
