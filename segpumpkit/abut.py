# ------------------------------------------------------------------------------
# abut.py    stages abutted in one row, joined by their rails
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from .stage import ABUTTED, BypassSwitch, PumpStage
from .tech import KIT, LABELS, PINS, check_kit
from .views import Part, labelled

SHARED = ["P1", "P2", "LOWV", "VHIGH", "VLOW", "VCAS", "FLOOR", "VIN", "VSS"]
OWN    = ["EN", "SEL"]


def stage_pins(layout, cell):
    """Each label of a cell with its layer and box, the box taken from the pin shape under it."""
    found = []
    for layer, purpose in LABELS.items():
        pins = db.Region(cell.begin_shapes_rec(layout.layer(*PINS[layer])))
        for text, under in labelled(layout, cell, purpose, pins):
            if under.is_empty():
                raise ValueError(f"{cell.name}: label {text} has no pin shape under it")
            found.append((text, layer, under.bbox()))
    return found


@dataclass
class AbuttedStages(Part):
    """Stages side by side, each NOUT meeting the next NIN on the rail band."""

    count:  int = 3
    stage:  PumpStage = field(default_factory=lambda: PumpStage(bypass=BypassSwitch()))
    name:   str = "stage3"
    kit:    str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if isinstance(self.count, bool) or not isinstance(self.count, int) or not 2 <= self.count <= 3:
            raise ValueError(f"count: {self.count!r} is outside 2 to 3")
        if not isinstance(self.stage, PumpStage) or self.stage.bypass is None:
            raise ValueError(f"stage: {self.stage!r} is not a PumpStage with its bypass switch")

    def nodes(self):
        return ["NIN"] + [f"N{index}" for index in range(1, self.count)] + ["NOUT"]

    @property
    def ports(self):
        own = [f"{net}{index}" for net in OWN for index in range(1, self.count + 1)]
        return self.nodes() + own + SHARED

    def spice(self):
        nodes = self.nodes()
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for index in range(self.count):
            nets = {"NIN": nodes[index], "NOUT": nodes[index + 1], "EN": f"EN{index + 1}", "SEL": f"SEL{index + 1}"}
            pins = " ".join(nets.get(port, port) for port in self.stage.ports)
            lines.append(f"X{index + 1} {pins} {self.stage.name}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def schematic(self):
        return self.stage.schematic() + "\n" + self.spice()

    def layout(self):
        layout = self.stage.layout()
        inner = layout.top_cells()[0]
        pins = stage_pins(layout, inner)

        # the stage without its labels, so that only this cell's names reach the netlist
        for layer in list(LABELS.values()) + list(PINS.values()):
            inner.shapes(layout.layer(*layer)).clear()
        top = layout.create_cell(self.name)
        width = inner.bbox().width()
        for index in range(self.count):
            top.insert(db.CellInstArray(inner.cell_index(), db.Trans(index * width, 0)))

        # names: the shared rails once, each stage's own nets, and the nodes between stages
        nodes = self.nodes()
        for name, layer, box in pins:
            for index in range(self.count):
                if name in SHARED and index == 0:
                    label = name
                elif name in OWN:
                    label = f"{name}{index + 1}"
                elif name == ABUTTED and index == 0:
                    label = nodes[0]
                elif name == "NOUT" and box.left > width / 2:
                    label = nodes[index + 1]
                else:
                    continue
                moved = box.moved(index * width, 0)
                top.shapes(layout.layer(*PINS[layer])).insert(moved)
                top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(label, db.Trans(moved.center().x,
                                                                                        moved.center().y)))
        inner.name = f"{self.name}_stage"
        return layout
