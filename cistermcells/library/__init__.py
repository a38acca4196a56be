from .hbt_pair import HbtPair
from .mos_mirror import MosMirror
from .resistor_string import ResistorString
from .switch_pair import SwitchPair

__all__ = ["HbtPair", "MosMirror", "ResistorString", "SwitchPair"]
