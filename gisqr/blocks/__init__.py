from . import capacitors, comparators, harmonic_gen, pairs, resistors, sources, switches, tail_switches
from .mixer import harmonic_mixer

__all__ = ["capacitors", "comparators", "harmonic_gen", "harmonic_mixer", "pairs", "resistors", "sources", "switches",
           "tail_switches"]
