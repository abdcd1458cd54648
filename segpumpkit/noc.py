# ------------------------------------------------------------------------------
# noc.py    non-overlapping two-phase clock generator
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .logic import Inverter, Nor
from .mos import Mosfet
from .tech import KIT, check_kit, on_grid

SHORT    = 0.15     # delay channel of a plain stage, um
LONG_MAX = 10.0     # longest delay channel the library writes, um


@dataclass
class NonOverlapClock:
    """Cross-coupled NOR pair with a delay chain in each feedback path.

    Each entry of delay is one non-inverting stage, an inverter pair whose
    first pMOS has that channel length. Removing a whole stage shortens the
    dead time without inverting the loop. A long stage carries a MOS load on
    its middle node, which also keeps the long gate's coupling from lifting
    that node past the supply.
    """

    delay:      tuple = (0.15, 0.55)
    load_w:     float = 4.0
    load_l:     float = 2.0
    name:       str = "noc"
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if len(self.delay) < 1:
            raise ValueError("delay: the chain needs at least one stage")
        for length in self.delay:
            if not SHORT <= length <= LONG_MAX or not on_grid(length):
                raise ValueError(f"delay: stage length {length} um is outside {SHORT} to {LONG_MAX} um "
                                 f"or off the grid")
        self.input_buffers = [Inverter(0.5, 1.0, kit=self.kit), Inverter(1.0, 2.0, kit=self.kit)]
        self.nor = Nor(1.0, 4.0, kit=self.kit)
        self.output_buffers = [Inverter(1.0, 2.0, kit=self.kit), Inverter(3.0, 6.0, kit=self.kit)]
        self.stages = [(Inverter(0.42, 0.84, lp=length, kit=self.kit), Inverter(1.0, 2.0, kit=self.kit))
                       for length in self.delay]
        self.load = Mosfet("nfet_01v8", self.load_w, self.load_l, kit=self.kit)

    @property
    def ports(self):
        return ["CLK", "P1", "P2", "VIN", "VSS"]

    def chain(self, label, start, end, stages):
        lines = []
        net = start
        for index, (first, second) in enumerate(stages):
            middle = f"{label}{index}A"
            out = end if index == len(stages) - 1 else f"{label}{index}B"
            lines += first.devices(f"{label}{index}A", net, middle, "VIN", "VSS")
            if first.pmos.l > SHORT:
                lines.append(self.load.spice(f"XMC{label}{index}", "VSS", middle, "VSS", "VSS"))
            lines += second.devices(f"{label}{index}B", middle, out, "VIN", "VSS")
            net = out
        return lines

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]

        # clock buffer
        lines += self.input_buffers[0].devices("I0", "CLK", "CKB", "VIN", "VSS")
        lines += self.input_buffers[1].devices("I1", "CKB", "CK", "VIN", "VSS")

        # cross-coupled NOR pair
        lines += self.nor.devices("R1", "CKB", "D2", "N1", "VIN", "VSS")
        lines += self.nor.devices("R2", "CK", "D1", "N2", "VIN", "VSS")

        # phase buffers
        for phase, start in (("P1", "N1"), ("P2", "N2")):
            lines += self.output_buffers[0].devices(f"O{phase}A", start, f"{phase}B", "VIN", "VSS")
            lines += self.output_buffers[1].devices(f"O{phase}B", f"{phase}B", phase, "VIN", "VSS")

        # feedback delay from the buffered phases
        lines += self.chain("L1", "P1", "D1", self.stages)
        lines += self.chain("L2", "P2", "D2", self.stages)
        lines.append(".ends")
        return "\n".join(lines) + "\n"
