import tomllib
from pathlib import Path

from ..primitives import pair
from ..primitives.pair import requirements as pair_requirements

SPECS = Path(__file__).resolve().parents[2] / "specs" / "mixer_2g45.toml"
CELLS = ("lo_pair", "rf_pair")


def parameters(name, specs=SPECS):
    table = tomllib.loads(Path(specs).read_text())
    if name not in table:
        raise KeyError(f"{specs} has no [{name}] table")
    return dict(table[name])


def requirements(name):
    values = parameters(name)
    return pair_requirements(values["device"], values["w"], values["l"])


def build_cell(name):
    values = parameters(name)
    return pair(values["device"], w=values["w"], l=values["l"], fingers=values["fingers"],
                style=values["style"], dummies=values.get("dummies", True), join=values["join"],
                name=name, ports=values.get("ports"))
