import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..primitives import mirror, resistor
from ..primitives.pair import requirements as pair_requirements
from ..primitives.resistor import ResistorError
from ..primitives.resistor import check as resistor_check
from ..primitives.resistor import requirements as resistor_requirements
from ..primitives.sizes import check_length, check_unit_width, check_whole
from ..primitives.units import draw_units
from . import pairs, row, specs

NAME = "bias"
PORTS = ["IBIAS", "VBRF", "VREF", "VDD", "VSS"]
REQUIRED = ("unit_w", "unit_l", "unit_fingers", "pmos_w", "pmos_l", "replica_units", "replica_w", "replica_fingers",
            "x_res", "ref_res")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
PMOS_FINGERS = 2
RESISTOR_W = "1u"
# space between neighbouring parts of the row
GAP = 3.0


class BiasError(ValueError):
    pass


def parameters(path=None):
    values = specs.parameters(NAME, REQUIRED, path)
    check(values, rf_length(path))
    return values


def check(values, replica_l):
    """Refuses a bad [bias] table before anything is drawn, naming the key."""
    check_whole("replica_units", values["replica_units"], BiasError)
    for key in ("unit_fingers", "replica_fingers"):
        check_whole(key, values[key], BiasError, least=2)
        if values[key] % 2:
            raise BiasError(f"{key}: {values[key]} is odd; a unit needs an even finger count to start and end "
                            "on its source")
    sizes = [(NMOS, "unit_w", values["unit_w"], "unit_l", values["unit_l"]),
             (PMOS, "pmos_w", values["pmos_w"], "pmos_l", values["pmos_l"]),
             (NMOS, "replica_w", values["replica_w"], "[rf_pair] l", replica_l)]
    for device, w_key, w, l_key, l in sizes:
        limits = tech.mos_limits(device)
        w_nm = check_length(w_key, w, limits["min_w"], limits["max_w"], device, BiasError)
        check_length(l_key, l, limits["min_l"], limits["max_l"], device, BiasError)
        check_unit_width(w, w_nm, BiasError, w_key)
    for key in ("x_res", "ref_res"):
        try:
            resistor_check("rppd", values[key], RESISTOR_W, None, True, None, 1, "common_centroid")
        except ResistorError as problem:
            raise BiasError(key + str(problem).removeprefix("value")) from None


def rf_length(path=None):
    return pairs.parameters("rf_pair", path)["l"]


def unit(w, l, fingers):
    """The 20 uA sink from IBIAS that feeds the PMOS mirror, between dummies."""
    cell = Cell("unit", ["PBR", "IBIAS", "VSS"])
    draw_units(cell, NMOS, tech.to_nm(w), tech.to_nm(l), fingers, [[None, "MU", None]], {"MU": "PBR"},
               gate="IBIAS", source="VSS", bulk="VSS")
    return cell


def replica(w, l, fingers):
    """RF finger group of the same finger size and length, diode-connected on VBRF over x_res."""
    cell = Cell("replica", ["VBRF", "XR", "VSS"])
    draw_units(cell, NMOS, tech.to_nm(w), tech.to_nm(l), fingers, [[None, "MR", None]], {"MR": "VBRF"},
               gate="VBRF", source="XR", bulk="VSS")
    return cell


def parts(path=None):
    """The parts of the cell, left to right, each a Cell whose nets carry the cell's own names."""
    values = parameters(path)
    found = {}
    found["unit"] = unit(values["unit_w"], values["unit_l"], values["unit_fingers"])
    found["mirror"] = mirror(PMOS, ratio=(1, values["replica_units"], 1), w=values["pmos_w"], l=values["pmos_l"], fingers=PMOS_FINGERS,
                             guard="nwell_ring", name="mirror",
                             ports={"IN": "PBR", "OUT1": "VBRF", "OUT2": "VREF", "S": "VDD", "B": "VDD"})
    found["replica"] = replica(values["replica_w"], rf_length(path), values["replica_fingers"])
    found["x_res"] = resistor("rppd", value=values["x_res"], w=RESISTOR_W, name="x_res",
                              ports={"A": "XR", "B": "VSS", "SUB": "VSS"})
    found["ref_res"] = resistor("rppd", value=values["ref_res"], w=RESISTOR_W, name="ref_res",
                                ports={"A": "VREF", "B": "VSS", "SUB": "VSS"})
    return found


@specs.naming(NAME)
def requirements(path=None):
    """The kit PCells of every part, for the build's PCell batch."""
    values = parameters(path)
    found = pair_requirements(NMOS, values["unit_w"], values["unit_l"])
    found += pair_requirements(PMOS, values["pmos_w"], values["pmos_l"])
    found += pair_requirements(NMOS, values["replica_w"], rf_length(path))
    for key in ("x_res", "ref_res"):
        found += resistor_requirements("rppd", value=values[key], w=RESISTOR_W)
    return found


@specs.naming(NAME)
def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)

    # the row, every part's bottom on y = 0
    places = row.place(cell, found, GAP)

    channel = route.Channel(cell, -GAP)

    def drop(key, net, x=None, width=None):
        """A vertical from a part's pin down to the net's track, at x (default the pin's centre)."""
        metal, box = found[key].pins[net][0]
        dx, dy = places[key]
        box = db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
        x = box.center().x if x is None else x
        level = {"Metal1": 1, "Metal2": 2, "Metal3": 3}[metal]
        if level == 2:
            # a Metal2 pin may lie among other Metal2, so the vertical is Metal3
            route.via(cell.top, 2, x - 0.25, box.bottom, x + 0.25, box.top)
            level = 3
        if width is None and level == 3:
            width = min(box.width(), channel.VERTICAL[level])
        channel.drop(net, x, box.top, level, width)

    def left(key, net):
        """1 um in from the left end of a part's first pin of the net."""
        return found[key].pins[net][0][1].left + places[key][0] + 1.0

    # unit and mirror
    for net in ("PBR", "IBIAS"):
        drop("unit", net)
    drop("unit", "VSS")
    drop("mirror", "PBR")
    # the output lines lie exactly at the Metal3 space, which the channel's test can read as too close
    # in floating point, so their verticals are a little narrower than the lines
    for net in ("VBRF", "VREF"):
        drop("mirror", net, width=0.26)
    drop("mirror", "VDD", x=left("mirror", "VDD"))

    # replica and resistors
    for net in ("VBRF", "XR"):
        drop("replica", net)
    drop("replica", "VSS")
    drop("x_res", "XR")
    drop("x_res", "VSS", x=left("x_res", "VSS"))
    drop("ref_res", "VREF")
    drop("ref_res", "VSS", x=left("ref_res", "VSS"))

    channel.finish(ports=PORTS)
    cell.places = places
    cell.parts = found
    cell.channel = channel
    return cell
