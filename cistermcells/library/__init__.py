from .hbt_pair import HbtPair
from .mos_mirror import MosMirror
from .resistor_string import ResistorString

__all__ = ["HbtPair", "MosMirror", "ResistorString"]
