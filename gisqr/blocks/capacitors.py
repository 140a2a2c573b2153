from ..primitives.capacitor import capacitor
from ..primitives.capacitor import requirements as unit_requirements
from . import specs

CELLS = ("bypass_cap", "lo_coupling", "rf_coupling")
REQUIRED = ("device", "value", "unit")


def parameters(name, path=None):
    return specs.cell_parameters(name, CELLS, REQUIRED, "capacitor", path)


@specs.naming()
def requirements(name, path=None):
    values = parameters(name, path)
    return unit_requirements(values["value"], values["unit"])


@specs.naming()
def build_cell(name, path=None, ports=None, cell_name=None):
    """The cell of the spec's table `name`; `ports` and `cell_name`, where given, take the place of the
    table's ports and of its name, for a part inside a larger cell."""
    values = parameters(name, path)
    return capacitor(values["device"], value=values["value"], unit=values["unit"], name=cell_name or name,
                     ports=values.get("ports") if ports is None else ports)
