from .cell import Cell
from .pcells import PCellError
from .primitives import GuardError, MirrorError, PairError, UnitArrayError, guard_ring, mirror, pair, unit_array

__all__ = ["Cell", "GuardError", "MirrorError", "PCellError", "PairError", "UnitArrayError",
           "guard_ring", "mirror", "pair", "unit_array"]
