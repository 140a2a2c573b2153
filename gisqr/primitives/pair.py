import klayout.db as db

from .. import pcells, route, tech
from ..cell import Cell
from ..netlist import Device, length
from .guard_ring import guard_ring, ring_kind
from .sizes import check_device, check_sizes, check_whole, rename

STYLES = ("common_centroid", "interdigitated")
JOINS = ("sources", "drains_sources", "gates_sources")


class PairError(ValueError):
    pass


def check(device, w, l, fingers, style, join):
    """Refuses bad input before anything is drawn; returns (w_nm, l_nm)."""
    check_device(device, PairError)
    if style not in STYLES:
        raise PairError(f"style: {style!r} is not one of {', '.join(STYLES)}")
    if join not in JOINS:
        raise PairError(f"join: {join!r} is not one of {', '.join(JOINS)}")
    check_whole("fingers", fingers, PairError)
    if style == "common_centroid" and fingers % 2:
        raise PairError(f"fingers: common_centroid needs an even finger count, not {fingers}")

    w_nm, l_nm = check_sizes(device, w, l, PairError)
    rails = 2 if join == "drains_sources" else 3
    if rail_band(w_nm / 1000.0, rails) < tech.rule("V1_a") + 2 * tech.rule("V1_c1") - 1e-9:
        raise PairError(f"w: {w} leaves no room for {rails} Metal2 rails across the fingers")
    return w_nm, l_nm


def rail_gap():
    return max(tech.rule("Mn_e"), 0.3)


def rail_band(w, rails):
    """Height of each Metal2 rail when `rails` rails share a finger of width w (um)."""
    return (w - rail_gap() * (rails - 1)) / rails


def arrangement(fingers, style):
    """Owners of the fingers (A, B) along the row and whether the first strip is a drain.

    Neighbouring fingers share a strip; a drain strip is never shared by A and B.
    """
    n = fingers
    if style == "common_centroid" and n % 4 == 0:
        return ["A", "A", "B", "B", "B", "B", "A", "A"] * (n // 4), False
    if style == "common_centroid":
        return ["A", "B", "B", "A"] * (n // 2), True
    if n % 2 == 0:
        return ["A", "A", "B", "B"] * (n // 2), False
    return ["A"] + ["B", "B", "A", "A"] * ((n - 1) // 2) + ["B"], True


def strip_nets(owners, drain_first, join):
    """The net of each strip between and beside the fingers."""
    drain = {"A": "D", "B": "D"} if join == "drains_sources" else {"A": "D1", "B": "D2"}
    nets = []
    for index in range(len(owners) + 1):
        is_drain = (index % 2 == 0) == drain_first
        if not is_drain:
            nets.append("S")
            continue
        sides = {owners[i] for i in (index - 1, index) if 0 <= i < len(owners)}
        if len({drain[o] for o in sides}) != 1:
            raise AssertionError(f"drain strip {index} is shared by {sorted(sides)}")
        nets.append(drain[sides.pop()])
    return nets


def unit_device(device, w_nm, l_nm):
    """The one-finger kit PCell that every finger of the row is drawn from."""
    return tech.MOS_DEVICES[device][0], {"w": length(w_nm), "l": length(l_nm), "ng": "1"}


def requirements(device, w, l):
    return [unit_device(device, tech.to_nm(w), tech.to_nm(l))]


def pair(device, w, l, fingers, style="common_centroid", dummies=True, join="sources", name=None, ports=None):
    """Two matched devices of `fingers` fingers of width `w` each, in one row with a guard ring.

    join="sources" gives a differential pair (D1 D2 G1 G2 S B);
    join="drains_sources" gives the squaring pair (D G1 G2 S B);
    join="gates_sources" gives a pair of current sources (D1 D2 G S B), whose
    S and B may share a name, which ties the sources to the ring.
    `ports` renames the ports, such as {"G1": "LOP"}.
    """
    w_nm, l_nm = check(device, w, l, fingers, style, join)
    w_text, l_text = length(w_nm), length(l_nm)

    generic = {"sources": ["D1", "D2", "G1", "G2", "S", "B"], "drains_sources": ["D", "G1", "G2", "S", "B"],
               "gates_sources": ["D1", "D2", "G", "S", "B"]}[join]
    net = rename(generic, ports, PairError, joinable=("S", "B") if join == "gates_sources" else ())
    if join == "gates_sources":
        net["G1"] = net["G2"] = net["G"]
    name = name or f"pair_{device}_{fingers}x{w_text}_{l_text}".replace(".", "p")
    cell = Cell(name, list(dict.fromkeys(net[p] for p in generic)))

    owners, drain_first = arrangement(fingers, style)
    nets = strip_nets(owners, drain_first, join)
    if dummies:
        owners = ["dummy"] + owners + ["dummy"]
        nets = [nets[0]] + nets + [nets[-1]]

    for device_name, gate in (("M1", "G1"), ("M2", "G2")):
        drain = "D" if join == "drains_sources" else {"G1": "D1", "G2": "D2"}[gate]
        cell.subckt.add(Device(device_name, device, [net[drain], net[gate], net["S"], net["B"]],
                               w=length(w_nm * fingers), l=l_text, ng=fingers))

    if dummies:
        for device_name, strip in (("MD1", nets[0]), ("MD2", nets[-1])):
            cell.subckt.add(Device(device_name, device, [net[strip], net["B"], net[strip], net["B"]], w=w_text, l=l_text, ng=1))

    unit = pcells.load(cell.layout, *unit_device(device, w_nm, l_nm))
    geometry = finger_geometry(cell.layout, unit)
    dummy_heads = draw_row(cell, unit, geometry, owners, nets, net, w_nm / 1000.0, join)
    ring = guard_ring(cell, ring_kind(device), net["B"])
    if net["S"] == net["B"]:
        tie_sources(cell, ring, net["S"])
    for head in dummy_heads:
        route.rect(cell.top, "Metal1.drawing", head.left, ring.inner.bottom, head.right, head.top)
    if dummies:
        cell.declare_dummy("MD1", net["B"])
        cell.declare_dummy("MD2", net["B"])
    cell.fingers = owners
    cell.pitch = geometry["pitch"]
    return cell


def finger_geometry(layout, unit):
    """Strip and gate positions of a one-finger device as the kit's PCell draws it."""
    metal = layout.layer(*tech.layer("Metal1.drawing"))
    poly = layout.layer(*tech.layer("GatPoly.drawing"))
    strips = sorted({(round(s.dbbox().left, 4), round(s.dbbox().right, 4)) for s in unit.shapes(metal).each()})
    # the pmos PCell draws some shapes twice
    gates = list({s.dbbox().to_s(): s.dbbox() for s in unit.shapes(poly).each()}.values())
    if len(strips) != 2 or len(gates) != 1:
        raise pcells.PCellError(f"unexpected one-finger device {unit.name}: {len(strips)} strips, {len(gates)} gates")
    left = (strips[0][0] + strips[0][1]) / 2
    right = (strips[1][0] + strips[1][1]) / 2
    return {"left": left, "right": right, "pitch": round(right - left, 4), "gate": gates[0],
            "strip_width": strips[0][1] - strips[0][0]}


def draw_row(cell, unit, geometry, owners, nets, net, w, join="sources"):
    pitch = geometry["pitch"]
    gate = geometry["gate"]
    cut = tech.rule("Cnt_a")
    head = cut / 2 + tech.rule("Cnt_d")
    # heads clear the strips' Metal1 and the gate end cap
    space = max(tech.rule("M1_b"), gate.top - w) + 0.09
    top_y = w + space + head
    bottom_y = -space - head

    # fingers, each turned so that its S side lies on a source strip
    heads = {"A": [], "B": [], "dummy": []}
    dummy_names = iter(("MD1", "MD2"))
    for index, owner in enumerate(owners):
        x0 = index * pitch - geometry["left"]
        if nets[index] == "S":
            trans = db.DTrans(0, False, x0, 0)
        else:
            trans = db.DTrans(db.DTrans.M90, x0 + geometry["left"] + geometry["right"], 0)
        device = {"A": "M1", "B": "M2"}.get(owner) or next(dummy_names)
        cell.place(unit, trans, device)
        x = index * pitch + pitch / 2
        above = owner == "A" or (owner == "B" and join == "gates_sources")
        y = top_y if above else bottom_y
        extend = (gate.top, y) if above else (y, gate.bottom)
        route.rect(cell.top, "GatPoly.drawing", x - gate.width() / 2, extend[0], x + gate.width() / 2, extend[1])
        heads[owner].append(route.poly_contact(cell.top, x, y))

    # gate bars, one for both devices where the gates are joined
    bars = [(heads["A"] + heads["B"], "G")] if join == "gates_sources" else [(heads["A"], "G1"), (heads["B"], "G2")]
    for boxes, port in bars:
        cell.pin(net[port], "Metal1", min(b.left for b in boxes), boxes[0].bottom, max(b.right for b in boxes), boxes[0].top)

    # source and drain rails in Metal2 across the row, one band each
    names = [n for n in ("D1", "D2", "D", "S") if n in nets]
    gap = rail_gap()
    band = rail_band(w, len(names))
    half = route.via1_half()
    for k, name in enumerate(names):
        y1 = k * (band + gap)
        y2 = y1 + band
        for index, strip in enumerate(nets):
            if strip == name:
                x = index * pitch
                route.via1(cell.top, x - half, y1, x + half, y2)
        cell.pin(net[name], "Metal2", -pitch / 2, y1, (len(nets) - 1) * pitch + pitch / 2, y2)

    # dummy gates are left for the ring's Metal1 below
    return heads["dummy"]


def tie_sources(cell, ring, source):
    """Carries the source rail out to both sides of the ring, through Via1 there."""
    rail = next(box for metal, box in cell.pins[source] if metal == "Metal2")
    half = route.via1_half()
    for x1, x2 in ((ring.outer.left, rail.left), (rail.right, ring.outer.right)):
        route.rect(cell.top, "Metal2.drawing", x1, rail.bottom, x2, rail.top)
    for x in (ring.outer.left + ring.width / 2, ring.outer.right - ring.width / 2):
        route.via1(cell.top, x - half, rail.bottom, x + half, rail.top)
