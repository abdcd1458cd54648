# ------------------------------------------------------------------------------
# mim.py    arrays of cap_mim_m3_1 units, plain or stacked
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .draw import cuts
from .rings import Rect
from .tech import DBU, GRID, KIT, MIM_MODEL, MIM2_MODEL, check_kit, mim_parameters, rule, snap
from .views import Part

GAP          = 1.8     # capm to capm inside an array
PLATE_MARGIN = 0.5     # met3 bottom plate past the outer capm edges
VIA_INSET    = 0.2     # top-plate via3 field inside the capm edge
TOP_INSET    = 0.1     # met4 top plate inside the capm edge
VIA_PITCH    = 1.6     # top-plate via3 pitch
STRAP        = 4.0     # met4 strap between units
SIDE_MAX     = 50.0    # largest capm side the library draws

# stacked units, cap_mim_m3_2 over cap_mim_m3_1
STRIP_INSET  = snap(VIA_INSET + rule("via3.1") + rule("cap2m.8"))   # capm edge to capm2, beside the via3 strip
SIDE_INSET   = snap(TOP_INSET + rule("cap2m.3"))                    # capm edge to capm2 elsewhere
VIA4_INSET   = rule("cap2m.4")
PICKUP_GAP   = snap(rule("cap2m.11") - SIDE_INSET + 0.05)           # capm edge to the met5 pickup's met4
PICKUP       = 2.4     # met4 of the met5 pickup, a via3 row under a via4 row


def unit_side(unit_pf):
    """capm side of one square unit of unit_pf, from C = ca (W + dw)^2."""
    area_pf, offset = mim_parameters()
    return snap(math.sqrt(unit_pf / area_pf) - offset)


def unit_capacitance(side):
    area_pf, offset = mim_parameters()
    return area_pf * (side + offset) ** 2


def upper_sides(side):
    """capm2 width and height over a capm square of the given side."""
    return snap(side - 2 * SIDE_INSET), snap(side - SIDE_INSET - STRIP_INSET)


def stacked_capacitance(side):
    area_pf, offset = mim_parameters()
    width, height = upper_sides(side)
    return unit_capacitance(side) + area_pf * (width + offset) * (height + offset)


def stacked_side(unit_pf):
    """capm side whose stacked unit holds unit_pf, by bisection, snapped to the grid."""
    low, high = smallest_stacked_side(), SIDE_MAX
    for _ in range(40):
        middle = (low + high) / 2
        if stacked_capacitance(middle) < unit_pf:
            low = middle
        else:
            high = middle
    return snap((low + high) / 2)


def smallest_stacked_side():
    """capm side at which capm2 still holds one via4 with its enclosure on both sides."""
    least = max(rule("via4.1") + 2 * VIA4_INSET, rule("cap2m.1"))
    return snap(least + SIDE_INSET + STRIP_INSET)


def unit_bounds(stack):
    """Least and greatest unit capacitance the library draws, in pF, with what bounds them."""
    if stack:
        return (stacked_capacitance(smallest_stacked_side()), stacked_capacitance(SIDE_MAX),
                f"one stacked unit of {smallest_stacked_side()} to {SIDE_MAX} um holds")
    return (unit_capacitance(rule("capm.1")), unit_capacitance(SIDE_MAX),
            f"one capm square of {rule('capm.1')} to {SIDE_MAX} um holds")


@dataclass
class MimArray(Part):
    unit_pf:    float
    count:      int
    name:       str = "cfly"
    stack:      bool = False
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.count, int) or self.count < 1:
            raise ValueError(f"count: {self.count} must be a whole number of at least 1")
        if not isinstance(self.stack, bool):
            raise ValueError(f"stack: {self.stack!r} is neither True nor False")
        smallest, largest, what = unit_bounds(self.stack)
        if not smallest <= self.unit_pf <= largest:
            raise ValueError(f"unit_pf: {self.unit_pf} pF is outside {smallest:.4f} to {largest:.2f} pF, "
                             f"what {what}")
        self.side = stacked_side(self.unit_pf) if self.stack else unit_side(self.unit_pf)
        self.columns = math.ceil(math.sqrt(self.count))
        self.rows = math.ceil(self.count / self.columns)

    @property
    def ports(self):
        return ["TOP", "BOT"]

    @property
    def capacitance_pf(self):
        if self.stack:
            return self.count * stacked_capacitance(self.side)
        return self.count * unit_capacitance(self.side)

    def spice(self):
        lines = [f".subckt {self.name} TOP BOT",
                 f"XC1 TOP BOT {MIM_MODEL} w={self.side:g} l={self.side:g} m={self.count} mult={self.count}"]
        if self.stack:
            width, height = upper_sides(self.side)
            lines.append(f"XC2 BOT TOP {MIM2_MODEL} w={width:g} l={height:g} m={self.count} mult={self.count}")
        return "\n".join(lines + [".ends"]) + "\n"

    def units(self):
        pitch = self.side + GAP
        for index in range(self.count):
            row, column = divmod(index, self.columns)
            x, y = column * pitch, row * pitch
            yield Rect(x, y, x + self.side, y + self.side)

    def pickup(self):
        """met4 above the top row that joins met5 to the met3 plate."""
        units = list(self.units())
        top = max(unit.y2 for unit in units)
        return Rect(0.0, top + PICKUP_GAP, max(unit.x2 for unit in units), top + PICKUP_GAP + PICKUP)

    def plate(self):
        units = list(self.units())
        top = self.pickup().y2 if self.stack else max(unit.y2 for unit in units)
        return Rect(0, 0, max(unit.x2 for unit in units), top).grown(PLATE_MARGIN)

    def draw(self, canvas, pins=True):
        units = list(self.units())
        plate = self.plate()
        canvas.box("met3", *plate)

        for unit in units:
            canvas.box("capm", *unit)
            canvas.box("met4", *unit.grown(-TOP_INSET))
            if self.stack:
                self.draw_upper(canvas, unit)
            else:
                cuts(canvas, "via3", *unit.grown(-VIA_INSET), pitch=VIA_PITCH)

        # straps join neighbouring top plates
        half = min(STRAP / 2, snap(self.side / 2 - TOP_INSET - GRID * DBU / 2))
        for unit in units:
            for other in units:
                if other.x1 > unit.x1 and other.y1 == unit.y1 and abs(other.x1 - unit.x2 - GAP) < 1e-6:
                    middle = snap((unit.y1 + unit.y2) / 2)
                    canvas.box("met4", unit.x2 - TOP_INSET, middle - half, other.x1 + TOP_INSET, middle + half)
                if other.y1 > unit.y1 and other.x1 == unit.x1 and abs(other.y1 - unit.y2 - GAP) < 1e-6:
                    middle = snap((unit.x1 + unit.x2) / 2)
                    canvas.box("met4", middle - half, unit.y2 - TOP_INSET, middle + half, other.y1 + TOP_INSET)

        if self.stack:
            self.draw_pickup(canvas)

        if pins:
            canvas.pin("TOP", "met4", *units[0].grown(-TOP_INSET))
            canvas.pin("BOT", "met3", plate.x1, plate.y1, plate.x1 + PLATE_MARGIN, plate.y1 + PLATE_MARGIN)

    # --------------------------------------------------------------------------
    # Stacked units
    # --------------------------------------------------------------------------

    def draw_upper(self, canvas, unit):
        """The lower unit's via3 in a strip along its bottom edge, capm2 over the rest."""
        cuts(canvas, "via3", unit.x1 + VIA_INSET, unit.y1 + VIA_INSET, unit.x2 - VIA_INSET,
             unit.y1 + VIA_INSET + rule("via3.1"))
        width, height = upper_sides(self.side)
        upper = Rect(unit.x1 + SIDE_INSET, unit.y1 + STRIP_INSET, unit.x1 + SIDE_INSET + width,
                     unit.y1 + STRIP_INSET + height)
        canvas.box("capm2", *upper)
        cuts(canvas, "via4", *upper.grown(-VIA4_INSET))

    def draw_pickup(self, canvas):
        """One met5 sheet over the array, down to the met3 plate past the top row."""
        units = list(self.units())
        pickup = self.pickup()
        canvas.box("met4", *pickup)
        middle = snap((pickup.y1 + pickup.y2) / 2)
        edge = rule("via3.4") + 0.01
        cuts(canvas, "via3", pickup.x1 + edge, pickup.y1 + edge, pickup.x2 - edge, middle - 0.2)
        cuts(canvas, "via4", pickup.x1 + rule("m5.3"), middle, pickup.x2 - rule("m5.3"), pickup.y2 - rule("m5.3"))
        lowest = min(unit.y1 for unit in units) + STRIP_INSET + VIA4_INSET - rule("m5.3")
        canvas.box("met5", pickup.x1, lowest, pickup.x2, pickup.y2)
