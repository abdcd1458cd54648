# ------------------------------------------------------------------------------
# pump.py    the pump block with its clock and stage enables
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass, field

from .logic import Decoder
from .mim import MimArray
from .noc import NonOverlapClock
from .stage import PumpStage
from .tech import KIT, check_kit
from .views import GENERATOR

STAGES_MAX = 3     # what two control bits select


@dataclass
class Pump:
    stages:     int = 3
    cfly:       MimArray = field(default_factory=lambda: MimArray(unit_pf=2.5, count=4))
    bypass:     bool = True
    stage:      PumpStage = None
    clock:      NonOverlapClock = field(default_factory=NonOverlapClock)
    kit:        str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.stages, int) or not 1 <= self.stages <= STAGES_MAX:
            raise ValueError(f"stages: {self.stages} must be a whole number from 1 to {STAGES_MAX}, "
                             f"the most that two control bits select")
        if not isinstance(self.cfly, MimArray):
            raise ValueError(f"cfly: {self.cfly!r} is not a MimArray")
        if self.bypass:
            raise ValueError("bypass: the bypass path (M1 to M4, level shifters, VLOW rail) is not built yet, "
                             "use bypass=False")
        if self.stage is None:
            self.stage = PumpStage(cfly=self.cfly, kit=self.kit)
        elif self.stage.cfly != self.cfly:
            raise ValueError("stage: its flying capacitor differs from the pump's cfly")
        self.decoder = Decoder(kit=self.kit)
        self.name = f"pump{self.stages}"

    @property
    def ports(self):
        return ["VIN", "VSS", "CLK", "BIT1", "BIT2", "VHIGH"]

    def top(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}",
                 f"XCLOCK CLK PH1 PH2 VIN VSS {self.clock.name}",
                 f"XDECODE BIT1 BIT2 EN1 EN2 EN3 VIN VSS {self.decoder.name}"]
        nodes = ["VIN"] + [f"N{index}" for index in range(1, self.stages)] + ["VHIGH"]
        for index in range(1, self.stages + 1):
            lines.append(f"XS{index} {nodes[index - 1]} {nodes[index]} PH1 PH2 EN{index} VIN VSS "
                         f"{self.stage.name}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def spice(self):
        parts = [self.cfly.spice(), self.stage.spice(), self.clock.spice(), self.decoder.spice(), self.top()]
        return "\n".join(parts)

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.name + ".spice")
        with open(path, "w") as handle:
            handle.write(f"* {self.name}.spice    {GENERATOR}\n" + self.spice())
        print(f"{self.name}: wrote {path}. GDS and LEF of the pump are not built yet.")
        return path
