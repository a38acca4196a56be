from .cap_array import CapArray
from .hbt_pair import HbtPair
from .mos_mirror import MosMirror
from .resistor_string import ResistorString
from .switch_pair import SwitchPair

__all__ = ["CapArray", "HbtPair", "MosMirror", "ResistorString", "SwitchPair"]
