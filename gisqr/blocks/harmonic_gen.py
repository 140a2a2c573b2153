import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..primitives import capacitor, mirror, resistor, unit_array
from ..primitives.comparator import comparator
from ..primitives.comparator import requirements as comparator_requirements
from ..primitives.pair import requirements as pair_requirements
from ..primitives.units import draw_units
from . import capacitors, pairs, resistors, row, sources, specs, tail_switches

NAME = "harmonic_gen"
TAILS = [f"TAIL{k}" for k in range(6)]
PORTS = ["X", "LOP", "LON", "IBIAS"] + TAILS + ["STROBE", "CMP_TAIL", "VDD", "VSS"]
# space between the tail switches and the unit array, which their drain straps cross
STRAP_GAP = 1.0
FILTER_UNIT = "20u"
REQUIRED = ("base_units", "replica_units", "replica_w", "replica_fingers", "replica_res", "filter_res", "filter_cap",
            "pmos_w", "pmos_l")
# space between neighbouring parts of the row
GAP = 3.0
# wide tracks for the nets that carry the tail current
WIDE = {"S": 3.0, "VSS": 3.0}


def parameters(path=None):
    return specs.parameters(NAME, REQUIRED, path)


def parts(path=None):
    """The parts of the cell, left to right, each a Cell whose nets carry the cell's own names."""
    values = parameters(path)
    lo = pairs.parameters("lo_pair", path)
    tail = sources.parameters("tail_units", path)
    found = {}

    found["coupling_p"] = capacitors.build_cell("lo_coupling", path, ports={"A": "GP", "B": "LOP"},
                                                cell_name="coupling_p")
    found["bias_res"] = resistors.build_cell("bias_res", path,
                                             ports={"A1": "GP", "A2": "GN", "B1": "VB", "B2": "VB", "SUB": "VSS"})
    found["coupling_n"] = capacitors.build_cell("lo_coupling", path, ports={"A": "GN", "B": "LON"},
                                                cell_name="coupling_n")
    found["lo_pair"] = pairs.build_cell("lo_pair", path, ports={"G1": "GP", "G2": "GN", "D": "X", "S": "S", "B": "VSS"})
    found["bypass"] = capacitors.build_cell("bypass_cap", path, ports={"A": "S", "B": "VSS"}, cell_name="bypass")
    found["tail_switches"] = tail_switches.build_cell("tail_switches", path)
    with specs.reading("tail_units", path):
        found["tail_units"] = unit_array(tail["device"], bits=tail["bits"], w=tail["w"], l=tail["l"],
                                         fingers=tail["fingers"], style=tail["style"], name="tail_units",
                                         ports={"G": "IBIAS", "S": "VSS", "B": "VSS"})
    found["bias_mirror"] = mirror(tail["device"], ratio=(1, values["base_units"], values["replica_units"]),
                                  w=tail["w"], l=tail["l"], fingers=tail["fingers"], rows=values.get("bias_rows"),
                                  name="bias_mirror", ports={"IN": "IBIAS", "OUT1": "S", "OUT2": "PB", "S": "VSS", "B": "VSS"})
    found["replica_mirror"] = mirror("sg13_lv_pmos", ratio=(2, 2), w=values["pmos_w"], l=values["pmos_l"],
                                     name="replica_mirror", ports={"IN": "PB", "OUT": "VB", "S": "VDD", "B": "VDD"})
    found["replica"] = replica(lo["device"], values["replica_w"], lo["l"], values["replica_fingers"])
    found["replica_res"] = resistor("rppd", value=values["replica_res"], w="1u", name="replica_res",
                                    ports={"A": "REP", "B": "VSS", "SUB": "VSS"})
    found["filter_res"] = resistor("rppd", value=values["filter_res"], w="1u", name="filter_res",
                                   ports={"A": "S", "B": "SF", "SUB": "VSS"})
    with specs.reading("cmp_tail", path):
        found["comparator"] = comparator(**comparator_arguments(path), name="comparator",
                                         ports={"INP": "SF", "INN": "REP", "CMP": "CMP_TAIL"})
    found["filter_cap"] = capacitor(value=values["filter_cap"], unit=FILTER_UNIT, name="filter_cap",
                                    ports={"A": "SF", "B": "VSS"})
    return found


@specs.naming("cmp_tail")
def comparator_arguments(path=None):
    values = specs.parameters("cmp_tail", ("w", "l", "fingers"), path)
    return {key: values[key] for key in ("w", "l", "fingers")}


def replica(device, w, l, fingers):
    """One LO finger's density, diode-connected on VB with its source on REP, between dummies."""
    cell = Cell("replica", ["VB", "REP", "VSS"])
    draw_units(cell, device, tech.to_nm(w), tech.to_nm(l), fingers, [[None, "MR", None]], {"MR": "VB"},
               gate="VB", source="REP", bulk="VSS")
    return cell


@specs.naming(NAME)
def requirements(path=None):
    """The kit PCells of every part, for the build's PCell batch."""
    from ..primitives.capacitor import requirements as capacitor_requirements
    from ..primitives.resistor import requirements as resistor_requirements

    values = parameters(path)
    lo = pairs.parameters("lo_pair", path)
    found = pairs.requirements("lo_pair", path)
    found += pair_requirements(lo["device"], values["replica_w"], lo["l"])
    found += pair_requirements("sg13_lv_pmos", values["pmos_w"], values["pmos_l"])
    found += sources.requirements("tail_units", path)
    found += tail_switches.requirements("tail_switches", path)
    for name in ("lo_coupling", "bypass_cap"):
        found += capacitors.requirements(name, path)
    found += capacitor_requirements(values["filter_cap"], FILTER_UNIT)
    found += resistors.requirements("bias_res", path)
    for value in (values["replica_res"], values["filter_res"]):
        found += resistor_requirements("rppd", value=value, w="1u")
    arguments = comparator_arguments(path)
    with specs.reading("cmp_tail", path):
        found += comparator_requirements(arguments["w"], arguments["l"])
    return found


@specs.naming(NAME)
def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)

    # the row, every part's bottom on y = 0
    places = row.place(cell, found, GAP, gaps={"tail_switches": STRAP_GAP})

    def pin(key, net, index=0):
        metal, box = found[key].pins[net][index]
        dx, dy = places[key]
        return metal, db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    channel = route.Channel(cell, -GAP)
    for net, width in WIDE.items():
        channel.track(net, width)

    def drop(key, net, x=None, index=0):
        """A vertical from a part's pin down to the net's track, at x (default the pin's centre)."""
        metal, box = pin(key, net, index)
        x = box.center().x if x is None else x
        level = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal5": 5, "TopMetal1": 6}[metal]
        if level == 2:
            # a Metal2 pin may lie among other Metal2 (rails, tracks), so the vertical is Metal3
            route.via(cell.top, 2, x - 0.25, box.bottom, x + 0.25, box.top)
            level = 3
        width = min(box.width(), channel.VERTICAL[level]) if level == 3 else None
        channel.drop(net, x, box.top, level, width)

    lifted = db.Region()

    def lift(key, net, level, index=0):
        """A via stack from the pin up to Metal5 at the first point of the pin whose stack clears the
        part's own metal between, then a Metal5 vertical down to the net's track."""
        _, box = pin(key, net, index)
        dx, dy = places[key]
        part = found[key]
        blocked = db.Region()
        for between in range(level + 1, 5):
            index_ = part.layout.layer(*tech.layer(f"Metal{between}.drawing"))
            blocked += db.Region(part.top.begin_shapes_rec(index_)).moved(round(dx * 1000), round(dy * 1000))
        blocked += lifted
        # the stack is no wider than a narrow pin, so that its pads keep the pin's spacing
        half, clear, width = min(0.3, box.width() / 2), tech.rule("Mn_b") + 0.05, 0.3
        step = 0.1
        xs = [box.center().x] if box.width() < 2 * half else \
            [box.left + half + i * step for i in range(int((box.width() - 2 * half) / step) + 1)]
        # a stack on a narrow pin (a ring's side) keeps to the pin's height
        tall = min(half, box.height() / 2)
        ys = [box.bottom + tall + j * step for j in range(int((box.height() - 2 * tall) / step + 1e-6) + 1)]
        for x in xs:
            if channel.meets(net, 5, x - width / 2, x + width / 2) is not None:
                continue
            for y in ys:
                # the pads above the pin's metal are 0.3 by 0.6, over the Metal area rule
                pad = db.DBox(x - width / 2, y - 0.3, x + width / 2, y + 0.3)
                probe = pad.enlarged(clear, clear).to_itype(0.001)
                if blocked.interacting(db.Region(probe)).is_empty():
                    route.via(cell.top, level, x - half, y - tall, x + half, y + tall)
                    route.stack(cell.top, level + 1, 5, pad.left, pad.bottom, pad.right, pad.top)
                    lifted.insert(pad.to_itype(0.001))
                    channel.drop(net, x, pad.top, 5, width)
                    return
        raise ValueError(f"{key} {net}: no point of its pin leaves room for a stack to Metal5")

    # LO coupling and gate bias
    drop("coupling_p", "GP")
    drop("coupling_p", "LOP", x=pin("coupling_p", "LOP")[1].left + 2.0)
    drop("coupling_n", "GN")
    drop("coupling_n", "LON", x=pin("coupling_n", "LON")[1].left + 2.0)
    for net in ("GP", "GN", "VB"):
        drop("bias_res", net)
    drop("bias_res", "VSS")

    # LO pair: gates and drain on the left of the row, the tail node to the bypass on TopMetal1
    _, gp = pin("lo_pair", "GP")
    _, gn = pin("lo_pair", "GN")
    _, drain = pin("lo_pair", "X")
    _, source = pin("lo_pair", "S")
    for net, box, x in (("GP", gp, gp.left + 1.0), ("GN", gn, gn.left + 2.0)):
        route.stack(cell.top, 1, 3, x - 0.3, box.bottom, x + 0.3, box.top)
        channel.drop(net, x, box.top, 3)
    x = drain.left + 5.0
    route.via(cell.top, 2, x - 0.3, drain.bottom, x + 0.3, drain.top)
    channel.drop("X", x, drain.top, 3)
    drop("lo_pair", "VSS", x=pin("lo_pair", "VSS")[1].left + 8.0)
    x = source.left + 12.0
    route.via(cell.top, 2, x - 0.5, source.bottom, x + 0.5, source.top)
    channel.drop("S", x, source.top, 3, 1.0)
    _, plate = pin("bypass", "S")
    x1 = source.right - 2.5
    route.stack(cell.top, 2, 6, x1, source.bottom, x1 + 2.0, source.top)
    route.rect(cell.top, "TopMetal1.drawing", x1, source.bottom, plate.left + 2.0, source.top)

    # bypass and the DC branches of S
    drop("bypass", "S", x=plate.left + plate.width() / 2)
    drop("bypass", "VSS", x=pin("bypass", "VSS")[1].right - 4.0)

    # tail switches: each drain strapped straight across to its bit of the unit array, in the band of its
    # switch, with Via3 along both lines; each gate jogs left in Metal4 to a Metal5 vertical of its own
    for k in range(6):
        _, gate = pin("tail_switches", f"TAIL{k}")
        _, left = pin("tail_switches", f"D{k}")
        _, right = pin("tail_units", f"D{k}")
        low, high = gate.bottom + 0.3, gate.top - 0.3
        for line in (left, right):
            route.via(cell.top, 3, line.left, low, line.right, high)
        cell.straps[f"D{k}"] = route.rect(cell.top, "Metal4.drawing", left.left, low, right.right, high)
        x = gate.left - 1.0 - 1.2 * k
        middle = (gate.bottom + gate.top) / 2
        route.via(cell.top, 3, gate.left, middle - 0.3, gate.right, middle + 0.3)
        route.rect(cell.top, "Metal4.drawing", x - 0.3, middle - 0.3, gate.right, middle + 0.3)
        route.via(cell.top, 4, x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)
        channel.drop(f"TAIL{k}", x, middle + 0.3, 5)
    _, stripe = pin("tail_switches", "S")
    channel.drop("S", stripe.center().x, stripe.top, 3, stripe.width())
    drop("tail_switches", "VSS", x=pin("tail_switches", "VSS")[1].left + 1.0)

    # tail units
    drop("tail_units", "IBIAS")
    drop("tail_units", "VSS", x=pin("tail_units", "VSS")[1].center().x)

    # bias and replica
    drop("bias_mirror", "IBIAS")
    drop("bias_mirror", "S")
    drop("bias_mirror", "PB")
    drop("bias_mirror", "VSS", x=pin("bias_mirror", "VSS")[1].center().x)
    drop("replica_mirror", "PB")
    drop("replica_mirror", "VB")
    drop("replica_mirror", "VDD", x=pin("replica_mirror", "VDD")[1].left + 1.0)
    drop("replica", "VB")
    drop("replica", "REP")
    drop("replica", "VSS", x=pin("replica", "VSS")[1].center().x)
    drop("replica_res", "REP")
    drop("replica_res", "VSS", x=pin("replica_res", "VSS")[1].left + 1.0)
    drop("filter_res", "S")
    drop("filter_res", "SF")
    drop("filter_res", "VSS", x=pin("filter_res", "VSS")[1].left + 1.0)
    drop("filter_cap", "SF")
    drop("filter_cap", "VSS", x=pin("filter_cap", "VSS")[1].right - 2.0)

    # comparator: its pins lie among its own Metal2 to Metal4, so each is lifted to Metal5 where those leave room
    for net in ("SF", "REP", "STROBE", "CMP_TAIL"):
        lift("comparator", net, 3)
    lift("comparator", "VDD", 1)
    drop("comparator", "VSS", x=pin("comparator", "VSS")[1].left + 1.0)

    channel.finish(ports=PORTS)
    cell.places = places
    cell.parts = found
    cell.channel = channel
    return cell
