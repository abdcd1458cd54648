# ------------------------------------------------------------------------------
# rail.py    floating low rail, cascode bias and LOWV detector
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .logic import Inverter, fingered
from .tech import KIT, check_kit

HIGH_N = "nfet_g5v0d10v5"
HIGH_P = "pfet_g5v0d10v5"


@dataclass
class VlowRail:
    """VLOW, VCAS, the floor tap and LOWV, all derived from VHIGH.

    The reference stack runs VHIGH, T1, FLOOR, GN, MID, GP: three pMOS
    diodes, an nMOS diode and a pMOS diode, each pMOS in its own n-well tied
    to its source. The follower pair copies the last two diodes, so VLOW sits
    at MID and is driven both ways. GN is VCAS's tap.
    """

    diode_w:        float = 1.0
    diode_l:        float = 1.0
    follower_w:     float = 1.0
    sink_l:         float = 20.0
    selector_w:     float = 1.0
    detect_w:       float = 60.0     # LOWV stack diodes
    detect_l:       float = 0.5
    detect_lower_w: float = 100.0    # lower diode, an nMOS
    detect_wn:      float = 0.42     # LOWV inverter, weak nMOS
    detect_ln:      float = 8.0
    detect_wp:      float = 8.0
    hold_w:         float = 8.0      # MOS capacitor on VCAS
    hold_l:         float = 8.0
    name:           str = "rail"
    kit:            str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        self.diode_p = fingered(HIGH_P, self.diode_w, self.diode_l, self.kit)
        self.diode_n = fingered(HIGH_N, self.diode_w, self.diode_l, self.kit)
        self.follower_n = fingered(HIGH_N, self.follower_w, self.diode_l, self.kit)
        self.follower_p = fingered(HIGH_P, self.follower_w, self.diode_l, self.kit)
        self.sink = fingered(HIGH_N, 0.42, self.sink_l, self.kit)
        self.selector = fingered(HIGH_P, self.selector_w, 0.5, self.kit)
        self.detect = fingered(HIGH_P, self.detect_w, self.detect_l, self.kit)
        self.detect_lower = fingered(HIGH_N, self.detect_lower_w, self.detect_l, self.kit)
        self.detect_n = fingered(HIGH_N, self.detect_wn, self.detect_ln, self.kit)
        self.detect_p = fingered(HIGH_P, self.detect_wp, 0.5, self.kit)
        self.hold = fingered(HIGH_N, self.hold_w, self.hold_l, self.kit)
        self.buffers = [Inverter(0.5, 1.0, kit=self.kit), Inverter(1.0, 2.0, kit=self.kit)]

    @property
    def ports(self):
        return ["VHIGH", "VLOW", "VCAS", "FLOOR", "LOWV", "VIN", "VSS"]

    def sink_device(self, name, top):
        # One long device, not a cascoded pair: the kit's long-channel model pumps
        # charge into a node that has no DC path while VIN ramps, and the middle
        # node of a pair read 9 to 21 V at start-up.
        return [self.sink.spice(f"XM{name}", top, "VIN", "VSS", "VSS")]

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # reference stack
        lines += [self.diode_p.spice("XMD1", "T1", "T1", "VHIGH", "VHIGH"),
                  self.diode_p.spice("XMD2", "FLOOR", "FLOOR", "T1", "T1"),
                  self.diode_p.spice("XMD3", "GN", "GN", "FLOOR", "FLOOR"),
                  self.diode_n.spice("XMD4", "GN", "GN", "MID", "VSS"),
                  self.diode_p.spice("XMD5", "GP", "GP", "MID", "MID")]
        lines += self.sink_device("SINK", "GP")

        # class-AB follower with a bleed, so VLOW reaches 0 V at low VHIGH
        lines += [self.follower_n.spice("XMFN", "VHIGH", "GN", "VLOW", "VSS"),
                  self.follower_p.spice("XMFP", "VSS", "GP", "VLOW", "VLOW")]
        lines += self.sink_device("BLEED", "VLOW")

        # VCAS, the higher of VIN and GN. Both selectors are off while GN is
        # within a threshold of VIN, and the capacitor then keeps the cascode
        # gates' coupling from dragging VCAS down.
        lines += [self.selector.spice("XMSA", "VCAS", "GN", "VIN", "VCAS"),
                  self.selector.spice("XMSB", "VCAS", "VIN", "GN", "VCAS"),
                  self.hold.spice("XMSC", "VSS", "VCAS", "VSS", "VSS")]

        # LOWV detector. The lower diode is an nMOS on the substrate, whose body
        # effect widens its drop as VHIGH rises; with two pMOS diodes L2 reached
        # 5.6 V at VHIGH 6.65 V and ff 125 C.
        lines += [self.detect.spice("XML1", "L1", "L1", "VHIGH", "VHIGH"),
                  self.detect_lower.spice("XML2", "L1", "L1", "L2", "VSS")]
        lines += self.sink_device("DETECT", "L2")
        lines += [self.detect_n.spice("XMLN", "LOWVA", "L2", "VSS", "VSS"),
                  self.detect_p.spice("XMLP", "LOWVA", "L2", "VIN", "VIN")]
        lines += self.buffers[0].devices("LB", "LOWVA", "LOWVB", "VIN", "VSS")
        lines += self.buffers[1].devices("LO", "LOWVB", "LOWV", "VIN", "VSS")
        lines.append(".ends")
        return "\n".join(lines) + "\n"
