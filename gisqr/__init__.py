from .cell import Cell
from .pcells import PCellError
from .primitives import PairError, guard_ring, pair

__all__ = ["Cell", "PCellError", "PairError", "guard_ring", "pair"]
