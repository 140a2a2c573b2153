from ..primitives.switch import requirements as switch_requirements
from ..primitives.switch import switch
from . import specs

CELLS = ("gain_switch",)
REQUIRED = ("w_n", "w_p", "l", "fingers")


def parameters(name, path=None):
    return specs.cell_parameters(name, CELLS, REQUIRED, "switch", path)


def requirements(name):
    values = parameters(name)
    return switch_requirements(values["w_n"], values["w_p"], values["l"])


def build_cell(name):
    values = parameters(name)
    return switch(w_n=values["w_n"], w_p=values["w_p"], l=values["l"], fingers=values["fingers"],
                  name=name, ports=values.get("ports"))
