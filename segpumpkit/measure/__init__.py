# ------------------------------------------------------------------------------
# __init__.py    sign-off figures of ngspice runs and extracted netlists
# ------------------------------------------------------------------------------

from .command import main
from .netlist import Circuit, logical_lines, mos_devices, read_spice, read_text
from .numbers import MeasureError, spice_number
from .raw import read_raw

__all__ = ["Circuit", "MeasureError", "logical_lines", "main", "mos_devices", "read_raw", "read_spice", "read_text",
           "spice_number"]
