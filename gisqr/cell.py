from pathlib import Path

import klayout.db as db

from . import route
from .netlist import Subckt

# gds keeps only integer property names
DEVICE_PROPERTY = 1


class Cell:
    """A layout, its subcircuit and its labelled pins, kept together."""

    def __init__(self, name, ports):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.subckt = Subckt(name, ports)
        self.pins = {}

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

    def bbox(self):
        return self.top.dbbox()

    def check_pins(self):
        missing = [port for port in self.ports if port not in self.pins]
        if missing:
            raise ValueError(f"cell {self.name}: ports without a labelled pin: {', '.join(missing)}")

    def gds(self, path):
        self.check_pins()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_cell_properties = True
        self.layout.write(str(path), options)
        return Path(path)

    def spice(self, path):
        self.check_pins()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(self.subckt.text())
        return Path(path)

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
