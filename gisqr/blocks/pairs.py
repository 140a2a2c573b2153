from ..primitives import pair
from ..primitives.pair import requirements as pair_requirements
from . import specs

CELLS = ("lo_pair", "rf_pair")
REQUIRED = ("device", "w", "l", "fingers", "style", "join")


def parameters(name, path=None):
    return specs.parameters(name, REQUIRED, path)


def requirements(name):
    values = parameters(name)
    return pair_requirements(values["device"], values["w"], values["l"])


def build_cell(name):
    values = parameters(name)
    return pair(values["device"], w=values["w"], l=values["l"], fingers=values["fingers"],
                style=values["style"], dummies=values.get("dummies", True), join=values["join"],
                name=name, ports=values.get("ports"))
