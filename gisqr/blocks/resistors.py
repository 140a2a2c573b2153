from ..primitives.resistor import requirements as resistor_requirements
from ..primitives.resistor import resistor
from . import specs

CELLS = ("load_res", "shunt_res", "bias_res", "term_res")
REQUIRED = ("device", "value", "w", "segments", "branches", "style")


def parameters(name, path=None):
    return specs.cell_parameters(name, CELLS, REQUIRED, "resistor", path)


def arguments(name, path=None):
    values = parameters(name, path)
    return dict(value=values["value"], w=values["w"], segments=values["segments"], branches=values["branches"],
                style=values["style"], dummies=values.get("dummies", True))


@specs.naming()
def requirements(name, path=None):
    return resistor_requirements(parameters(name, path)["device"], **arguments(name, path))


@specs.naming()
def build_cell(name, path=None, ports=None, cell_name=None):
    """The cell of the spec's table `name`; `ports` and `cell_name`, where given, take the place of the
    table's ports and of its name, for a part inside a larger cell."""
    values = parameters(name, path)
    return resistor(values["device"], name=cell_name or name, ports=values.get("ports") if ports is None else ports,
                    **arguments(name, path))
