import sys
from pathlib import Path

import klayout.db as db
import pytest

from gisqr import pcells, tech
from gisqr.cell import DEVICE_PROPERTY

sys.path.insert(0, str(Path(__file__).parent))


@pytest.fixture(scope="session")
def pcell_cache(tmp_path_factory):
    """One PCell cache for the whole session, so the kit's PCells run once."""
    cache = tmp_path_factory.mktemp("pcells")
    pcells.CACHE = cache
    return cache


@pytest.fixture
def built(pcell_cache, tmp_path):
    """Builds a cell and returns (cell, gds path, spice path)."""
    def build(make):
        cell = make()
        gds = cell.gds(tmp_path / f"{cell.name}.gds")
        spice = cell.spice(tmp_path / f"{cell.name}.spice")
        return cell, gds, spice
    return build


def census(gds_path):
    """Gates found in the layout, by the device each instance is tagged with.

    Each gate is GatPoly over Activ inside a placed device; returns
    {device: [(x, y, w_nm, l_nm), ...]} in um for the centres.
    """
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cell()
    poly = layout.layer(*tech.layer("GatPoly.drawing"))
    active = layout.layer(*tech.layer("Activ.drawing"))
    found = {}
    for instance in top.each_inst():
        device = instance.property(DEVICE_PROPERTY)
        if device is None:
            continue
        child = instance.cell
        gates = db.Region(child.begin_shapes_rec(poly)) & db.Region(child.begin_shapes_rec(active))
        for polygon in gates.merged().each():
            box = polygon.bbox().transformed(instance.cplx_trans)
            found.setdefault(device, []).append((
                box.center().x * layout.dbu, box.center().y * layout.dbu,
                round(box.height() * layout.dbu * 1000), round(box.width() * layout.dbu * 1000),
            ))
    return found
