from ..primitives import pair
from ..primitives.pair import requirements as pair_requirements
from . import specs

CELLS = ("lo_pair", "rf_pair")
REQUIRED = ("device", "w", "l", "fingers", "style", "join")


def parameters(name, path=None):
    return specs.parameters(name, REQUIRED, path)


@specs.naming()
def requirements(name, path=None):
    values = parameters(name, path)
    return pair_requirements(values["device"], values["w"], values["l"])


@specs.naming()
def build_cell(name, path=None, ports=None, cell_name=None):
    """The cell of the spec's table `name`; `ports` and `cell_name`, where given, take the place of the
    table's ports and of its name, for a part inside a larger cell."""
    values = parameters(name, path)
    return pair(values["device"], w=values["w"], l=values["l"], fingers=values["fingers"],
                style=values["style"], dummies=values.get("dummies", True), join=values["join"],
                name=cell_name or name, ports=values.get("ports") if ports is None else ports)
