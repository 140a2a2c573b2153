from . import pairs, sources

__all__ = ["pairs", "sources"]
