from . import capacitors, pairs, resistors, sources, switches

__all__ = ["capacitors", "pairs", "resistors", "sources", "switches"]
