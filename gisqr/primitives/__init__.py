from .guard_ring import GuardError, guard_ring
from .mirror import MirrorError, mirror
from .pair import PairError, pair
from .unit_array import UnitArrayError, unit_array

__all__ = ["GuardError", "MirrorError", "PairError", "UnitArrayError", "guard_ring", "mirror", "pair", "unit_array"]
