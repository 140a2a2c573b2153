import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..primitives.compose import array, box_of, line, moved, strap, tie
from ..primitives.guard_ring import guard_ring
from ..primitives.pair import requirements as pair_requirements
from ..primitives.switch import INVERTER_FINGERS, INVERTER_L, INVERTER_W_N, INVERTER_W_P, NMOS, PMOS, RING_GAP
from . import bias, capacitors, cm_amp, pairs, resistors, row, switches

NAME = "mixing_stage"
PORTS = ["X", "RFP", "RFN", "IFP", "IFN", "IBIAS", "GAIN", "VDD", "VSS"]
# space between neighbouring parts of the row
GAP = 3.0
# wide tracks for the nets that carry the RF pair's current
WIDE = {"X": 3.0, "VSS": 3.0}
# channel tracks from the row down, IFP and IFN side by side between the two supplies
TRACKS = ["X", "RFP", "RFN", "VSS", "IFP", "IFN", "VDD", "PG", "CM", "SHP", "SHN", "GAIN_LOW", "GAIN", "VBRF", "VREF",
          "IBIAS"]
# parts that stand above a part of the row, centred on it, at a space above its top
ABOVE = {"bias_res": "rf_pair", "bias": "load_sources"}
# the RF gate nets leave the pair on TopMetal1 from pads this far above its ring
PAD_RISE = 1.0
PAD = 2.0
RISE = {"bias_res": PAD_RISE + PAD + 3.0, "bias": GAP}


def inverter(name="inverter", given="GAIN", out="GAIN_LOW"):
    """`out` from `given`, sized as the gain switch's own inverter, NMOS and PMOS side by side, each in its ring."""
    vdd, vss = "VDD", "VSS"
    cell = Cell(name, [given, out, vdd, vss])

    l_nm = tech.to_nm(INVERTER_L)
    units = INVERTER_FINGERS // 2
    mn = array(NMOS, tech.to_nm(INVERTER_W_N), l_nm, units, "MN", out, given, vss, vss)
    mp = array(PMOS, tech.to_nm(INVERTER_W_P), l_nm, units, "MP", out, given, vdd, vdd)

    # the rings stand side by side, so that both their bottom sides face the channel
    ring_width, clearance = 0.36, 0.6
    band = ring_width + clearance
    mp_dx = mn.bbox().right + 2 * band + RING_GAP - mp.bbox().left
    cell.absorb(mn)
    cell.absorb(mp, mp_dx, 0.0)
    substrate = guard_ring(cell, "substrate_ring", vss, around=moved(mn, 0.0, 0.0), encloses=["MN"],
                           clearance=clearance, width=ring_width)
    well = guard_ring(cell, "nwell_ring", vdd, around=moved(mp, mp_dx, 0.0), encloses=["MP"],
                      clearance=clearance, width=ring_width)

    # output and input across both rings in Metal4, at two heights
    bottom = max(line(mn, given).bottom, line(mp, given, mp_dx).bottom)
    top = min(line(mn, given).top, line(mp, given, mp_dx).top)
    strap(cell, line(mn, out), line(mp, out, mp_dx), bottom + (top - bottom) / 3)
    strap(cell, line(mn, given), line(mp, given, mp_dx), bottom + 2 * (top - bottom) / 3)
    tie(cell, line(mn, vss), substrate)
    tie(cell, line(mp, vdd, mp_dx), well)

    cell.pin(given, "Metal3", *box_of(line(mn, given)))
    cell.pin(out, "Metal3", *box_of(line(mn, out)))
    return cell


def parts(path=None):
    """The parts of the cell, each a Cell whose nets carry the cell's own names; the row's parts from
    left to right, then those that stand above them."""
    found = {}
    found["coupling_p"] = capacitors.build_cell("rf_coupling", path, ports={"A": "RGP", "B": "RFP"},
                                                cell_name="coupling_p")
    found["rf_pair"] = pairs.build_cell("rf_pair", path, ports={"G1": "RGP", "G2": "RGN", "D1": "IFN", "D2": "IFP",
                                                                "S": "X", "B": "VSS"})
    found["coupling_n"] = capacitors.build_cell("rf_coupling", path, ports={"A": "RGN", "B": "RFN"},
                                                cell_name="coupling_n")
    found["load_sources"] = pairs.build_cell("load_sources", path,
                                             ports={"D1": "IFP", "D2": "IFN", "G": "PG", "S": "VDD", "B": "VDD"})
    found["load_res"] = resistors.build_cell("load_res", path,
                                             ports={"A1": "IFP", "A2": "IFN", "B1": "CM", "B2": "CM", "SUB": "VSS"})
    found["cm_amp"] = cm_amp.build_cell(path)
    found["shunt_res"] = resistors.build_cell("shunt_res", path,
                                              ports={"A1": "IFP", "A2": "IFN", "B1": "SHP", "B2": "SHN", "SUB": "VSS"})
    found["gain_switch"] = switches.build_cell("gain_switch", path, ports={"A": "SHP", "B": "SHN", "ON": "GAIN_LOW",
                                                                           "VDD": "VDD", "VSS": "VSS"})
    found["inverter"] = inverter()
    found["bias_res"] = resistors.build_cell("bias_res", path,
                                             ports={"A1": "RGP", "A2": "RGN", "B1": "VBRF", "B2": "VBRF", "SUB": "VSS"})
    found["bias"] = bias.build_cell(path)
    return found


def requirements(path=None):
    """The kit PCells of every part, for the build's PCell batch."""
    found = capacitors.requirements("rf_coupling", path)
    for name in ("rf_pair", "load_sources"):
        found += pairs.requirements(name, path)
    for name in ("load_res", "shunt_res", "bias_res"):
        found += resistors.requirements(name, path)
    found += switches.requirements("gain_switch", path)
    found += pair_requirements(NMOS, INVERTER_W_N, INVERTER_L)
    found += pair_requirements(PMOS, INVERTER_W_P, INVERTER_L)
    found += bias.requirements(path)
    found += cm_amp.requirements(path)
    return found


def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)

    # the row, every part's bottom on y = 0, and the parts above it
    places = row.places(found, GAP, skip=ABOVE)
    for key, below in ABOVE.items():
        base = found[below].bbox().moved(db.DVector(*places[below]))
        box = found[key].bbox()
        places[key] = (base.center().x - box.center().x, base.top + RISE[key] - box.bottom)
    pair_box = found["rf_pair"].bbox().moved(db.DVector(*places["rf_pair"]))
    for key, part in found.items():
        cell.absorb(part, *places[key], prefix=f"{key}_")

    def pin(key, net, index=0):
        metal, box = found[key].pins[net][index]
        dx, dy = places[key]
        return metal, db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    channel = route.Channel(cell, -GAP)
    used = {net for part in found.values() for net in part.ports}
    for net in TRACKS:
        if net in used:
            channel.track(net, WIDE.get(net))

    def drop(key, net, x=None, index=0, width=None):
        """A vertical from a part's pin down to the net's track, at x (default the pin's centre)."""
        metal, box = pin(key, net, index)
        x = box.center().x if x is None else x
        level = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal5": 5, "TopMetal1": 6}[metal]
        if level == 2:
            # a Metal2 pin may lie among other Metal2 (rails, tracks), so the vertical is Metal3
            half = max(0.25, (width or 0.0) / 2)
            route.via(cell.top, 2, x - half, box.bottom, x + half, box.top)
            level = 3
        if level == 3 and width is None:
            width = min(box.width(), channel.VERTICAL[level])
        if level == 1:
            # the stack at the track has Metal2 and Metal3 pads, which another net's vertical must not cross
            half = channel.VERTICAL[1] / 2
            channel.claim(net, 3, x - half, x + half)
        channel.drop(net, x, box.top, level, width)

    def rise(key, net, x):
        """A via stack from a Metal1 pin to Metal3 at x, then a Metal3 vertical down to the net's track,
        for a pin with other parts' Metal1 below it."""
        _, box = pin(key, net)
        route.stack(cell.top, 1, 3, x - 0.3, box.bottom, x + 0.3, box.top)
        channel.drop(net, x, box.top, 3)

    def descend(key, net, x):
        """From a part's own Metal4 track, along its band to x, then a Metal5 vertical down to the net's
        track, where the part has no Metal5 of its own."""
        _, box = pin(key, net)
        part = found[key]
        dx, dy = places[key]
        own = db.Region(part.top.begin_shapes_rec(part.layout.layer(*tech.layer("Metal5.drawing"))))
        space = tech.rule("Mn_b")
        column = db.DBox(x - 0.3 - space - dx, part.bbox().bottom, x + 0.3 + space - dx, box.top - dy)
        if not own.interacting(db.Region(column.to_itype(0.001))).is_empty():
            raise ValueError(f"{key} {net}: a Metal5 vertical at x = {x:.2f} meets the part's own Metal5")
        route.rect(cell.top, "Metal4.drawing", min(box.left, x - 0.3), box.bottom, max(box.right, x + 0.3), box.top)
        route.via(cell.top, 4, x - 0.3, box.bottom, x + 0.3, box.top)
        channel.drop(net, x, box.top, 5)

    # bias and common-mode amplifier, each from its own channel in a clear stretch of Metal5
    for key, start in (("bias", 40.0), ("cm_amp", 30.0)):
        for k, net in enumerate(found[key].ports):
            descend(key, net, places[key][0] + start + 1.2 * k)

    # RF coupling
    drop("coupling_p", "RFP", x=pin("coupling_p", "RFP")[1].right - 2.0)
    drop("coupling_n", "RFN", x=pin("coupling_n", "RFN")[1].left + 2.0)

    # RF gates: each bar up on Metal3 to a pad that goes up to TopMetal1, and across to its coupling plate
    pad_bottom = pair_box.top + PAD_RISE
    pad_top = pad_bottom + PAD
    _, rgp = pin("rf_pair", "RGP")
    _, rgn = pin("rf_pair", "RGN")
    gate_x = {"RGP": rgp.left + PAD / 2, "RGN": rgn.right - PAD / 2}
    for net, bar, key in (("RGP", rgp, "coupling_p"), ("RGN", rgn, "coupling_n")):
        x = gate_x[net]
        channel.claim(net, 3, x - PAD / 2, x + PAD / 2)
        route.stack(cell.top, 1, 3, x - 0.3, bar.bottom, x + 0.3, bar.top)
        route.rect(cell.top, "Metal3.drawing", x - 0.3, bar.bottom, x + 0.3, pad_top)
        route.stack(cell.top, 3, 6, x - PAD / 2, pad_bottom, x + PAD / 2, pad_top)
        top_metal = found[key].layout.layer(*tech.layer("TopMetal1.drawing"))
        plates = found[key].top.dbbox_per_layer(top_metal).moved(db.DVector(*places[key]))
        reach = plates.right - PAD if net == "RGP" else plates.left + PAD
        route.rect(cell.top, "TopMetal1.drawing", reach, pad_bottom, x, pad_top)

    # gate bias: each resistor end down on Metal3 to a Metal4 strap into its gate pad
    middle = (pad_bottom + pad_top) / 2
    for net in ("RGP", "RGN"):
        _, end = pin("bias_res", net)
        x = end.center().x
        channel.claim(net, 3, x - 0.15, x + 0.15)
        route.via(cell.top, 2, x - 0.25, end.bottom, x + 0.25, end.top)
        route.rect(cell.top, "Metal3.drawing", x - 0.15, middle - 0.3, x + 0.15, end.top)
        route.via(cell.top, 3, x - 0.15, middle - 0.3, x + 0.15, middle + 0.3)
        route.rect(cell.top, "Metal4.drawing", min(x - 0.15, gate_x[net]), middle - 0.3, max(x + 0.15, gate_x[net]),
                   middle + 0.3)
    centre = pair_box.center().x
    drop("bias_res", "VBRF")
    rise("bias_res", "VSS", pin("bias_res", "VSS")[1].right - 1.0)

    # RF pair, its drains dropped at equal distances from its centre
    for side in (-1, 1):
        drop("rf_pair", "X", x=centre + 10.0 * side, width=1.0)
        drop("rf_pair", "VSS", x=centre + 12.0 * side)
    drop("rf_pair", "IFN", x=centre - 6.0, width=0.6)
    drop("rf_pair", "IFP", x=centre + 6.0, width=0.6)

    # load sources
    _, rail = pin("load_sources", "IFP")
    drop("load_sources", "IFP", x=rail.left + 4.0, width=0.6)
    drop("load_sources", "IFN", x=rail.left + 6.0, width=0.6)
    rise("load_sources", "PG", rail.left + 8.0)
    for offset in (2.0, 40.0, 80.0, 120.0):
        drop("load_sources", "VDD", x=rail.left + offset, index=1)

    # IF resistors
    for key in ("load_res", "shunt_res"):
        for net in found[key].ports:
            if net != "VSS":
                drop(key, net)
        drop(key, "VSS", x=pin(key, "VSS")[1].left + 1.0)

    # gain switch and its inverter
    for net in ("SHP", "SHN", "GAIN_LOW"):
        drop("gain_switch", net)
    drop("gain_switch", "VSS", x=pin("gain_switch", "VSS")[1].right - 1.0)
    rise("gain_switch", "VDD", pin("gain_switch", "VDD")[1].left + 0.3)
    for net in ("GAIN", "GAIN_LOW"):
        drop("inverter", net)
    drop("inverter", "VSS", x=pin("inverter", "VSS")[1].right - 0.5)
    drop("inverter", "VDD", x=pin("inverter", "VDD")[1].right - 1.0)

    # IF tracks of one length, so that both outputs carry the same wiring
    ends = [channel.spans[net] for net in ("IFP", "IFN")]
    for net in ("IFP", "IFN"):
        channel.spans[net] = [min(end[0] for end in ends), max(end[1] for end in ends)]
    channel.finish(ports=PORTS)
    cell.places = places
    cell.parts = found
    cell.channel = channel
    return cell
