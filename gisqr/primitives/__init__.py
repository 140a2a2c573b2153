from .capacitor import CapacitorError, capacitor
from .comparator import ComparatorError, comparator
from .guard_ring import GuardError, guard_ring
from .mirror import MirrorError, mirror
from .pair import PairError, pair
from .resistor import ResistorError, resistor
from .switch import SwitchError, switch
from .unit_array import UnitArrayError, unit_array

__all__ = ["CapacitorError", "ComparatorError", "GuardError", "MirrorError", "PairError", "ResistorError", "SwitchError",
           "UnitArrayError", "capacitor", "comparator", "guard_ring", "mirror", "pair", "resistor", "switch", "unit_array"]
