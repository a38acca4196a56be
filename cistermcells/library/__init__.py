from .hbt_pair import HbtPair
from .resistor_string import ResistorString

__all__ = ["HbtPair", "ResistorString"]
