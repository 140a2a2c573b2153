from .guard_ring import guard_ring
from .pair import PairError, pair

__all__ = ["PairError", "guard_ring", "pair"]
