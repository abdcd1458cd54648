# ------------------------------------------------------------------------------
# segpumpkit    layout primitives and the pump3 charge pump
# ------------------------------------------------------------------------------

from .mim import MimArray
from .mos import Mosfet, SwitchPair
from .noc import NonOverlapClock
from .pump import Pump
from .rings import DeepNwell, GuardRing
from .stage import PumpStage

__all__ = ["MimArray", "Mosfet", "SwitchPair", "GuardRing", "DeepNwell", "NonOverlapClock", "PumpStage", "Pump"]
