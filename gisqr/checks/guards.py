import json
import sys
from pathlib import Path

import klayout.db as db

from .. import tech
from ..cell import DEVICE_PROPERTY, guards_path
from .config import ConfigError, cells

# what each ring kind needs of the implants over its loop: (layer, must cover the loop)
IMPLANTS = {
    "substrate_ring": [("pSD.drawing", True), ("NWell.drawing", False)],
    "nwell_ring": [("NWell.drawing", True), ("pSD.drawing", False), ("nSD.block", False)],
}

# diffusion is Activ without GatPoly
CONDUCTORS = ["GatPoly", "diffusion", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
              "Metal5", "TopVia1", "TopMetal1"]
JOINS = [("GatPoly", "Cont"), ("diffusion", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
         ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"),
         ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1")]
LABELS = {metal: [f"{metal}.pin", f"{metal}.text"] for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}

SIDES = ("left", "right", "bottom", "top")


class DeclarationError(ValueError):
    pass


def read_declaration(path, cell):
    """The rings and dummies that a cell declares, refused unless every entry has its form."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DeclarationError(f"no guard declaration {path}") from None
    except OSError as error:
        raise DeclarationError(f"guard declaration {path} not readable ({error.strerror})") from None
    try:
        table = json.loads(text)
    except ValueError as error:
        raise DeclarationError(f"guard declaration {path} is not JSON ({error})") from None

    def refuse(what):
        raise DeclarationError(f"guard declaration {path}: {what}")

    if not isinstance(table, dict):
        refuse("not a JSON object")
    for key, kind in (("cell", str), ("rings", list), ("dummies", list)):
        if key not in table:
            refuse(f"no {key!r}")
        if not isinstance(table[key], kind):
            refuse(f"{key!r} is not a {kind.__name__}")
    if table["cell"] != cell:
        refuse(f"declares cell {table['cell']!r}, not {cell!r}")

    for index, ring in enumerate(table["rings"]):
        where = f"rings[{index}]"
        if not isinstance(ring, dict):
            refuse(f"{where} is not an object")
        for key in ("kind", "net", "encloses"):
            if key not in ring:
                refuse(f"{where} has no {key!r}")
        if ring["kind"] not in IMPLANTS:
            refuse(f"{where} kind {ring['kind']!r} is not one of {', '.join(IMPLANTS)}")
        if not isinstance(ring["net"], str) or not ring["net"]:
            refuse(f"{where} net {ring['net']!r} is not a net name")
        if not isinstance(ring["encloses"], list) or not all(isinstance(d, str) and d for d in ring["encloses"]):
            refuse(f"{where} encloses {ring['encloses']!r} is not a list of device names")
    for index, dummy in enumerate(table["dummies"]):
        where = f"dummies[{index}]"
        if not isinstance(dummy, dict):
            refuse(f"{where} is not an object")
        for key in ("device", "tie"):
            if key not in dummy:
                refuse(f"{where} has no {key!r}")
            if not isinstance(dummy[key], str) or not dummy[key]:
                refuse(f"{where} {key} {dummy[key]!r} is not a name")
    return table


class Layout:
    """One cell of a GDS file, flattened on demand, with its tagged device instances."""

    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(name)
        if self.top is None:
            raise LookupError(f"layout {path} has no cell {name}")
        self.devices = {}
        self.others = []
        for instance in self.top.each_inst():
            device = instance.property(DEVICE_PROPERTY)
            if device is None:
                self.others.append(instance)
            else:
                self.devices.setdefault(str(device), []).append(instance)
        self.cache = {}

    def index(self, name):
        return self.layout.layer(*tech.layer(name))

    def nets(self):
        if "nets" not in self.cache:
            self.cache["nets"] = Nets(self)
        return self.cache["nets"]

    def region(self, name):
        """Everything on a layer, flat and merged."""
        if name not in self.cache:
            self.cache[name] = db.Region(self.top.begin_shapes_rec(self.index(name))).merged()
        return self.cache[name]

    def under(self, instances, name):
        """A layer of the given instances only, in top cell coordinates."""
        region = db.Region()
        index = self.index(name)
        for instance in instances:
            child = db.Region(instance.cell.begin_shapes_rec(index))
            for trans in instance.cell_inst.each_cplx_trans():
                region += child.transformed(trans)
        return region.merged()

    def untagged(self, name):
        """A layer of the top cell without the devices: its own shapes and untagged instances."""
        region = db.Region(self.top.shapes(self.index(name)))
        region += self.under(self.others, name)
        return region.merged()


def loops(layout):
    """Closed loops of ring Activ: (loop region, inside region) for each merged polygon with a hole."""
    found = []
    for polygon in layout.untagged("Activ.drawing").each():
        if polygon.holes() == 0:
            continue
        loop = db.Region(polygon)
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        found.append((loop, hull - loop))
    return found


def implant_misses(layout, kind, loop):
    misses = []
    for name, covers in IMPLANTS[kind]:
        implant = layout.region(name)
        label = name.removesuffix(".drawing")
        if covers and not (loop - implant).is_empty():
            misses.append(f"implant {label} misses part of the loop")
        if not covers and not (loop & implant).is_empty():
            misses.append(f"implant {label} over the loop")
    return misses


def contact_misses(layout, loop, inside):
    """Sides of the hole without a Cont that lies in the loop's Activ and under Metal1."""
    cuts = layout.region("Cont.drawing").inside(loop).inside(layout.region("Metal1.drawing"))
    hole = inside.bbox()
    seen = set()
    for cut in cuts.each():
        centre = cut.bbox().center()
        beside = hole.bottom <= centre.y <= hole.top
        over = hole.left <= centre.x <= hole.right
        if beside and centre.x < hole.left:
            seen.add("left")
        if beside and centre.x > hole.right:
            seen.add("right")
        if over and centre.y < hole.bottom:
            seen.add("bottom")
        if over and centre.y > hole.top:
            seen.add("top")
    return [f"no Cont to Metal1 on the {side} side" for side in SIDES if side not in seen]


class Nets:
    """The cell's nets, extracted once from a flat copy, and the labels that each carries."""

    def __init__(self, layout):
        # a flat copy keeps every net in one circuit, where probe_net and texts_of_net see it whole
        self.flat = layout.layout.dup()
        top = self.flat.cell(layout.top.name)
        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, top, []))

        def drawn(name):
            return self.l2n.make_layer(self.flat.layer(*tech.layer(f"{name}.drawing")), name)

        self.layers = {name: drawn(name) for name in CONDUCTORS if name not in ("diffusion", "GatPoly")}
        # a resistor's body joins its two heads only through the device
        self.layers["GatPoly"] = self.l2n.make_layer(self.flat.layer(*tech.layer("GatPoly.drawing"))) - drawn("PolyRes")
        self.l2n.register(self.layers["GatPoly"], "GatPoly")
        activ = drawn("Activ")
        self.layers["diffusion"] = activ - self.layers["GatPoly"]
        self.l2n.register(self.layers["diffusion"], "diffusion")
        for name in CONDUCTORS:
            self.l2n.connect(self.layers[name])
        for a, b in JOINS:
            self.l2n.connect(self.layers[a], self.layers[b])
        self.texts = []
        for metal, names in LABELS.items():
            for name in names:
                texts = self.l2n.make_text_layer(self.flat.layer(*tech.layer(name)), name)
                self.l2n.connect(self.layers[metal], texts)
                self.texts.append(texts)
        self.l2n.extract_netlist()

    def labels(self, polygon, layer="GatPoly"):
        """Labels on the net of one polygon of a conductor, or None where no net is found there."""
        # the vertex average of a convex piece lies inside it
        points = list(polygon.decompose_convex()[0].each_point())
        dbu = self.flat.dbu
        centre = db.DPoint(sum(p.x for p in points) / len(points) * dbu, sum(p.y for p in points) / len(points) * dbu)
        net = self.l2n.probe_net(self.layers[layer], centre)
        if net is None:
            return None
        labels = set()
        for texts in self.texts:
            labels.update(text.string for text in self.l2n.texts_of_net(net, self.l2n.layer_index(texts), True).each())
        return labels


def net_misses(layout, loop, net):
    """The ring's contacts must lie on a net that carries the declared net's label."""
    cut = next(layout.region("Cont.drawing").inside(loop).each())
    labels = layout.nets().labels(cut, "Cont")
    if labels is None or net not in labels:
        carries = ", ".join(sorted(labels or ())) or "no label"
        return [f"Metal1 not on {net} (its net carries {carries})"]
    if labels != {net}:
        return [f"Metal1 on {net} shorted to {', '.join(sorted(labels - {net}))}"]
    return []


def footprint(layout, name):
    """What a ring must enclose of a device: its Activ, or a resistor's body where it has none."""
    region = layout.under(layout.devices[name], "Activ.drawing")
    if region.is_empty():
        region = layout.under(layout.devices[name], "PolyRes.drawing")
    return region


def check_rings(layout, declaration):
    misses, found = [], []
    free = loops(layout)
    for ring in declaration["rings"]:
        kind, net, encloses = ring["kind"], ring["net"], ring["encloses"]
        title = f"{kind} on {net}"
        activ = {name: footprint(layout, name) for name in encloses if name in layout.devices}
        for name in encloses:
            if name not in layout.devices:
                misses.append(f"device {name} missing (declared inside {title})")
            elif activ[name].is_empty():
                misses.append(f"device {name} has no Activ and no resistor body")
        drawn = [region for region in activ.values() if not region.is_empty()]

        # of several loops, the one around most of its devices, then the one of the right implant, then the smallest
        def score(index):
            loop, inside = free[index]
            hull = loop + inside
            around = sum(1 for region in drawn if not region.interacting(hull).is_empty())
            return around, not implant_misses(layout, kind, loop), -hull.area()

        scores = {index: score(index) for index in range(len(free))}
        if drawn:
            scores = {index: value for index, value in scores.items() if value[0] > 0}
        if not scores:
            # a loop around none of its devices belongs to another ring
            misses.append(f"{title} missing: no closed loop of Activ")
            continue
        loop, inside = free.pop(max(scores, key=scores.get))

        own = implant_misses(layout, kind, loop) + contact_misses(layout, loop, inside)
        if not own:
            own += net_misses(layout, loop, net)
        misses += [f"ring {title}: {miss}" for miss in own]
        for name, region in activ.items():
            if not region.is_empty() and not (region - inside).is_empty():
                misses.append(f"device {name} not inside {title}")
            elif kind == "nwell_ring" and not (region - layout.region("NWell.drawing")).is_empty():
                misses.append(f"device {name} not in the NWell of {title}")
        if not own:
            found.append(f"{title} around {listing(encloses) or 'no device'}")
    return misses, found


def check_dummies(layout, declaration):
    misses, found = [], {}
    for dummy in declaration["dummies"]:
        name, tie = dummy["device"], dummy["tie"]
        if name not in layout.devices:
            misses.append(f"dummy {name} missing")
            continue
        nets = layout.nets()
        wrong = []
        # a resistor dummy's two heads stand for the gate, each judged on its own
        gates = layout.under(layout.devices[name], "GatPoly.drawing") - layout.under(layout.devices[name], "PolyRes.drawing")
        if gates.is_empty():
            wrong.append(f"dummy {name} has no GatPoly")
        # each gate on its own, so that one tied finger does not vouch for a floating one
        for gate in gates.each():
            labels = nets.labels(gate)
            if labels is None:
                wrong.append(f"dummy {name} gate on no extracted net")
            elif labels - {tie} and tie in labels:
                wrong.append(f"dummy {name} gate on {tie} shorted to {', '.join(sorted(labels - {tie}))}")
            elif tie not in labels:
                carries = ", ".join(sorted(labels)) or "no label"
                wrong.append(f"dummy {name} gate not on {tie} (its net carries {carries})")
        misses += sorted(set(wrong), key=wrong.index)
        if not wrong:
            found.setdefault(tie, []).append(name)
    return misses, [f"dummy {names[0]} on {tie}" if len(names) == 1 else f"dummies {listing(names)} on {tie}"
                    for tie, names in found.items()]


def listing(names):
    """Names for an ok line; a long list by its ends and count."""
    return ", ".join(names) if len(names) <= 8 else f"{names[0]} ... {names[-1]} ({len(names)})"


def check_cell(cell, gds, declaration=None):
    """(passed, line) for one cell: its misses, or what was found."""
    gds = Path(gds)
    declaration = Path(declaration) if declaration is not None else guards_path(gds)

    def missed(misses):
        return False, "; ".join(f"{cell}: {miss}" for miss in misses)

    misses = []
    table = layout = None
    try:
        table = read_declaration(declaration, cell)
    except DeclarationError as error:
        misses.append(str(error))
    if not gds.exists():
        misses.append(f"no layout {gds}")
    else:
        try:
            layout = Layout(gds, cell)
        except LookupError as error:
            misses.append(str(error))
        except RuntimeError as error:
            misses.append(f"layout {gds} not readable ({str(error).splitlines()[0]})")
    if misses:
        return missed(misses)

    try:
        ring_misses, rings = check_rings(layout, table)
        dummy_misses, dummies = check_dummies(layout, table)
    except Exception as error:
        return missed([f"check failed ({type(error).__name__}: {error})"])
    if ring_misses or dummy_misses:
        return missed(ring_misses + dummy_misses)
    return True, f"{cell}: ok: " + ("; ".join(rings + dummies) or "no rings or dummies declared")


def check(listed):
    """Lines for every (cell, gds) and whether all passed."""
    if not listed:
        return ["guards: no cells to check"], False
    lines, passed = [], True
    for cell, gds in listed:
        ok, line = check_cell(cell, gds)
        lines.append(line)
        passed = passed and ok
    return lines, passed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m gisqr.checks.guards CONFIG.toml", file=sys.stderr)
        return 2
    try:
        listed = cells(argv[0])
    except ConfigError as error:
        print(f"guards: {error}", file=sys.stderr)
        return 2
    lines, passed = check(listed)
    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
