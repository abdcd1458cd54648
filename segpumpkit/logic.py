# ------------------------------------------------------------------------------
# logic.py    inverters, gates and plate drivers as netlists
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .mos import Mosfet
from .tech import KIT, check_kit, snap

FINGER_MAX = 5.0     # widest single finger the netlists write, um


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
        self.pmos = fingered(thin("p"), self.wp, self.lp or self.l, self.kit)

    def devices(self, name, a, y, vdd, vss):
        return [self.nmos.spice(f"XMN{name}", y, a, vss, vss),
                self.pmos.spice(f"XMP{name}", y, a, vdd, vdd)]


@dataclass
class Gate:
    """Two-input gate, each nMOS wn wide and each pMOS wp."""

    wn:     float
    wp:     float
    l:      float = 0.15
    kit:    str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.nmos = fingered(thin("n"), self.wn, self.l, self.kit)
        self.pmos = fingered(thin("p"), self.wp, self.l, self.kit)


class Nand(Gate):
    def devices(self, name, a, b, y, vdd, vss):
        middle = f"{name}_M"
        return [self.nmos.spice(f"XMN{name}A", y, a, middle, vss),
                self.nmos.spice(f"XMN{name}B", middle, b, vss, vss),
                self.pmos.spice(f"XMP{name}A", y, a, vdd, vdd),
                self.pmos.spice(f"XMP{name}B", y, b, vdd, vdd)]


class Nor(Gate):
    def devices(self, name, a, b, y, vdd, vss):
        middle = f"{name}_M"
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
    """

    wn:         float = 12.0      # final pull-down
    wp:         float = 24.0      # final pull-up
    taper:      float = 4.0
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not 1.5 <= self.taper <= 10:
            raise ValueError(f"taper: {self.taper} is outside 1.5 to 10")
        self.pull_down = fingered(thin("n"), self.wn, 0.15, self.kit)
        self.pull_up = fingered(thin("p"), self.wp, 0.15, self.kit)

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

    @staticmethod
    def scaled(w):
        return max(0.42, round(w / 0.01) * 0.01)

    def devices(self, name, phase, other, enable, disable, plate, vdd, vss):
        up = [f"{name}_U{index}" for index in range(3)]
        down = [f"{name}_D{index}" for index in range(2)]
        lines = self.up_gate.devices(f"{name}U0", phase, enable, up[0], vdd, vss)
        lines += self.up_buffers[0].devices(f"{name}U1", up[0], up[1], vdd, vss)
        lines += self.up_buffers[1].devices(f"{name}U2", up[1], up[2], vdd, vss)
        lines += self.down_gate.devices(f"{name}D0", other, disable, down[0], vdd, vss)
        lines += self.down_buffer.devices(f"{name}D1", down[0], down[1], vdd, vss)
        lines.append(self.pull_up.spice(f"XMP{name}", plate, up[2], vdd, vdd))
        lines.append(self.pull_down.spice(f"XMN{name}", plate, down[1], vss, vss))
        return lines


# ------------------------------------------------------------------------------
# Stage enables
# ------------------------------------------------------------------------------

@dataclass
class Decoder:
    """Stage k runs while the code BIT2 BIT1 is at least k."""

    name:   str = "decoder"
    kit:    str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.gate = Nand(0.5, 0.5, kit=self.kit)
        self.nor = Nor(0.5, 1.0, kit=self.kit)
        self.first = Inverter(0.5, 1.0, kit=self.kit)
        self.output = Inverter(1.0, 2.0, kit=self.kit)

    @property
    def ports(self):
        return ["BIT1", "BIT2", "EN1", "EN2", "EN3", "VIN", "VSS"]

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # code at least 1, 2 and 3
        lines += self.nor.devices("R1", "BIT1", "BIT2", "E1B", "VIN", "VSS")
        lines += self.first.devices("I2", "BIT2", "E2B", "VIN", "VSS")
        lines += self.gate.devices("A3", "BIT1", "BIT2", "E3B", "VIN", "VSS")

        for index in (1, 2, 3):
            lines += self.output.devices(f"O{index}", f"E{index}B", f"EN{index}", "VIN", "VSS")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
