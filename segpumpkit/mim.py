# ------------------------------------------------------------------------------
# mim.py    arrays of cap_mim_m3_1 units
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .draw import cuts
from .rings import Rect
from .tech import KIT, MIM_MODEL, check_kit, mim_parameters, rule, snap
from .views import Part

GAP          = 1.8     # capm to capm inside an array
PLATE_MARGIN = 0.5     # met3 bottom plate past the outer capm edges
VIA_INSET    = 0.2     # top-plate via3 field inside the capm edge
TOP_INSET    = 0.1     # met4 top plate inside the capm edge
VIA_PITCH    = 1.6     # top-plate via3 pitch
STRAP        = 4.0     # met4 strap between units
SIDE_MAX     = 50.0    # largest capm side the library draws


def unit_side(unit_pf):
    """capm side of one square unit of unit_pf, from C = ca (W + dw)^2."""
    area_pf, offset = mim_parameters()
    return snap(math.sqrt(unit_pf / area_pf) - offset)


def unit_capacitance(side):
    area_pf, offset = mim_parameters()
    return area_pf * (side + offset) ** 2


@dataclass
class MimArray(Part):
    unit_pf:    float
    count:      int
    name:       str = "cfly"
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.count, int) or self.count < 1:
            raise ValueError(f"count: {self.count} must be a whole number of at least 1")
        smallest = unit_capacitance(rule("capm.1"))
        largest = unit_capacitance(SIDE_MAX)
        if not smallest <= self.unit_pf <= largest:
            raise ValueError(f"unit_pf: {self.unit_pf} pF is outside {smallest:.4f} to {largest:.2f} pF, "
                             f"what one capm square of {rule('capm.1')} to {SIDE_MAX} um holds")
        self.side = unit_side(self.unit_pf)
        self.columns = math.ceil(math.sqrt(self.count))
        self.rows = math.ceil(self.count / self.columns)

    @property
    def ports(self):
        return ["TOP", "BOT"]

    @property
    def capacitance_pf(self):
        return self.count * unit_capacitance(self.side)

    def spice(self):
        return (f".subckt {self.name} TOP BOT\n"
                f"XC1 TOP BOT {MIM_MODEL} w={self.side:g} l={self.side:g} m={self.count} mult={self.count}\n"
                ".ends\n")

    def units(self):
        pitch = self.side + GAP
        for index in range(self.count):
            row, column = divmod(index, self.columns)
            x, y = column * pitch, row * pitch
            yield Rect(x, y, x + self.side, y + self.side)

    def plate(self):
        units = list(self.units())
        return Rect(0, 0, max(unit.x2 for unit in units), max(unit.y2 for unit in units)).grown(PLATE_MARGIN)

    def draw(self, canvas, pins=True):
        units = list(self.units())
        right = max(unit.x2 for unit in units)
        top = max(unit.y2 for unit in units)
        plate = Rect(0, 0, right, top).grown(PLATE_MARGIN)
        canvas.box("met3", *plate)

        for unit in units:
            canvas.box("capm", *unit)
            canvas.box("met4", *unit.grown(-TOP_INSET))
            cuts(canvas, "via3", *unit.grown(-VIA_INSET), pitch=VIA_PITCH)

        # straps join neighbouring top plates
        for unit in units:
            for other in units:
                if other.x1 > unit.x1 and other.y1 == unit.y1 and abs(other.x1 - unit.x2 - GAP) < 1e-6:
                    middle = snap((unit.y1 + unit.y2) / 2)
                    canvas.box("met4", unit.x2 - TOP_INSET, middle - STRAP / 2, other.x1 + TOP_INSET, middle + STRAP / 2)
                if other.y1 > unit.y1 and other.x1 == unit.x1 and abs(other.y1 - unit.y2 - GAP) < 1e-6:
                    middle = snap((unit.x1 + unit.x2) / 2)
                    canvas.box("met4", middle - STRAP / 2, unit.y2 - TOP_INSET, middle + STRAP / 2, other.y1 + TOP_INSET)

        if pins:
            canvas.pin("TOP", "met4", *units[0].grown(-TOP_INSET))
            canvas.pin("BOT", "met3", plate.x1, plate.y1, plate.x1 + PLATE_MARGIN, plate.y1 + PLATE_MARGIN)
