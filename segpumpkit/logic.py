# ------------------------------------------------------------------------------
# logic.py    inverters, gates and plate drivers as netlists
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .mos import Mosfet
from .tech import KIT, check_kit, snap

FINGER_MAX = 5.0     # widest single finger the netlists write, um

# At 0.15 um a pfet_01v8 leaks about 94 nA/um at ff 125 C, 80 times what it
# leaks at 0.18 um (doc/sizing.rst, section 12.2). Gates and inverters take
# their thin pMOS no shorter unless they are given a length of their own.
PMOS_L     = 0.18


def fingered(kind, w, l, kit=KIT):
    """A Mosfet of about width w in the fewest fingers of at most FINGER_MAX.

    Each finger is rounded to the grid, so the total may differ from w by up
    to half a grid step a finger.
    """
    if w <= 0:
        raise ValueError(f"w: {w} um must be positive")
    fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    return Mosfet(kind, snap(w / fingers) * fingers, l, fingers, kit)


def thin(polarity):
    return f"{polarity}fet_01v8"


# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

@dataclass
class Inverter:
    wn:     float
    wp:     float
    l:      float = 0.15
    lp:     float = 0.0       # pMOS length where it differs from l
    kit:    str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.nmos = fingered(thin("n"), self.wn, self.l, self.kit)
        self.pmos = fingered(thin("p"), self.wp, self.lp or max(self.l, PMOS_L), self.kit)

    def devices(self, name, a, y, vdd, vss):
        return [self.nmos.spice(f"XMN{name}", y, a, vss, vss),
                self.pmos.spice(f"XMP{name}", y, a, vdd, vdd)]


@dataclass
class Gate:
    """Two-input gate, each nMOS wn wide and each pMOS wp."""

    wn:     float
    wp:     float
    l:      float = 0.15
    thick:  bool = False      # g5v0d10v5 devices, whose middle node may be kicked past a rail
    kit:    str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        kind = "{}fet_g5v0d10v5" if self.thick else "{}fet_01v8"
        self.nmos = fingered(kind.format("n"), self.wn, self.l, self.kit)
        self.pmos = fingered(kind.format("p"), self.wp, self.l if self.thick else max(self.l, PMOS_L), self.kit)

    @staticmethod
    def middle(name):
        return f"{name}_M"


class Nand(Gate):
    def devices(self, name, a, b, y, vdd, vss):
        middle = self.middle(name)
        return [self.nmos.spice(f"XMN{name}A", y, a, middle, vss),
                self.nmos.spice(f"XMN{name}B", middle, b, vss, vss),
                self.pmos.spice(f"XMP{name}A", y, a, vdd, vdd),
                self.pmos.spice(f"XMP{name}B", y, b, vdd, vdd)]


class Nor(Gate):
    def devices(self, name, a, b, y, vdd, vss):
        middle = self.middle(name)
        return [self.nmos.spice(f"XMN{name}A", y, a, vss, vss),
                self.nmos.spice(f"XMN{name}B", y, b, vss, vss),
                self.pmos.spice(f"XMP{name}A", middle, a, vdd, vdd),
                self.pmos.spice(f"XMP{name}B", y, b, middle, vdd)]


# ------------------------------------------------------------------------------
# Plate driver
# ------------------------------------------------------------------------------

@dataclass
class Driver:
    """Bottom-plate driver whose pull-up and pull-down have gates of their own.

    The pull-up conducts while its phase is high and the stage is enabled, the
    pull-down while the other phase is high or the stage is disabled. Both are
    off in the dead time, so the plate floats for charge sharing.

    While the stage is disabled, keepers hold the middle node of the NAND a
    threshold below VIN and that of the NOR at VSS, so that the disable edge
    cannot kick either past a rail.
    """

    wn:         float = 6.0       # final pull-down
    wp:         float = 12.0      # final pull-up
    taper:      float = 4.0
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not 1.5 <= self.taper <= 10:
            raise ValueError(f"taper: {self.taper} is outside 1.5 to 10")
        self.pull_down = fingered(thin("n"), self.wn, 0.15, self.kit)
        self.pull_up = fingered(thin("p"), self.wp, PMOS_L, self.kit)

        # pull-up gate: NAND, then two inverters
        up_last = self.scaled(self.wp / self.taper)
        up_first = self.scaled(up_last / self.taper)
        self.up_gate = Nand(self.scaled(up_first), self.scaled(up_first), kit=self.kit)
        self.up_buffers = [Inverter(up_first, 2 * up_first, kit=self.kit),
                           Inverter(up_last, 2 * up_last, kit=self.kit)]

        # pull-down gate: NOR, then one inverter
        down_last = self.scaled(self.wn / self.taper)
        self.down_gate = Nor(self.scaled(down_last / self.taper), self.scaled(4 * down_last / self.taper),
                             kit=self.kit)
        self.down_buffer = Inverter(down_last, 2 * down_last, kit=self.kit)

        # middle-node keepers
        self.up_keeper = fingered(thin("p"), 1.5, PMOS_L, self.kit)
        self.up_follower = fingered(thin("n"), 1.5, 0.15, self.kit)
        self.down_keeper = fingered(thin("n"), 1.0, 0.15, self.kit)

    @staticmethod
    def scaled(w):
        return max(0.42, round(w / 0.01) * 0.01)

    def devices(self, name, phase, other, enable, disable, plate, vdd, vss):
        up = [f"{name}_U{index}" for index in range(3)]
        down = [f"{name}_D{index}" for index in range(2)]
        lines = self.up_gate.devices(f"{name}U0", phase, enable, up[0], vdd, vss)
        # the follower keeps the held node a threshold below VIN, since from VIN
        # itself the enable edge would lift it past the rail
        kept = f"{name}U0_K"
        lines += [self.up_keeper.spice(f"XMP{name}U0K", kept, enable, vdd, vdd),
                  self.up_follower.spice(f"XMN{name}U0F", kept, vdd, Nand.middle(f"{name}U0"), vss)]
        lines += self.up_buffers[0].devices(f"{name}U1", up[0], up[1], vdd, vss)
        lines += self.up_buffers[1].devices(f"{name}U2", up[1], up[2], vdd, vss)
        # disable next to the supply, so a disabled stage's toggling phase never floats the middle node
        lines += self.down_gate.devices(f"{name}D0", disable, other, down[0], vdd, vss)
        lines.append(self.down_keeper.spice(f"XMN{name}D0K", Nor.middle(f"{name}D0"), disable, vss, vss))
        lines += self.down_buffer.devices(f"{name}D1", down[0], down[1], vdd, vss)
        lines.append(self.pull_up.spice(f"XMP{name}", plate, up[2], vdd, vdd))
        lines.append(self.pull_down.spice(f"XMN{name}", plate, down[1], vss, vss))
        return lines


# ------------------------------------------------------------------------------
# Enable latch
# ------------------------------------------------------------------------------

@dataclass
class EnableLatch:
    """Stage enable that turns on only while a phase is high and off only in a dead time.

    An enable that arrived in a dead time released both pull-downs at once,
    and their channel charge took both floating plates about 0.2 V under
    VSS. A disable inside a phase pulled the high plate down alone, and its
    top plate drew the stage's output node down through the output switch
    (doc/sizing.rst, section 12.3). The disable output follows the enable by
    one inverter, so that the pull-down of the plate that rises lets go no
    sooner than its pull-up takes over. A weak inverter holds the stored
    node between its windows.
    """

    kit:    str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.output = Inverter(0.5, 1.0, kit=self.kit)
        self.late = Inverter(0.5, 1.0, kit=self.kit)
        self.complement = Inverter(0.42, 0.42, kit=self.kit)
        self.keeper = Inverter(0.42, 0.42, l=4.0, lp=2.0, kit=self.kit)
        self.clocked_n = fingered(thin("n"), 0.42, 0.15, self.kit)
        self.clocked_p = fingered(thin("p"), 0.42, PMOS_L, self.kit)

    def input(self, name, a, y, dead, alive, vdd, vss):
        """Inverter from a to y that falls while alive is high and rises while dead is high."""
        upper, lower = f"{name}_P", f"{name}_N"
        # each middle node is held at its rail while its side is shut, since a
        # floating one was kicked past the rail by the input edge
        return [self.clocked_p.spice(f"XMP{name}A", upper, a, vdd, vdd),
                self.clocked_p.spice(f"XMP{name}B", y, alive, upper, vdd),
                self.clocked_n.spice(f"XMN{name}B", y, alive, lower, vss),
                self.clocked_n.spice(f"XMN{name}A", lower, a, vss, vss),
                self.clocked_p.spice(f"XMP{name}K", upper, dead, vdd, vdd),
                self.clocked_n.spice(f"XMN{name}K", lower, dead, vss, vss)]

    def devices(self, name, enable, dead, out, outb, vdd, vss):
        stored, alive = f"{name}_X", f"{name}_DB"
        lines = self.output.devices(name, stored, out, vdd, vss)
        lines += self.late.devices(f"{name}L", out, outb, vdd, vss)
        lines += self.complement.devices(f"{name}C", dead, alive, vdd, vss)
        lines += self.input(f"{name}I", enable, stored, dead, alive, vdd, vss)
        lines += self.keeper.devices(f"{name}K", out, stored, vdd, vss)
        return lines


# ------------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------------

@dataclass
class LevelShifter:
    """Cascoded latch from the VIN domain to a bypass gate under VHIGH.

    OUT falls to about VLOW + abs(Vtp) while IN is high, and to 0 V while LOWV
    is high as well. The floor holds each latch node near VLOW + abs(Vtp)
    whatever its history.
    """

    latch_w:        float = 2.0
    cascode_w:      float = 4.0
    pull_w:         float = 4.0
    floor_l:        float = 4.0
    name:           str = "shifter"
    kit:            str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.latch = fingered("pfet_g5v0d10v5", self.latch_w, 0.5, self.kit)
        self.cascode_p = fingered("pfet_g5v0d10v5", self.cascode_w, 0.5, self.kit)
        self.cascode_n = fingered("nfet_g5v0d10v5", self.cascode_w, 0.5, self.kit)
        self.pull = fingered("nfet_g5v0d10v5", self.pull_w, 0.5, self.kit)
        self.floor = fingered("nfet_g5v0d10v5", 0.42, self.floor_l, self.kit)
        self.invert = Inverter(0.5, 1.0, kit=self.kit)

    @property
    def ports(self):
        return ["IN", "LOWV", "OUT", "OUTB", "VHIGH", "VLOW", "VCAS", "FLOOR", "VIN", "VSS"]

    def side(self, label, node, other, drive, low):
        return [self.latch.spice(f"XML{label}", node, other, "VHIGH", "VHIGH"),
                self.cascode_p.spice(f"XMP{label}", f"X{label}", "VLOW", node, node),
                self.cascode_n.spice(f"XMC{label}", f"X{label}", "VCAS", f"Y{label}", "VSS"),
                self.pull.spice(f"XMD{label}", f"Y{label}", drive, "VSS", "VSS"),
                self.floor.spice(f"XMF{label}", "VHIGH", "FLOOR", node, "VSS"),
                self.cascode_n.spice(f"XMS{label}", node, "VCAS", f"Z{label}", "VSS"),
                self.pull.spice(f"XMZ{label}", f"Z{label}", low, "VSS", "VSS")]

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # input phases, and their LOWV paths from inverters supplied by LOWV,
        # so no series stack leaves a floating node for LOWV's edge to push
        lines += self.invert.devices("I", "IN", "INB", "VIN", "VSS")
        lines += self.invert.devices("IB", "INB", "INC", "VIN", "VSS")
        lines += self.invert.devices("LA", "INB", "LA", "LOWV", "VSS")
        lines += self.invert.devices("LB", "INC", "LB", "LOWV", "VSS")

        # latch, cascodes, pull-downs, floors
        lines += self.side("A", "OUT", "OUTB", "IN", "LA")
        lines += self.side("B", "OUTB", "OUT", "INB", "LB")
        lines.append(".ends")
        return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Stage enables
# ------------------------------------------------------------------------------

@dataclass
class Decoder:
    """Stage enables and the one-hot bypass selects of the control-bit table.

    Stage k runs while the code BIT2 BIT1 is at least k. Select k is high
    while both the code and the code delayed by the bit delay lines are k-1,
    so the old select falls at a step and the new one rises a delay later.
    """

    delay_l:    float = 1.0       # long inverter of each delay stage, um
    delay:      int = 2           # non-inverting stages a bit
    name:       str = "decoder"
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.delay, int) or self.delay < 1:
            raise ValueError(f"delay: {self.delay} must be a whole number of at least 1")
        # both bits can change at once, which kicked the middle node of a
        # 01v8 NAND past 1.95 V on its upper device
        self.gate = Nand(1.0, 1.0, l=0.5, thick=True, kit=self.kit)
        self.nor = Nor(1.0, 2.0, l=0.5, thick=True, kit=self.kit)
        self.first = Inverter(0.5, 1.0, kit=self.kit)
        self.output = Inverter(1.0, 2.0, kit=self.kit)
        self.slow = Inverter(0.42, 0.42, l=2 * self.delay_l, lp=self.delay_l, kit=self.kit)
        # a large load against a short slow gate, so a bit's edge cannot kick
        # the slow node past the rails through the gate's own capacitance
        self.load = Mosfet("nfet_01v8", 4.0, 4.0, kit=self.kit)

    @property
    def ports(self):
        return ["BIT1", "BIT2", "EN1", "EN2", "EN3", "S1", "S2", "S3", "S4", "VIN", "VSS"]

    def delayed(self, bit):
        lines, net = [], bit
        for index in range(self.delay):
            middle, out = f"{bit}L{index}", f"{bit}D{index}"
            lines += self.slow.devices(f"{bit}L{index}", net, middle, "VIN", "VSS")
            lines.append(self.load.spice(f"XMC{bit}{index}", "VSS", middle, "VSS", "VSS"))
            lines += self.first.devices(f"{bit}D{index}", middle, out, "VIN", "VSS")
            net = out
        return lines, net

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # code at least 1, 2 and 3
        lines += self.nor.devices("R1", "BIT1", "BIT2", "E1B", "VIN", "VSS")
        lines += self.first.devices("I2", "BIT2", "E2B", "VIN", "VSS")
        lines += self.gate.devices("A3", "BIT1", "BIT2", "E3B", "VIN", "VSS")
        for index in (1, 2, 3):
            lines += self.output.devices(f"O{index}", f"E{index}B", f"EN{index}", "VIN", "VSS")

        # bits, delayed bits and their complements
        literals = {}
        for bit in ("BIT1", "BIT2"):
            chain, late = self.delayed(bit)
            lines += chain
            lines += self.first.devices(f"{bit}N", bit, f"{bit}B", "VIN", "VSS")
            lines += self.first.devices(f"{bit}M", late, f"{late}B", "VIN", "VSS")
            literals[bit] = {1: (bit, late), 0: (f"{bit}B", f"{late}B")}

        # one-hot selects, now and delayed
        for code in range(4):
            one, two = literals["BIT1"][code & 1], literals["BIT2"][code >> 1]
            label = f"S{code + 1}"
            lines += self.gate.devices(f"{label}N", one[0], two[0], f"{label}NB", "VIN", "VSS")
            lines += self.gate.devices(f"{label}D", one[1], two[1], f"{label}DB", "VIN", "VSS")
            lines += self.nor.devices(f"{label}O", f"{label}NB", f"{label}DB", label, "VIN", "VSS")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
