from .cell import Cell
from .pcells import PCellError
from .primitives import (CapacitorError, GuardError, MirrorError, PairError, ResistorError, SwitchError, UnitArrayError,
                         capacitor, guard_ring, mirror, pair, resistor, switch, unit_array)

__all__ = ["CapacitorError", "Cell", "GuardError", "MirrorError", "PCellError", "PairError", "ResistorError",
           "SwitchError", "UnitArrayError", "capacitor", "guard_ring", "mirror", "pair", "resistor", "switch",
           "unit_array"]
