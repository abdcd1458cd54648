# ------------------------------------------------------------------------------
# stage.py    one latch stage with its drivers and bypass switch
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from .logic import Driver, Inverter, LevelShifter, Nor, fingered
from .mim import MimArray
from .tech import KIT, check_kit

SWITCH_L = 0.5
RAILS    = ["VHIGH", "VLOW", "VCAS", "FLOOR"]


@dataclass
class BypassSwitch:
    """One of M1 to M4 with its n-well pair and level shifter."""

    w:          float = 40.0
    well_w:     float = 1.0
    shifter:    LevelShifter = field(default_factory=LevelShifter)
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.switch = fingered("pfet_g5v0d10v5", self.w, SWITCH_L, self.kit)
        self.well = fingered("pfet_g5v0d10v5", self.well_w, SWITCH_L, self.kit)

    def devices(self, name, node, select):
        gate, other, well = f"{name}G", f"{name}GB", f"{name}W"
        return [f"X{name}SH {select} LOWV {gate} {other} VHIGH VLOW VCAS FLOOR VIN VSS {self.shifter.name}",
                self.switch.spice(f"XM{name}", "VHIGH", gate, node, well),
                self.well.spice(f"XM{name}W1", well, "VHIGH", node, well),
                self.well.spice(f"XM{name}W2", well, node, "VHIGH", well)]


@dataclass
class PumpStage:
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
