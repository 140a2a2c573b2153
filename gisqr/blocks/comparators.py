from ..primitives.comparator import comparator
from ..primitives.comparator import requirements as comparator_requirements
from . import specs

CELLS = ("cmp_tail",)
REQUIRED = ("w", "l", "fingers")


def parameters(name, path=None):
    return specs.cell_parameters(name, CELLS, REQUIRED, "comparator", path)


@specs.naming()
def requirements(name):
    values = parameters(name)
    return comparator_requirements(values["w"], values["l"])


@specs.naming()
def build_cell(name):
    values = parameters(name)
    return comparator(w=values["w"], l=values["l"], fingers=values["fingers"], name=name, ports=values.get("ports"))
