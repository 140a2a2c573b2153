from ..primitives.switch import requirements as switch_requirements
from ..primitives.switch import switch
from . import specs

CELLS = ("gain_switch",)
REQUIRED = ("w_n", "w_p", "l", "fingers")


def parameters(name, path=None):
    return specs.cell_parameters(name, CELLS, REQUIRED, "switch", path)


@specs.naming()
def requirements(name, path=None):
    values = parameters(name, path)
    return switch_requirements(values["w_n"], values["w_p"], values["l"])


@specs.naming()
def build_cell(name, path=None, ports=None, cell_name=None):
    """The cell of the spec's table `name`; `ports` and `cell_name`, where given, take the place of the
    table's ports and of its name, for a part inside a larger cell."""
    values = parameters(name, path)
    return switch(w_n=values["w_n"], w_p=values["w_p"], l=values["l"], fingers=values["fingers"],
                  name=cell_name or name, ports=values.get("ports") if ports is None else ports)
