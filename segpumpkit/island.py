# ------------------------------------------------------------------------------
# island.py    device rows in guard rings, joined over a channel
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from .draw import Canvas, cuts
from .mos import COLUMN, HVI_MARGIN, SOURCE_BUS, SOURCE_GAP, STRIP, Mosfet
from .rings import TAP, DeepNwell, GuardRing, Rect
from .tech import DEVICES, rule, snap

RISER        = 0.3      # met2 riser width
PAD          = 0.32     # via1 landing, one cut with its enclosures
RISER_OFFSET = 0.5      # source and gate risers beside the diffusion columns
DEVICE_GAP   = 1.4      # diffusion to diffusion, so that neighbours' risers clear
CLEARANCE    = 0.45     # device to the inner tap ring
ISLAND_GAP   = 1.1      # outer ring to outer ring, hvi.2a with the hvi margins
DEEP_GAP     = 3.0      # beside a deep n-well, nwell.7
TRACK        = 0.4      # met3 track height
WIDE_TRACK   = 1.2
TRACK_SPACE  = 0.3
SPAN_SPACE   = 0.5      # two nets on one track
TRACK_MIN    = 1.0      # shortest track, for met3 area
QUIET_SPACE  = 2.0      # around the tracks of the plates' nets
FACING       = "^"      # marks a facing row's own track of a net in a shared channel
LI_MARGIN    = 0.05     # gate li past its contacts, for li.6 on one contact

ISLAND_KINDS = {"psub", "pwell", "nwell"}


# ------------------------------------------------------------------------------
# One device with its pickups
# ------------------------------------------------------------------------------

@dataclass
class Placed:
    name:       str
    mosfet:     Mosfet
    drain:      str
    gate:       str
    source:     str
    body:       str

    @property
    def last_column(self):
        return COLUMN / 2 + self.mosfet.fingers * self.mosfet.pitch

    def draw(self, canvas, x0, y0):
        """Finger row with its diffusion corner at (x0, y0); returns risers and extent."""
        mosfet = self.mosfet
        finger = mosfet.finger
        length = mosfet.length
        contact_y, mcon_xs, bar_top = mosfet.draw_gates(canvas, x0, y0, li_margin=LI_MARGIN)
        half = rule("ct.1") / 2

        # gate bar runs right to the gate riser
        gate_x = x0 + self.last_column + RISER_OFFSET
        gate_y = snap((contact_y[0] + contact_y[1]) / 2)
        canvas.box("met1", mcon_xs[0] - half - rule("m1.5"), contact_y[0] - rule("m1.4"),
                   gate_x + PAD / 2, contact_y[1] + rule("m1.4"))
        gate_pad = Rect(gate_x - PAD / 2, gate_y - PAD / 2, gate_x + PAD / 2, gate_y + PAD / 2)
        canvas.box("met1", *gate_pad)
        landing(canvas, gate_x, gate_y)

        # source and drain columns
        source_bus = Rect(x0 - RISER_OFFSET - PAD / 2, y0 - SOURCE_GAP - SOURCE_BUS, x0 + length, y0 - SOURCE_GAP)
        drain_y = snap(y0 + finger / 2)
        drains = []
        for column, centre in enumerate(mosfet.draw_columns(canvas, x0, y0)):
            if column % 2 == 0:
                canvas.box("met1", centre - STRIP / 2, source_bus.y1, centre + STRIP / 2, y0 + finger)
            else:
                canvas.box("met1", centre - STRIP / 2, y0, centre + STRIP / 2, y0 + finger)
                drains.append(centre)
        canvas.box("met1", *source_bus)
        source_x = x0 - RISER_OFFSET
        source_y = snap((source_bus.y1 + source_bus.y2) / 2)
        landing(canvas, source_x, source_y)

        # drains on one met2 bus, one cut a column
        for centre in drains:
            cuts(canvas, "via", centre - rule("via.1a") / 2, drain_y - rule("via.1a") / 2,
                 centre + rule("via.1a") / 2, drain_y + rule("via.1a") / 2)
        bus = Rect(drains[0] - RISER / 2, drain_y - PAD / 2, drains[-1] + RISER / 2, drain_y + PAD / 2)
        canvas.box("met2", *bus)
        drain_x = drains[-1]

        extent = Rect(source_x - PAD / 2, source_bus.y1, gate_x + PAD / 2, bar_top)
        risers = [Riser(self.source, source_x, source_y - PAD / 2),
                  Riser(self.drain, drain_x, drain_y - PAD / 2),
                  Riser(self.gate, gate_x, gate_y - PAD / 2)]
        return risers, extent


def parse_device(words):
    name, drain, gate, source, body, model = words[:6]
    values = dict(word.split("=", 1) for word in words[6:])
    finger, fingers = float(values["w"]), int(values["m"])
    mosfet = Mosfet(device_kind(model), snap(finger * fingers), float(values["l"]), fingers)
    return Placed(name, mosfet, drain, gate, source, body)


def shifted(group, canvas, left):
    """Draws an island or row with its outer left edge at x = left; returns risers and extent."""
    outer = group.draw(Canvas("scratch"))[1]
    shift = snap(left - outer.x1)
    saved = canvas.origin
    canvas.origin = (saved[0] + shift, saved[1])
    risers, outer = group.draw(canvas)
    canvas.origin = saved
    for riser in risers:
        riser.x += shift
    return risers, Rect(outer.x1 + shift, outer.y1, outer.x2 + shift, outer.y2)


def landing(canvas, x, y):
    """via1 from a met1 shape up to a riser that starts here."""
    size = rule("via.1a")
    canvas.box("via", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    canvas.box("met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


# ------------------------------------------------------------------------------
# Islands: a row of devices in its rings
# ------------------------------------------------------------------------------

@dataclass
class Riser:
    net:    str
    x:      float          # centre
    y:      float          # end away from the channel
    width:  float = RISER
    above:  bool = False   # comes down into the channel
    link:   bool = False   # joined from met4, so no met2 crosses the channel


@dataclass
class Island:
    kind:       str                 # psub, pwell or nwell
    body:       str                 # net of the inner tap ring
    devices:    list = field(default_factory=list)
    well:       str = ""            # deep n-well net of a pwell island

    def __post_init__(self):
        if self.kind not in ISLAND_KINDS:
            raise ValueError(f"kind: '{self.kind}' is not an island, expected one of {sorted(ISLAND_KINDS)}")
        if self.kind == "pwell" and not self.well:
            raise ValueError("well: a pwell island needs the net of its deep n-well")
        if self.kind == "psub" and self.body != "VSS":
            raise ValueError(f"body: '{self.body}' on a psub island, whose ring is the substrate's VSS")

    def add(self, placed):
        polarity = placed.mosfet.device.polarity
        if polarity != ("p" if self.kind == "nwell" else "n"):
            raise ValueError(f"{placed.name}: a {polarity}MOS device does not belong on a {self.kind} island")
        if placed.body != self.body:
            raise ValueError(f"{placed.name}: body {placed.body} differs from the island's {self.body}")
        if self.devices and placed.mosfet.device.thick != self.thick:
            raise ValueError(f"{placed.name}: thin and thick devices on one island")
        self.devices.append(placed)

    @property
    def gap(self):
        return DEEP_GAP if self.kind == "pwell" else ISLAND_GAP

    @property
    def thick(self):
        return self.devices[0].mosfet.device.thick

    def place(self, canvas, left):
        return shifted(self, canvas, left)

    def draw(self, canvas):
        """Devices with their diffusions on y = 0; returns risers and the outer extent."""
        if not self.devices:
            raise ValueError(f"island {self.body}: no devices")
        risers, extents = [], []
        x = 0.0
        for placed in self.devices:
            found, extent = placed.draw(canvas, x, 0.0)
            risers += found
            extents.append(extent)
            x += placed.mosfet.length + DEVICE_GAP
        inner = Rect(min(e.x1 for e in extents), min(e.y1 for e in extents),
                     max(e.x2 for e in extents), max(e.y2 for e in extents)).grown(CLEARANCE)

        # rings from the inside out, each tied from its top left corner
        if self.kind == "psub":
            rings = [GuardRing("ptap", inner, net="VSS", label=False)]
        elif self.kind == "pwell":
            body = GuardRing("ptap", inner, net=self.body, label=False)
            well = DeepNwell(body.outer, net=self.well, label=False)
            rings = [body, well.ring, GuardRing("ptap", well.outer.grown(rule("diff/tap.11")), net="VSS",
                                                label=False)]
            well.draw(canvas)
        else:
            body = GuardRing("ntap", inner, net=self.body, well=True, label=False)
            rings = [body, GuardRing("ptap", body.nwell.grown(rule("diff/tap.20") - rule("diff/tap.19")),
                                     net="VSS", label=False)]
        for ring in rings:
            # the deep n-well draws its own ring
            if not (self.kind == "pwell" and ring.kind == "ntap"):
                ring.draw(canvas)
            corner_x = snap(ring.outer.x1 + TAP / 2)
            corner_y = snap(ring.outer.y2 - TAP / 2)
            landing(canvas, corner_x, corner_y)
            risers.append(Riser(ring.net, corner_x, corner_y - PAD / 2))
        outer = rings[-1].outer
        if self.thick:
            canvas.box("hvi", *outer.grown(HVI_MARGIN))
        return risers, outer


# ------------------------------------------------------------------------------
# Channel: one met3 track a net, joined to the risers by via2
# ------------------------------------------------------------------------------

@dataclass
class Track:
    y:      float          # centre
    height: float
    spans:  dict           # net: (x1, x2)


def spans(risers):
    found = {}
    for riser in risers:
        x1, x2 = riser.x - riser.width / 2, riser.x + riser.width / 2
        low, high = found.get(riser.net, (x1, x2))
        found[riser.net] = (min(low, x1), max(high, x2))
    for net, (low, high) in found.items():
        if high - low < TRACK_MIN:
            middle = snap((low + high) / 2)
            found[net] = (middle - TRACK_MIN / 2, middle + TRACK_MIN / 2)
    return found


def constraints(risers):
    """Pairs (lower, upper): a net rising from below must take a track under one coming down at its column."""
    below = [riser for riser in risers if not riser.above and not riser.link]
    above = [riser for riser in risers if riser.above and not riser.link]
    pairs = set()
    for low in below:
        for high in above:
            if low.net != high.net and abs(low.x - high.x) < (low.width + high.width) / 2 + rule("m2.2"):
                pairs.add((low.net, high.net))
    return pairs


def assign_tracks(risers, wide, bottom, last=()):
    """Constrained left-edge assignment from the channel's bottom edge up; nets in last take the top tracks."""
    extents = spans(risers)
    pairs = constraints(risers)
    waiting = set(extents)
    tracks = []
    y = bottom
    while waiting:
        placed = {net for track in tracks for net in track.spans}
        early = waiting - set(last) or waiting
        ready = sorted((net for net in early if all(low in placed for low, high in pairs if high == net)),
                       key=lambda net: (extents[net][0], net))
        if not ready:
            raise ValueError(f"channel: nets {sorted(waiting)} wait on each other at shared columns")
        chosen, end = {}, None
        for net in ready:
            if (net in wide) != (ready[0] in wide):
                continue
            low, high = extents[net]
            if end is None or low > end + SPAN_SPACE:
                chosen[net] = (low, high)
                end = high
        height = WIDE_TRACK if ready[0] in wide else TRACK
        if ready[0] in last:
            y += QUIET_SPACE - TRACK_SPACE
        tracks.append(Track(y + height / 2, height, chosen))
        y += height + TRACK_SPACE
        waiting -= set(chosen)
    return tracks


def draw_tracks(canvas, tracks, risers, ports=()):
    """Tracks, risers and via2."""
    where = {net: track for track in tracks for net in track.spans}
    margin = rule("m3.4") + 0.035
    for track in tracks:
        for net, (x1, x2) in track.spans.items():
            canvas.box("met3", x1 - margin, track.y - track.height / 2, x2 + margin, track.y + track.height / 2)
            if net_of(net) in ports:
                canvas.pin(net_of(net), "met3", x1 - margin, track.y - track.height / 2, x1 - margin + 0.5,
                           track.y + track.height / 2)
    for riser in risers:
        track = where[riser.net]
        end = track.y - track.height / 2 if riser.above else track.y + track.height / 2
        canvas.box("met2", riser.x - riser.width / 2, riser.y, riser.x + riser.width / 2, end)
        edge = rule("via2.5")
        cuts(canvas, "via2", riser.x - riser.width / 2 + rule("via2.4"), track.y - track.height / 2 + edge,
             riser.x + riser.width / 2 - rule("via2.4"), track.y + track.height / 2 - edge)


def facing(net):
    return net + FACING


def net_of(name):
    """The net of a track name, a facing row's mark taken off."""
    return name.split(FACING)[0]


def device_kind(model):
    for kind, device in DEVICES.items():
        if device.name == model:
            return kind
    raise ValueError(f"model: '{model}' is not a device the library draws")
