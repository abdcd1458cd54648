# ------------------------------------------------------------------------------
# draw.py    boxes, contact arrays, pins and labels on klayout.db
# ------------------------------------------------------------------------------

import math

import klayout.db as db

from .tech import DBU, GRID, LAYERS, LABELS, PINS, nm, rule


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

class Canvas:
    """One cell of a klayout.db layout, drawn in um."""

    def __init__(self, name):
        self.layout = new_layout()
        self.cell = self.layout.create_cell(name)
        self.origin = (0.0, 0.0)
        self.flipped = False     # y mirrored before the origin is added
        self.flipped = False     # y mirrored before the origin is added

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def place(self, x1, y1, x2, y2):
        dx, dy = self.origin
        sign = -1 if self.flipped else 1
        left, right = sorted((nm(x1 + dx), nm(x2 + dx)))
        bottom, top = sorted((nm(sign * y1 + dy), nm(sign * y2 + dy)))
        return left, bottom, right, top

    def box(self, layer, x1, y1, x2, y2):
        left, bottom, right, top = self.place(x1, y1, x2, y2)
        for value in (left, right, bottom, top):
            if value % GRID:
                raise ValueError(f"{layer} box edge {value * DBU:.4f} um is off the {GRID * DBU} um grid")
        if left == right or bottom == top:
            raise ValueError(f"{layer} box has no area")
        self.cell.shapes(self.layer(layer)).insert(db.Box(left, bottom, right, top))

    def pin(self, name, layer, x1, y1, x2, y2):
        """A port: pin shape and text label on a drawn metal shape."""
        left, bottom, right, top = self.place(x1, y1, x2, y2)
        box = db.Box(left, bottom, right, top)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(box)
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(name, db.Trans(box.center().x, box.center().y)))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


# ------------------------------------------------------------------------------
# Cut arrays
# ------------------------------------------------------------------------------

CUTS = {
    # cut layer: (size rule, spacing rule)
    "licon": ("licon.1", "licon.2"),
    "mcon":  ("ct.1", "ct.2"),
    "via":   ("via.1a", "via.2"),
    "via2":  ("via2.1a", "via2.2"),
    "via3":  ("via3.1", "via3.2"),
    "via4":  ("via4.1", "via4.2"),
}


def cut_positions(start, stop, size, space):
    """Centres of the most cuts of a given size that fit in [start, stop], centred on the grid."""
    if stop - start < size - 1e-9:
        return []
    grid = GRID * DBU
    pitch = size + space
    count = int(math.floor((stop - start - size) / pitch + 1e-9)) + 1
    span = (count - 1) * pitch + size
    offset = math.floor((stop - start - span) / 2 / grid + 1e-9) * grid
    return [round((start + offset + index * pitch) / grid) * grid + size / 2 for index in range(count)]


def cuts(canvas, layer, x1, y1, x2, y2, pitch=None):
    """Fill a box with cuts; the box is the region the cut edges may reach."""
    size = rule(CUTS[layer][0])
    space = rule(CUTS[layer][1]) if pitch is None else pitch - size
    xs = cut_positions(x1, x2, size, space)
    ys = cut_positions(y1, y2, size, space)
    if not xs or not ys:
        raise ValueError(f"no {layer} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    for x in xs:
        for y in ys:
            canvas.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return len(xs) * len(ys)
