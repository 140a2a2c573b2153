import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gisqr import tech
from gisqr.cell import Cell, straps_path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "faults" / "open_tail_bit.py"
# a strap of D3 from x 10 to 20 at y 2 to 3, and one of D2 below it
STRAPS = {"D2": {"left": 10.0, "bottom": 0.0, "right": 20.0, "top": 1.0},
          "D3": {"left": 10.0, "bottom": 2.0, "right": 20.0, "top": 3.0}}


def write_gds(path, name="harmonic_gen"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    metal = layout.layer(*tech.layer("Metal4.drawing"))
    for box in STRAPS.values():
        top.shapes(metal).insert(db.DBox(box["left"], box["bottom"], box["right"], box["top"]))
    layout.write(str(path))
    return path


def write_straps(gds, straps=STRAPS, cell="harmonic_gen"):
    straps_path(gds).write_text(json.dumps({"cell": cell, "straps": straps}))


def run(gds):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True, env=env)


def metal4(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return db.Region(layout.top_cell().shapes(layout.layer(*tech.layer("Metal4.drawing"))))


def test_the_strap_of_d3_is_cut_in_its_middle(tmp_path):
    gds = write_gds(tmp_path / "harmonic_gen.gds")
    write_straps(gds)
    result = run(gds)
    assert result.returncode == 0, result.stderr
    assert "cut the strap of D3 at x 15.00" in result.stdout
    metal = metal4(gds).merged()
    assert metal.count() == 3
    assert metal.area() * 0.001 ** 2 == pytest.approx(2 * 10.0 - 0.5)
    assert metal.interacting(db.Region(db.DBox(14.8, 2.4, 15.2, 2.6).to_itype(0.001))).is_empty()


@pytest.mark.parametrize("straps,complaint", [
    (None, "harmonic_gen.straps.json: no such file"),
    ("{not json", "not a readable straps file"),
    ("[]", "no table of straps"),
    ({"D2": STRAPS["D2"]}, "no strap of D3"),
    ({"D3": [10, 2, 20, 3]}, "the strap of D3 is not a box of left, bottom, right, top"),
    ({"D3": {"left": 20.0, "bottom": 2.0, "right": 10.0, "top": 3.0}}, "not a box of positive size"),
    ({"D3": {"left": 40.0, "bottom": 2.0, "right": 50.0, "top": 3.0}}, "no Metal4 of D3 at x 45.00, nothing cut"),
], ids=["missing", "garbled", "not-a-table", "no-d3", "not-a-box", "inverted", "no-metal"])
def test_a_bad_straps_file_cuts_nothing(tmp_path, straps, complaint):
    gds = write_gds(tmp_path / "harmonic_gen.gds")
    if isinstance(straps, str):
        straps_path(gds).write_text(straps)
    elif straps is not None:
        write_straps(gds, straps)
    before = gds.read_bytes()
    result = run(gds)
    assert result.returncode != 0
    assert complaint in result.stderr, result.stderr
    assert gds.read_bytes() == before


def test_straps_of_another_cell_are_refused(tmp_path):
    gds = write_gds(tmp_path / "harmonic_gen.gds")
    write_straps(gds, cell="tail_switches")
    result = run(gds)
    assert result.returncode != 0 and "the straps of cell 'tail_switches', not of 'harmonic_gen'" in result.stderr


@pytest.mark.parametrize("content,complaint", [
    (None, "no such file"),
    (b"not a gds", "not a readable GDS"),
], ids=["missing", "garbled"])
def test_a_bad_gds_cuts_nothing(tmp_path, content, complaint):
    gds = tmp_path / "harmonic_gen.gds"
    if content is not None:
        gds.write_bytes(content)
    write_straps(gds)
    result = run(gds)
    assert result.returncode != 0 and complaint in result.stderr, result.stderr


def test_a_cell_without_straps_leaves_no_straps_file(tmp_path):
    gds = tmp_path / "plain.gds"
    straps_path(gds).write_text("{}\n")
    cell = Cell("plain", [])
    cell.gds(gds)
    assert not straps_path(gds).exists()
    cell.straps["D0"] = db.DBox(1.0, 2.0, 3.005, 4.0)
    cell.gds(gds)
    assert json.loads(straps_path(gds).read_text()) == {
        "cell": "plain", "straps": {"D0": {"left": 1.0, "bottom": 2.0, "right": 3.005, "top": 4.0}}}
