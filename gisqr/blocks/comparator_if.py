import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..primitives import CapacitorError, PairError, SwitchError, capacitor, guard_ring, pair, switch
from ..primitives.capacitor import plan
from ..primitives.capacitor import requirements as capacitor_requirements
from ..primitives.compose import array, box_of, line, moved, tie
from ..primitives.pair import check as check_pair
from ..primitives.pair import unit_device
from ..primitives.pair import requirements as pair_requirements
from ..primitives.sizes import check_sizes, check_unit_width
from ..primitives.switch import check as check_switch
from ..primitives.switch import requirements as switch_requirements
from ..primitives.units import LINE_GAP
from . import row, specs

NAME = "comparator_if"
PORTS = ["INP", "INN", "CM", "STROBE", "ON", "CMP", "VDD", "VSS"]
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
REQUIRED = ("pair_w", "pair_l", "pair_fingers", "load_w", "load_l", "cross_w", "cross_l", "tail_w", "tail_l",
            "coupling", "input_w_n", "input_w_p", "zero_w_n", "zero_w_p", "delay_w_n", "delay_w_p", "delay_l",
            "close_l", "latch_w", "latch_l")
COUPLING_UNIT = "28u"
# space between neighbouring parts of the row, and between the channel's tracks
GAP = 2.0
TRACK_SPACE = 1.0
RING_WIDTH, CLEARANCE = 0.36, 0.6
# the latch and the small gates, fixed: finger width, length and units of two fingers
GATE = ("0.5u", "0.13u", 1)
DRIVER_N = ("1u", "0.13u", 1)
DRIVER_P = ("2u", "0.13u", 1)
NOR_P = ("2u", "0.13u", 2)
LATCH_TAIL = ("1u", "0.13u", 2)
LATCH_CROSS = ("1u", "0.13u", 1)
RESET = ("0.5u", "0.13u", 1)
OUTPUT_NMOS = ("1u", "0.13u", 1)
OUTPUT_PMOS = ("0.5u", "0.13u", 1)
# the delay line: STROBE, then the closing of each stage's auto-zero switches, then the plates' move to CM
DELAY = ("STROBE", "SB1", "S1", "SB2", "S2", "SB3", "S3")


class ComparatorIfError(ValueError):
    pass


def parameters(path=None):
    """The table's values, refused before anything is drawn where a part would refuse them; the message
    names the spec keys of that part."""
    values = specs.parameters(NAME, REQUIRED, path)

    def unit(device, w, l):
        def run():
            w_nm, _ = check_sizes(device, values[w], values[l], ComparatorIfError)
            check_unit_width(values[w], w_nm, ComparatorIfError)
        return run

    checks = {
        ("pair_w", "pair_l", "pair_fingers"): lambda: check_pair(NMOS, values["pair_w"], values["pair_l"],
                                                                 values["pair_fingers"], "common_centroid", "sources"),
        ("load_w", "load_l"): unit(PMOS, "load_w", "load_l"),
        ("cross_w", "cross_l"): unit(PMOS, "cross_w", "cross_l"),
        ("tail_w", "tail_l"): unit(NMOS, "tail_w", "tail_l"),
        ("delay_w_n", "delay_l"): unit(NMOS, "delay_w_n", "delay_l"),
        ("delay_w_p", "delay_l"): unit(PMOS, "delay_w_p", "delay_l"),
        ("delay_w_n", "close_l"): unit(NMOS, "delay_w_n", "close_l"),
        ("latch_w", "latch_l"): unit(NMOS, "latch_w", "latch_l"),
        ("coupling",): lambda: plan(values["coupling"], COUPLING_UNIT),
        ("input_w_n", "input_w_p"): lambda: check_switch(values["input_w_n"], values["input_w_p"], "0.13u", 2, None),
        ("zero_w_n", "zero_w_p"): lambda: check_switch(values["zero_w_n"], values["zero_w_p"], "0.13u", 2, None),
    }
    specs.run_checks(NAME, checks, (CapacitorError, ComparatorIfError, PairError, SwitchError), ComparatorIfError)
    return values


def device_row(name, device, items):
    """Arrays of one polarity side by side in one ring: `items` are (owner, (w, l, units), drain, gate, source).
    Sources on the body net are tied to the ring; every other line is a pin."""
    bulk = "VSS" if device == NMOS else "VDD"
    nets = [bulk]
    for _, _, *terminals in items:
        nets += [net for net in terminals if net not in nets]
    cell = Cell(name, nets)
    scratches, x = [], 0.0
    for owner, (w, l, units), drain, gate, source in items:
        scratch = array(device, tech.to_nm(w), tech.to_nm(l), units, owner, drain, gate, source, bulk)
        dx = x - scratch.bbox().left
        cell.absorb(scratch, dx, 0.0)
        scratches.append((scratch, dx))
        x += scratch.bbox().width() + LINE_GAP
    box = db.DBox()
    for scratch, dx in scratches:
        box += moved(scratch, dx, 0.0)
    kind = "substrate_ring" if device == NMOS else "nwell_ring"
    ring = guard_ring(cell, kind, bulk, around=box, encloses=[owner for owner, *_ in items],
                      clearance=CLEARANCE, width=RING_WIDTH)
    for scratch, dx in scratches:
        for net in scratch.pins:
            if net == bulk:
                tie(cell, line(scratch, net, dx), ring)
            else:
                cell.pin(net, "Metal3", *box_of(line(scratch, net, dx)))
    return cell


def stage_items(prefix, values, gate_p, gate_n, out_p, out_n, tail):
    """One preamplifier stage's loads (a diode and a cross-coupled device on each side) and its tail."""
    load = (values["load_w"], values["load_l"], 1)
    cross = (values["cross_w"], values["cross_l"], 1)
    pmos = [(f"ML{prefix}N", load, out_n, out_n, "VDD"), (f"MX{prefix}N", cross, out_n, out_p, "VDD"),
            (f"MX{prefix}P", cross, out_p, out_n, "VDD"), (f"ML{prefix}P", load, out_p, out_p, "VDD")]
    nmos = [(f"MT{prefix}", (values["tail_w"], values["tail_l"], 1), tail, "ON", "VSS")]
    return pmos, nmos


def parts(path=None):
    """The parts of the cell, left to right, each a Cell whose nets carry the cell's own names."""
    values = parameters(path)
    latch_input = (values["latch_w"], values["latch_l"], 1)

    # the delay line, ON's inverter and PIF = NOR(S3, ONB), which puts the plates on the inputs; the slow
    # inverters of the line make the delay and drive only the next gate, the fast ones drive the long clock tracks.
    # The first one's NMOS length (close_l) sets how long after STROBE's rising edge the auto-zero switches close,
    # which must be after the latch has decided
    logic_n, logic_p = [], []
    for k in range(1, len(DELAY)):
        slow_n = (values["delay_w_n"], values["close_l"] if k == 1 else values["delay_l"], 1)
        slow_p = (values["delay_w_p"], values["delay_l"], 1)
        logic_n.append((f"MND{k}", slow_n if k % 2 else DRIVER_N, DELAY[k], DELAY[k - 1], "VSS"))
        logic_p.append((f"MPD{k}", slow_p if k % 2 else DRIVER_P, DELAY[k], DELAY[k - 1], "VDD"))
    logic_n += [("MNON", GATE, "ONB", "ON", "VSS"), ("MNA", DRIVER_N, "PIF", "S3", "VSS"),
                ("MNB", DRIVER_N, "PIF", "ONB", "VSS")]
    logic_p += [("MPON", GATE, "ONB", "ON", "VDD"), ("MPA", NOR_P, "NOR", "S3", "VDD"),
                ("MPB", NOR_P, "PIF", "ONB", "NOR")]

    # the preamplifier's loads and tails; its input pairs are parts of their own
    loads, tails = [], []
    for prefix, signals in (("1", ("G1P", "G1N", "D1P", "D1N", "T1")), ("2", ("G2P", "G2N", "D2P", "D2N", "T2"))):
        pmos, nmos = stage_items(prefix, values, *signals)
        loads += pmos
        tails += nmos

    # the latch: StrongARM on D2P and D2N, decided at STROBE's rising edge, CMP high when D2P is higher
    latch_n = [("MNO", OUTPUT_NMOS, "CMP", "LATCHP", "VSS"), ("MNP", LATCH_CROSS, "LATCHP", "LATCHN", "DRAINP"),
               ("MIP", latch_input, "DRAINP", "D2P", "TAILL"), ("MTL", LATCH_TAIL, "TAILL", "STROBE", "VSS"),
               ("MIN", latch_input, "DRAINN", "D2N", "TAILL"), ("MNN", LATCH_CROSS, "LATCHN", "LATCHP", "DRAINN"),
               ("MNOB", OUTPUT_NMOS, "CMPB", "LATCHN", "VSS")]
    latch_p = [("MPO", OUTPUT_PMOS, "CMP", "LATCHP", "VDD"), ("MPP", LATCH_CROSS, "LATCHP", "LATCHN", "VDD"),
               ("MRLP", RESET, "LATCHP", "STROBE", "VDD"), ("MRDP", RESET, "DRAINP", "STROBE", "VDD"),
               ("MRDN", RESET, "DRAINN", "STROBE", "VDD"), ("MRLN", RESET, "LATCHN", "STROBE", "VDD"),
               ("MPN", LATCH_CROSS, "LATCHN", "LATCHP", "VDD"), ("MPOB", OUTPUT_PMOS, "CMPB", "LATCHN", "VDD")]

    def inputs(name, gate_p, gate_n, out_p, out_n, tail):
        return pair(NMOS, w=values["pair_w"], l=values["pair_l"], fingers=values["pair_fingers"],
                    style="common_centroid", dummies=True, join="sources", name=name,
                    ports={"D1": out_n, "D2": out_p, "G1": gate_p, "G2": gate_n, "S": tail, "B": "VSS"})

    def tg(name, a, b, on, w_n, w_p):
        return switch(w_n=values[w_n], w_p=values[w_p], l="0.13u", fingers=2, name=name,
                      ports={"A": a, "B": b, "ON": on})

    def coupling(name, plate, bottom):
        return capacitor(value=values["coupling"], unit=COUPLING_UNIT, name=name, ports={"A": plate, "B": bottom})

    # the two sides' parts alternate, so that the tracks of each matched pair of nets are of one length; each
    # switch has its quiet or high-impedance end on B, the drain line, which stands apart from the ON line
    found = {}
    found["plate_in_p"] = tg("plate_in_p", "XP", "INP", "PIF", "input_w_n", "input_w_p")
    found["plate_in_n"] = tg("plate_in_n", "XN", "INN", "PIF", "input_w_n", "input_w_p")
    found["plate_cm_p"] = tg("plate_cm_p", "XP", "CM", "S3", "input_w_n", "input_w_p")
    found["plate_cm_n"] = tg("plate_cm_n", "XN", "CM", "S3", "input_w_n", "input_w_p")
    found["first_p"] = coupling("first_p", "G1P", "XP")
    found["first_n"] = coupling("first_n", "G1N", "XN")
    found["zero1_p"] = tg("zero1_p", "D1N", "G1P", "S1", "zero_w_n", "zero_w_p")
    found["zero1_n"] = tg("zero1_n", "D1P", "G1N", "S1", "zero_w_n", "zero_w_p")
    found["stage1"] = inputs("stage1", "G1P", "G1N", "D1P", "D1N", "T1")
    found["second_p"] = coupling("second_p", "G2P", "D1P")
    found["second_n"] = coupling("second_n", "G2N", "D1N")
    found["zero2_p"] = tg("zero2_p", "D2N", "G2P", "S2", "zero_w_n", "zero_w_p")
    found["zero2_n"] = tg("zero2_n", "D2P", "G2N", "S2", "zero_w_n", "zero_w_p")
    found["stage2"] = inputs("stage2", "G2P", "G2N", "D2P", "D2N", "T2")
    found["loads"] = device_row("loads", PMOS, loads)
    found["tails"] = device_row("tails", NMOS, tails)
    found["latch_n"] = device_row("latch_n", NMOS, latch_n)
    found["latch_p"] = device_row("latch_p", PMOS, latch_p)
    found["logic_n"] = device_row("logic_n", NMOS, logic_n)
    found["logic_p"] = device_row("logic_p", PMOS, logic_p)
    return found


@specs.naming(NAME)
def requirements(path=None):
    """The kit PCells of every part, for the build's PCell batch."""
    values = parameters(path)
    found = pair_requirements(NMOS, values["pair_w"], values["pair_l"])
    found += capacitor_requirements(values["coupling"], COUPLING_UNIT)
    found += switch_requirements(values["input_w_n"], values["input_w_p"], "0.13u")
    found += switch_requirements(values["zero_w_n"], values["zero_w_p"], "0.13u")
    sizes = [(PMOS, values["load_w"], values["load_l"]), (PMOS, values["cross_w"], values["cross_l"]),
             (NMOS, values["tail_w"], values["tail_l"]), (NMOS, values["delay_w_n"], values["delay_l"]),
             (PMOS, values["delay_w_p"], values["delay_l"]), (NMOS, values["delay_w_n"], values["close_l"]),
             (NMOS, values["latch_w"], values["latch_l"])]
    for size in (GATE, DRIVER_N, DRIVER_P, LATCH_TAIL, LATCH_CROSS, RESET, OUTPUT_NMOS, OUTPUT_PMOS):
        sizes += [(NMOS, size[0], size[1]), (PMOS, size[0], size[1])]
    for device, w, l in sizes:
        item = unit_device(device, tech.to_nm(w), tech.to_nm(l))
        if item not in found:
            found.append(item)
    return found


@specs.naming(NAME)
def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)
    places = row.place(cell, found, GAP)

    def pin(key, net, index=0):
        metal, box = found[key].pins[net][index]
        dx, dy = places[key]
        return metal, db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    # the clocks nearest the row: a clock's vertical then ends above the matched nets' tracks, so it runs beside
    # the vertical of either net of a pair for the same length; the matched nets below a VSS track, nested so that
    # each net of a pair has the same kind of neighbour
    channel = route.Channel(cell, -GAP, space=TRACK_SPACE)
    for net in ["S1", "S2", "S3", "PIF", "STROBE", "TAILL", "ON", "VSS", "CM", "INP", "INN", "XP", "G1P", "D1P", "G2P",
                "D2P", "D2N", "G2N", "D1N", "G1N", "XN", "T1", "T2", "VDD", "CMP"]:
        channel.track(net)

    def drop(key, net, x=None, index=0):
        """A vertical from a part's pin down to the net's track at x (default the pin's centre)."""
        metal, box = pin(key, net, index)
        x = box.center().x if x is None else x
        level = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal5": 5, "TopMetal1": 6}[metal]
        width = None
        if level == 1 and net in ("VDD", "VSS"):
            # the stack at the track has Metal2 and Metal3 pads, which another net's vertical must not cross
            channel.claim(net, 3, x - 0.2, x + 0.2)
        elif level < 3:
            # gate bars and rails lie among the part's own metal, so the vertical is Metal3
            route.stack(cell.top, level, 3, x - 0.3, box.bottom, x + 0.3, box.top)
            level = 3
        elif level == 3:
            # lines of one array stand at the least Metal3 space, so the verticals are a little narrower
            width = min(box.width(), channel.VERTICAL[3]) - 0.02
        channel.drop(net, x, box.top, level, width)

    def rise(key, net, x):
        """A via stack from a Metal1 ring side to Metal3 at x, then a Metal3 vertical down to the net's track."""
        _, box = pin(key, net)
        route.stack(cell.top, 1, 3, x - 0.3, box.bottom, x + 0.3, box.top)
        channel.drop(net, x, box.top, 3)

    for key, part in found.items():
        if key.startswith(("plate", "zero")):
            for net in part.ports[:3]:
                drop(key, net)
            drop(key, "VSS", x=pin(key, "VSS")[1].right - 1.0)
            rise(key, "VDD", pin(key, "VDD")[1].left + 0.3)
        elif key.startswith(("first", "second")):
            plate, bottom = part.ports
            drop(key, plate, x=pin(key, plate)[1].center().x)
            drop(key, bottom, x=pin(key, bottom)[1].left + 2.0)
        elif key.startswith("stage"):
            _, rail = pin(key, part.ports[4])
            middle = rail.center().x
            gate_p, gate_n, out_p, out_n, tail = (part.ports[k] for k in (2, 3, 1, 0, 4))
            # each gate beside its own inverting output, mirrored about the tail; the second gate's bar is the
            # short one in the middle, below the row
            for net, offset in ((out_n, -2), (gate_p, -1), (tail, 0), (gate_n, 1), (out_p, 2)):
                drop(key, net, x=middle + offset * 1.2)
            drop(key, "VSS", x=pin(key, "VSS")[1].left + 1.0)
        else:
            for net, items in part.pins.items():
                if net in ("VDD", "VSS"):
                    continue
                for index in range(len(items)):
                    drop(key, net, index=index)
            supply = "VSS" if key in ("tails", "latch_n", "logic_n") else "VDD"
            _, ring = pin(key, supply)
            drop(key, supply, x=ring.left + 0.5)
            drop(key, supply, x=ring.right - 0.5)

    channel.finish(ports=PORTS)
    cell.places = places
    cell.parts = found
    cell.channel = channel
    return cell
