from pathlib import Path

import klayout.db as db

from .. import pcells, route, tech
from ..cell import Cell
from . import comparator_if, enable, harmonic_gen, injection, mixing_stage, offset_dac, resistors, specs

NAME = "harmonic_mixer"
TAILS = [f"TAIL{k}" for k in range(6)]
OFFSETS = [f"OFS{k}" for k in range(5)]
PORTS = (["VDD", "VSS", "LOP", "LON", "RFP", "RFN", "IFP", "IFN", "IBIAS", "EN", "GAIN"] + TAILS + ["STROBE", "CMP_TAIL"]
         + OFFSETS + ["OFS_HALF", "CMP_OFS"])
# block tracks from the top down: the LO side first, the RF and IF outputs last, next to the mixing stage
TRACKS = (["LOP", "LON", "VDD", "STROBE", "CMP_TAIL"] + TAILS + OFFSETS + ["OFS_HALF", "CMP_OFS", "EN", "IBIAS", "GAIN",
          "VSS", "RFP", "RFN", "IFP", "IFN"])
WIDE = {"VDD": 3.0, "VSS": 3.0}
GAP = 3.0
# the upper row holds the harmonic generation cell, the lower row the injection source and the mixing stage
# turned over, so that the two rows' channels face the block's tracks and X joins them in one short vertical
UPPER = ("enable", "term_res", "harmonic_gen", "offset_dac")
LOWER = ("injection", "mixing_stage", "comparator_if")
# the IF comparator's ports by the block's nets; its auto-zero reference is IFN, so that one plate never moves
# and the other moves by the IF difference only
COMPARATOR_NETS = {"INP": "IFP", "INN": "IFN", "CM": "IFN", "ON": "OFS_HALF", "CMP": "CMP_OFS"}
SIGNAL, SUPPLY = 0.6, 2.0
# supply verticals at about this pitch along each supply row
SUPPLY_PITCH = 100.0
STEP = 0.05


class BlockError(ValueError):
    pass


def parts(path=None):
    found = {}
    found["term_res"] = resistors.build_cell("term_res", path)
    found["harmonic_gen"] = harmonic_gen.build_cell(path)
    found["enable"] = enable.build_cell(path)
    found["injection"] = injection.build_cell(path)
    found["mixing_stage"] = mixing_stage.build_cell(path)
    found["offset_dac"] = offset_dac.build_cell(path)
    found["comparator_if"] = comparator_if.build_cell(path)
    return found


def requirements(path=None):
    return (resistors.requirements("term_res", path) + harmonic_gen.requirements(path) + enable.requirements(path)
            + injection.requirements(path) + mixing_stage.requirements(path) + offset_dac.requirements(path)
            + comparator_if.requirements(path))


def pin_boxes(part, trans):
    """Every pin of a part as (net, metal, box) in the block, placed by `trans`."""
    return [(net, metal, trans * box) for net, items in part.pins.items() for metal, box in items]


def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)
    metal5 = cell.layout.layer(*tech.layer("Metal5.drawing"))

    # lower row: the injection source turned by 180 degrees, its X at its right end, then the mixing stage
    # mirrored about x, both with the X row of their channels at one height
    inj_box, ms_box = found["injection"].bbox(), found["mixing_stage"].bbox()
    inj_x = inj_box.right
    ms_x = inj_x - inj_box.left + GAP - ms_box.left
    x_row = found["mixing_stage"].pins["X"][0][1].center().y
    if abs(found["injection"].pins["X"][0][1].center().y - x_row) > 1e-6:
        raise BlockError("injection and mixing_stage: their X tracks lie at different heights")

    # upper row: the harmonic generation cell with its X above the mixing stage's X track
    ms_x_box = found["mixing_stage"].pins["X"][0][1]
    hg_x_box = found["harmonic_gen"].pins["X"][0][1]
    hg_box = found["harmonic_gen"].bbox()
    hg_x = ms_x + ms_x_box.center().x - hg_x_box.center().x
    term_box = found["term_res"].bbox()
    term_x = hg_x + hg_box.left - GAP - term_box.right
    # the enable switch at the left end, near the pins, to keep EN's track short for the antenna rules
    enable_box = found["enable"].bbox()
    enable_x = term_x + term_box.left - GAP - enable_box.right
    # the offset DAC at the right end of the upper row, its IF pins over the block's IF tracks
    dac_box = found["offset_dac"].bbox()
    dac_x = hg_x + hg_box.right + GAP - dac_box.left
    upper = {"term_res": db.DCplxTrans(db.DVector(term_x, -term_box.bottom)),
             "harmonic_gen": db.DCplxTrans(db.DVector(hg_x, -hg_box.bottom)),
             "enable": db.DCplxTrans(db.DVector(enable_x, -enable_box.bottom)),
             "offset_dac": db.DCplxTrans(db.DVector(dac_x, -dac_box.bottom))}

    # block tracks under the upper row
    channel = route.Channel(cell, -GAP)
    for net in TRACKS:
        channel.track(net, WIDE.get(net))
    bottom = channel.track(TRACKS[-1])[0]
    # the turned-over cells' channels face up, so their bottoms become their tops; the IF comparator
    # follows the mixing stage, turned over the same way
    cmp_box = found["comparator_if"].bbox()
    cmp_x = ms_x + ms_box.right + GAP - cmp_box.left
    dy = bottom - GAP + min(inj_box.bottom, ms_box.bottom)
    lower = {"injection": db.DCplxTrans(1.0, 180.0, False, db.DVector(inj_x, dy)),
             "mixing_stage": db.DCplxTrans(1.0, 0.0, True, db.DVector(ms_x, dy)),
             "comparator_if": db.DCplxTrans(1.0, 0.0, True, db.DVector(cmp_x, bottom - GAP + cmp_box.bottom))}
    placed = {**upper, **lower}
    renamed = {"comparator_if": COMPARATOR_NETS}
    for key in UPPER + LOWER:
        cell.absorb(found[key], trans=placed[key], prefix=f"{key}_", nets=renamed.get(key))
    # every pin by the block's net that it joins
    pins = {key: [(renamed.get(key, {}).get(net, net), metal, box) for net, metal, box in pin_boxes(found[key], placed[key])]
            for key in found}

    def pin(key, net, index=0):
        matches = [(metal, box) for name, metal, box in pins[key] if name == net]
        if not matches:
            raise BlockError(f"{key}: no pin {net}")
        return matches[index]

    def column_free(x1, x2, y1, y2):
        # a vertical of the block is wide enough for the wide-line space beside every other Metal5 shape
        space = route.space_beside(5, x2 - x1)
        column = db.DBox(x1 - space, min(y1, y2), x2 + space, max(y1, y2))
        shapes = db.Region(cell.top.begin_shapes_rec(metal5))
        return shapes.interacting(db.Region(column.to_itype(cell.layout.dbu))).is_empty()

    def vertical(key, net, prefer, width, lo=None, hi=None, index=0):
        """A Metal5 vertical from a part's Metal4 row to the net's block track, at the x nearest `prefer` (within
        lo to hi, default the part's width) where it meets no other Metal5; the row is drawn out to it."""
        _, box = pin(key, net, index)
        part = placed[key] * found[key].bbox()
        lo = part.left + width if lo is None else lo
        hi = part.right - width if hi is None else hi
        low, high = channel.track(net)
        above = box.center().y > low
        # from the row down to the track, or from the track up to the row
        y1, y2 = (high, box.top) if above else (box.bottom, low)
        count = int((hi - lo) / STEP) + 1
        for k in sorted(range(count), key=lambda k: abs(lo + k * STEP - prefer)):
            x = route.snap(lo + k * STEP)
            x1, x2 = route.snap(x - width / 2), route.snap(x + width / 2)
            if channel.meets(net, 5, x1, x2) is None and column_free(x1, x2, min(y1, low), max(y2, high)):
                break
        else:
            raise BlockError(f"{key} {net}: no clear column for a Metal5 vertical between x = {lo:.2f} and {hi:.2f}")
        route.rect(cell.top, "Metal4.drawing", min(box.left, x1), box.bottom, max(box.right, x2), box.top)
        route.via(cell.top, 4, x1, box.bottom, x2, box.top)
        if above:
            channel.drop(net, x, box.top, 5, width)
        else:
            channel.claim(net, 5, x1, x2)
            route.rect(cell.top, "Metal5.drawing", x1, box.bottom, x2, high)
            route.via(cell.top, 4, x1, low, x2, high)
            span = channel.spans.setdefault(net, [x1, x2])
            span[0], span[1] = min(span[0], x1), max(span[1], x2)
        return x

    def drop(key, net, x=None, width=None):
        """A vertical from a pin of the upper row below Metal4 down to the net's track."""
        metal, box = pin(key, net)
        x = box.center().x if x is None else x
        level = {"Metal1": 1, "Metal2": 2, "Metal3": 3}[metal]
        if level == 1:
            half = channel.VERTICAL[1] / 2
            channel.claim(net, 3, x - half, x + half)
        channel.drop(net, x, box.top, level, width)

    # X: the harmonic generation cell's drain straight down onto the mixing stage's X track, and the X track
    # drawn on along its row to the injection source's X
    _, hg_x_pin = pin("harmonic_gen", "X")
    _, ms_x_pin = pin("mixing_stage", "X")
    _, inj_x_pin = pin("injection", "X")
    x = hg_x_pin.center().x
    x1, x2 = route.snap(x - SUPPLY / 2), route.snap(x + SUPPLY / 2)
    if not column_free(x1, x2, ms_x_pin.bottom, hg_x_pin.top):
        raise BlockError(f"X: the vertical at x = {x:.2f} meets other Metal5")
    channel.claim("X", 5, x1, x2)
    route.rect(cell.top, "Metal4.drawing", x1, hg_x_pin.bottom, x2, hg_x_pin.top)
    route.via(cell.top, 4, x1, hg_x_pin.bottom, x2, hg_x_pin.top)
    route.rect(cell.top, "Metal5.drawing", x1, ms_x_pin.bottom, x2, hg_x_pin.top)
    route.via(cell.top, 4, x1, ms_x_pin.bottom, x2, ms_x_pin.top)
    route.rect(cell.top, "Metal4.drawing", inj_x_pin.left, inj_x_pin.bottom, ms_x_pin.left, inj_x_pin.top)

    # signals of the Metal4 rows
    for key, nets in (("harmonic_gen", ["LOP", "LON", "IBIAS", "STROBE", "CMP_TAIL"] + TAILS),
                      ("injection", TAILS + ["IBIAS"]),
                      ("mixing_stage", ["RFP", "RFN", "IFP", "IFN", "GAIN", "IBIAS"]),
                      ("offset_dac", ["IFP", "IFN"] + OFFSETS + ["OFS_HALF", "IBIAS"]),
                      ("comparator_if", ["STROBE", "OFS_HALF", "CMP_OFS"])):
        for net in nets:
            vertical(key, net, pin(key, net)[1].center().x, SIGNAL)
    # the comparator's inputs and its reference, IFN twice, each a vertical of its own
    for net, index in (("IFP", 0), ("IFN", 0), ("IFN", 1)):
        vertical("comparator_if", net, pin("comparator_if", net, index)[1].center().x, SIGNAL, index=index)

    # supplies, a vertical at about every SUPPLY_PITCH along each row
    for key in ("harmonic_gen", "injection", "mixing_stage", "offset_dac", "comparator_if"):
        for net in ("VDD", "VSS"):
            _, box = pin(key, net)
            part = placed[key] * found[key].bbox()
            lo, hi = part.left + SUPPLY, part.right - SUPPLY
            count = max(1, round(box.width() / SUPPLY_PITCH))
            for k in range(count):
                prefer = box.left + (k + 0.5) * box.width() / count
                vertical(key, net, prefer, SUPPLY, lo, hi)

    # the termination and the enable switch
    drop("term_res", "RFP")
    drop("term_res", "RFN")
    drop("term_res", "VSS", x=pin("term_res", "VSS")[1].center().x)
    for net in ("EN", "IBIAS"):
        drop("enable", net)
    drop("enable", "VSS", x=pin("enable", "VSS")[1].right - 0.5)
    drop("enable", "VDD", x=pin("enable", "VDD")[1].right - 1.0)

    # every port's track reaches the block's left side, where its pin starts
    left = cell.bbox().left
    for net in PORTS:
        channel.spans[net][0] = left
    channel.finish(ports=PORTS)
    cell.places = placed
    cell.parts = found
    cell.channel = channel
    return cell


def harmonic_mixer(spec=None):
    """The whole block from a parameter file (default specs/mixer_2g45.toml), its kit PCells made first."""
    path = Path(spec) if spec is not None else specs.SPECS
    if not path.is_file():
        raise specs.SpecError(f"spec: {path}: no such parameter file")
    pcells.prepare(requirements(path))
    return build_cell(path)
