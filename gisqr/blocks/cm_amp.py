import klayout.db as db

from .. import pcells, route, tech
from ..cell import Cell
from ..netlist import Device, length
from ..primitives import CapacitorError, MirrorError, PairError, capacitor, guard_ring, mirror, pair
from ..primitives.capacitor import plan
from ..primitives.capacitor import requirements as capacitor_requirements
from ..primitives.mirror import check as check_mirror
from ..primitives.pair import check as check_pair
from ..primitives.pair import finger_geometry, unit_device
from ..primitives.pair import requirements as pair_requirements
from ..primitives.sizes import check_sizes
from . import row, specs

NAME = "cm_amp"
PORTS = ["CM", "VREF", "PG", "IFP", "IFN", "IBIAS", "VDD", "VSS"]
REQUIRED = ("pair_w", "pair_l", "pair_fingers", "load_w", "load_l", "tail_w", "tail_l", "miller")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MILLER_UNIT = "20u"
# space between neighbouring parts of the row
GAP = 3.0
# space between the pair's verticals
PITCH = 0.9


class CmAmpError(ValueError):
    pass


def parameters(path=None):
    """The table's values, refused before anything is drawn where a part would refuse them; the
    message names the spec keys of that part."""
    values = specs.parameters(NAME, REQUIRED, path)
    checks = {
        ("miller",): lambda: plan(values["miller"], MILLER_UNIT),
        ("pair_w", "pair_l", "pair_fingers"): lambda: check_pair(NMOS, values["pair_w"], values["pair_l"],
                                                                 values["pair_fingers"], "common_centroid", "sources"),
        ("load_w", "load_l"): lambda: check_mirror(PMOS, (1, 1), "nwell_ring", values["load_w"], values["load_l"],
                                                   "common_centroid", 2, None, True),
        ("tail_w", "tail_l"): lambda: check_sizes(NMOS, values["tail_w"], values["tail_l"], CmAmpError),
    }
    specs.run_checks(NAME, checks, (CapacitorError, CmAmpError, MirrorError, PairError), CmAmpError)
    return values


def tail(device, w, l):
    """One finger between two dummies in a substrate ring: drain OT, gate IBIAS, source and body VSS.

    The dummy on the drain side shares the OT strip, so its drain and source are both OT,
    as the pair's outer dummies take the net of their strip."""
    w_nm, l_nm = check_sizes(device, w, l, CmAmpError)
    cell = Cell("tail", ["OT", "IBIAS", "VSS"])
    w_text, l_text = length(w_nm), length(l_nm)
    cell.subckt.add(Device("MT", device, ["OT", "IBIAS", "VSS", "VSS"], w=w_text, l=l_text, ng=1))
    for name, strip in (("MD1", "VSS"), ("MD2", "OT")):
        cell.subckt.add(Device(name, device, [strip, "VSS", strip, "VSS"], w=w_text, l=l_text, ng=1))

    unit = pcells.load(cell.layout, *unit_device(device, w_nm, l_nm))
    geometry = finger_geometry(cell.layout, unit)
    pitch, gate, strip = geometry["pitch"], geometry["gate"], geometry["strip_width"] / 2
    width = w_nm / 1000.0
    head = tech.rule("Cnt_a") / 2 + tech.rule("Cnt_d")
    space = max(tech.rule("M1_b"), gate.top - width) + 0.09

    # fingers, the tail's gate head above and the dummies' below
    heads = {}
    for index, name in enumerate(("MD1", "MT", "MD2")):
        x0 = index * pitch - geometry["left"]
        if index % 2:
            trans = db.DTrans(db.DTrans.M90, x0 + geometry["left"] + geometry["right"], 0)
        else:
            trans = db.DTrans(0, False, x0, 0)
        cell.place(unit, trans, name)
        x = index * pitch + pitch / 2
        if name == "MT":
            y = width + space + head
            route.rect(cell.top, "GatPoly.drawing", x - gate.width() / 2, gate.top, x + gate.width() / 2, y)
        else:
            y = -space - head
            route.rect(cell.top, "GatPoly.drawing", x - gate.width() / 2, y, x + gate.width() / 2, gate.bottom)
        heads[name] = route.poly_contact(cell.top, x, y)

    # drain rail over both OT strips
    half = route.via1_half()
    for x in (2 * pitch, 3 * pitch):
        route.via1(cell.top, x - half, 0, x + half, width)
    cell.pin("OT", "Metal2", 2 * pitch - half, 0, 3 * pitch + half, width)
    bar = heads["MT"]
    x = bar.center().x
    cell.pin("IBIAS", "Metal1", x - 0.3, bar.bottom, x + 0.3, bar.top)

    # ring, the dummy gates and the source strips down to it
    ring = guard_ring(cell, "substrate_ring", "VSS")
    for name in ("MD1", "MD2"):
        box = heads[name]
        route.rect(cell.top, "Metal1.drawing", box.left, ring.inner.bottom, box.right, box.top)
    for x in (0, pitch):
        route.rect(cell.top, "Metal1.drawing", x - strip, ring.inner.bottom, x + strip, width / 2)
    cell.declare_dummy("MD1", "VSS")
    cell.declare_dummy("MD2", "VSS")
    return cell


def parts(path=None):
    """The parts of the cell, left to right, each a Cell whose nets carry the cell's own names."""
    values = parameters(path)
    found = {}
    found["miller_p"] = capacitor(value=values["miller"], unit=MILLER_UNIT, name="miller_p",
                                  ports={"A": "PG", "B": "IFP"})
    found["pair"] = pair(NMOS, w=values["pair_w"], l=values["pair_l"], fingers=values["pair_fingers"],
                         style="common_centroid", dummies=True, join="sources", name="pair",
                         ports={"D1": "O1", "D2": "PG", "G1": "CM", "G2": "VREF", "S": "OT", "B": "VSS"})
    found["load"] = mirror(PMOS, ratio=(1, 1), guard="nwell_ring", w=values["load_w"], l=values["load_l"],
                           name="load", ports={"IN": "O1", "OUT": "PG", "S": "VDD", "B": "VDD"})
    found["tail"] = tail(NMOS, values["tail_w"], values["tail_l"])
    found["miller_n"] = capacitor(value=values["miller"], unit=MILLER_UNIT, name="miller_n",
                                  ports={"A": "PG", "B": "IFN"})
    return found


@specs.naming(NAME)
def requirements(path=None):
    """The kit PCells of every part, for the build's PCell batch."""
    values = parameters(path)
    found = pair_requirements(NMOS, values["pair_w"], values["pair_l"])
    found += pair_requirements(PMOS, values["load_w"], values["load_l"])
    found += pair_requirements(NMOS, values["tail_w"], values["tail_l"])
    found += capacitor_requirements(values["miller"], MILLER_UNIT)
    return found


@specs.naming(NAME)
def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)

    # the row, every part's bottom on y = 0
    places = row.place(cell, found, GAP)

    def pin(key, net):
        metal, box = found[key].pins[net][0]
        dx, dy = places[key]
        return metal, db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    # tracks from the top: the signal ports, the inner nets, then the supplies
    channel = route.Channel(cell, -GAP)
    for net in PORTS[:6] + ["O1", "OT", "VDD", "VSS"]:
        channel.track(net)

    def drop(key, net, x):
        """A vertical from a part's pin down to the net's track at x."""
        metal, box = pin(key, net)
        level = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal5": 5, "TopMetal1": 6}[metal]
        # a ring's pin is its bottom side, but gate bars and rails lie among the part's own metal
        if level < 3 and net not in ("VDD", "VSS"):
            route.stack(cell.top, level, 3, x - 0.3, box.bottom, x + 0.3, box.top)
            level = 3
        channel.drop(net, x, box.top, level)

    # miller capacitors, drawn and joined alike
    for key, net in (("miller_p", "IFP"), ("miller_n", "IFN")):
        _, plate = pin(key, "PG")
        _, bottom = pin(key, net)
        drop(key, "PG", plate.center().x)
        drop(key, net, bottom.left + 2.0)
        drop(key, net, bottom.right - 2.0)

    # input pair: drops mirrored about its middle, so both halves see the same wiring
    _, rail = pin("pair", "OT")
    middle = rail.center().x
    drop("pair", "VREF", middle)
    for net, offset in (("O1", -1), ("PG", 1), ("CM", -2), ("CM", 2), ("OT", -3), ("OT", 3)):
        drop("pair", net, middle + offset * PITCH)
    _, ring = pin("pair", "VSS")
    drop("pair", "VSS", ring.left + 1.0)
    drop("pair", "VSS", ring.right - 1.0)

    # load mirror: its lines stand beside the units
    for net in ("PG", "O1"):
        _, line = pin("load", net)
        drop("load", net, line.center().x)
    _, ring = pin("load", "VDD")
    drop("load", "VDD", ring.left + 1.0)
    drop("load", "VDD", ring.right - 1.0)

    # tail
    for net in ("IBIAS", "OT"):
        _, box = pin("tail", net)
        drop("tail", net, box.center().x)
    _, ring = pin("tail", "VSS")
    drop("tail", "VSS", ring.left + 1.0)
    drop("tail", "VSS", ring.right - 1.0)

    channel.finish(ports=PORTS)
    cell.places = places
    cell.parts = found
    cell.channel = channel
    return cell
