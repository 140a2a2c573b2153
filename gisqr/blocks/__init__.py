from .pairs import CELLS, build_cell, requirements

__all__ = ["CELLS", "build_cell", "requirements"]
