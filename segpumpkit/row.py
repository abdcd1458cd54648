# ------------------------------------------------------------------------------
# row.py    rows of gate columns between VIN and VSS rails
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from .draw import cuts
from .island import Placed, Riser, parse_device, shifted
from .logic import PMOS_L, fingered
from .mos import COLUMN, CONTACT, TO_GATE
from .rings import GuardRing, Rect
from .tech import KIT, check_bounds, check_kit, rule, snap
from .views import Part

STUB         = CONTACT             # li from a contact column
TRACK        = 0.26                # met1 track, mcon or via1 with their enclosures
TRACK_PITCH  = 0.40
SPAN_SPACE   = 0.30                # two nets on one track
SPAN_END     = 0.16                # track past its last cut, m1.5 and via.5a
SPAN_MIN     = 0.40                # m1.6
CUT_HALF     = rule("ct.1") / 2
CUT_PITCH    = rule("ct.1") + rule("ct.2")
STUB_CLEAR   = STUB + rule("li.3")  # li stubs of two nets at one column
GAP          = 0.44                # diffusion to diffusion of two columns, a gate pad with ct.2
PAD_POLY     = (0.27, 0.33)        # poly around the gate licon, licon.8 and licon.8a
PAD_LI       = (0.17, 0.34)        # li over the gate licon, li.5 and li.6
NPC_MARGIN   = 0.10
BAR          = 0.17                # poly joining a column's fingers at its gate track
END_CAP      = rule("poly.8")
CHANNEL_EDGE = 0.40                # diffusion to the nearest track centre, licon.14 with the pad
TAP          = round(rule("licon.1") + 2 * rule("licon.7"), 3)
IMPLANT      = rule("nsd.5a")
EDGE         = 0.35                # row end to the first pad's centre and past the last column
RISER        = 0.30
RISER_PITCH  = 0.60
RISER_END    = 0.16                # riser past its via1, m2.5
HVNTM        = rule("hvntm.3")
HVI_MARGIN   = 0.2
RING_TO_WELL = rule("diff/tap.20") - rule("diff/tap.19")


@dataclass(frozen=True)
class Spacing:
    tap:        float     # diffusion to the rail's tap
    well_over:  float     # n-well past p diffusion and n-tap
    well_to_n:  float     # n-well to n diffusion


SPACINGS = {
    False: Spacing(tap=0.27, well_over=0.18, well_to_n=0.34),
    True:  Spacing(tap=rule("diff/tap.15b"), well_over=rule("diff/tap.17"), well_to_n=0.45),
}


# ------------------------------------------------------------------------------
# Columns: one gate net, its pMOS over its nMOS
# ------------------------------------------------------------------------------

@dataclass
class Column:
    gate:   str
    p:      Placed = None
    n:      Placed = None

    @property
    def width(self):
        return max(device.mosfet.length for device in (self.p, self.n) if device is not None)


def contacts(placed, x0):
    """(x, net) of each source and drain column of a device drawn from x0."""
    mosfet = placed.mosfet
    return [(snap(x0 + COLUMN / 2 + index * mosfet.pitch), placed.source if index % 2 == 0 else placed.drain)
            for index in range(mosfet.fingers + 1)]


def fingers(placed, x0):
    mosfet = placed.mosfet
    return [snap(x0 + COLUMN + index * mosfet.pitch) for index in range(mosfet.fingers)]


def columns_of(devices):
    """Devices paired into gate columns in the order given, each pMOS with the next nMOS of its gate."""
    found = []
    for placed in devices:
        polarity = placed.mosfet.device.polarity
        for column in found:
            if column.gate == placed.gate and getattr(column, polarity) is None:
                setattr(column, polarity, placed)
                break
        else:
            column = Column(placed.gate)
            setattr(column, polarity, placed)
            found.append(column)
    return found


# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

@dataclass
class Row:
    """Devices of one oxide as gate columns, inner nets on li and met1, ports on met2 risers.

    A row of g5v0d10v5 devices is closed in a p-tap ring on VSS, which the
    library's guard-ring rule asks of every such device and n-well.
    """

    devices:    list
    ports:      set = field(default_factory=set)
    top:        str = "VIN"       # the pMOS body and upper rail
    kind = "row"
    gap = 1.5                 # n-well to n-well of two rows, nwell.2a with room

    def __post_init__(self):
        if not self.devices:
            raise ValueError("devices: a row needs at least one device")
        if self.top == "VSS":
            raise ValueError("top: VSS is the lower rail")
        self.rails = (self.top, "VSS")
        self.thick = self.devices[0].mosfet.device.thick
        self.spacing = SPACINGS[self.thick]
        for placed in self.devices:
            device = placed.mosfet.device
            rail = self.top if device.polarity == "p" else "VSS"
            other = "VSS" if rail == self.top else self.top
            if device.thick != self.thick:
                raise ValueError(f"{placed.name}: {placed.mosfet.kind} in a row of "
                                 f"{self.devices[0].mosfet.kind}, thin and thick devices in one row")
            if placed.body != rail:
                raise ValueError(f"{placed.name}: body {placed.body}, where a row's {device.polarity}MOS sit on {rail}")
            if other in (placed.drain, placed.source):
                raise ValueError(f"{placed.name}: {other} on a source or drain, across the row from its rail")
        self.columns = columns_of(self.devices)

    # --------------------------------------------------------------------------
    # Plan: x of every column, the channel's elements and its tracks
    # --------------------------------------------------------------------------

    def plan(self):
        x = EDGE + 0.0
        pads, starts = [], []
        for column in self.columns:
            pads.append(x)
            start = snap(x + GAP / 2)
            starts.append(start)
            x = start + column.width + GAP / 2
        right = snap(x - GAP / 2 + EDGE)

        # channel elements of each net: stubs from above and below, pads and risers
        above, below, points = [], [], {}
        for column, start, pad in zip(self.columns, starts, pads):
            for device, side in ((column.p, above), (column.n, below)):
                if device is None:
                    continue
                rail = self.top if device is column.p else "VSS"
                for x_contact, net in contacts(device, start):
                    if net != rail:
                        side.append((net, x_contact))
                        points.setdefault(net, []).append(x_contact)
            points.setdefault(column.gate, []).append(pad)

        # rail nets in the channel join their riser there
        # a row too short for its risers grows to the right
        risers = self.riser_columns(points, right)
        right = max(right, snap(max(risers.values()) + RISER))
        for net, x_riser in risers.items():
            if net in points or net not in self.rails:
                points.setdefault(net, []).append(x_riser)
        spans = {}
        for net, xs in points.items():
            low, high = min(xs) - SPAN_END, max(xs) + SPAN_END
            if high - low < SPAN_MIN:
                middle = (low + high) / 2
                low, high = middle - SPAN_MIN / 2, middle + SPAN_MIN / 2
            spans[net] = (snap(low), snap(high))
        order = assign(spans, constraints(above, below))
        return {"starts": starts, "pads": pads, "right": right, "risers": risers, "spans": spans,
                "tracks": order, "above": above, "below": below}

    def riser_columns(self, points, right):
        """A met2 riser for each port and rail, nearest the middle of its net's points."""
        wanted = sorted(set(self.ports) | set(self.rails))
        taken, found = [], {}
        limit = right + len(wanted) * RISER_PITCH
        for net in sorted(wanted, key=lambda net: (net in self.rails, net)):
            xs = points.get(net)
            preferred = snap((min(xs) + max(xs)) / 2) if xs else snap(right / 2)
            for index in range(4000):
                x = snap(preferred + (index + 1) // 2 * 0.05 * (1 if index % 2 else -1))
                if RISER / 2 <= x <= limit and all(abs(x - other) >= RISER_PITCH - 1e-9
                                                                 for other in taken):
                    break
            else:
                raise ValueError(f"row: no column for the riser of {net}")
            taken.append(x)
            found[net] = x
        return found

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, canvas):
        """The row with its VSS rail's bottom on y = 0; returns risers and the outer extent."""
        plan = self.plan()
        spacing = self.spacing
        right = plan["right"]
        n_height = max((column.n.mosfet.finger for column in self.columns if column.n), default=0.0)
        p_height = max((column.p.mosfet.finger for column in self.columns if column.p), default=0.0)

        # heights from the bottom up
        vss_tap = Rect(0.0, 0.0, right, TAP)
        n_bottom = snap(vss_tap.y2 + spacing.tap)
        n_top = n_bottom + n_height
        first_track = snap(n_top + CHANNEL_EDGE)
        track_count = max(plan["tracks"].values()) + 1 if plan["tracks"] else 0
        last_track = first_track + (track_count - 1) * TRACK_PITCH
        p_bottom = snap(max(last_track + CHANNEL_EDGE, n_top + spacing.well_to_n + spacing.well_over))
        p_top = p_bottom + p_height
        vin_tap = Rect(0.0, snap(p_top + spacing.tap), right, snap(p_top + spacing.tap + TAP))
        track_y = {net: snap(first_track + index * TRACK_PITCH) for net, index in plan["tracks"].items()}

        # wells, implants and rails
        well = Rect(-spacing.well_over, snap(p_bottom - spacing.well_over), right + spacing.well_over,
                    vin_tap.y2 + spacing.well_over)
        canvas.box("nwell", *well)
        middle_low = snap(n_bottom - spacing.tap / 2)
        middle_high = snap(p_top + spacing.tap / 2)
        canvas.box("psdm", -IMPLANT, -IMPLANT, right + IMPLANT, middle_low)
        if n_height:
            canvas.box("nsdm", -IMPLANT, middle_low, right + IMPLANT, snap(n_top + IMPLANT))
        if p_height:
            canvas.box("psdm", -IMPLANT, snap(p_bottom - IMPLANT), right + IMPLANT, middle_high)
        canvas.box("nsdm", -IMPLANT, middle_high, right + IMPLANT, vin_tap.y2 + IMPLANT)
        for tap in (vss_tap, vin_tap):
            self.rail(canvas, tap)

        # devices, their contact stubs and gate fingers
        self.joins = {}
        for column, start, pad in zip(self.columns, plan["starts"], plan["pads"]):
            gate_y = track_y[column.gate]
            finger_xs = []
            if column.p is not None:
                finger_xs += self.device(canvas, column.p, start, p_top - column.p.mosfet.finger, "p",
                                         vin_tap.y1, track_y, gate_y)
            if column.n is not None:
                finger_xs += self.device(canvas, column.n, start, n_bottom, "n", vss_tap.y2, track_y, gate_y)
            length = max(device.mosfet.l for device in (column.p, column.n) if device is not None)
            canvas.box("poly", pad - PAD_POLY[0] / 2, gate_y - BAR / 2, max(finger_xs) + length, gate_y + BAR / 2)
            self.gate_pad(canvas, pad, gate_y)

        # tracks, with a cut at every stub that ends on them
        for net, (low, high) in plan["spans"].items():
            y = track_y[net]
            canvas.box("met1", low, y - TRACK / 2, high, y + TRACK / 2)
            joins(canvas, sorted(self.joins.get(net, [])), y)

        # risers: a via1 on the net's track and on its rail
        risers = []
        for net, x in plan["risers"].items():
            landings = []
            if net in track_y:
                landings.append(track_y[net])
            if net in self.rails:
                landings.append((vin_tap if net == self.top else vss_tap).y1 + TAP / 2)
            for y in landings:
                via(canvas, x, y)
            risers.append(Riser(net, x, snap(min(landings) - RISER_END), RISER))
        outer = Rect(well.x1, -IMPLANT, well.x2, well.y2)
        if self.thick:
            outer = self.high_voltage(canvas, plan, well, n_bottom, n_top)
        return risers, outer

    def high_voltage(self, canvas, plan, well, n_bottom, n_top):
        """hvntm over the nMOS, the VSS ring round the row and hvi over all; returns the outer extent."""
        n_columns = [(start, column.n) for column, start in zip(self.columns, plan["starts"]) if column.n]
        if n_columns:
            low = min(start for start, device in n_columns) - HVNTM
            high = max(start + device.mosfet.length for start, device in n_columns) + HVNTM
            canvas.box("hvntm", snap(low), snap(n_bottom - HVNTM), snap(high), snap(n_top + HVNTM))
        inner = Rect(well.x1 - RING_TO_WELL, 0.0, well.x2 + RING_TO_WELL, well.y2 + RING_TO_WELL)
        ring = GuardRing("ptap", inner, net="VSS", label=False)
        ring.draw(canvas)
        outer = ring.outer
        canvas.box("hvi", *outer.grown(HVI_MARGIN))
        return outer.grown(HVI_MARGIN)

    def device(self, canvas, placed, x0, y0, polarity, rail_edge, track_y, gate_y):
        """Diffusion, contact columns with their stubs, and fingers down or up to the gate track."""
        mosfet = placed.mosfet
        finger = mosfet.finger
        canvas.box("diff", x0, y0, x0 + mosfet.length, y0 + finger)
        rail = self.top if polarity == "p" else "VSS"
        for x, net in contacts(placed, x0):
            left, right = x - CONTACT / 2, x + CONTACT / 2
            cuts(canvas, "licon", left, y0 + TO_GATE, right, y0 + finger - TO_GATE)
            low, high = y0 + TO_GATE - rule("li.5"), y0 + finger - TO_GATE + rule("li.5")
            if net == rail:
                low, high = (low, rail_edge + TAP / 2) if polarity == "p" else (rail_edge - TAP / 2, high)
            else:
                y = track_y[net]
                low, high = (min(low, y - CUT_HALF), high) if polarity == "p" else (low, max(high, y + CUT_HALF))
                self.joins.setdefault(net, []).append(x)
            canvas.box("li", left, low, right, high)
        xs = fingers(placed, x0)
        for x in xs:
            if polarity == "p":
                canvas.box("poly", x, gate_y - BAR / 2, x + mosfet.l, y0 + finger + END_CAP)
            else:
                canvas.box("poly", x, y0 - END_CAP, x + mosfet.l, gate_y + BAR / 2)
        return xs

    @staticmethod
    def gate_pad(canvas, x, y):
        half = CONTACT / 2
        canvas.box("poly", x - PAD_POLY[0] / 2, y - PAD_POLY[1] / 2, x + PAD_POLY[0] / 2, y + PAD_POLY[1] / 2)
        canvas.box("licon", x - half, y - half, x + half, y + half)
        canvas.box("npc", x - half - NPC_MARGIN, y - half - NPC_MARGIN, x + half + NPC_MARGIN,
                   y + half + NPC_MARGIN)
        canvas.box("li", x - PAD_LI[0] / 2, y - PAD_LI[1] / 2, x + PAD_LI[0] / 2, y + PAD_LI[1] / 2)
        canvas.box("mcon", x - half, y - half, x + half, y + half)

    @staticmethod
    def rail(canvas, tap):
        canvas.box("tap", *tap)
        margin = rule("licon.7")
        inner = Rect(tap.x1 + margin, tap.y1 + margin, tap.x2 - margin, tap.y2 - margin)
        cuts(canvas, "licon", *inner)
        canvas.box("li", *tap)
        cuts(canvas, "mcon", *inner)
        canvas.box("met1", *tap)

    def place(self, canvas, left):
        return shifted(self, canvas, left)


def joins(canvas, xs, y):
    """One mcon for each cluster of a net's stubs on its track, stubs nearer than ct.2 joined on li."""
    clusters = []
    for x in xs:
        if clusters and x - clusters[-1][-1] < CUT_PITCH - 1e-9:
            clusters[-1].append(x)
        else:
            clusters.append([x])
    for cluster in clusters:
        low, high = cluster[0] - CONTACT / 2, cluster[-1] + CONTACT / 2
        canvas.box("li", low, y - CUT_HALF, high, y + CUT_HALF)
        canvas.box("mcon", cluster[0] - CUT_HALF, y - CUT_HALF, cluster[0] + CUT_HALF, y + CUT_HALF)


def via(canvas, x, y):
    size = rule("via.1a")
    canvas.box("via", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    canvas.box("met1", x - SPAN_END, y - TRACK / 2, x + SPAN_END, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------------------

def constraints(above, below):
    """Pairs (lower, upper): a stub rising from an nMOS must end under one coming down from a pMOS at its column."""
    pairs = set()
    for high_net, high_x in above:
        for low_net, low_x in below:
            if high_net != low_net and abs(high_x - low_x) < STUB_CLEAR - 1e-9:
                pairs.add((low_net, high_net))
    return pairs


def assign(spans, pairs):
    """Track index of each net, left edge first from the bottom, every pair's lower net below its upper."""
    waiting = set(spans)
    found = {}
    index = 0
    while waiting:
        ready = sorted((net for net in waiting if all(low in found for low, high in pairs if high == net)),
                       key=lambda net: (spans[net][0], net))
        if not ready:
            raise ValueError(f"row: nets {sorted(waiting)} wait on each other at shared columns")
        end = None
        for net in ready:
            low, high = spans[net]
            if end is None or low > end + SPAN_SPACE:
                found[net] = index
                end = high
        waiting -= {net for net, track in found.items() if track == index}
        index += 1
    return found


# ------------------------------------------------------------------------------
# Gate row cell: a NAND and a chain of inverters
# ------------------------------------------------------------------------------

BOUNDS = {
    "count": (1, 12),
    "wn":    (0.42, 20.0),
    "wp":    (0.42, 40.0),
}


@dataclass
class GateRow(Part):
    count:  int = 2          # inverters after the NAND
    wn:     float = 0.42
    wp:     float = 0.84
    thick:  bool = False     # g5v0d10v5 devices at L = 0.5 um
    name:   str = "gaterow"
    kit:    str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_bounds(self, BOUNDS)
        if not isinstance(self.count, int):
            raise ValueError(f"count: {self.count!r} must be a whole number")
        if not isinstance(self.thick, bool):
            raise ValueError(f"thick: {self.thick!r} is not true or false")
        oxide = "g5v0d10v5" if self.thick else "01v8"
        self.nmos = fingered(f"nfet_{oxide}", self.wn, 0.5 if self.thick else 0.15, self.kit)
        self.pmos = fingered(f"pfet_{oxide}", self.wp, 0.5 if self.thick else PMOS_L, self.kit)

    @property
    def ports(self):
        return ["IN", "EN", "OUT", "VIN", "VSS"]

    def nets(self):
        return ["Y0"] + [f"Y{index}" for index in range(1, self.count)] + ["OUT"]

    def spice(self):
        nets = self.nets()
        n, p = self.nmos, self.pmos
        lines = [f".subckt {self.name} {' '.join(self.ports)}",
                 n.spice("XMNGA", nets[0], "IN", "GM", "VSS"),
                 n.spice("XMNGB", "GM", "EN", "VSS", "VSS"),
                 p.spice("XMPGA", nets[0], "IN", "VIN", "VIN"),
                 p.spice("XMPGB", nets[0], "EN", "VIN", "VIN")]
        for index in range(self.count):
            lines += [n.spice(f"XMNI{index}", nets[index + 1], nets[index], "VSS", "VSS"),
                      p.spice(f"XMPI{index}", nets[index + 1], nets[index], "VIN", "VIN")]
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def row(self):
        devices = [parse_device(line.split()) for line in self.spice().splitlines()[1:-1]]
        return Row(devices, {"IN", "EN", "OUT"})

    def draw(self, canvas):
        risers, outer = self.row().draw(canvas)
        top = snap(outer.y2 + 1.0)
        for riser in risers:
            canvas.box("met2", riser.x - riser.width / 2, riser.y, riser.x + riser.width / 2, top)
            canvas.pin(riser.net, "met2", riser.x - riser.width / 2, top - 0.5, riser.x + riser.width / 2, top)
