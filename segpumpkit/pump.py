# ------------------------------------------------------------------------------
# pump.py    the pump block with its clock and stage enables
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass, field

from .logic import Decoder
from .mim import MimArray
from .noc import NonOverlapClock
from .rail import VlowRail
from .stage import RAILS, BypassSwitch, PumpStage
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
        if self.bypass and self.stages != STAGES_MAX:
            raise ValueError(f"stages: {self.stages} with the bypass path, whose control-bit table "
                             f"selects {STAGES_MAX}; use bypass=False for fewer")
        if self.stage is None:
            switch = BypassSwitch(kit=self.kit) if self.bypass else None
            self.stage = PumpStage(cfly=self.cfly, bypass=switch, kit=self.kit)
        elif self.stage.cfly != self.cfly:
            raise ValueError("stage: its flying capacitor differs from the pump's cfly")
        elif (self.stage.bypass is not None) != self.bypass:
            raise ValueError(f"stage: its bypass switch does not match bypass={self.bypass}")
        self.decoder = Decoder(kit=self.kit)
        self.rail = VlowRail(kit=self.kit) if self.bypass else None
        self.name = f"pump{self.stages}"

    @property
    def ports(self):
        return ["VIN", "VSS", "CLK", "BIT1", "BIT2", "VHIGH"]

    def top(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}",
                 f"XCLOCK CLK PH1 PH2 VIN VSS {self.clock.name}",
                 f"XDECODE BIT1 BIT2 EN1 EN2 EN3 S1 S2 S3 S4 VIN VSS {self.decoder.name}"]
        if not self.bypass:
            nodes = ["VIN"] + [f"N{index}" for index in range(1, self.stages)] + ["VHIGH"]
            for index in range(1, self.stages + 1):
                lines.append(f"XS{index} {nodes[index - 1]} {nodes[index]} PH1 PH2 EN{index} VIN VSS "
                             f"{self.stage.name}")
            lines.append(".ends")
            return "\n".join(lines) + "\n"

        # rails, M1 and the stages with M2 to M4
        rails = " ".join(RAILS)
        lines.append(f"XRAIL {rails} LOWV VIN VSS {self.rail.name}")
        lines += self.stage.bypass.devices("B1", "VIN", "S1")
        nodes = ["VIN"] + [f"N{index}" for index in range(1, self.stages + 1)]
        for index in range(1, self.stages + 1):
            lines.append(f"XS{index} {nodes[index - 1]} {nodes[index]} PH1 PH2 EN{index} S{index + 1} LOWV "
                         f"{rails} VIN VSS {self.stage.name}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def spice(self):
        parts = [self.cfly.spice(), self.stage.spice(), self.clock.spice(), self.decoder.spice()]
        if self.bypass:
            parts += [part.spice() for part in self.stage.bypass.parts] + [self.rail.spice()]
        parts.append(self.top())
        return "\n".join(parts)

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.name + ".spice")
        with open(path, "w") as handle:
            handle.write(f"* {self.name}.spice    {GENERATOR}\n" + self.spice())
        print(f"{self.name}: wrote {path}. GDS and LEF of the pump are not built yet.")
        return path
