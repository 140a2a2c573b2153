import tomllib
from pathlib import Path

SPECS = Path(__file__).resolve().parents[2] / "specs" / "mixer_2g45.toml"


def parameters(name, required, specs=None):
    """The block parameters of one cell, with the keys it must have."""
    specs = Path(specs or SPECS)
    table = tomllib.loads(specs.read_text())
    if name not in table:
        raise KeyError(f"{specs} has no [{name}] table")
    missing = [key for key in required if key not in table[name]]
    if missing:
        raise KeyError(f"{specs} [{name}] lacks {', '.join(missing)}")
    return dict(table[name])


def cell_parameters(name, cells, required, kind, specs=None):
    """The parameters of one of a module's cells, refusing a name that is not among them."""
    if name not in cells:
        raise KeyError(f"{name} is not one of the {kind} cells {', '.join(cells)}")
    return parameters(name, required, specs)
