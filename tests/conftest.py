import sys
from pathlib import Path

import klayout.db as db
import pytest

from gisqr import netlist, pcells, tech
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


def device_boxes(gds, name):
    """Boxes in um of one layer under each tagged instance, by the device it is tagged with
    ("untagged" for other instances), and the count of that layer's shapes in the top cell itself."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.layer(*tech.layer(name))
    found = {}
    for instance in top.each_inst():
        device = instance.property(DEVICE_PROPERTY)
        boxes = [polygon.bbox().transformed(instance.cplx_trans).to_dtype(layout.dbu)
                 for polygon in db.Region(instance.cell.begin_shapes_rec(index)).merged().each()]
        found.setdefault(device or "untagged", []).extend(boxes)
    return found, db.Region(top.shapes(index)).count()


def compare(gds, spice):
    """Netlist devices against the gates in the layout; returns a list of differences."""
    layout = census(gds)
    problems = []
    devices = netlist.read_devices(spice.read_text())
    for device in devices:
        name = device["name"][1:]
        gates = layout.pop(name, [])
        if len(gates) != device["ng"]:
            problems.append(f"{name}: {len(gates)} fingers drawn, ng={device['ng']}")
        widths = {g[2] for g in gates}
        lengths = {g[3] for g in gates}
        if widths != {round(device["w_nm"] / device["ng"])}:
            problems.append(f"{name}: finger widths {widths} nm, netlist w/ng {device['w_nm'] / device['ng']}")
        if lengths != {round(device["l_nm"])}:
            problems.append(f"{name}: lengths {lengths} nm, netlist {device['l_nm']}")
    for name in layout:
        problems.append(f"{name}: drawn but not in the netlist")
    return problems


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        pin = layout.layer(*tech.layer(f"{metal}.pin"))
        drawn = db.Region(top.shapes(layout.layer(*tech.layer(f"{metal}.drawing"))))
        for shape in top.shapes(pin).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
                found.setdefault(shape.text.string, []).append(on_metal)
    return found


def refused_before_drawing(monkeypatch, tmp_path, call, error):
    """Runs `call`, which must raise `error` before any KLayout process or PCell cache; returns its message."""
    monkeypatch.setattr(pcells, "CACHE", tmp_path / "empty")
    before = pcells.runs
    with pytest.raises(error) as raised:
        call()
    assert pcells.runs == before
    assert not (tmp_path / "empty").exists()
    return str(raised.value)


def run_ngspice(folder, deck):
    """Runs a deck in batch mode in its own folder with the kit's .spiceinit; returns the output."""
    import os
    import shutil
    import subprocess

    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def printed(output, name):
    """The value of `name = value` as ngspice prints it; fails where it is missing."""
    import re

    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.M)
    assert match, f"{name} not printed:\n{output[-2000:]}"
    return float(match.group(1))


def spec_copy(tmp_path, table, drop=None, change=None):
    """A copy of the spec whose [table] lacks the key `drop` or has `change` (key, TOML value) in place."""
    from gisqr.blocks import specs
    lines = specs.SPECS.read_text().splitlines()
    start = lines.index(f"[{table}]")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("[")), len(lines))
    kept = []
    for k, line in enumerate(lines):
        key = line.split("=")[0].strip()
        if start < k < end and key == drop:
            continue
        if start < k < end and change and key == change[0]:
            line = f"{key} = {change[1]}"
        kept.append(line)
    path = tmp_path / "specs.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def mos_cards(spice):
    """MOS cards of the flat netlist by name without the X, with (nodes, w_nm, l_nm, ng)."""
    found = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional[-1] not in tech.MOS_DEVICES:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0][1:]] = (positional[:-1], tech.to_nm(params["w"]), tech.to_nm(params["l"]), int(params["ng"]))
    return found


def drawn_as_listed(gds, spice):
    """Every MOS card of the netlist is drawn with its finger count, finger width and length, and no card has m."""
    cards = mos_cards(spice)
    drawn = census(gds)
    assert sorted(drawn) == sorted(cards)
    for name, (_, w_nm, l_nm, ng) in cards.items():
        gates = drawn[name]
        assert len(gates) == ng, name
        assert {gate[2] for gate in gates} == {round(w_nm / ng)} and {gate[3] for gate in gates} == {round(l_nm)}, name
    assert " m=" not in spice.read_text()
