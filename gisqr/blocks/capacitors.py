from ..primitives.capacitor import capacitor
from ..primitives.capacitor import requirements as unit_requirements
from . import specs

CELLS = ("bypass_cap", "lo_coupling", "rf_coupling")
REQUIRED = ("device", "value", "unit")


def parameters(name, path=None):
    return specs.cell_parameters(name, CELLS, REQUIRED, "capacitor", path)


def requirements(name):
    values = parameters(name)
    return unit_requirements(values["value"], values["unit"])


def build_cell(name):
    values = parameters(name)
    return capacitor(values["device"], value=values["value"], unit=values["unit"], name=name, ports=values.get("ports"))
