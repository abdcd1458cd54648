# ------------------------------------------------------------------------------
# stage.py    one latch stage with its drivers and bypass switch
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from .draw import Canvas, cuts
from .guard import StepGuard
from .island import RISER, Island, Placed, Riser, assign_tracks, device_kind, draw_tracks
from .logic import Driver, Inverter, LevelShifter, Nor, fingered
from .mim import MimArray
from .mos import Mosfet
from .rings import Rect
from .tech import KIT, check_kit, snap
from .views import Part

SWITCH_L = 0.5
RAILS    = ["VHIGH", "VLOW", "VCAS", "FLOOR"]

# ------------------------------------------------------------------------------
# Layout constants
# ------------------------------------------------------------------------------

CAP_GAP      = 6.0      # between the two flying capacitors, for their coupling
CHANNEL_GAP  = 1.0      # island tops to the first track, last track to the plate tabs
TAB          = 1.5      # plate tab width
TAB_LENGTH   = 2.5
PAD_GAP      = 1.4      # top-plate pad to the bottom plate, capm.2b
DROP         = 1.0      # met2 from a plate tab into the channel
VIA_MARGIN   = 0.1
WIDE_NETS    = {"VIN", "VSS"}
ROW_GAP      = 1.5      # upper row's rings to the lower row's
LINK_GAP     = 2.0      # last island to the first link between the channels
LINK_PITCH   = 1.0


@dataclass
class BypassSwitch:
    """One of M1 to M4 with its n-well pair, step-down guard and level shifter."""

    w:          float = 40.0
    well_w:     float = 1.0
    shifter:    LevelShifter = field(default_factory=LevelShifter)
    guard:      StepGuard = field(default_factory=StepGuard)
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.guard, StepGuard):
            raise ValueError(f"guard: {self.guard!r} is not a StepGuard")
        self.switch = fingered("pfet_g5v0d10v5", self.w, SWITCH_L, self.kit)
        self.well = fingered("pfet_g5v0d10v5", self.well_w, SWITCH_L, self.kit)

    @property
    def parts(self):
        return [self.guard, self.shifter]

    def devices(self, name, node, select):
        gate, other, well, go = f"{name}G", f"{name}GB", f"{name}W", f"{name}GO"
        return [f"X{name}GD {node} {select} {go} VHIGH VLOW VCAS FLOOR VIN VSS {self.guard.name}",
                f"X{name}SH {go} LOWV {gate} {other} VHIGH VLOW VCAS FLOOR VIN VSS {self.shifter.name}",
                self.switch.spice(f"XM{name}", "VHIGH", gate, node, well),
                self.well.spice(f"XM{name}W1", well, "VHIGH", node, well),
                self.well.spice(f"XM{name}W2", well, node, "VHIGH", well)]


@dataclass
class PumpStage(Part):
    cfly:       MimArray = field(default_factory=lambda: MimArray(unit_pf=2.5, count=4))
    switch_n:   float = 10.0      # each latch nMOS, um
    switch_p:   float = 40.0      # each latch pMOS, um
    bias_w:     float = 1.0       # well bias devices
    share_w:    float = 5.0       # bottom-plate charge-sharing switch
    driver:     Driver = field(default_factory=Driver)
    bypass:     BypassSwitch = None
    name:       str = "stage"
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.cfly, MimArray):
            raise ValueError(f"cfly: {self.cfly!r} is not a MimArray")
        if self.bypass is not None and not isinstance(self.bypass, BypassSwitch):
            raise ValueError(f"bypass: {self.bypass!r} is not a BypassSwitch")
        self.latch_n = fingered("nfet_g5v0d10v5", self.switch_n, SWITCH_L, self.kit)
        self.latch_p = fingered("pfet_g5v0d10v5", self.switch_p, SWITCH_L, self.kit)
        self.bias_n = fingered("nfet_g5v0d10v5", self.bias_w, SWITCH_L, self.kit)
        self.bias_p = fingered("pfet_g5v0d10v5", self.bias_w, SWITCH_L, self.kit)
        self.share = fingered("nfet_01v8", self.share_w, 0.15, self.kit)
        self.share_gate = Nor(0.5, 2.0, kit=self.kit)
        self.enable = Inverter(0.5, 1.0, kit=self.kit)

    @property
    def ports(self):
        core = ["NIN", "NOUT", "P1", "P2", "EN"]
        if self.bypass is None:
            return core + ["VIN", "VSS"]
        return core + ["SEL", "LOWV"] + RAILS + ["VIN", "VSS"]

    def spice(self):
        n, p = self.latch_n, self.latch_p
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # flying capacitors, top plates on A and B
        lines += [f"XC1 A PA {self.cfly.name}", f"XC2 B PB {self.cfly.name}"]

        # latch switches
        lines += [n.spice("XMN1", "A", "B", "NIN", "PW"),
                  n.spice("XMN2", "B", "A", "NIN", "PW"),
                  p.spice("XMP1", "A", "B", "NOUT", "NW"),
                  p.spice("XMP2", "B", "A", "NOUT", "NW")]

        # p-well to the lowest of NIN, A and B
        lines += [self.bias_n.spice("XMBN1", "PW", "B", "A", "PW"),
                  self.bias_n.spice("XMBN2", "PW", "A", "B", "PW"),
                  self.bias_n.spice("XMBN3", "PW", "A", "NIN", "PW"),
                  self.bias_n.spice("XMBN4", "PW", "B", "NIN", "PW")]

        # n-well to the highest of NOUT, A and B
        lines += [self.bias_p.spice("XMBP1", "NW", "B", "A", "NW"),
                  self.bias_p.spice("XMBP2", "NW", "A", "B", "NW"),
                  self.bias_p.spice("XMBP3", "NW", "A", "NOUT", "NW"),
                  self.bias_p.spice("XMBP4", "NW", "B", "NOUT", "NW")]

        # plate drivers
        lines += self.enable.devices("E", "EN", "ENB", "VIN", "VSS")
        lines += self.driver.devices("DA", "P1", "P2", "EN", "ENB", "PA", "VIN", "VSS")
        lines += self.driver.devices("DB", "P2", "P1", "EN", "ENB", "PB", "VIN", "VSS")

        # charge sharing in the dead time
        lines += self.share_gate.devices("S", "P1", "P2", "SHARE", "VIN", "VSS")
        lines.append(self.share.spice("XMS", "PA", "SHARE", "PB", "VSS"))

        # switch from the output to VHIGH
        if self.bypass is not None:
            lines += self.bypass.devices("B", "NOUT", "SEL")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def schematic(self):
        parts = [self.cfly.spice()]
        if self.bypass is not None:
            parts += [part.spice() for part in self.bypass.parts]
        parts.append(self.spice())
        return "\n".join(parts)

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def placed(self):
        """Every MOS device of the netlist with its nets, the guard's and shifter's flattened."""
        inner_parts = {part.name: part for part in self.bypass.parts} if self.bypass is not None else {}
        devices = []
        for line in self.spice().splitlines()[1:-1]:
            words = line.split()
            if words[0].startswith("XM"):
                devices.append(parse_device(words))
            elif words[-1] in inner_parts:
                part = inner_parts[words[-1]]
                nets = dict(zip(part.ports, words[1:-1]))
                prefix = f"{words[0][1:]}_"
                for inner in part.spice().splitlines()[1:-1]:
                    pieces = inner.split()
                    if not pieces[0].startswith("XM"):
                        raise ValueError(f"{part.name}: line '{inner}' is not a MOS device")
                    pieces[0] = f"{words[0]}_{pieces[0]}"
                    pieces[1:5] = [nets.get(net, prefix + net) for net in pieces[1:5]]
                    devices.append(parse_device(pieces))
            elif words[-1] != self.cfly.name:
                raise ValueError(f"stage: line '{line}' is neither a device, a capacitor nor a part of the bypass")
        return devices

    def halves(self):
        """Each plate driver's devices, with the enable inverter on one side and charge sharing on the other."""
        side_a = self.enable.devices("E", "", "", "", "") + self.driver.devices("DA", *[""] * 7)
        side_b = (self.driver.devices("DB", *[""] * 7) + self.share_gate.devices("S", *[""] * 5)
                  + [self.share.spice("XMS", "", "", "", "")])
        return {line.split()[0]: half for half, lines in (("A", side_a), ("B", side_b)) for line in lines}

    def islands(self):
        """Devices grouped by driver half, polarity, oxide and body, in the netlist's order.

        Each driver keeps its own pair of islands, so that the nets between its
        nMOS and pMOS stay short.
        """
        halves = self.halves()
        found = {}
        for placed in self.placed():
            device = placed.mosfet.device
            key = (halves.get(placed.name, ""), device.polarity, device.thick, placed.body)
            if key not in found:
                if device.polarity == "p":
                    found[key] = Island("nwell", placed.body)
                elif placed.body == "VSS":
                    found[key] = Island("psub", "VSS")
                else:
                    found[key] = Island("pwell", placed.body, well="NOUT")
            found[key].add(placed)
        return list(found.values())

    def rows(self):
        """Latch switches and plate drivers under the capacitors, the bypass path in the row beneath."""
        halves = self.halves()
        upper, lower = [], []
        for island in self.islands():
            near = island.kind == "pwell" or island.body == "NW" or island.devices[0].name in halves
            (upper if near else lower).append(island)
        return upper, lower

    def draw(self, canvas):
        upper, lower = self.rows()
        up_risers, up_outers = place_row(canvas, upper)

        # the lower row mirrored beneath, with its own channel under it
        low_risers, low_outers, base = [], [], 0.0
        if lower:
            scratch = place_row(Canvas("scratch"), lower)[1]
            base = snap(min(outer.y1 for outer in up_outers) - ROW_GAP - max(outer.y2 for outer in scratch))
            canvas.flipped, canvas.origin = True, (0.0, base)
            low_risers, low_outers = place_row(canvas, lower)
            canvas.flipped, canvas.origin = False, (0.0, 0.0)

        # capacitors over the upper channel, their drops placed clear of the risers
        plate = self.cfly.plate()
        first = Rect(0.0, 0.0, plate.width, plate.height)
        second = Rect(first.x2 + CAP_GAP, 0.0, first.x2 + CAP_GAP + plate.width, plate.height)
        side = self.cfly.side
        drops = []
        for area, top, bottom_net in ((first, "A", "PA"), (second, "B", "PB")):
            left = area.x1 - plate.x1
            drops.append(Riser(top, free_column(left + side / 2, up_risers, left + TAB, left + side - TAB), 0.0,
                               DROP, above=True))
            drops.append(Riser(bottom_net, free_column(left + 1.5 * side, up_risers, area.x1 + TAB,
                                                       area.x2 - TAB), 0.0, DROP, above=True))

        # nets of both rows join past their right ends
        shared = sorted({riser.net for riser in up_risers} & {riser.net for riser in low_risers})
        end = max(outer.x2 for outer in up_outers + low_outers + [second]) + LINK_GAP
        up_links = [Riser(net, snap(end + index * LINK_PITCH), 0.0) for index, net in enumerate(shared)]
        low_links = [Riser(net, snap(end + index * LINK_PITCH), 0.0) for index, net in enumerate(shared)]

        low_tracks = []
        if lower:
            low_tracks = assign_tracks(low_risers + low_links, WIDE_NETS,
                                       max(outer.y2 for outer in low_outers) + CHANNEL_GAP)
        up_tracks = assign_tracks(up_risers + drops + up_links, WIDE_NETS,
                                  max(outer.y2 for outer in up_outers) + CHANNEL_GAP, last=("PA", "PB"))
        low_y = {net: base - track.y for track in low_tracks for net in track.spans}
        up_y = {net: track.y for track in up_tracks for net in track.spans}
        for up, low in zip(up_links, low_links):
            up.y = low_y[up.net]
            low.y = base - up_y[low.net]

        channel_top = max(track.y + track.height / 2 for track in up_tracks)
        plate_y = snap(channel_top + CHANNEL_GAP + TAB_LENGTH + PAD_GAP)
        for area, (top_drop, bottom_drop) in zip((first, second), zip(drops[0::2], drops[1::2])):
            saved = canvas.origin
            canvas.origin = (saved[0] + area.x1 - plate.x1, saved[1] + plate_y - plate.y1)
            self.cfly.draw(canvas, pins=False)
            canvas.origin = saved
            top_drop.y = self.top_plate_tab(canvas, top_drop.x, plate_y)
            bottom_drop.y = self.bottom_plate_tab(canvas, bottom_drop.x, plate_y)
        draw_tracks(canvas, up_tracks, up_risers + drops + up_links, self.ports)
        if lower:
            canvas.flipped, canvas.origin = True, (0.0, base)
            draw_tracks(canvas, low_tracks, low_risers + low_links, self.ports)
            canvas.flipped, canvas.origin = False, (0.0, 0.0)

    def top_plate_tab(self, canvas, x, plate_y):
        """met4 from a bottom-row unit past the plate, down to a via stack; returns the drop's top."""
        unit_y = plate_y - self.cfly.plate().y1
        pad = Rect(x - TAB / 2, plate_y - PAD_GAP - TAB_LENGTH, x + TAB / 2, plate_y - PAD_GAP)
        canvas.box("met4", pad.x1, pad.y1, pad.x2, unit_y + 1.0)
        canvas.box("met3", *pad)
        middle = snap((pad.y1 + pad.y2) / 2)
        cuts(canvas, "via3", pad.x1 + VIA_MARGIN, middle + VIA_MARGIN, pad.x2 - VIA_MARGIN, pad.y2 - VIA_MARGIN)
        return self.drop_vias(canvas, x, pad.y1, middle - VIA_MARGIN)

    def bottom_plate_tab(self, canvas, x, plate_y):
        tab = Rect(x - TAB / 2, plate_y - TAB_LENGTH, x + TAB / 2, plate_y)
        canvas.box("met3", *tab)
        return self.drop_vias(canvas, x, tab.y1, tab.y1 + TAB_LENGTH / 2)

    @staticmethod
    def drop_vias(canvas, x, low, high):
        cuts(canvas, "via2", x - DROP / 2 + VIA_MARGIN, low + VIA_MARGIN, x + DROP / 2 - VIA_MARGIN,
             high - VIA_MARGIN)
        canvas.box("met2", x - DROP / 2, low, x + DROP / 2, high)
        return high


def place_row(canvas, islands):
    """Islands left to right on y = 0; returns their risers and outer rings."""
    risers, outers, x, gap = [], [], 0.0, 0.0
    for island in islands:
        found, outer = island.place(canvas, x + (max(gap, island.gap) if gap else 0.0))
        risers += found
        outers.append(outer)
        x, gap = outer.x2, island.gap
    return risers, outers


def parse_device(words):
    name, drain, gate, source, body, model = words[:6]
    values = dict(word.split("=", 1) for word in words[6:])
    finger, fingers = float(values["w"]), int(values["m"])
    mosfet = Mosfet(device_kind(model), snap(finger * fingers), float(values["l"]), fingers)
    return Placed(name, mosfet, drain, gate, source, body)


def free_column(preferred, risers, low, high, step=0.05):
    """Nearest x to preferred, within low to high, that no rising riser crowds."""
    clear = DROP / 2 + RISER / 2 + 0.3
    for index in range(int((high - low) / step) + 1):
        for x in (preferred + index * step, preferred - index * step):
            if low <= x <= high and all(abs(riser.x - x) >= clear - 1e-9 for riser in risers):
                return snap(x)
    raise ValueError(f"no free column for a plate drop between {low:.2f} and {high:.2f} um")
