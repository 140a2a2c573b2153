import math
import re
from functools import lru_cache

import klayout.db as db

from .. import pcells, route, tech
from ..cell import Cell
from .. import netlist
from ..netlist import Device
from .guard_ring import guard_ring
from .sizes import check_length, check_whole, rename
from .units import TRACK, track_pitch

DEVICES = ("rppd",)
STYLES = ("common_centroid", "interdigitated")
# a drawn value may miss the asked one by this much, from the 5 nm grid of the segment length
TOLERANCE = 0.005
# space from a head to the first track beside it
HEAD_GAP = 0.40


class ResistorError(ValueError):
    pass


def read_number(pattern, text, what, path):
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        raise tech.TechError(f"{path} has no {what}")
    return float(match.group(1))


@lru_cache(maxsize=None)
def kit_model(device="rppd"):
    """Sheet resistance at typical, end resistance and width offsets of a kit resistor, from its model files."""
    number = r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)"
    corners = tech.models_folder() / "cornerRES.lib"
    text = tech.read_kit(corners)
    section = re.search(r"^\.LIB\s+res_typ\s*$(.*?)^\.ENDL\s+res_typ", text, re.M | re.S | re.I)
    if not section:
        raise tech.TechError(f"{corners} has no res_typ section")
    rsh = read_number(rf"^\s*\.param\s+rsh_{device}\s*=\s*{number}", section.group(1), f"rsh_{device} in res_typ", corners)

    models = tech.models_folder() / "resistors_mod.lib"
    text = tech.read_kit(models)
    body = re.search(rf"^\.subckt\s+{device}\b(.*?)^\.ends\s+{device}", text, re.M | re.S | re.I)
    if not body:
        raise tech.TechError(f"{models} has no subcircuit {device}")
    body = body.group(1)
    return {
        "rsh": rsh,
        # drawn width to the width that the subcircuit passes, in m
        "dw": read_number(rf"^\+\s*weff\s*=\s*w\s*\+\s*{number}", body, "weff = w + offset", models),
        # the model's own width offset, in um
        "xw": read_number(rf"^\+\s*xw\s*=\s*{number}", body, "xw", models) * 1e-6,
        # end resistance times width, in ohm m, at each of the two ends
        "rzspec": read_number(rf"^\+\s*rzspec\s*=\s*{number}", body, "rzspec", models),
    }


def segment_value(device, w_nm, l_nm):
    """Resistance of one segment in ohm at typical and 27 C."""
    model = kit_model(device)
    w = w_nm * 1e-9
    return model["rsh"] * l_nm * 1e-9 / (w + model["dw"] + model["xw"]) + 2 * model["rzspec"] / w


def segment_length(device, w_nm, value):
    """Body length in nm that gives `value` ohm for one segment, before the grid."""
    model = kit_model(device)
    w = w_nm * 1e-9
    return (value - 2 * model["rzspec"] / w) * (w + model["dw"] + model["xw"]) / model["rsh"] * 1e9


def limits(device):
    params = tech.tech_params()
    return {key: tech.to_nm(params[f"{device}_{key}"]) for key in ("minW", "maxW", "minL", "maxL")}


def parse_value(value):
    if isinstance(value, bool):
        raise ResistorError(f"value: {value!r} is not a resistance")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        match = re.fullmatch(r"\s*(\d+\.?\d*|\.\d+)(?:e([-+]?\d+))?\s*([kKmM]?)\s*(?:ohm)?\s*", str(value))
        if not match:
            raise ResistorError(f"value: {value!r} is not a resistance (write it as '16k' or '50')")
        number = float(match.group(1)) * 10 ** int(match.group(2) or 0)
        number *= {"": 1.0, "k": 1e3, "K": 1e3, "m": 1e-3, "M": 1e6}[match.group(3)]
    if not math.isfinite(number) or number <= 0:
        raise ResistorError(f"value: {value!r} is not a positive resistance")
    return number


def choose_segments(total_nm, w_nm, pitch_nm, branches, style, least_nm):
    """Segments of each branch for a row near a square, each segment at least `least_nm` long."""
    segments = max(1, round(math.sqrt(total_nm / (branches * pitch_nm))))
    step = 2 if branches == 2 and style == "common_centroid" else 1
    segments = max(step, segments - segments % step)
    while segments > step and total_nm / segments < least_nm:
        segments -= step
    return segments


def check(device, value, w, segments, dummies, length, branches, style):
    """Refuses bad input before anything is drawn; returns (w_nm, l_nm, segments)."""
    if device not in DEVICES:
        raise ResistorError(f"device: {device!r} is not a resistor that gisqr draws (known: {', '.join(DEVICES)})")
    if isinstance(branches, bool) or branches not in (1, 2):
        raise ResistorError(f"branches: {branches!r} is not 1 or 2")
    if style not in STYLES:
        raise ResistorError(f"style: {style!r} is not one of {', '.join(STYLES)}")
    if not isinstance(dummies, bool):
        raise ResistorError(f"dummies: {dummies!r} is not True or False")
    if segments is not None:
        check_whole("segments", segments, ResistorError)
        if branches == 2 and style == "common_centroid" and segments % 2:
            raise ResistorError(f"segments: {segments} is odd; a common-centroid pair needs an even count in each branch")
    if (value is None) == (length is None):
        raise ResistorError("value, length: give exactly one of them")

    bounds = limits(device)
    w_nm = check_length("w", w, bounds["minW"], bounds["maxW"], device, ResistorError)
    if length is not None:
        l_nm = check_length("length", length, bounds["minL"], bounds["maxL"], device, ResistorError)
        return w_nm, l_nm, segments or 1

    ohms = parse_value(value)
    if segments is None:
        total = segment_length(device, w_nm, ohms)
        pitch = w_nm + 1000 * segment_gap(w_nm)
        segments = choose_segments(max(total, 0.0), w_nm, pitch, branches, style, bounds["minL"])
    each = ohms / segments
    least = segment_value(device, w_nm, bounds["minL"])
    if each < least * (1 - 1e-9):
        raise ResistorError(f"value: {value} in {segments} segment(s) of w={netlist.length(w_nm)} needs {each:.4g} ohm a segment, "
                            f"under the {least:.4g} ohm of the kit's shortest ({netlist.length(bounds['minL'])}); "
                            f"use fewer segments or a wider w")
    l_nm = round(segment_length(device, w_nm, each) / tech.GRID_NM) * tech.GRID_NM
    if l_nm > bounds["maxL"] + 1e-6:
        raise ResistorError(f"value: {value} needs segments of {netlist.length(l_nm)}, over the kit's maximum of "
                            f"{netlist.length(bounds['maxL'])}; use more segments")
    drawn = segments * segment_value(device, w_nm, l_nm)
    if abs(drawn - ohms) > TOLERANCE * ohms:
        raise ResistorError(f"value: {value} is drawn as {drawn:.4g} ohm on the {tech.GRID_NM} nm grid at "
                            f"w={netlist.length(w_nm)}, more than {TOLERANCE:.1%} off; use a wider w or fewer segments")
    return w_nm, l_nm, segments


def segment_gap(w_nm):
    """Space between neighbouring bodies at which their pSD and SalBlock abut or overlap."""
    return 2 * tech.rule("Rppd_b")


def arrangement(segments, branches, style):
    """Owner (1 or 2) of each slot along the row, dummies left out."""
    if branches == 1:
        return [1] * segments
    if style == "common_centroid":
        return [1, 2, 2, 1] * (segments // 2)
    return [1, 2] * segments


def segment_pcell(device, w_nm, l_nm):
    """The kit PCell and parameters of one straight segment."""
    return device, {"w": netlist.length(w_nm), "l": netlist.length(l_nm), "b": "0"}


def requirements(device="rppd", value=None, w="1u", segments=None, length=None, branches=1,
                 style="common_centroid", dummies=True):
    """The PCell that `resistor` draws with the same arguments, for the build's PCell batch."""
    w_nm, l_nm, _ = check(device, value, w, segments, dummies, length, branches, style)
    return [segment_pcell(device, w_nm, l_nm)]


def resistor(device="rppd", value=None, w="1u", segments=None, dummies=True, name=None, ports=None,
             length=None, branches=1, style="common_centroid"):
    """A resistor of equal segments in series, or with branches=2 a matched pair.

    Ports A, B and SUB (the body terminal, tied to the substrate by the cell's ring),
    or A1, B1, A2, B2 and SUB for a pair. The B ends and SUB may share names: ends
    that share a name are joined in the cell, and an end named as SUB is tied to the ring.
    """
    w_nm, l_nm, segments = check(device, value, w, segments, dummies, length, branches, style)
    ends = [("A", "B")] if branches == 1 else [("A1", "B1"), ("A2", "B2")]
    generic = [port for pair in ends for port in pair] + ["SUB"]
    net = rename(generic, ports, ResistorError, joinable=tuple(b for _, b in ends) + ("SUB",))
    owners = arrangement(segments, branches, style)
    l_text = netlist.length(l_nm)
    w_text = netlist.length(w_nm)
    label = value if value is not None else f"{segments}x{l_text}"
    name = name or f"resistor_{device}_{label}".replace(".", "p")
    cell = Cell(name, list(dict.fromkeys(net[port] for port in generic)))
    internal = {f"n{b}_{k}" for b in range(1, branches + 1) for k in range(1, segments)}
    clash = internal & set(cell.ports)
    if clash:
        raise ResistorError(f"ports: {', '.join(sorted(clash))} is a name of the cell's own inner nodes")

    # netlist: each branch a chain of segments
    chains = {}
    for branch, (a, b) in enumerate(ends, start=1):
        tag = f"R{branch}_" if branches == 2 else "R"
        nodes = [net[a]] + [f"n{branch}_{k}" for k in range(1, segments)] + [net[b]]
        chains[branch] = []
        for k in range(segments):
            card = f"{tag}{k + 1}"
            cell.subckt.add(Device(card, device, [nodes[k], nodes[k + 1], net["SUB"]], w=w_text, l=l_text))
            chains[branch].append(card)
    slots = [None] * dummies + [chains[owner].pop(0) for owner in owners] + [None] * dummies
    dummy_names = []
    for index, slot in enumerate(slots):
        if slot is None:
            dummy_names.append(f"RD{len(dummy_names) + 1}")
            slots[index] = dummy_names[-1]
            cell.subckt.add(Device(dummy_names[-1], device, [net["SUB"]] * 3, w=w_text, l=l_text))

    unit = pcells.load(cell.layout, *segment_pcell(device, w_nm, l_nm))
    heads = head_boxes(cell.layout, unit)
    pitch = w_nm / 1000 + segment_gap(w_nm)
    for index, card in enumerate(slots):
        cell.place(unit, db.DTrans(db.DVector(index * pitch, 0)), card)

    def head(index, side):
        return heads[side].moved(db.DVector(index * pitch, 0))

    # links: pairs of heads to join, on the top or bottom side
    links = {"top": [], "bottom": []}
    ends_at = {}
    for branch, (a, b) in enumerate(ends, start=1):
        where = [index for index, card in enumerate(slots) if card.startswith(f"R{branch}_" if branches == 2 else "R")
                 and card not in dummy_names]
        for k in range(len(where) - 1):
            side = "top" if k % 2 == 0 else "bottom"
            links[side].append((where[k], where[k + 1]))
        ends_at[a] = (where[0], "bottom")
        ends_at[b] = (where[-1], "top" if segments % 2 else "bottom")
    joined = {}
    for port, (index, side) in ends_at.items():
        if net[port] != net["SUB"]:
            joined.setdefault(net[port], []).append((index, side))
    for places in joined.values():
        for (i, side), (j, other) in zip(places, places[1:]):
            if side != other:
                raise AssertionError(f"ends to join lie on both sides: {places}")
            links[side].append((min(i, j), max(i, j)))

    tracks = {}
    for side, pairs in links.items():
        tracks[side] = draw_links(cell, pairs, side, head)

    # ring, then dummies and the ends named as SUB out to it
    ring = guard_ring(cell, "substrate_ring", net["SUB"], encloses=slots)
    to_ring = [(index, side) for index, card in enumerate(slots) if card in dummy_names for side in ("top", "bottom")]
    to_ring += [place for port, place in ends_at.items() if net[port] == net["SUB"]]
    for index, side in to_ring:
        box = head(index, side)
        y = ring.inner.top if side == "top" else ring.inner.bottom
        route.rect(cell.top, "Metal1.drawing", box.left, min(y, box.bottom), box.right, max(y, box.top))
    for name_ in dummy_names:
        cell.declare_dummy(name_, net["SUB"])

    # pins on Metal2 over the end heads
    for port, (index, side) in ends_at.items():
        if net[port] == net["SUB"]:
            continue
        box = head(index, side)
        route.via1(cell.top, box.left, box.bottom, box.right, box.top)
        cell.pin(net[port], "Metal2", box.left, box.bottom, box.right, box.top)

    cell.resistance = segments * segment_value(device, w_nm, l_nm)
    cell.segments = segments
    cell.segment_length = l_nm / 1000
    cell.slots = slots
    cell.pitch = pitch
    cell.tracks = tracks
    return cell


def head_boxes(layout, unit):
    """The Metal1 of the segment's two contact heads, as the kit's PCell draws them."""
    metal = layout.layer(*tech.layer("Metal1.drawing"))
    boxes = sorted({s.dbbox().to_s(): s.dbbox() for s in unit.shapes(metal).each()}.values(), key=lambda b: b.bottom)
    if len(boxes) != 2:
        raise pcells.PCellError(f"unexpected resistor segment {unit.name}: {len(boxes)} Metal1 heads")
    return {"bottom": boxes[0], "top": boxes[1]}


def draw_links(cell, pairs, side, head):
    """Joins pairs of heads on one side: neighbours by a Metal1 bridge, others by a Metal2 track
    beyond the heads, reached by Metal1 stubs. Returns the number of tracks."""
    half = route.via1_half()
    ends = []
    for i, j in sorted(pairs):
        if j - i == 1:
            a, b = head(i, side), head(j, side)
            route.rect(cell.top, "Metal1.drawing", a.left, a.bottom, b.right, a.top)
            continue
        # first track whose last link ends left of this one
        for k, last in enumerate(ends):
            if last < i:
                ends[k] = j
                break
        else:
            k = len(ends)
            ends.append(j)
        a, b = head(i, side), head(j, side)
        if side == "top":
            bottom = a.top + HEAD_GAP + k * track_pitch()
        else:
            bottom = a.bottom - HEAD_GAP - k * track_pitch() - TRACK
        top = bottom + TRACK
        for box in (a, b):
            x = box.center().x
            stub = min(box.width() / 2, 2 * half)
            route.rect(cell.top, "Metal1.drawing", x - stub, min(bottom, box.bottom), x + stub, max(top, box.top))
            route.via1(cell.top, x - stub, bottom, x + stub, top)
        route.rect(cell.top, "Metal2.drawing", a.center().x - half, bottom, b.center().x + half, top)
    return len(ends)
