import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..netlist import Device, length
from ..primitives.compose import array, line
from ..primitives.guard_ring import guard_ring
from ..primitives.pair import rail_band, rail_gap
from ..primitives.pair import requirements as pair_requirements
from ..primitives.sizes import NARROWEST_UNIT, check_length, check_unit_width, check_whole
from ..primitives.units import TRACK, Geometry, draw_row
from . import row, sources, specs

NAME = "injection"
BITS = 6
TAILS = [f"TAIL{k}" for k in range(BITS)]
DRAINS = [f"D{k}" for k in range(BITS)]
PORTS = ["IBIAS"] + TAILS + ["X", "VDD", "VSS"]
REQUIRED = ("w", "l", "base_fingers", "bit_fingers", "bit_w", "bit_l", "switch_w", "switch_l")
NMOS = "sg13_lv_nmos"
# the switch is one unit of two fingers, each half of switch_w
SWITCH_FINGERS = 2
# space between neighbouring parts of the row, and between the switches inside their ring
GAP = 3.0
SWITCH_GAP = 1.0


class InjectionError(ValueError):
    pass


def parameters(path=None):
    values = specs.parameters(NAME, REQUIRED, path)
    check(values)
    return values


def check(values):
    """Refuses a bad [injection] table before anything is drawn, naming the key."""
    if values.get("device", NMOS) != NMOS:
        raise InjectionError(f"device: {values['device']!r} is not {NMOS}, the only device the reference draws")
    check_whole("base_fingers", values["base_fingers"], InjectionError)
    for key in ("bit_fingers", "bit_w", "bit_l"):
        if not isinstance(values[key], list) or len(values[key]) != BITS:
            raise InjectionError(f"{key}: {values[key]!r} must be a list of {BITS} entries, bit 0 first")
    for k, fingers in enumerate(values["bit_fingers"]):
        check_whole(f"bit_fingers[{k}]", fingers, InjectionError)
    w_nm = sized(values["w"], values["l"], "w", "l")[0]
    check_unit_width(values["w"], w_nm, InjectionError)
    for k, (bit_w, bit_l) in enumerate(zip(values["bit_w"], values["bit_l"])):
        bit_nm = sized(bit_w, bit_l, f"bit_w[{k}]", f"bit_l[{k}]")[0]
        check_unit_width(bit_w, bit_nm, InjectionError, argument=f"bit_w[{k}]")
    switch_nm = sized(values["switch_w"], values["switch_l"], "switch_w", "switch_l")[0]
    half = switch_nm / SWITCH_FINGERS
    if not tech.on_grid(length(half)):
        raise InjectionError(f"switch_w: {values['switch_w']} does not split into {SWITCH_FINGERS} fingers "
                             f"on the kit's {tech.GRID_NM} nm grid")
    if half < tech.to_nm(NARROWEST_UNIT) - 1e-6:
        raise InjectionError(f"switch_w: {values['switch_w']} gives fingers of {length(half)}, under {NARROWEST_UNIT}, "
                             "the narrowest finger that the unit rows draw clean")
    for (finger_nm, l_nm), owners in groups(values).items():
        size = f"{length(finger_nm)} by {length(l_nm)}"
        odd = [owner for owner, (count, _) in owners.items() if count % 2]
        if len(odd) > 2:
            raise InjectionError(f"bit_fingers: {', '.join(odd)} of {size} have odd finger counts; "
                                 "at most two of one size can end a row")
        rails = len(owners) + 1
        if rail_band(finger_nm / 1000.0, rails) < tech.rule("V1_a") + 2 * tech.rule("V1_c1") - 1e-9:
            key, width = finger_width(values, next(iter(owners)))
            raise InjectionError(f"{key}: {width} leaves no room for {rails} Metal2 rails across the fingers "
                                 f"of {size}")


def sized(w, l, w_key, l_key):
    """A finger width and length in nm, within the kit's limits and on its grid, refused by the spec's keys."""
    limits = tech.mos_limits(NMOS)
    w_nm = check_length(w_key, w, limits["min_w"], limits["max_w"], NMOS, InjectionError)
    l_nm = check_length(l_key, l, limits["min_l"], limits["max_l"], NMOS, InjectionError)
    return w_nm, l_nm


def groups(values):
    """Devices of the reference by finger size in nm: {(w_nm, l_nm): {owner: (fingers, drain)}}, the base's first."""
    found = {(tech.to_nm(values["w"]), tech.to_nm(values["l"])): {"MB": (values["base_fingers"], "IINJ")}}
    for k in reversed(range(BITS)):
        size = (tech.to_nm(values["bit_w"][k]), tech.to_nm(values["bit_l"][k]))
        found.setdefault(size, {})[f"M{k}"] = (values["bit_fingers"][k], f"D{k}")
    return found


def finger_width(values, owner):
    """The spec key that sets a reference device's finger width, and its value."""
    if owner == "MB":
        return "w", values["w"]
    k = int(owner[1:])
    return f"bit_w[{k}]", values["bit_w"][k]


def arrangement(owners):
    """Owner of every finger (None for a dummy) and net of every strip, left to right.

    Each device's fingers pair up on a shared drain strip, and the pairs stand symmetric about the
    centre. A device with an odd finger count ends the row, its last drain strip beside a dummy.
    """
    singles = [owner for owner, (count, _) in owners.items() if count % 2]
    pairs = {owner: count // 2 for owner, (count, _) in owners.items()}
    side = [owner for owner in owners for _ in range(pairs[owner] // 2)]
    order = side + [owner for owner in owners if pairs[owner] % 2] + side[::-1]
    fingers, strips = [], ["VSS"]
    if singles:
        fingers, strips = [singles[0]], [owners[singles[0]][1], "VSS"]
    for owner in order:
        fingers += [owner, owner]
        strips += [owners[owner][1], "VSS"]
    if len(singles) == 2:
        fingers.append(singles[1])
        strips.append(owners[singles[1]][1])
    # each dummy has the net of its inner strip on both sides
    return [None] + fingers + [None], [strips[0]] + strips + [strips[-1]]


def reference(name, w_nm, l_nm, owners):
    """Fingers of one size in a row between dummies, gates on IBIAS and sources on VSS, in a substrate ring.

    Each net has a Metal3 line down to the bottom of the ring as its pin, at one of its strips
    (IBIAS at a gate head); VSS also has the ring's bottom side.
    """
    fingers, strips = arrangement(owners)
    nets = list(dict.fromkeys(["VSS"] + [drain for _, drain in owners.values()]))
    cell = Cell(name, nets[1:] + ["IBIAS", "VSS"])
    geometry = Geometry(cell.layout, NMOS, w_nm, l_nm, 1)
    pitch = geometry.pitch

    # netlist
    for owner, (count, drain) in owners.items():
        cell.subckt.add(Device(owner, NMOS, [drain, "IBIAS", "VSS", "VSS"], w=length(w_nm * count),
                               l=length(l_nm), ng=count))
    for dummy, (a, b) in (("MD1", strips[:2]), ("MD2", strips[-2:])):
        cell.subckt.add(Device(dummy, NMOS, [a, "VSS", b, "VSS"], w=length(w_nm), l=length(l_nm), ng=1))
    names = ["MD1"] + fingers[1:-1] + ["MD2"]
    heads = draw_row(cell, geometry, names, strips, 0.0)

    # gate bar over the real fingers, which a lone head would leave under the Metal1 area rule
    first, last = heads[1], heads[-2]
    spare = max(0.0, tech.rule("M1_d") / first.height() + 0.2 - (last.right - first.left)) / 2
    route.rect(cell.top, "Metal1.drawing", first.left - spare, first.bottom, last.right + spare, last.top)

    # one Metal2 rail for each net across the fingers, VSS lowest
    w = w_nm / 1000.0
    band = rail_band(w, len(nets))
    half = route.via1_half()
    rails = {}
    for k, net in enumerate(nets):
        y1 = k * (band + rail_gap())
        rails[net] = (y1, y1 + band)
        for index, strip in enumerate(strips):
            if strip == net:
                route.via1(cell.top, index * pitch - half, y1, index * pitch + half, y1 + band)
        route.rect(cell.top, "Metal2.drawing", -pitch / 2, y1, (len(strips) - 1) * pitch + pitch / 2, y1 + band)

    ring = guard_ring(cell, "substrate_ring", "VSS", encloses=names)
    for dummy in ("MD1", "MD2"):
        cell.declare_dummy(dummy, "VSS")

    # dummy gates out to the ring
    for head, edge in ((heads[0], ring.inner.left), (heads[-1], ring.inner.right)):
        route.rect(cell.top, "Metal1.drawing", min(edge, head.left), head.bottom, max(edge, head.right), head.top)

    # lines, each at the middle one of its net's strips
    line_half = TRACK / 2
    for net, (y1, y2) in rails.items():
        at = [index for index, strip in enumerate(strips) if strip == net]
        x = at[len(at) // 2] * pitch
        route.via(cell.top, 2, x - line_half, y1, x + line_half, y2)
        cell.pin(net, "Metal3", x - line_half, ring.outer.bottom, x + line_half, y2)
    middle = heads[len(heads) // 2]
    x = (middle.left + middle.right) / 2
    route.via1(cell.top, x - half, middle.bottom, x + half, middle.top)
    # the Via2 pad stands up from the bar, out of the rails' way, so that its Metal2 meets the area rule
    route.rect(cell.top, "Metal2.drawing", x - line_half, middle.bottom, x + line_half, middle.bottom + 0.6)
    route.via(cell.top, 2, x - line_half, middle.bottom, x + line_half, middle.top)
    cell.pin("IBIAS", "Metal3", x - line_half, ring.outer.bottom, x + line_half, middle.top)
    return cell


def switches(w_nm, l_nm):
    """The six bit switches from IINJ to Dk, one unit of two fingers each, in one substrate ring."""
    cell = Cell("switches", ["IINJ"] + TAILS + DRAINS + ["VSS"])
    placed = []
    x = 0.0
    for k in range(BITS):
        scratch = array(NMOS, round(w_nm / SWITCH_FINGERS), l_nm, 1, f"MS{k}", "IINJ", f"TAIL{k}", f"D{k}", "VSS")
        dx = x - scratch.bbox().left
        cell.absorb(scratch, dx, 0.0)
        placed.append((scratch, dx))
        x += scratch.bbox().width() + SWITCH_GAP
    guard_ring(cell, "substrate_ring", "VSS", encloses=[f"MS{k}" for k in range(BITS)])
    for k, (scratch, dx) in enumerate(placed):
        for net in ("IINJ", f"TAIL{k}", f"D{k}"):
            box = line(scratch, net, dx)
            cell.pin(net, "Metal3", box.left, box.bottom, box.right, box.top)
    return cell


def parts(path=None):
    """The parts of the cell, left to right, each a Cell whose nets carry the cell's own names."""
    values = parameters(path)
    found = {}
    found["inj_mirror"] = sources.build_cell("inj_mirror", path, cell_name="inj_mirror",
                                             ports={"IN": "IINJ", "OUT": "X", "S": "VDD", "B": "VDD"})
    found["switches"] = switches(tech.to_nm(values["switch_w"]), tech.to_nm(values["switch_l"]))
    for index, ((w_nm, l_nm), owners) in enumerate(groups(values).items()):
        key = "matched" if index == 0 else "bit" + "_".join(owner[1:] for owner in owners)
        found[key] = reference(key, w_nm, l_nm, owners)
    return found


@specs.naming(NAME)
def requirements(path=None):
    """The kit PCells of every part, for the build's PCell batch."""
    values = parameters(path)
    found = sources.requirements("inj_mirror", path)
    half = length(tech.to_nm(values["switch_w"]) / SWITCH_FINGERS)
    found += pair_requirements(NMOS, half, values["switch_l"])
    for w_nm, l_nm in groups(values):
        found += pair_requirements(NMOS, length(w_nm), length(l_nm))
    return found


@specs.naming(NAME)
def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)

    # the row, every part's bottom on y = 0
    places = row.place(cell, found, GAP)

    channel = route.Channel(cell, -GAP)

    def drop(key, net, index=0, x=None):
        """A vertical from a part's pin down to the net's track, at x (default the pin's centre)."""
        metal, box = found[key].pins[net][index]
        dx, dy = places[key]
        box = db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
        x = box.center().x if x is None else x
        if metal == "Metal1":
            channel.drop(net, x, box.top, 1)
            return
        # lines at exactly the Metal3 space can read as too close to the channel's float test,
        # so the verticals are a little narrower than the lines
        channel.drop(net, x, box.top, 3, min(box.width(), channel.VERTICAL[3]) - 0.04)

    def left(key, net):
        """1 um in from the left end of a part's first pin of the net."""
        return found[key].pins[net][0][1].left + places[key][0] + 1.0

    # injection mirror
    drop("inj_mirror", "IINJ")
    drop("inj_mirror", "X")
    drop("inj_mirror", "VDD", x=left("inj_mirror", "VDD"))

    # switches
    for k in range(BITS):
        drop("switches", "IINJ", k)
        drop("switches", f"TAIL{k}")
        drop("switches", f"D{k}")
    drop("switches", "VSS", x=left("switches", "VSS"))

    # reference
    for key in list(found)[2:]:
        for net in found[key].ports:
            if net != "VSS":
                drop(key, net)
        drop(key, "VSS", 1)
        drop(key, "VSS", x=left(key, "VSS"))

    channel.finish(ports=PORTS)
    cell.places = places
    cell.parts = found
    cell.channel = channel
    return cell
