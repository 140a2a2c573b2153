from .cell import Cell
from .pcells import PCellError
from .primitives import (CapacitorError, ComparatorError, GuardError, MirrorError, PairError, ResistorError, SwitchError,
                         UnitArrayError, capacitor, comparator, guard_ring, mirror, pair, resistor, switch, unit_array)

__all__ = ["CapacitorError", "Cell", "ComparatorError", "GuardError", "MirrorError", "PCellError", "PairError",
           "ResistorError", "SwitchError", "UnitArrayError", "capacitor", "comparator", "guard_ring", "mirror", "pair",
           "resistor", "switch", "unit_array"]
