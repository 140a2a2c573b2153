from . import capacitors, comparators, harmonic_gen, pairs, resistors, sources, switches, tail_switches

__all__ = ["capacitors", "comparators", "harmonic_gen", "pairs", "resistors", "sources", "switches", "tail_switches"]
