from .cell import Cell, Port
from .mos import mos_finger
from .ring import guard_ring

__all__ = ["Cell", "Port", "guard_ring", "mos_finger"]
