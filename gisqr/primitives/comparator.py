import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..netlist import length
from .compose import (Terminal, array, box_of, centre, channel, channel_height, line, mirrored, moved, shared_array,
                      tie, track_order)
from .guard_ring import guard_ring
from .pair import PairError, unit_device
from .pair import check as check_pair
from .pair import pair
from .sizes import check_whole, rename
from .units import LINE_GAP, TRACK

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GENERIC = ["INP", "INN", "STROBE", "CMP", "VDD", "VSS"]
INNER = ["TAILA", "AMPP", "AMPN", "TAILL", "DRAINP", "DRAINN", "LATCHP", "LATCHN", "CMPB"]

# fixed devices: finger width, length and units of two fingers
PREAMP_TAIL = ("1u", "2u", 1)
DIODE_LOAD = ("2u", "2u", 1)
CROSS_LOAD = ("1u", "2u", 1)
# the latch tail is two halves, one on each side of the middle
LATCH_TAIL = ("1u", "0.13u", 1)
LATCH_INPUT = ("4u", "1u", 1)
LATCH_NMOS = ("1u", "0.13u", 1)
LATCH_PMOS = ("1u", "0.13u", 1)
RESET = ("0.5u", "0.13u", 1)
OUTPUT_NMOS = ("1u", "0.13u", 1)
OUTPUT_PMOS = ("0.5u", "0.13u", 1)

# the rings and the channel between them
RING_WIDTH = 0.36
RING_CLEARANCE = 0.6
CHANNEL_MARGIN = 0.4
# between the input pair's ring and the PMOS ring, filled with NWell
RING_GAP = 1.2
# the channel's tracks stand apart to keep the latch's swing off its neighbours
TRACK_SPACE = 0.6
# the latch's nets in the upper tracks, in pairs, with a net that holds still below each pair
PREFERRED = ("AMPP", "AMPN", "STROBE", "TAILL", "VSS", "DRAINP", "DRAINN", "TAILA", "LATCHP", "LATCHN")
TOGETHER = (("AMPP", "AMPN"), ("DRAINP", "DRAINN"), ("LATCHP", "LATCHN"))


class ComparatorError(ValueError):
    pass


def check(w, l, fingers, ports):
    """Refuses bad input before anything is drawn; returns (net, w_nm, l_nm)."""
    check_whole("fingers", fingers, ComparatorError, least=2)
    try:
        w_nm, l_nm = check_pair(PMOS, w, l, fingers, "common_centroid", "sources")
    except PairError as problem:
        raise ComparatorError(str(problem)) from None
    net = rename(GENERIC, ports, ComparatorError)
    for port in GENERIC:
        if net[port] in INNER:
            raise ComparatorError(f"ports: {port} may not be named {net[port]}, one of the comparator's own nets")
    return net, w_nm, l_nm


def fixed_devices():
    """(device, array, size) of every array besides the input pair."""
    return [
        (PMOS, "MTA", PREAMP_TAIL), (NMOS, "MLP", DIODE_LOAD), (NMOS, "MLN", DIODE_LOAD),
        (NMOS, "MXP", CROSS_LOAD), (NMOS, "MXN", CROSS_LOAD), (NMOS, "MTLP", LATCH_TAIL), (NMOS, "MTLN", LATCH_TAIL),
        (NMOS, "MIP", LATCH_INPUT), (NMOS, "MIN", LATCH_INPUT), (NMOS, "MNP", LATCH_NMOS), (NMOS, "MNN", LATCH_NMOS),
        (PMOS, "MPP", LATCH_PMOS), (PMOS, "MPN", LATCH_PMOS), (PMOS, "MRP", RESET), (PMOS, "MRN", RESET),
        (NMOS, "MNO", OUTPUT_NMOS), (NMOS, "MNOB", OUTPUT_NMOS), (PMOS, "MPO", OUTPUT_PMOS), (PMOS, "MPOB", OUTPUT_PMOS),
    ]


def requirements(w="4u", l="1u"):
    """The kit PCells that a comparator with this input pair draws, for the PCell batch."""
    found = [unit_device(PMOS, tech.to_nm(w), tech.to_nm(l))]
    for device, _, (finger, channel_length, _) in fixed_devices():
        item = unit_device(device, tech.to_nm(finger), tech.to_nm(channel_length))
        if item not in found:
            found.append(item)
    return found


def comparator(w="4u", l="1u", fingers=4, name=None, ports=None):
    """A clocked comparator: CMP goes to VDD when INP is above INN, decided at the rising
    edge of STROBE and held until STROBE falls; CMP is at VSS while STROBE is low.

    A PMOS pair (`fingers` fingers of `w` by `l` each, common centroid with dummies) with
    NMOS diode and cross-coupled loads amplifies the input all the time, so the input
    sees no clocked charge. An NMOS StrongARM latch clocked by STROBE decides on the
    amplifier's outputs and drives CMP through an inverter. Ports INP, INN, STROBE, CMP,
    VDD and VSS.
    """
    net, w_nm, l_nm = check(w, l, fingers, ports)
    name = name or f"comparator_{fingers}x{length(w_nm)}_{length(l_nm)}".replace(".", "p")
    cell = Cell(name, [net[port] for port in GENERIC])
    inp, inn, strobe, cmp, vdd, vss = (net[port] for port in GENERIC)
    taila, ampp, ampn, taill, drainp, drainn, latchp, latchn, cmpb = INNER

    def make(device, owner, size, drain, gate, source, bulk):
        finger, channel_length, units = size
        return array(device, tech.to_nm(finger), tech.to_nm(channel_length), units, owner, drain, gate, source, bulk)

    # the rows: the amplifier's loads, then the latch, whose left half is the mirror image of its right
    lower = [
        make(NMOS, "MLP", DIODE_LOAD, ampp, ampp, vss, vss),
        make(NMOS, "MXP", CROSS_LOAD, ampp, ampn, vss, vss),
        make(NMOS, "MXN", CROSS_LOAD, ampn, ampp, vss, vss),
        make(NMOS, "MLN", DIODE_LOAD, ampn, ampn, vss, vss),
        mirrored(make(NMOS, "MNO", OUTPUT_NMOS, cmp, latchp, vss, vss)),
        mirrored(make(NMOS, "MNP", LATCH_NMOS, latchp, latchn, drainp, vss)),
        mirrored(make(NMOS, "MIP", LATCH_INPUT, drainp, ampp, taill, vss)),
        mirrored(make(NMOS, "MTLP", LATCH_TAIL, taill, strobe, vss, vss)),
        make(NMOS, "MTLN", LATCH_TAIL, taill, strobe, vss, vss),
        make(NMOS, "MIN", LATCH_INPUT, drainn, ampn, taill, vss),
        make(NMOS, "MNN", LATCH_NMOS, latchn, latchp, drainn, vss),
        make(NMOS, "MNOB", OUTPUT_NMOS, cmpb, latchn, vss, vss),
    ]
    finger, channel_length, _ = RESET
    reset_p = mirrored(shared_array("MRP", PMOS, tech.to_nm(finger), tech.to_nm(channel_length),
                                    {"MRLP": latchp, "MRDP": drainp}, strobe, vdd, vdd))
    reset_n = shared_array("MRN", PMOS, tech.to_nm(finger), tech.to_nm(channel_length),
                           {"MRLN": latchn, "MRDN": drainn}, strobe, vdd, vdd)
    tail = make(PMOS, "MTA", PREAMP_TAIL, taila, vss, vdd, vdd)
    # each PMOS over the NMOS that shares its drain line
    columns = [
        (mirrored(make(PMOS, "MPO", OUTPUT_PMOS, cmp, latchp, vdd, vdd)), "MNO", cmp),
        (mirrored(make(PMOS, "MPP", LATCH_PMOS, latchp, latchn, vdd, vdd)), "MNP", latchp),
        (make(PMOS, "MPN", LATCH_PMOS, latchn, latchp, vdd, vdd), "MNN", latchn),
        (make(PMOS, "MPOB", OUTPUT_PMOS, cmpb, latchn, vdd, vdd), "MNOB", cmpb),
    ]
    inputs = pair(PMOS, w=w, l=l, fingers=fingers, style="common_centroid", dummies=True, join="sources",
                  name=f"{name}_pair", ports={"D1": ampn, "D2": ampp, "G1": inp, "G2": inn, "S": taila, "B": vdd})

    # x: the NMOS row edge to edge, each PMOS of a column on its NMOS's drain line and clear of
    # the PMOS before it, the resets on the latch's middle, the amplifier's tail and the input
    # pair to the left of the columns
    partner = {below: (scratch, drain) for scratch, below, drain in columns}
    shift = {}
    right = upper_right = None
    for scratch in lower:
        box = scratch.bbox()
        wanted = [0.0 if right is None else right + LINE_GAP - box.left]
        if scratch.name in partner:
            above, drain = partner[scratch.name]
            relative = centre(line(scratch, drain)) - centre(line(above, drain))
            if upper_right is not None:
                wanted.append(upper_right + LINE_GAP - above.bbox().left - relative)
            shift[above.name] = max(wanted) + relative
            upper_right = above.bbox().right + shift[above.name]
        shift[scratch.name] = max(wanted)
        right = box.right + shift[scratch.name]
    by_name = {scratch.name: scratch for scratch in lower}
    middle_x = (moved(by_name["MNO"], shift["MNO"], 0).left + moved(by_name["MNOB"], shift["MNOB"], 0).right) / 2
    shift["MRP"] = middle_x - LINE_GAP / 2 - reset_p.bbox().right
    shift["MRN"] = middle_x + LINE_GAP / 2 - reset_n.bbox().left
    room = (moved(columns[1][0], shift["MPP"], 0).right + LINE_GAP, moved(columns[2][0], shift["MPN"], 0).left - LINE_GAP)
    if moved(reset_p, shift["MRP"], 0).left < room[0] or moved(reset_n, shift["MRN"], 0).right > room[1]:
        raise AssertionError("the resets do not fit between the latch's PMOS")
    left = min(shift[scratch.name] + scratch.bbox().left for scratch, _, _ in columns)
    shift["MTA"] = left - LINE_GAP - tail.bbox().right
    left = shift["MTA"] + tail.bbox().left
    pin_box = inputs.pins[vdd][0][1]
    upper_left = left - RING_CLEARANCE - RING_WIDTH
    pair_dx = upper_left - RING_GAP - pin_box.right

    # the input pair's lines: gates up to its top, drains and source down into the channel
    space = tech.rule("Mn_b")
    middle = len(inputs.fingers) * inputs.pitch / 2
    rails = {port: box for port, [(_, box)] in inputs.pins.items() if port in (ampn, ampp, taila)}
    bars = {port: box for port, [(_, box)] in inputs.pins.items() if port in (inp, inn)}
    down = {ampn: middle - 2 * (TRACK + space), taila: middle - (TRACK + space), ampp: middle + 2 * (TRACK + space)}
    up = {inn: middle, inp: middle + TRACK + space}

    upper = [tail, reset_p, reset_n] + [scratch for scratch, _, _ in columns]
    through = {below: drain for _, below, drain in columns}
    through.update({scratch.name: drain for scratch, _, drain in columns})
    gate = line(tail, vss, shift["MTA"])
    ground = min((scratch for scratch in lower if vss in scratch.pins),
                 key=lambda scratch: abs(centre(line(scratch, vss, shift[scratch.name])) - centre(gate)))

    def terminals(upper_dy, pair_dy):
        found = []
        for scratch in lower:
            for port in scratch.pins:
                if (port != vss or scratch is ground) and through.get(scratch.name) != port:
                    found.append(Terminal(port, line(scratch, port, shift[scratch.name]), "below"))
        for scratch in upper:
            for port in scratch.pins:
                if port != vdd and through.get(scratch.name) != port:
                    found.append(Terminal(port, line(scratch, port, shift[scratch.name], upper_dy), "above"))
        for port, x in down.items():
            rail = rails[port]
            found.append(Terminal(port, db.DBox(x - TRACK / 2 + pair_dx, rail.bottom + pair_dy,
                                                x + TRACK / 2 + pair_dx, rail.top + pair_dy), "above"))
        for scratch, below, drain in columns:
            top = line(scratch, drain, shift[scratch.name], upper_dy)
            found.append(Terminal(drain, db.DBox(top.left, line(by_name[below], drain, shift[below]).top,
                                                 top.right, top.bottom), "through"))
        return found

    prefer = [net.get(name, name) for name in PREFERRED]
    order = track_order(terminals(0.0, 0.0), prefer)

    # y: the NMOS row, its ring, the channel, then the PMOS row and the input pair on one level
    for scratch in lower:
        cell.absorb(scratch, shift[scratch.name], 0.0)
    lower_box = db.DBox()
    for scratch in lower:
        lower_box += moved(scratch, shift[scratch.name], 0.0)
    substrate = guard_ring(cell, "substrate_ring", vss, around=lower_box, encloses=[s.name for s in lower],
                           clearance=RING_CLEARANCE, width=RING_WIDTH)
    bottom = substrate.outer.top + CHANNEL_MARGIN
    level = bottom + channel_height(order, TRACK_SPACE) + CHANNEL_MARGIN
    upper_dy = level + RING_WIDTH + RING_CLEARANCE - min(scratch.bbox().bottom for scratch in upper)
    for scratch in upper:
        cell.absorb(scratch, shift[scratch.name], upper_dy)
    upper_box = db.DBox()
    for scratch in upper:
        upper_box += moved(scratch, shift[scratch.name], upper_dy)
    owners = [device for scratch in upper for device in scratch.devices()]
    well = guard_ring(cell, "nwell_ring", vdd, around=upper_box, encloses=owners,
                      clearance=RING_CLEARANCE, width=RING_WIDTH)
    pair_dy = level - pin_box.bottom
    cell.absorb(inputs, pair_dx, pair_dy)

    # both wells are VDD: one NWell and one Metal1 side across the gap
    overhang = pin_box.bottom - inputs.bbox().bottom
    pair_top = inputs.bbox().top + pair_dy - overhang
    pair_right = pin_box.right + pair_dx
    route.rect(cell.top, "NWell.drawing", pair_right, level - overhang, well.outer.left,
               min(pair_top, well.outer.top) + overhang)
    route.rect(cell.top, "Metal1.drawing", pair_right, level, well.outer.left, level + RING_WIDTH)

    # the input pair's own lines
    for port, x in down.items():
        rail = rails[port]
        route.via(cell.top, 2, x + pair_dx - TRACK / 2, rail.bottom + pair_dy, x + pair_dx + TRACK / 2, rail.top + pair_dy)
    for port, x in up.items():
        x += pair_dx
        bar = bars[port]
        y1, y2 = bar.bottom + pair_dy, bar.top + pair_dy
        route.via(cell.top, 1, x - TRACK / 2, y1, x + TRACK / 2, y2)
        route.via(cell.top, 2, x - TRACK / 2, y1, x + TRACK / 2, y2)
        # the stack alone is under the Metal2 area rule
        route.rect(cell.top, "Metal2.drawing", x - TRACK, y1, x + TRACK, y2)
        cell.pin(port, "Metal3", x - TRACK / 2, y1, x + TRACK / 2, pair_top)

    # the channel, the lines through it and their pins
    placed = terminals(upper_dy, pair_dy)
    if track_order(placed, prefer) != order:
        raise AssertionError("the track order changed with the rows' heights")
    for terminal in placed:
        if terminal.side == "through":
            route.rect(cell.top, "Metal3.drawing", *box_of(terminal.box))
    channel(cell, placed, order, bottom, TRACK_SPACE, TOGETHER)

    # sources to the rings
    for scratch in lower:
        if vss in scratch.pins:
            tie(cell, line(scratch, vss, shift[scratch.name]), substrate)
    for scratch in upper:
        if vdd in scratch.pins:
            tie(cell, line(scratch, vdd, shift[scratch.name], upper_dy), well)

    # CMP's line through both rows and STROBE's gate line carry their pins
    output, _ = partner["MNO"]
    lowest = line(by_name["MNO"], cmp, shift["MNO"])
    cell.pin(cmp, "Metal3", lowest.left, lowest.bottom, lowest.right, line(output, cmp, shift[output.name], upper_dy).top)
    cell.pin(strobe, "Metal3", *box_of(line(by_name["MTLN"], strobe, shift["MTLN"])))
    cell.tracks = order
    return cell

