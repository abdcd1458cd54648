# ------------------------------------------------------------------------------
# plates.py    bottom- and top-plate parasitics of the flying capacitors
# ------------------------------------------------------------------------------

import argparse
from dataclasses import dataclass

from ..tech import MIM_MODEL, MIM_MODELS, mim_parameters
from .netlist import Capacitor, logical_lines, mim_farads, read_text, wiring_farads, words
from .numbers import MeasureError
from .options import needed


def net_group(text):
    name, colon, nets = text.partition(":")
    members = [net.lower() for net in nets.split(",")]
    if not colon or not name.isidentifier() or not all(members):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME:NET,NET,...")
    if len(set(members)) != len(members):
        raise argparse.ArgumentTypeError(f"'{text}' names a net twice")
    return name, members


def plate_pair(text):
    top, colon, bottom = text.lower().partition(":")
    if not colon or not top or not bottom or ":" in bottom:
        raise argparse.ArgumentTypeError(f"'{text}' is not TOP:BOTTOM")
    if top == bottom:
        raise argparse.ArgumentTypeError(f"'{text}' names one net as both plates")
    return top, bottom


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


def wiring(capacitors, nets):
    """Wiring capacitance on any of the nets, each capacitor once however many of them it joins."""
    members = set(nets)
    return sum(capacitor.farads for capacitor in capacitors
               if not capacitor.mim and set(capacitor.nets) & members and len(set(capacitor.nets)) == 2)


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
    grouped = [net for name, members in arguments.wiring for net in members]
    absent = [name for name in names + grouped if name not in nets]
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

    for name, members in arguments.wiring:
        print(f"{name}_ff = {wiring(capacitors, members) * 1e15:.4f}")

    alpha = max(found, key=lambda plates: plates.alpha)
    alpha_all = max(found, key=lambda plates: plates.alpha_all)
    beta = max(found, key=lambda plates: plates.beta)
    print(f"alpha = {alpha.alpha:.5f}")
    print(f"alpha_all = {alpha_all.alpha_all:.5f}")
    print(f"beta = {beta.beta:.5f}")
    print(f"plates: largest alpha on {alpha.label}, largest alpha_all on {alpha_all.label}, "
          f"largest beta on {beta.label}")
    return 0
