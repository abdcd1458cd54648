# ------------------------------------------------------------------------------
# stage.py    one latch stage with its drivers and bypass switch
# ------------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass, field

from .draw import Canvas, cuts
from .guard import StepGuard
from .island import RISER, WIDE_TRACK, Island, Riser, assign_tracks, draw_tracks, facing, net_of, parse_device
from .logic import Driver, EnableLatch, LevelShifter, Nor, fingered
from .mim import PLATE_MARGIN, MimArray
from .rings import Rect
from .row import Row
from .tech import KIT, check_kit, rule, snap
from .views import Part

SWITCH_L = 0.5
RAILS    = ["VHIGH", "VLOW", "VCAS", "FLOOR"]

# ------------------------------------------------------------------------------
# Layout constants
# ------------------------------------------------------------------------------

CAP_GAP      = 6.0      # between the two flying capacitors, for their coupling
CHANNEL_GAP  = 0.6      # island tops to the first track, last track to the plate tabs
TAB          = 1.5      # plate tab width
TAB_LENGTH   = 2.5
PAD_GAP      = 1.4      # top-plate pad to the bottom plate, capm.2b
TAB_APART    = 3.5      # between two plate tabs, their met3 with room to spare
DROP         = 1.0      # met2 from a plate tab into the channel
VIA_MARGIN   = 0.1
WIDE_NETS    = {"VIN", "VSS"}
LINK_WIDTH   = 0.4      # met4 column joining a net's tracks in several channels
LINK_PITCH   = 0.8
CHANNEL_SPACE = 1.0     # between the channels of two pairs of rows
FLOOR_WIDTH  = 110.0    # rows of islands and gate rows, the least area of a sweep of widths (doc/sizing.rst)
FLOOR_MAX    = 1000.0
HALO         = 1.0      # content to the cell's side edges, half the spacing between abutted stages
BAND_GAP     = 0.6      # content to the first rail
RAIL         = 0.4
RAIL_SPACE   = 0.3
ABUTTED      = "NIN"    # NIN on the left and NOUT on the right, on one track
# rails along the lower edge, from the content down
BAND         = [ABUTTED, "P1", "P2", "LOWV", "FLOOR", "VCAS", "VLOW", "VHIGH", "VSS", "VIN"]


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
    clamp_w:    float = 1.0       # top plates to a threshold under NIN while disabled
    share_w:    float = 10.0      # bottom-plate charge-sharing switch
    driver:     Driver = field(default_factory=Driver)
    bypass:     BypassSwitch = None
    floor_width: float = FLOOR_WIDTH
    name:       str = "stage"
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.cfly, MimArray):
            raise ValueError(f"cfly: {self.cfly!r} is not a MimArray")
        if self.bypass is not None and not isinstance(self.bypass, BypassSwitch):
            raise ValueError(f"bypass: {self.bypass!r} is not a BypassSwitch")
        if not 0 <= self.floor_width <= FLOOR_MAX:
            raise ValueError(f"floor_width: {self.floor_width} um is outside 0 to {FLOOR_MAX} um")

        # each plate takes two tabs, TAB_APART apart at their preferred columns
        least = 2 * (TAB_APART + TAB - PLATE_MARGIN) if self.cfly.columns == 1 else TAB_APART
        if self.cfly.side < least:
            raise ValueError(f"cfly: unit side {self.cfly.side} um is under the {least} um that the plate tabs "
                             f"of a {self.cfly.columns}-column array need")
        self.latch_n = fingered("nfet_g5v0d10v5", self.switch_n, SWITCH_L, self.kit)
        self.latch_p = fingered("pfet_g5v0d10v5", self.switch_p, SWITCH_L, self.kit)
        self.bias_n = fingered("nfet_g5v0d10v5", self.bias_w, SWITCH_L, self.kit)
        self.bias_p = fingered("pfet_g5v0d10v5", self.bias_w, SWITCH_L, self.kit)
        self.clamp = fingered("nfet_g5v0d10v5", self.clamp_w, SWITCH_L, self.kit)
        self.share = fingered("nfet_01v8", self.share_w, 0.15, self.kit)
        self.share_gate = Nor(0.5, 2.0, kit=self.kit)
        self.enable = EnableLatch(kit=self.kit)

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

        # A and B a threshold under NIN at most, reverse-biased while the stage runs
        lines += [self.clamp.spice("XMK1", "NIN", "NIN", "A", "PW"),
                  self.clamp.spice("XMK2", "NIN", "NIN", "B", "PW")]

        # n-well to the highest of NOUT, A and B
        lines += [self.bias_p.spice("XMBP1", "NW", "B", "A", "NW"),
                  self.bias_p.spice("XMBP2", "NW", "A", "B", "NW"),
                  self.bias_p.spice("XMBP3", "NW", "A", "NOUT", "NW"),
                  self.bias_p.spice("XMBP4", "NW", "B", "NOUT", "NW")]

        # plate drivers
        lines += self.enable.devices("E", "EN", "SHARE", "ENL", "ENB", "VIN", "VSS")
        lines += self.driver.devices("DA", "P1", "P2", "ENL", "ENB", "PA", "VIN", "VSS")
        lines += self.driver.devices("DB", "P2", "P1", "ENL", "ENB", "PB", "VIN", "VSS")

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
        """Each plate driver's devices, with the enable latch on one side and charge sharing on the other."""
        side_a = self.enable.devices("E", *[""] * 6) + self.driver.devices("DA", *[""] * 7)
        side_b = (self.driver.devices("DB", *[""] * 7) + self.share_gate.devices("S", *[""] * 5)
                  + [self.share.spice("XMS", "", "", "", "")])
        return {line.split()[0]: half for half, lines in (("A", side_a), ("B", side_b)) for line in lines}

    def islands(self):
        """The plate drivers' halves as rows, the other devices grouped by polarity, oxide and body.

        Each half keeps its gates in one row, so that the nets inside a driver
        stay on li and met1 within it.
        """
        halves = self.halves()
        devices = self.placed()
        found, rows = {}, {}
        for placed in devices:
            device = placed.mosfet.device
            half = halves.get(placed.name, "")
            if half and not device.thick:
                rows.setdefault(half, []).append(placed)
                continue
            if placed.body == ("VIN" if device.polarity == "p" else "VSS") and not half:
                part = placed.name.split("_")[0] if "_" in placed.name else "core"
                rows.setdefault(f"{part} {device.thick}", []).append(placed)
                continue
            key = (half, device.polarity, device.thick, placed.body)
            if key not in found:
                if device.polarity == "p":
                    found[key] = Island("nwell", placed.body)
                elif placed.body == "VSS":
                    found[key] = Island("psub", "VSS")
                else:
                    found[key] = Island("pwell", placed.body, well="NOUT")
            found[key].add(placed)
        plates = {net for line in self.spice().splitlines() if line.split()[-1] == self.cfly.name
                  for net in line.split()[1:3]}
        groups = []
        for half, members in sorted(rows.items()):
            inside = {placed.name for placed in members}
            outside = {net for placed in devices if placed.name not in inside
                       for net in (placed.drain, placed.gate, placed.source, placed.body)}
            nets = {net for placed in members for net in (placed.drain, placed.gate, placed.source)}
            groups.append(Row(members, nets & (outside | plates | set(self.ports))))
        return groups + list(found.values())

    def widest_device(self):
        """Width of the widest device in an island of its own, the least a row can hold."""
        widths = []
        for island in self.islands():
            if isinstance(island, Row):
                widths.append(extent(island).width)
                continue
            for placed in island.devices:
                alone = Island(island.kind, island.body, well=island.well)
                alone.add(placed)
                widths.append(extent(alone).width)
        return max(widths)

    def floor(self, width):
        """Islands packed first fit into rows no wider than width, an island too wide split by its devices.

        The latch has the first row to itself, its n-well island leading, so
        that the plate drops under the capacitors find free columns in its
        channel. The plate drivers' nMOS islands lead the second row and their
        pMOS islands the third, which faces it across a shared channel, so
        that the nets inside a driver cross it short.
        """
        halves = self.halves()
        seeds = [[], [], []]
        rest = []
        for island in self.islands():
            if isinstance(island, Row) and island.devices[0].name in halves:
                seeds[1].append(island)
            elif isinstance(island, Row):
                rest.append(island)
            elif island.kind == "pwell" or island.body == "NW":
                seeds[0].append(island)
            elif island.devices[0].name in halves:
                seeds[2].append(island)
            else:
                rest.append(island)
        # the latch's n-well island first, which leaves the plate drops free columns
        seeds[0].sort(key=lambda island: island.kind != "nwell")
        rows, ends = [], []
        for seed in seeds:
            if not seed:
                continue
            rows.append([])
            ends.append(0.0)
            for island in seed:
                size = extent(island).width
                start = ends[-1] + max(rows[-1][-1].gap, island.gap) if rows[-1] else 0.0
                rows[-1].append(island)
                ends[-1] = start + size
        for piece in rest:
            for island in [piece] if isinstance(piece, Row) else split(piece, width):
                size = extent(island).width
                # the latch's row last, beside the latch under the capacitors
                for index in list(range(1, len(rows))) + [0]:
                    row = rows[index]
                    start = ends[index] + max(row[-1].gap, island.gap)
                    if start + size <= width + 1e-9:
                        row.append(island)
                        ends[index] = start + size
                        break
                else:
                    rows.append([island])
                    ends.append(size)
        return rows

    def draw(self, canvas):
        plate = self.cfly.plate()
        caps_width = 2 * plate.width + CAP_GAP
        rows = self.floor(max(caps_width, self.floor_width, self.widest_device()))

        # every row once in its own frame, even rows facing up and odd rows down
        frames = []
        for row in rows:
            risers, outers = place_row(Canvas("scratch"), row)
            frames.append({"risers": risers, "outers": outers, "top": max(outer.y2 for outer in outers),
                           "bottom": min(outer.y1 for outer in outers)})

        # capacitors over the first channel, their drops placed clear of the risers
        first = Rect(0.0, 0.0, plate.width, plate.height)
        second = Rect(first.x2 + CAP_GAP, 0.0, first.x2 + CAP_GAP + plate.width, plate.height)
        side = self.cfly.side
        wanted = []
        for area, top, bottom_net in ((first, "A", "PA"), (second, "B", "PB")):
            left = area.x1 - plate.x1
            wanted.append((top, left + side / 2, left + TAB, left + side - TAB))
            wanted.append((bottom_net, min(left + 1.5 * side, area.x2 - TAB), area.x1 + TAB, area.x2 - TAB))
        try:
            drops = plate_drops(wanted, frames[0]["risers"])
        except ValueError:
            # no free column under a narrow plate, so the first row steps round the drops
            frames[0]["keep"] = [snap(x) for net, x, low, high in wanted]
            risers, outers = place_row(Canvas("scratch"), rows[0], frames[0]["keep"])
            frames[0].update(risers=risers, outers=outers)
            drops = plate_drops(wanted, risers)
        frames[0]["risers"] = frames[0]["risers"] + drops

        # channels: the first under the capacitors, then one between each pair of facing rows
        for index, frame in enumerate(frames):
            frame["flipped"] = index % 2 == 1
        channels = [{"rows": [0], "home": 0}]
        for index in range(1, len(frames), 2):
            channels.append({"rows": [index, index + 1] if index + 1 < len(frames) else [index],
                             "home": index + 1 if index + 1 < len(frames) else index})

        # a facing row's nets take tracks of their own, so that no two nets wait on each other
        for channel in channels:
            channel["facing"] = [(Riser(facing(riser.net), riser.x, 0.0, riser.width, above=True), row, riser)
                                 for row in channel["rows"] if row != channel["home"]
                                 for riser in frames[row]["risers"]]
            channel["risers"] = frames[channel["home"]]["risers"] + [copy for copy, row, riser in channel["facing"]]
        names = [{riser.net for riser in channel["risers"]} for channel in channels]
        counts = Counter(net_of(name) for found in names for name in found)
        band = self.band()
        shared = sorted(net for net, count in counts.items() if count > 1 or net in band or net == "NOUT")

        # NIN's link at the left and NOUT's at the right, so that their rail pieces meet a neighbour's
        left = min(outer.x1 for frame in frames for outer in frame["outers"])
        right = max([outer.x2 for frame in frames for outer in frame["outers"]] + [second.x2])
        link_x = link_columns(shared, frames, {"NIN": left + LINK_PITCH, "NOUT": right - LINK_PITCH})
        wide = WIDE_NETS | {facing(net) for net in WIDE_NETS}
        for channel, found in zip(channels, names):
            links = [Riser(name, link_x[net_of(name)], 0.0, link=True) for name in sorted(found)
                     if net_of(name) in link_x]
            bottom = frames[channel["home"]]["top"] + CHANNEL_GAP
            channel["tracks"] = assign_tracks(channel["risers"] + links, wide, bottom,
                                              last=("PA", "PB") if channel["home"] == 0 else ())
            channel["top"] = max(track.y + track.height / 2 for track in channel["tracks"])

        # frames from the top down, each row's outer rings a ring gap from the row above
        frames[0]["y"] = 0.0
        for index in range(1, len(frames)):
            above, frame = frames[index - 1], frames[index]
            gap = max(island.gap for island in rows[index - 1] + rows[index])
            if frame["flipped"]:
                frame["y"] = snap(above["y"] + above["bottom"] - gap + frame["bottom"])
            else:
                channel = next(channel for channel in channels if channel["home"] == index)
                frame["y"] = snap(above["y"] - above["top"] - CHANNEL_GAP - channel["top"])
        for channel in channels:
            home = frames[channel["home"]]
            sign = -1 if home["flipped"] else 1
            channel["real"] = {net: (home["y"] + sign * track.y, track.height)
                               for track in channel["tracks"] for net in track.spans}

        plate_y = snap(channels[0]["top"] + CHANNEL_GAP + TAB_LENGTH + PAD_GAP)
        for area, (top_drop, bottom_drop) in zip((first, second), zip(drops[0::2], drops[1::2])):
            saved = canvas.origin
            canvas.origin = (saved[0] + area.x1 - plate.x1, saved[1] + plate_y - plate.y1)
            self.cfly.draw(canvas, pins=False)
            canvas.origin = saved
            top_drop.y = self.top_plate_tab(canvas, top_drop.x, plate_y)
            bottom_drop.y = self.bottom_plate_tab(canvas, bottom_drop.x, plate_y)

        for row, frame in zip(rows, frames):
            canvas.flipped, canvas.origin = frame["flipped"], (0.0, frame["y"])
            place_row(canvas, row, frame.get("keep", ()))
        for channel in channels:
            home = frames[channel["home"]]

            # a facing row's risers come down into the channel, in the home row's frame
            for copy, row, riser in channel["facing"]:
                copy.y = frames[row]["y"] - riser.y - home["y"]
            canvas.flipped, canvas.origin = home["flipped"], (0.0, home["y"])
            draw_tracks(canvas, channel["tracks"], channel["risers"], self.ports)
        canvas.flipped, canvas.origin = False, (0.0, 0.0)

        # rails under the content, across the whole cell
        box = canvas.cell.dbbox()
        rails = self.draw_rails(canvas, band, link_x, box.left - HALO, box.right + HALO, box.bottom - BAND_GAP)

        # link columns, one via3 on each of the net's tracks and on its rail
        for net, x in link_x.items():
            spots = [channel["real"][name] for channel in channels for name in (net, facing(net))
                     if name in channel["real"]]
            spots += [rails[net]] if net in rails else []
            canvas.box("met4", x - LINK_WIDTH / 2, min(y - height / 2 for y, height in spots), x + LINK_WIDTH / 2,
                       max(y + height / 2 for y, height in spots))
            for y, height in spots:
                cuts(canvas, "via3", x - rule("via3.1") / 2, y - height / 2 + rule("via3.4"), x + rule("via3.1") / 2,
                     y + height / 2 - rule("via3.4"))

    def band(self):
        return [net for net in BAND if net in self.ports]

    def draw_rails(self, canvas, band, link_x, left, right, top):
        """A met3 rail for each net of the band; returns each net's rail centre and height."""
        rails = {}
        y = top
        for net in band:
            height = WIDE_TRACK if net in WIDE_NETS else RAIL
            middle = snap(y - height / 2)
            low, high = middle - height / 2, middle + height / 2
            if net == ABUTTED:
                inner, outer = snap(link_x["NIN"] + LINK_WIDTH), snap(link_x["NOUT"] - LINK_WIDTH)
                if outer - inner < rule("m3.2") - 1e-9:
                    raise ValueError(f"NIN's link at {link_x['NIN']:.2f} um does not clear NOUT's at "
                                     f"{link_x['NOUT']:.2f} um on their shared track")
                canvas.box("met3", left, low, inner, high)
                canvas.box("met3", outer, low, right, high)
                canvas.pin("NIN", "met3", left, low, left + 0.5, high)
                canvas.pin("NOUT", "met3", right - 0.5, low, right, high)
                rails["NIN"] = rails["NOUT"] = (middle, height)
            else:
                canvas.box("met3", left, low, right, high)
                canvas.pin(net, "met3", left, low, left + 0.5, high)
                rails[net] = (middle, height)
            y = snap(y - height - RAIL_SPACE)
        return rails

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


def place_row(canvas, islands, keep=()):
    """Islands left to right on y = 0, clear of the columns in keep; returns their risers and outer rings."""
    risers, outers, x, gap = [], [], 0.0, 0.0
    clear = DROP / 2 + RISER / 2 + 0.3
    for island in islands:
        left = x + (max(gap, island.gap) if gap else 0.0)
        width = extent(island).width
        for column in sorted(keep):
            if left - clear < column < left + width + clear:
                left = snap(column + clear + 0.05)
        found, outer = island.place(canvas, left)
        risers += found
        outers.append(outer)
        x, gap = outer.x2, island.gap
    return risers, outers


def plate_drops(wanted, risers):
    drops = []
    for net, x, low, high in wanted:
        column = free_column(x, risers, low, high, taken=[drop.x for drop in drops])
        drops.append(Riser(net, column, 0.0, DROP, above=True))
    return drops


def link_columns(shared, frames, fixed=None):
    """A met4 column for each shared net, in the middle of its risers or where fixed asks, clear of the others."""
    fixed = fixed or {}
    taken, found = [], {}
    for net in sorted(shared, key=lambda net: net not in fixed):
        xs = [riser.x for frame in frames for riser in frame["risers"] if riser.net == net]
        preferred = snap(fixed[net] if net in fixed else (min(xs) + max(xs)) / 2)
        for index in range(2000):
            x = snap(preferred + (index + 1) // 2 * 0.05 * (1 if index % 2 else -1))
            if all(abs(x - other) >= LINK_PITCH - 1e-9 for other in taken):
                break
        else:
            raise ValueError(f"no column for the link of {net}")
        taken.append(x)
        found[net] = x
    return found


def extent(island):
    return island.draw(Canvas("scratch"))[1]


def split(island, width):
    """The island itself, or pieces of it by its devices, each no wider than width."""
    if extent(island).width <= width:
        return [island]
    for count in range(2, len(island.devices) + 1):
        size = -(-len(island.devices) // count)
        pieces = []
        for start in range(0, len(island.devices), size):
            piece = Island(island.kind, island.body, well=island.well)
            for placed in island.devices[start:start + size]:
                piece.add(placed)
            pieces.append(piece)
        if all(extent(piece).width <= width for piece in pieces):
            return pieces
    raise ValueError(f"island {island.body}: a single device is wider than the floor's {width:.2f} um")


def free_column(preferred, risers, low, high, taken=(), step=0.05):
    """Nearest x to preferred, within low to high, that no rising riser or other plate tab crowds."""
    clear = DROP / 2 + RISER / 2 + 0.3
    for index in range(int((high - low) / step) + 1):
        for x in (preferred + index * step, preferred - index * step):
            if (low <= x <= high and all(abs(riser.x - x) >= clear - 1e-9 for riser in risers)
                    and all(abs(other - x) >= TAB_APART - 1e-9 for other in taken)):
                return snap(x)
    raise ValueError(f"no free column for a plate drop between {low:.2f} and {high:.2f} um")
