import json
from pathlib import Path

import klayout.db as db

from . import route, tech
from .netlist import Subckt

# gds keeps only integer property names
DEVICE_PROPERTY = 1


def guards_path(gds):
    """The ring and dummy declaration written beside a cell's GDS."""
    gds = Path(gds)
    return gds.with_name(gds.stem + ".guards.json")


def straps_path(gds):
    """The boxes of a cell's named straps, written beside its GDS for the faults that cut one."""
    gds = Path(gds)
    return gds.with_name(gds.stem + ".straps.json")


class Cell:
    """A layout, its subcircuit and its labelled pins, kept together."""

    def __init__(self, name, ports):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.subckt = Subckt(name, ports)
        self.pins = {}
        self.rings = []
        self.dummies = []
        # boxes in um of metal straps by net, kept for the faults
        self.straps = {}
        # ports that the block above ties, such as the body of a cell with no ring
        self.unpinned = set()

    @property
    def ports(self):
        return self.subckt.ports

    def place(self, device_cell, trans, device=None):
        """Places a device cell; `device` names the subcircuit element it belongs to."""
        instance = self.top.insert(db.DCellInstArray(device_cell.cell_index(), trans))
        if device is not None:
            instance.set_property(DEVICE_PROPERTY, device)
        return instance

    def pin(self, name, metal, x1, y1, x2, y2):
        if name not in self.ports:
            raise ValueError(f"cell {self.name}: {name!r} is not one of its ports {self.ports}")
        box = route.pin(self.top, name, metal, x1, y1, x2, y2)
        self.pins.setdefault(name, []).append((metal, box))
        return box

    def absorb(self, other, dx=0.0, dy=0.0, prefix="", trans=None, nets=None):
        """Copies another Cell's drawing, devices, netlist cards and declarations into
        this one, moved by (dx, dy) or placed by `trans` (a DCplxTrans), with `prefix` before
        every device name. Its pins and labels are left out, so the nets that are ports here
        get their pins from this cell. `nets` renames some of the other cell's ports, such as
        a comparator's INP that joins IFP here."""
        nets = dict(nets or {})
        unknown = sorted(set(nets) - set(other.ports))
        if unknown:
            raise ValueError(f"nets: {', '.join(unknown)} are not ports of {other.name}")
        labels = {self.layout.layer(*number) for name, number in tech.layers().items()
                  if name.endswith((".pin", ".text"))}
        move = db.DCplxTrans(db.DVector(dx, dy)) if trans is None else trans
        for index in other.layout.layer_indexes():
            info = other.layout.get_info(index)
            target = self.layout.layer(info)
            if target in labels:
                continue
            for shape in other.top.shapes(index).each():
                if not shape.is_text():
                    self.top.shapes(target).insert(shape.dpolygon.transformed(move))
        for instance in other.top.each_inst():
            child = other.layout.cell(instance.cell_index)
            own = self.layout.cell(child.name)
            if own is None:
                own = self.layout.create_cell(child.name)
                own.copy_tree(child)
            placed = self.top.insert(db.DCellInstArray(own.cell_index(), move * instance.dcplx_trans))
            device = instance.property(DEVICE_PROPERTY)
            if device is not None:
                placed.set_property(DEVICE_PROPERTY, prefix + str(device))
        # the part's own inner nets take the prefix too, so that two parts never share one
        inner = lambda net: nets.get(net, net) if net in other.ports or not prefix else prefix + net  # noqa: E731
        for card in other.subckt.cards:
            self.subckt.add(card.renamed(prefix + card.name, [inner(net) for net in card.nodes]) if prefix or nets else card)
        self.rings += [dict(ring, encloses=[prefix + name for name in ring["encloses"]]) for ring in other.rings]
        self.dummies += [dict(dummy, device=prefix + dummy["device"]) for dummy in other.dummies]

    def devices(self):
        """Names of the devices placed so far, in placing order."""
        names = []
        for instance in self.top.each_inst():
            device = instance.property(DEVICE_PROPERTY)
            if device is not None and device not in names:
                names.append(device)
        return names

    def declare_ring(self, kind, net, encloses):
        self.rings.append({"kind": kind, "net": net, "encloses": list(encloses)})

    def declare_dummy(self, device, tie):
        self.dummies.append({"device": device, "tie": tie})

    def declaration(self):
        return {"cell": self.name, "rings": self.rings, "dummies": self.dummies}

    def strap_boxes(self):
        """The straps file's table: each strap's box in um by its net."""
        sides = ("left", "bottom", "right", "top")
        boxes = {net: {side: round(getattr(box, side), 3) for side in sides} for net, box in self.straps.items()}
        return {"cell": self.name, "straps": boxes}

    def bbox(self):
        return self.top.dbbox()

    def check_pins(self):
        missing = [port for port in self.ports if port not in self.pins and port not in self.unpinned]
        if missing:
            raise ValueError(f"cell {self.name}: ports without a labelled pin: {', '.join(missing)}")

    def gds(self, path):
        self.check_pins()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_cell_properties = True
        self.layout.write(str(path), options)
        guards_path(path).write_text(json.dumps(self.declaration(), indent=1) + "\n")
        # only a cell with straps has the file, so a stale one is removed
        if self.straps:
            straps_path(path).write_text(json.dumps(self.strap_boxes(), indent=1) + "\n")
        else:
            straps_path(path).unlink(missing_ok=True)
        return Path(path)

    def spice(self, path):
        self.check_pins()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.subckt.text())
        return Path(path)

    def lef(self, path=None):
        raise NotImplementedError(f"cell {self.name}: lef() comes with the LEF step, which is not built yet")

    def png(self, path, width=1200, height=800):
        """A picture of the layout through KLayout's LayoutView, in the kit's layer colours."""
        import tempfile

        import klayout.lay as lay

        from . import tech

        with tempfile.TemporaryDirectory(prefix="gisqr-png-") as work:
            gds = Path(work) / f"{self.name}.gds"
            self.layout.write(str(gds))
            view = lay.LayoutView()
            view.load_layout(str(gds), True)
            view.load_layer_props(str(tech.klayout_path() / "tech" / "sg13g2.lyp"))
            view.max_hier()
            view.zoom_fit()
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            view.save_image(str(path), width, height)
        return Path(path)
