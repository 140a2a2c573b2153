from ..primitives import mirror, unit_array
from ..primitives.pair import requirements as unit_requirements
from . import specs

CELLS = ("inj_mirror", "tail_units")
REQUIRED = {
    "inj_mirror": ("device", "ratio", "w", "l", "fingers", "guard", "style"),
    "tail_units": ("device", "bits", "w", "l", "fingers", "style"),
}


def parameters(name, path=None):
    return specs.cell_parameters(name, CELLS, REQUIRED.get(name, ()), "current source", path)


@specs.naming()
def requirements(name, path=None):
    values = parameters(name, path)
    return unit_requirements(values["device"], values["w"], values["l"])


@specs.naming()
def build_cell(name, path=None, ports=None, cell_name=None):
    """The cell of the spec's table `name`; `ports` and `cell_name`, where given, take the place of the
    table's ports and of its name, for a part inside a larger cell."""
    values = parameters(name, path)
    common = dict(w=values["w"], l=values["l"], fingers=values["fingers"], style=values["style"],
                  dummies=values.get("dummies", True), name=cell_name or name,
                  ports=values.get("ports") if ports is None else ports)
    if name == "inj_mirror":
        return mirror(values["device"], ratio=tuple(values["ratio"]), guard=values["guard"], rows=values.get("rows"), **common)
    return unit_array(values["device"], bits=values["bits"], **common)
