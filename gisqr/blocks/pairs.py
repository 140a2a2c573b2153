import tomllib
from pathlib import Path

from ..primitives import pair
from ..primitives.pair import requirements as pair_requirements

SPECS = Path(__file__).resolve().parents[2] / "specs" / "mixer_2g45.toml"
CELLS = ("lo_pair", "rf_pair")


REQUIRED = ("device", "w", "l", "fingers", "style", "join")


def parameters(name, specs=None):
    specs = Path(specs or SPECS)
    table = tomllib.loads(specs.read_text())
    if name not in table:
        raise KeyError(f"{specs} has no [{name}] table")
    missing = [key for key in REQUIRED if key not in table[name]]
    if missing:
        raise KeyError(f"{specs} [{name}] lacks {', '.join(missing)}")
    return dict(table[name])


def requirements(name):
    values = parameters(name)
    return pair_requirements(values["device"], values["w"], values["l"])


def build_cell(name):
    values = parameters(name)
    return pair(values["device"], w=values["w"], l=values["l"], fingers=values["fingers"],
                style=values["style"], dummies=values.get("dummies", True), join=values["join"],
                name=name, ports=values.get("ports"))
