import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import gisqr
from gisqr import pcells, tech
from gisqr.cell import DEVICE_PROPERTY, Cell, guards_path
from gisqr.checks import guards
from gisqr.primitives.pair import unit_device

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "delete_guard_ring.py"
KINDS = {"sg13_lv_nmos": "substrate_ring", "sg13_lv_pmos": "nwell_ring"}


@pytest.fixture
def case(pcell_cache):
    """Writes a two-finger pair with dummies as tests/cases/generated_NAME.gds; returns (cell name, path)."""
    def make(name, device="sg13_lv_nmos"):
        cell = gisqr.pair(device, w="1.5u", l="0.13u", fingers=2, name=f"generated_{name}")
        return cell.name, cell.gds(CASES / f"{cell.name}.gds")
    return make


def edit(gds, change):
    """Reads a GDS, lets `change(layout, top)` damage it and writes it back."""
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    options = db.SaveLayoutOptions()
    options.gds2_write_cell_properties = True
    layout.write(str(gds), options)


def layer(layout, name):
    return layout.layer(*tech.layer(name))


def replace(top, name, region):
    shapes = top.shapes(layer(top.layout(), name))
    shapes.clear()
    shapes.insert(region)


def ring_outer(top):
    """The ring's outer box in dbu: the pairs draw no other Activ in their top cell."""
    return db.Region(top.shapes(layer(top.layout(), "Activ.drawing"))).bbox()


def hole(top, width=360):
    return ring_outer(top).enlarged(-width, -width)


def run(name, gds):
    return guards.check_cell(name, gds)


# clean cells

@pytest.mark.parametrize("device", list(KINDS))
def test_clean_pair_passes(case, device):
    name, gds = case(f"clean_{device}", device)
    assert run(name, gds) == (True, f"{name}: ok: {KINDS[device]} on B around MD1, M1, M2, MD2; dummies MD1, MD2 on B")


def test_empty_declaration_passes(pcell_cache):
    cell = Cell("generated_bare", [])
    cell.place(pcells.load(cell.layout, *unit_device("sg13_lv_nmos", 1500, 130)), db.DTrans(), "M1")
    gds = cell.gds(CASES / f"{cell.name}.gds")
    assert json.loads(guards_path(gds).read_text()) == {"cell": cell.name, "rings": [], "dummies": []}
    assert run(cell.name, gds) == (True, f"{cell.name}: ok: no rings or dummies declared")


# rings

@pytest.mark.parametrize("device", list(KINDS))
def test_ring_with_one_side_cut_fails(case, device):
    name, gds = case(f"cut_{device}", device)

    def cut(layout, top):
        outer = ring_outer(top)
        gap = db.Box(outer.left - 10, outer.center().y - 50, outer.left + 400, outer.center().y + 50)
        replace(top, "Activ.drawing", db.Region(top.shapes(layer(layout, "Activ.drawing"))) - db.Region(gap))

    edit(gds, cut)
    assert run(name, gds) == (False, f"{name}: {KINDS[device]} on B missing: no closed loop of Activ")


def nwell_over_ring(layout, top):
    top.shapes(layer(layout, "NWell.drawing")).insert(ring_outer(top).enlarged(400, 400))


def no_psd(layout, top):
    top.shapes(layer(layout, "pSD.drawing")).clear()


def psd_over_side(layout, top):
    outer = ring_outer(top)
    top.shapes(layer(layout, "pSD.drawing")).insert(db.Box(outer.left - 100, outer.bottom, outer.left + 200, outer.top))


def block_over_corner(layout, top):
    outer = ring_outer(top)
    top.shapes(layer(layout, "nSD.block")).insert(db.Box(outer.p2, outer.p2 - db.Vector(200, 200)))


def no_nwell(layout, top):
    top.shapes(layer(layout, "NWell.drawing")).clear()


@pytest.mark.parametrize("device,change,miss", [
    ("sg13_lv_nmos", no_psd, "implant pSD misses part of the loop"),
    ("sg13_lv_nmos", nwell_over_ring, "implant NWell over the loop"),
    ("sg13_lv_pmos", psd_over_side, "implant pSD over the loop"),
    ("sg13_lv_pmos", block_over_corner, "implant nSD.block over the loop"),
    ("sg13_lv_pmos", no_nwell, "implant NWell misses part of the loop"),
], ids=["nmos_no_psd", "nmos_in_nwell", "pmos_psd", "pmos_nsd_block", "pmos_no_nwell"])
def test_ring_with_wrong_implant_fails(case, device, change, miss):
    name, gds = case(f"implant_{change.__name__}", device)
    edit(gds, change)
    ok, line = run(name, gds)
    assert not ok
    assert f"{name}: ring {KINDS[device]} on B: {miss}" in line.split("; ")


@pytest.mark.parametrize("shrink,passes", [(0, True), (5, False)], ids=["flush", "5nm_short"])
def test_psd_flush_with_the_loop_is_enough(case, shrink, passes):
    name, gds = case(f"psd_{shrink}")

    def trim(layout, top):
        loop = db.Region(top.shapes(layer(layout, "Activ.drawing"))).merged()
        replace(top, "pSD.drawing", loop.sized(-shrink))

    edit(gds, trim)
    ok, line = run(name, gds)
    assert ok == passes, line
    if not passes:
        assert line == f"{name}: ring substrate_ring on B: implant pSD misses part of the loop"


@pytest.mark.parametrize("keep,passes", [(1, True), (0, False)], ids=["one_left", "none_left"])
def test_ring_contacts_on_every_side(case, keep, passes):
    name, gds = case(f"contacts_{keep}")

    def strip(layout, top):
        inner = hole(top)
        shapes = top.shapes(layer(layout, "Cont.drawing"))
        column = [s for s in shapes.each() if s.bbox().right < inner.left and s.bbox().bottom > inner.bottom
                  and s.bbox().top < inner.top]
        assert len(column) > 1
        for shape in column[keep:]:
            shapes.erase(shape)

    edit(gds, strip)
    ok, line = run(name, gds)
    assert ok == passes, line
    if not passes:
        assert line == f"{name}: ring substrate_ring on B: no Cont to Metal1 on the left side"


def lone_device(name, beyond, side):
    """One NMOS device in a ring that hugs its Activ, with one side of the hole pulled in by `beyond` um."""
    cell = Cell(name, ["B"])
    unit = pcells.load(cell.layout, *unit_device("sg13_lv_nmos", 1500, 130))
    cell.place(unit, db.DTrans(), "M1")
    activ = db.Region(unit.begin_shapes_rec(layer(cell.layout, "Activ.drawing"))).bbox().to_dtype(cell.layout.dbu)
    edges = {"left": activ.left, "bottom": activ.bottom, "right": activ.right, "top": activ.top}
    edges[side] += beyond if side in ("left", "bottom") else -beyond
    gisqr.guard_ring(cell, "substrate_ring", "B", around=db.DBox(edges["left"], edges["bottom"], edges["right"], edges["top"]),
                     clearance=0)
    return cell.gds(CASES / f"{name}.gds")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_device_touching_the_hole_is_inside(pcell_cache, side):
    name = f"generated_touching_{side}"
    gds = lone_device(name, 0, side)
    assert run(name, gds) == (True, f"{name}: ok: substrate_ring on B around M1")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_device_5nm_beyond_the_hole_is_outside(pcell_cache, side):
    name = f"generated_beyond_{side}"
    gds = lone_device(name, 0.005, side)
    assert run(name, gds) == (False, f"{name}: device M1 not inside substrate_ring on B")


def two_rings(name, order):
    """An NMOS device in a substrate ring on VSS beside a PMOS device in an nwell ring on VDD."""
    cell = Cell(name, ["VSS", "VDD"])
    for device, model, x in (("M1", "sg13_lv_nmos", 0), ("M2", "sg13_lv_pmos", 8)):
        instance = cell.place(pcells.load(cell.layout, *unit_device(model, 1500, 130)), db.DTrans(float(x), 0.0), device)
        kind = KINDS[model]
        gisqr.guard_ring(cell, kind, "VSS" if device == "M1" else "VDD", around=instance.dbbox(), encloses=[device])
    cell.rings = [cell.rings[i] for i in order]
    return cell.gds(CASES / f"{name}.gds")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["substrate_first", "nwell_first"])
@pytest.mark.parametrize("cut", ["substrate_ring", "nwell_ring"])
def test_the_cut_ring_of_two_is_the_one_reported(pcell_cache, order, cut):
    name = f"generated_two_rings_{cut}_{order[0]}"
    gds = two_rings(name, order)
    assert run(name, gds)[0], run(name, gds)[1]

    def cut_ring(layout, top):
        loops = [p for p in db.Region(top.shapes(layer(layout, "Activ.drawing"))).merged().each() if p.holes()]
        # the substrate ring is the left one
        victim = sorted(loops, key=lambda p: p.bbox().left)[0 if cut == "substrate_ring" else 1].bbox()
        gap = db.Box(victim.left - 10, victim.center().y - 50, victim.left + 400, victim.center().y + 50)
        replace(top, "Activ.drawing", db.Region(top.shapes(layer(layout, "Activ.drawing"))) - db.Region(gap))

    edit(gds, cut_ring)
    net = "VSS" if cut == "substrate_ring" else "VDD"
    assert run(name, gds) == (False, f"{name}: {cut} on {net} missing: no closed loop of Activ")


def relabel(text):
    """Renames the ring's pin label B, or deletes it where `text` is None."""
    def change(layout, top):
        for name in ("Metal1.pin", "Metal1.text"):
            shapes = top.shapes(layer(layout, name))
            for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "B"]:
                if text is None:
                    shapes.erase(shape)
                else:
                    shape.text = db.Text(text, shape.text.trans)
    return change


@pytest.mark.parametrize("text,carries", [("VSS", "VSS"), (None, "no label")], ids=["other-net", "unlabelled"])
def test_ring_on_another_net_fails(case, text, carries):
    name, gds = case(f"ring_net_{text}")
    edit(gds, relabel(text))
    ok, line = run(name, gds)
    assert not ok
    assert line.split("; ")[0] == f"{name}: ring substrate_ring on B: Metal1 not on B (its net carries {carries})"


def test_device_outside_the_nwell_of_its_ring_fails(case):
    name, gds = case("nwell_hole", "sg13_lv_pmos")

    # the kit's pmos finger draws its own NWell, so that goes too
    def cut_well(layout, top):
        finger = next(i for i in top.each_inst() if i.property(DEVICE_PROPERTY) == "M1")
        finger.cell.shapes(layer(layout, "NWell.drawing")).clear()
        well = db.Region(top.shapes(layer(layout, "NWell.drawing")))
        replace(top, "NWell.drawing", well - db.Region(finger.bbox()))

    # the cut takes the strips that the finger shares with its neighbours, MD1 and M2
    edit(gds, cut_well)
    ok, line = run(name, gds)
    assert not ok
    assert line.split("; ") == [f"{name}: device {device} not in the NWell of nwell_ring on B" for device in ("MD1", "M1", "M2")]


def test_ring_and_dummies_on_a_net_shorted_to_another_port_fail(case):
    name, gds = case("shorted_ring")

    def second_label(layout, top):
        pin = next(shape for shape in top.shapes(layer(layout, "Metal1.pin")).each() if shape.is_text() and shape.text.string == "B")
        top.shapes(layer(layout, "Metal1.pin")).insert(db.Text("G1", pin.text.trans))

    edit(gds, second_label)
    ok, line = run(name, gds)
    assert not ok
    assert line.split("; ") == [f"{name}: ring substrate_ring on B: Metal1 on B shorted to G1",
                                f"{name}: dummy MD1 gate on B shorted to G1", f"{name}: dummy MD2 gate on B shorted to G1"]


def test_long_ok_lines_name_the_ends_and_the_count():
    names = [f"MD{k}" for k in range(1, 10)]
    assert guards.listing(names[:8]) == ", ".join(names[:8])
    assert guards.listing(names) == "MD1 ... MD9 (9)"


# dummies

def delete_device(device):
    def change(layout, top):
        for instance in [i for i in top.each_inst() if i.property(DEVICE_PROPERTY) == device]:
            instance.delete()
    return change


@pytest.mark.parametrize("dummy", ["MD1", "MD2"])
def test_dummy_missing_at_a_row_end_fails(case, dummy):
    name, gds = case(f"no_{dummy}")
    edit(gds, delete_device(dummy))
    ok, line = run(name, gds)
    assert not ok
    assert line.split("; ") == [f"{name}: device {dummy} missing (declared inside substrate_ring on B)",
                                f"{name}: dummy {dummy} missing"]


def test_dummy_gate_cut_from_the_ring_fails(case):
    name, gds = case("dummy_floating")

    def cut_strap(layout, top):
        dummy = next(i for i in top.each_inst() if i.property(DEVICE_PROPERTY) == "MD1").bbox()
        bottom = hole(top).bottom
        gap = db.Region(db.Box(dummy.left, bottom + 100, dummy.right, bottom + 300))
        replace(top, "Metal1.drawing", db.Region(top.shapes(layer(layout, "Metal1.drawing"))) - gap)

    edit(gds, cut_strap)
    assert run(name, gds) == (False, f"{name}: dummy MD1 gate not on B (its net carries no label)")


@pytest.mark.parametrize("dummy", ["MD1", "MD2"])
def test_a_dummy_finger_off_the_tie_is_not_hidden_by_a_tied_one(case, dummy):
    name, gds = case(f"retagged_{dummy}")

    def retag(layout, top):
        next(i for i in top.each_inst() if i.property(DEVICE_PROPERTY) == "M1").set_property(DEVICE_PROPERTY, dummy)

    edit(gds, retag)
    assert run(name, gds) == (False, f"{name}: dummy {dummy} gate not on B (its net carries G1)")


# several cells

def cut_left_side(layout, top):
    outer = ring_outer(top)
    gap = db.Box(outer.left - 10, outer.center().y - 50, outer.left + 400, outer.center().y + 50)
    replace(top, "Activ.drawing", db.Region(top.shapes(layer(layout, "Activ.drawing"))) - db.Region(gap))


@pytest.fixture
def two_defects(case):
    cut_name, cut_gds = case("pair_cut")
    edit(cut_gds, cut_left_side)
    dummy_name, dummy_gds = case("pair_no_dummy")
    edit(dummy_gds, delete_device("MD2"))
    return [(cut_name, cut_gds), (dummy_name, dummy_gds)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["cut_first", "dummy_first"])
def test_both_cells_misses_are_reported_in_either_order(two_defects, order):
    listed = [two_defects[i] for i in order]
    lines, passed = guards.check(listed)
    assert not passed
    expected = {
        "generated_pair_cut": "generated_pair_cut: substrate_ring on B missing: no closed loop of Activ",
        "generated_pair_no_dummy": "generated_pair_no_dummy: device MD2 missing (declared inside substrate_ring on B); "
                                   "generated_pair_no_dummy: dummy MD2 missing",
    }
    assert lines == [expected[name] for name, _ in listed]


# missing and garbled inputs

def test_missing_declaration_fails(case):
    name, gds = case("undeclared")
    guards_path(gds).unlink()
    assert run(name, gds) == (False, f"{name}: no guard declaration {guards_path(gds)}")


def test_committed_garbled_declaration_fails(case):
    name, gds = case("garbled")
    ok, line = guards.check_cell(name, gds, CASES / "garbled.guards.json")
    assert not ok
    assert line.startswith(f"{name}: guard declaration {CASES / 'garbled.guards.json'} is not JSON (")


def damaged(table):
    table["rings"][0]["kind"] = "moat_ring"


@pytest.mark.parametrize("change,complaint", [
    (lambda t: t.pop("rings"), "no 'rings'"),
    (lambda t: t.update(dummies={"device": "MD1"}), "'dummies' is not a list"),
    (lambda t: t.update(cell="nokit_pair"), "declares cell 'nokit_pair'"),
    (damaged, "rings[0] kind 'moat_ring' is not one of substrate_ring, nwell_ring"),
    (lambda t: t["rings"][0].pop("net"), "rings[0] has no 'net'"),
    (lambda t: t["rings"][0].update(encloses="M1"), "rings[0] encloses 'M1' is not a list of device names"),
    (lambda t: t["dummies"][0].update(tie=0), "dummies[0] tie 0 is not a name"),
    (lambda t: t["dummies"].append("MD3"), "dummies[2] is not an object"),
], ids=["no_rings", "dummies_object", "other_cell", "unknown_kind", "ring_without_net", "encloses_text",
        "tie_number", "dummy_text"])
def test_declaration_of_the_wrong_shape_fails(case, change, complaint):
    name, gds = case("misshapen")
    table = json.loads(guards_path(gds).read_text())
    change(table)
    guards_path(gds).write_text(json.dumps(table))
    ok, line = run(name, gds)
    assert not ok
    assert line.startswith(f"{name}: guard declaration {guards_path(gds)}: {complaint}"), line


def test_top_level_list_declaration_fails(case):
    name, gds = case("listed")
    guards_path(gds).write_text("[]\n")
    assert run(name, gds) == (False, f"{name}: guard declaration {guards_path(gds)}: not a JSON object")


def test_missing_gds_fails(case):
    name, gds = case("no_layout")
    gds.unlink()
    assert run(name, gds) == (False, f"{name}: no layout {gds}")


def test_garbled_gds_fails(case):
    name, gds = case("not_gds")
    gds.write_bytes(b"not a stream file\n")
    ok, line = run(name, gds)
    assert not ok
    assert line.startswith(f"{name}: layout {gds} not readable (")


def test_gds_without_the_cell_fails(case):
    name, gds = case("renamed")
    edit(gds, lambda layout, top: top.__setattr__("name", "nokit_cell"))
    assert run(name, gds) == (False, f"{name}: layout {gds} has no cell {name}")


# command line

def command(config):
    return subprocess.run([sys.executable, "-m", "gisqr.checks.guards", str(config)], cwd=ROOT,
                          capture_output=True, text=True)


def configuration(tmp_path, names):
    config = tmp_path / "guards.toml"
    config.write_text(f'[library]\ncells = {json.dumps(names)}\nlayout = "{CASES}/{{cell}}.gds"\n')
    return config


def test_command_line_prints_a_line_per_cell(case, tmp_path):
    clean, _ = case("cli_clean")
    broken, gds = case("cli_broken")
    edit(gds, delete_device("MD1"))

    result = command(configuration(tmp_path, [clean, broken]))
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(f"{clean}: ok: ")
    assert f"{broken}: dummy MD1 missing" in lines[1].split("; ")

    result = command(configuration(tmp_path, [clean]))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{clean}: ok: substrate_ring on B around MD1, M1, M2, MD2; dummies MD1, MD2 on B"]


def test_command_line_fails_on_a_cell_without_a_layout(tmp_path):
    result = command(configuration(tmp_path, ["generated_nowhere"]))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"generated_nowhere: no guard declaration {CASES}/generated_nowhere.guards.json; "
        f"generated_nowhere: no layout {CASES}/generated_nowhere.gds"]


@pytest.mark.parametrize("text,complaint", [
    (None, "no such configuration"),
    ("[library\ncells = [", "not readable as TOML"),
    ("[library]\nlayout = 'x/{cell}.gds'\n", "lists no cells"),
    ("library = 3\n", "[library] is not a table"),
    ("[library]\ncells = [1]\nlayout = 'x/{cell}.gds'\n", "cell name 1 is not text"),
    ("[[cell]]\nname = [1]\nlayout = 'x/{cell}.gds'\n", "cell name [1] is not text"),
    ("[library]\ncells = 'lo_pair'\n", "[library] cells is not a list"),
], ids=["missing", "garbled", "no_cells", "library_number", "cell_number", "entry_list", "cells_string"])
def test_bad_configuration_fails(tmp_path, capsys, text, complaint):
    config = tmp_path / "guards.toml"
    if text is not None:
        config.write_text(text)
    assert guards.main([str(config)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"guards: {config}: " in captured.err and complaint in captured.err


def test_no_cells_is_no_pass():
    assert guards.check([]) == (["guards: no cells to check"], False)


def test_command_line_needs_one_configuration(capsys):
    assert guards.main([]) == 2
    assert "usage" in capsys.readouterr().err


# planted fault

def test_fault_script_deletes_the_ring(case):
    name, gds = case("fault")
    before = db.Layout()
    before.read(str(gds))
    result = subprocess.run([sys.executable, str(FAULT), str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    after = db.Layout()
    after.read(str(gds))
    counts = {}
    for layout in (before, after):
        top = layout.top_cell()
        counts.setdefault("instances", []).append(sum(1 for i in top.each_inst() if i.property(DEVICE_PROPERTY)))
        for layer_name in ("Activ.drawing", "Cont.drawing", "Metal1.drawing", "pSD.drawing", "GatPoly.drawing"):
            counts.setdefault(layer_name, []).append(top.shapes(layer(layout, layer_name)).size())
    assert counts["Activ.drawing"][1] == 0
    assert 0 < counts["Cont.drawing"][1] < counts["Cont.drawing"][0]
    for key in ("instances", "Metal1.drawing", "pSD.drawing", "GatPoly.drawing"):
        assert counts[key][0] == counts[key][1], key

    ok, line = run(name, gds)
    assert not ok
    assert line == f"{name}: substrate_ring on B missing: no closed loop of Activ"
