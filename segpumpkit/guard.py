# ------------------------------------------------------------------------------
# guard.py    step-down guard of a bypass switch
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .logic import fingered
from .tech import KIT, check_bounds, check_kit

HIGH_N = "nfet_g5v0d10v5"
HIGH_P = "pfet_g5v0d10v5"

# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

BOUNDS = {
    "compare_w":    (0.42, 20.0),
    "compare_l":    (0.5, 20.0),
    "reference_w":  (0.42, 20.0),
    "reference_l":  (0.5, 20.0),
    "ratio":        (1, 64),
    "sink_w":       (0.42, 20.0),
    "sink_l":       (0.5, 40.0),
    "branch_w":     (0.42, 40.0),
    "branch_l":     (0.5, 20.0),
    "read_w":       (0.42, 40.0),
    "bleed_w":      (0.42, 20.0),
    "limit_w":      (0.42, 40.0),
    "cascode_w":    (0.42, 20.0),
    "floor_l":      (0.5, 20.0),
}


@dataclass
class StepGuard:
    """Holds a bypass switch open while VHIGH is above its node.

    The comparing pMOS has its source on VHIGH and its gate one matched diode
    below NODE, so the thresholds cancel. Its current, read through a mirror
    under the shifter-style cascodes, holds OUT low against a pull-up from VIN
    that copies the reference. The offset is set by the ratio of the trip
    current to the diode's current. GO follows SEL once the guard has
    released, and holds until SEL falls.
    """

    compare_w:      float = 2.0
    compare_l:      float = 1.0
    reference_w:    float = 0.42      # reference and pull-up, pfet_g5v0d10v5 from VIN
    reference_l:    float = 20.0
    ratio:          int = 16          # reference diode to sink, by width
    sink_w:         float = 0.42
    sink_l:         float = 4.0
    branch_w:       float = 5.0       # mirror input
    branch_l:       float = 0.5
    read_w:         float = 15.0      # mirror output
    bleed_w:        float = 2.52      # from the mirror gate, at sink_l
    limit_w:        float = 13.44     # the branch's limit, at sink_l
    cascode_w:      float = 20.0
    floor_l:        float = 4.0
    name:           str = "guard"
    kit:            str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_bounds(self, BOUNDS)
        self.compare = fingered(HIGH_P, self.compare_w, self.compare_l, self.kit)
        self.reference = fingered(HIGH_P, self.reference_w, self.reference_l, self.kit)
        if not isinstance(self.ratio, int):
            raise ValueError(f"ratio: {self.ratio!r} must be a whole number")
        self.reference_diode = fingered(HIGH_N, self.ratio * self.sink_w, self.sink_l, self.kit)
        self.sink = fingered(HIGH_N, self.sink_w, self.sink_l, self.kit)
        self.cascode_p = fingered(HIGH_P, 1.0, 0.5, self.kit)
        self.cascode_n = fingered(HIGH_N, self.cascode_w, 0.5, self.kit)
        self.mirror_in = fingered(HIGH_N, self.branch_w, self.branch_l, self.kit)
        self.mirror_out = fingered(HIGH_N, self.read_w, self.branch_l, self.kit)
        self.enable = fingered(HIGH_N, 4.0, 0.5, self.kit)
        self.bleed = fingered(HIGH_N, self.bleed_w, self.sink_l, self.kit)
        self.limit = fingered(HIGH_N, self.limit_w, self.sink_l, self.kit)
        self.well = fingered(HIGH_P, 0.42, 0.5, self.kit)
        self.floor = fingered(HIGH_N, 0.42, self.floor_l, self.kit)
        self.reset = fingered(HIGH_N, 0.42, 0.5, self.kit)
        self.logic_n = fingered(HIGH_N, 1.0, 0.5, self.kit)
        self.logic_p = fingered(HIGH_P, 2.0, 0.5, self.kit)

    @property
    def ports(self):
        return ["NODE", "SEL", "GO", "VHIGH", "VLOW", "VCAS", "FLOOR", "VIN", "VSS"]

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # reference and the diode's sink, always on so that G is settled at a select
        lines += [self.reference.spice("XMR", "R", "VSS", "VIN", "VIN"),
                  self.reference_diode.spice("XMRD", "R", "R", "VSS", "VSS"),
                  self.sink.spice("XMK", "K", "R", "VSS", "VSS"),
                  self.cascode_n.spice("XMKC", "G", "VCAS", "K", "VSS")]

        # matched diode below the node, its well on the higher of NODE and G
        lines += [self.compare.spice("XMD", "G", "G", "NODE", "DW"),
                  self.well.spice("XMDW1", "DW", "G", "NODE", "DW"),
                  self.well.spice("XMDW2", "DW", "NODE", "G", "DW"),
                  self.floor.spice("XMF", "VHIGH", "FLOOR", "G", "VSS")]

        # comparing branch and its mirror, cut at the foot while SEL is low
        lines += self.inverter("S", "SEL", "SELB")
        lines += [self.compare.spice("XMC", "C", "G", "VHIGH", "VHIGH"),
                  self.cascode_p.spice("XMCP", "X", "VLOW", "C", "VHIGH"),
                  self.cascode_n.spice("XMCN", "X", "VCAS", "M", "VSS"),
                  self.mirror_in.spice("XMMI", "M", "M", "FOOT", "VSS"),
                  self.mirror_out.spice("XMMO", "OUT", "M", "VSS", "VSS"),
                  self.bleed.spice("XMB", "M", "R", "FOOT", "VSS"),
                  self.limit.spice("XML", "FOOT", "R", "LIMIT", "VSS"),
                  self.enable.spice("XME", "LIMIT", "SEL", "VSS", "VSS"),
                  self.reference.spice("XMU", "OUT", "VSS", "VIN", "VIN"),
                  self.reset.spice("XMZ", "OUT", "SELB", "VSS", "VSS")]

        # release latch, cleared while SEL is low
        lines += self.inverter("H", "OUT", "HOLD")
        lines += self.nand("L", "QB", "HOLD", "LX")
        lines += self.nand("Q", "SEL", "LX", "QB")
        lines += self.inverter("O", "QB", "GO")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    # Gates of g5v0d10v5 devices on VIN. The kick of a select edge took the
    # middle node of a 01v8 NAND below VSS, and OUT above VIN, past 1.95 V.

    def inverter(self, name, a, y):
        return [self.logic_n.spice(f"XMN{name}", y, a, "VSS", "VSS"),
                self.logic_p.spice(f"XMP{name}", y, a, "VIN", "VIN")]

    def nand(self, name, a, b, y):
        middle = f"{name}_M"
        return [self.logic_n.spice(f"XMN{name}A", y, a, middle, "VSS"),
                self.logic_n.spice(f"XMN{name}B", middle, b, "VSS", "VSS"),
                self.logic_p.spice(f"XMP{name}A", y, a, "VIN", "VIN"),
                self.logic_p.spice(f"XMP{name}B", y, b, "VIN", "VIN")]
