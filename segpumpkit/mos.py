# ------------------------------------------------------------------------------
# mos.py    multi-finger MOS devices and cross-coupled switch pairs
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .draw import cut_positions, cuts
from .rings import LABEL, RING_KINDS, DeepNwell, GuardRing, Rect
from .tech import DBU, GRID, KIT, check_kit, device, on_grid, rule, snap
from .views import Part

# ------------------------------------------------------------------------------
# Geometry of one finger row
# ------------------------------------------------------------------------------

CONTACT       = rule("licon.1")
TO_GATE       = rule("licon.5c")        # contact to gate and to the diffusion end
BAR_MARGIN    = 0.1                     # poly and npc around the gate contacts
POLY_BAR      = CONTACT + 2 * BAR_MARGIN
COLUMN        = CONTACT + 2 * TO_GATE   # source or drain column between gates
STRIP         = round(rule("via.1a") + 2 * rule("via.4a"), 3)   # met1 over a column, wide enough for via1
GATE_GAP      = 0.2                     # diffusion to the poly bar
BUS           = 0.72                    # met2 drain bus height, two via1 rows
SOURCE_GAP    = 0.3                     # diffusion bottom to the met1 source bus
SOURCE_BUS    = 0.4
BUS_SPACE     = 0.3                     # between the two drain buses of a pair
FINGER_MIN    = 2 * BUS + BUS_SPACE     # two drain buses across one finger
RISER         = 0.6                     # cross-coupling risers outside the diffusion
PAD           = round(rule("via.1a") + 2 * rule("via.5a"), 3)   # via1 landing on a gate bar
CLEARANCE     = 0.45                    # device wiring to the inner tap ring
HVI_MARGIN    = 0.2                     # hvi past the outer guard ring
GRID_UM       = GRID * DBU
JUNCTION      = 0.29                    # diffusion length that the netlists give a junction


def junction(finger):
    """Area and perimeter of one contacted diffusion, JUNCTION um long."""
    return round(finger * JUNCTION, 6), round(2 * (finger + JUNCTION), 6)


@dataclass
class Mosfet:
    kind:       str
    w:          float     # total width, um
    l:          float
    fingers:    int = 1
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.device = device(self.kind)
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers: {self.fingers} must be a whole number of at least 1")
        if self.l < self.device.l_min - 1e-9:
            raise ValueError(f"l: {self.l} um is below the minimum {self.device.l_min} um of {self.kind}")
        if not on_grid(self.l):
            raise ValueError(f"l: {self.l} um is off the {GRID_UM} um grid")
        finger = self.w / self.fingers
        if finger < self.device.w_min - 1e-9:
            raise ValueError(f"w: {self.w} um gives {finger:.4f} um a finger, below the minimum "
                             f"{self.device.w_min} um of {self.kind}")
        if not on_grid(finger):
            raise ValueError(f"w: {self.w} um over {self.fingers} fingers is {finger:.4f} um a finger, "
                             f"off the {GRID_UM} um grid")

    @property
    def finger(self):
        return snap(self.w / self.fingers)

    @property
    def pitch(self):
        return self.l + COLUMN

    @property
    def length(self):
        return self.fingers * self.pitch + COLUMN

    def spice(self, name, drain, gate, source, body):
        # One finger a device, multiplied by m: the kit's models bin on the whole w, so
        # w=20 nf=4 falls in a bin whose parameters fail at 5 um a finger. mult scales
        # the mismatch to the whole area. Without junction areas a floating node between
        # two off devices has no junction capacitance or diode, and couples past the rails.
        area, perimeter = junction(self.finger)
        return (f"{name} {drain} {gate} {source} {body} {self.device.name} "
                f"w={self.finger:g} l={self.l:g} nf=1 m={self.fingers} mult={self.fingers} "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw_gates(self, canvas, x0, y0, li_margin=0.0):
        """Diffusion, implants, gate fingers and the contacted poly bar; returns the bar's contacts.

        The bar grows to one contact's width where a single short gate is
        narrower.
        """
        finger = self.finger
        length = self.length
        n_type = self.device.polarity == "n"

        canvas.box("diff", x0, y0, x0 + length, y0 + finger)
        implant = rule("nsd.5a")
        canvas.box("nsdm" if n_type else "psdm",
                   x0 - implant, y0 - implant, x0 + length + implant, y0 + finger + implant)
        if self.device.thick and n_type:
            margin = rule("hvntm.3")
            canvas.box("hvntm", x0 - margin, y0 - margin, x0 + length + margin, y0 + finger + margin)

        # gates and poly bar
        bar_bottom = y0 + finger + GATE_GAP
        bar_top = bar_bottom + POLY_BAR
        gate_left = x0 + COLUMN
        gate_right = x0 + length - COLUMN
        for index in range(self.fingers):
            left = gate_left + index * self.pitch
            canvas.box("poly", left, y0 - rule("poly.8"), left + self.l, bar_bottom)
        middle = (gate_left + gate_right) / 2
        bar_left = min(gate_left, snap(middle - POLY_BAR / 2))
        bar_right = max(gate_right, snap(middle + POLY_BAR / 2))
        canvas.box("poly", bar_left, bar_bottom, bar_right, bar_top)
        contact_y = (bar_bottom + BAR_MARGIN, bar_top - BAR_MARGIN)
        xs = cut_positions(bar_left + BAR_MARGIN, bar_right - BAR_MARGIN, CONTACT, rule("licon.2"))
        for x in xs:
            canvas.box("licon", x - CONTACT / 2, contact_y[0], x + CONTACT / 2, contact_y[1])
        first, last = xs[0] - CONTACT / 2, xs[-1] + CONTACT / 2
        canvas.box("npc", first - BAR_MARGIN, contact_y[0] - BAR_MARGIN, last + BAR_MARGIN, contact_y[1] + BAR_MARGIN)
        canvas.box("li", first - rule("li.5"), contact_y[0] - li_margin, last + rule("li.5"), contact_y[1] + li_margin)
        half = rule("ct.1") / 2
        mcon_xs = cut_positions(first, last, rule("ct.1"), rule("ct.2"))
        for x in mcon_xs:
            canvas.box("mcon", x - half, contact_y[0], x + half, contact_y[1])
        return contact_y, mcon_xs, bar_top

    def draw_columns(self, canvas, x0, y0):
        """Contacts of every source and drain column, up to li and mcon; returns their centres."""
        centres = []
        for column in range(self.fingers + 1):
            centre = x0 + COLUMN / 2 + column * self.pitch
            left, right = centre - CONTACT / 2, centre + CONTACT / 2
            cuts(canvas, "licon", left, y0 + TO_GATE, right, y0 + self.finger - TO_GATE)
            canvas.box("li", left, y0 + TO_GATE - rule("li.5"), right, y0 + self.finger - TO_GATE + rule("li.5"))
            cuts(canvas, "mcon", left, y0 + TO_GATE, right, y0 + self.finger - TO_GATE)
            centres.append(centre)
        return centres

    def draw(self, canvas, x0, y0, drain_bus_y):
        """Finger row with its diffusion at (x0, y0); returns the nets' shapes."""
        finger = self.finger
        length = self.length
        implant = rule("nsd.5a")
        contact_y, mcon_xs, bar_top = self.draw_gates(canvas, x0, y0)
        half = rule("ct.1") / 2
        gate_bar = Rect(mcon_xs[0] - half - rule("m1.5"), contact_y[0] - rule("m1.4"),
                        mcon_xs[-1] + half + rule("m1.5"), contact_y[1] + rule("m1.4"))
        canvas.box("met1", *gate_bar)

        # source and drain columns
        strips = {"source": [], "drain": []}
        source_bus = Rect(x0, y0 - SOURCE_GAP - SOURCE_BUS, x0 + length, y0 - SOURCE_GAP)
        bus = Rect(x0, drain_bus_y, x0 + length, drain_bus_y + BUS)
        for column, centre in enumerate(self.draw_columns(canvas, x0, y0)):
            net = "source" if column % 2 == 0 else "drain"
            bottom = source_bus.y1 if net == "source" else y0
            strip = Rect(centre - STRIP / 2, bottom, centre + STRIP / 2, y0 + finger)
            canvas.box("met1", *strip)
            strips[net].append(strip)
            if net == "drain":
                cuts(canvas, "via", strip.x1 + rule("via.4a"), bus.y1 + rule("via.5a"),
                     strip.x2 - rule("via.4a"), bus.y2 - rule("via.5a"))
        canvas.box("met1", *source_bus)
        drain_bus = Rect(strips["drain"][0].x1, bus.y1, strips["drain"][-1].x2, bus.y2)
        return {
            "gate": gate_bar,
            "source": source_bus,
            "drain": drain_bus,
            "diff": Rect(x0, y0, x0 + length, y0 + finger),
            "extent": Rect(x0 - implant, source_bus.y1, x0 + length + implant, bar_top),
        }


# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------

@dataclass
class SwitchPair(Part):
    kind:       str
    w:          float
    l:          float
    fingers:    int
    ring:       str
    name:       str = ""
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.device = device(self.kind)
        if self.ring not in RING_KINDS:
            raise ValueError(f"ring: '{self.ring}' is not a known ring, expected one of {sorted(RING_KINDS)}")
        wanted = "n" if self.ring == "dnw" else "p"
        if self.device.polarity != wanted:
            raise ValueError(f"ring: '{self.ring}' holds {wanted}MOS devices, not {self.kind}")
        self.mosfet = Mosfet(self.kind, self.w, self.l, self.fingers, self.kit)
        if self.mosfet.finger < FINGER_MIN - 1e-9:
            raise ValueError(f"w: {self.w} um over {self.fingers} fingers is {self.mosfet.finger:.3f} um a finger, "
                             f"below the {FINGER_MIN:.2f} um that the pair's two drain buses need")
        if not self.name:
            self.name = "nswitch" if wanted == "n" else "pswitch"

    @property
    def ports(self):
        if self.ring == "dnw":
            return ["A", "B", "S", "BODY", "DNW", "VSS"]
        return ["A", "B", "S", "BODY", "VSS"]

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}",
                 self.mosfet.spice("XM1", "A", "B", "S", "BODY"),
                 self.mosfet.spice("XM2", "B", "A", "S", "BODY"),
                 ".ends"]
        return "\n".join(lines) + "\n"

    def draw(self, canvas):
        mosfet = self.mosfet
        finger = mosfet.finger
        lower_bus = snap(finger / 2 - BUS - BUS_SPACE / 2)
        upper_bus = snap(finger / 2 + BUS_SPACE / 2)

        # with an even finger count the two rows share their middle source column
        left = mosfet.draw(canvas, 0.0, 0.0, lower_bus)
        if self.fingers % 2 == 0:
            offset = mosfet.length - COLUMN
        else:
            offset = mosfet.length + rule("diff/tap.15a")
        right = mosfet.draw(canvas, offset, 0.0, upper_bus)
        if self.fingers % 2:
            bridge = Rect(left["diff"].x2, left["diff"].y1, right["diff"].x1, left["diff"].y2)
            canvas.box("nsdm" if self.device.polarity == "n" else "psdm", *bridge.grown(rule("nsd.5a")))

        # A: left drains to the right gate, B: right drains to the left gate
        a_x = right["diff"].x2 + RISER
        b_x = left["diff"].x1 - RISER
        gate_y = left["gate"]
        a_bus = Rect(left["drain"].x1, lower_bus, a_x + BUS / 2, lower_bus + BUS)
        b_bus = Rect(b_x - BUS / 2, upper_bus, right["drain"].x2, upper_bus + BUS)
        canvas.box("met2", *a_bus)
        canvas.box("met2", *b_bus)
        for x, bus, gate in ((a_x, a_bus, right["gate"]), (b_x, b_bus, left["gate"])):
            centre = snap((gate.y1 + gate.y2) / 2)
            landing = Rect(x - PAD / 2, centre - PAD / 2, x + PAD / 2, centre + PAD / 2)
            canvas.box("met2", landing.x1, bus.y1, landing.x2, landing.y2)
            canvas.box("met1", *landing)
            canvas.box("met1", min(gate.x1, landing.x1), gate.y1, max(gate.x2, landing.x2), gate.y2)
            cuts(canvas, "via", *landing.grown(-rule("via.5a")))
        source = Rect(left["source"].x1, left["source"].y1, right["source"].x2, left["source"].y2)
        canvas.box("met1", *source)

        canvas.pin("A", "met2", *Rect(left["drain"].x1, a_bus.y1, left["drain"].x1 + LABEL, a_bus.y2))
        canvas.pin("B", "met2", *Rect(right["drain"].x2 - LABEL, b_bus.y1, right["drain"].x2, b_bus.y2))
        canvas.pin("S", "met1", *Rect(source.x1, source.y1, source.x1 + LABEL, source.y2))

        inner = Rect(b_x - PAD / 2, left["extent"].y1, a_x + PAD / 2, max(gate_y.y2 + PAD, left["extent"].y2))
        if self.ring == "dnw":
            body = GuardRing("ptap", inner.grown(CLEARANCE), net="BODY")
            body.draw(canvas)
            well = DeepNwell(body.outer, net="DNW")
            well.draw(canvas)
            outer = GuardRing("ptap", well.outer.grown(rule("diff/tap.11")), net="VSS")
            outer.draw(canvas)
        else:
            body = GuardRing("ntap", inner.grown(CLEARANCE), net="BODY", well=True)
            body.draw(canvas)
            outer = GuardRing("ptap", body.nwell.grown(rule("diff/tap.20") - rule("diff/tap.19")),
                              net="VSS")
            outer.draw(canvas)
        if self.device.thick:
            canvas.box("hvi", *outer.outer.grown(HVI_MARGIN))
