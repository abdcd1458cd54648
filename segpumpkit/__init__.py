# ------------------------------------------------------------------------------
# segpumpkit    layout primitives and the pump3 charge pump
# ------------------------------------------------------------------------------

from .mim import MimArray
from .mos import Mosfet, SwitchPair
from .rings import DeepNwell, GuardRing

__all__ = ["MimArray", "Mosfet", "SwitchPair", "GuardRing", "DeepNwell"]
