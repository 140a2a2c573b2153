import json

import klayout.db as db
import pytest

import gisqr
from gisqr import netlist, tech
from gisqr.blocks import sources
from gisqr.build import example_mirror
from gisqr.cell import guards_path
from gisqr.primitives.mirror import placement

from conftest import census, compare, labels, refused_before_drawing


def centroids(gds):
    """Centroid of each device's gates and the centre of the real units, in um."""
    found = census(gds)
    real = [gate for name, gates in found.items() if not name.startswith("MD") for gate in gates]
    xs, ys = [g[0] for g in real], [g[1] for g in real]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    means = {name: (sum(g[0] for g in gates) / len(gates), sum(g[1] for g in gates) / len(gates))
             for name, gates in found.items()}
    return means, centre


def test_the_example_call(built):
    cell, gds, spice = built(example_mirror)
    assert cell.ports == ["IN", "OUT", "S", "B"]
    assert compare(gds, spice) == []
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert devices["XM0"]["nodes"] == ["IN", "IN", "S", "B"]
    assert devices["XM1"]["nodes"] == ["OUT", "IN", "S", "B"]
    assert devices["XM1"]["w_nm"] == 4 * devices["XM0"]["w_nm"]
    assert (devices["XM0"]["l_nm"], devices["XM0"]["model"]) == (1000, "sg13_lv_pmos")
    found = labels(gds)
    assert set(found) == {"IN", "OUT", "S", "B"} and all(all(on) for on in found.values())


@pytest.mark.parametrize("ratio,rows,asked", [((1, 4), 1, None), ((1, 4, 4), 1, None), ((2, 16), 2, None), ((1, 24), 1, None),
                                             ((4, 2, 6), 1, None), ((3, 4), 1, None), ((1, 32, 2), 5, 5), ((1, 8), 3, 3)])
def test_centroids_coincide_where_the_counts_allow(built, ratio, rows, asked):
    cell, gds, _ = built(lambda: gisqr.mirror("sg13_lv_nmos", ratio=ratio, rows=asked))
    assert len(cell.grid) == rows
    means, centre = centroids(gds)
    for k in range(len(ratio)):
        assert means[f"M{k}"] == pytest.approx(centre, abs=1e-6)


def test_two_odd_counts_sit_half_a_unit_off_the_centre(built):
    # the two unpaired units share the central pair of slots
    cell, gds, _ = built(lambda: gisqr.mirror("sg13_lv_nmos", ratio=(3, 5)))
    means, centre = centroids(gds)
    offsets = sorted(abs(means[name][0] - centre[0]) / cell.unit_width for name in ("M0", "M1"))
    assert offsets == pytest.approx([0.5 / 5, 0.5 / 3], abs=1e-6)
    assert means["M0"][1] == pytest.approx(centre[1], abs=1e-6)


def test_the_single_reference_unit_takes_the_centre_slot():
    assert placement([1, 4], "common_centroid", 1) == [[1, 1, 0, 1, 1]]
    assert placement([4, 1], "common_centroid", 1) == [[0, 0, 1, 0, 0]]
    assert placement([1, 4, 4], "common_centroid", 1) == [[2, 1, 2, 1, 0, 1, 2, 1, 2]]


def test_two_rows_mirror_through_the_centre():
    grid = placement([2, 6], "common_centroid", 2)
    assert grid[1] == grid[0][::-1]
    assert sum(row.count(0) for row in grid) == 2


def test_row_style_groups_the_branches(built):
    cell, gds, _ = built(lambda: gisqr.mirror("sg13_lv_nmos", ratio=(1, 3, 2), style="row"))
    assert cell.grid == [[None, "M0", "M1", "M1", "M1", "M2", "M2", None]]
    found = census(gds)
    assert max(g[0] for g in found["M0"]) < min(g[0] for g in found["M1"])
    assert max(g[0] for g in found["M1"]) < min(g[0] for g in found["M2"])


def test_a_dummy_at_each_row_end(built):
    cell, gds, _ = built(lambda: gisqr.mirror("sg13_lv_nmos", ratio=(2, 16)))
    found = census(gds)
    for row_y in {round(g[1], 3) for gates in found.values() for g in gates}:
        row = sorted((g[0], name) for name, gates in found.items() for g in gates if round(g[1], 3) == row_y)
        names = [name for _, name in row]
        assert all(name.startswith("MD") for name in names[:2] + names[-2:])
        assert not any(name.startswith("MD") for name in names[2:-2])
    declared = json.loads(guards_path(gds).read_text())
    assert [d["device"] for d in declared["dummies"]] == ["MD1", "MD2", "MD3", "MD4"]
    assert {d["tie"] for d in declared["dummies"]} == {"B"}


def test_no_dummies_when_asked(built):
    cell, gds, spice = built(lambda: gisqr.mirror("sg13_lv_nmos", ratio=(1, 2), dummies=False))
    assert set(census(gds)) == {"M0", "M1"}
    assert compare(gds, spice) == []
    assert json.loads(guards_path(gds).read_text())["dummies"] == []


@pytest.mark.parametrize("device,kind", [("sg13_lv_pmos", "nwell_ring"), ("sg13_lv_nmos", "substrate_ring")])
def test_the_ring_is_declared_around_every_device(built, device, kind):
    cell, gds, _ = built(lambda: gisqr.mirror(device, ratio=(1, 2)))
    declared = json.loads(guards_path(gds).read_text())
    assert declared["cell"] == cell.name
    assert declared["rings"] == [{"kind": kind, "net": "B", "encloses": ["M0", "M1", "MD1", "MD2"]}]


def test_sources_tied_to_the_ring_share_one_port(built):
    cell, gds, spice = built(lambda: gisqr.mirror("sg13_lv_pmos", ratio=(1, 2), ports={"S": "VDD", "B": "VDD"}))
    assert cell.ports == ["IN", "OUT", "VDD"]
    assert netlist.subckt_ports(spice.read_text(), cell.name) == ["IN", "OUT", "VDD"]
    assert compare(gds, spice) == []
    # the source line reaches the ring through Via1 and Via2
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    ring = db.Region(top.shapes(layout.layer(*tech.layer("Activ.drawing"))))
    for via in ("Via1", "Via2"):
        cuts = db.Region(top.shapes(layout.layer(*tech.layer(f"{via}.drawing"))))
        assert not (cuts & ring).is_empty()


def test_no_guard_leaves_the_body_to_the_block(built):
    cell, gds, spice = built(lambda: gisqr.mirror("sg13_lv_pmos", ratio=(1, 2), guard=None))
    declared = json.loads(guards_path(gds).read_text())
    assert declared["rings"] == []
    assert {d["tie"] for d in declared["dummies"]} == {"S"}
    assert "B" in netlist.subckt_ports(spice.read_text(), cell.name)
    assert "B" not in labels(gds)
    layout = db.Layout()
    layout.read(str(gds))
    well = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer("NWell.drawing"))))
    active = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer("Activ.drawing"))))
    assert (active - well).is_empty()


def test_inj_mirror_takes_the_spec_ratio(built):
    cell, gds, spice = built(lambda: sources.build_cell("inj_mirror"))
    assert cell.ports == ["IINJ", "X", "VDD"]
    reference, output = sources.parameters("inj_mirror")["ratio"]
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert devices["XM1"]["w_nm"] * reference == devices["XM0"]["w_nm"] * output
    assert compare(gds, spice) == []


BAD = [
    (dict(ratio=()), "ratio: () needs the reference and at least one output"),
    (dict(ratio=(4,)), "ratio: (4,) needs the reference and at least one output"),
    (dict(ratio=(1, 0)), "ratio: 0 in (1, 0) is not a whole number"),
    (dict(ratio=(1, -2)), "ratio: -2 in (1, -2) is not a whole number"),
    (dict(ratio=(1, 2.0)), "ratio: 2.0 in (1, 2.0) is not a whole number"),
    (dict(ratio=(1, True)), "ratio: True in (1, True) is not a whole number"),
    (dict(ratio="1:4"), "ratio: '1:4' must be a tuple of unit counts"),
    (dict(device="nokit"), "device: 'nokit' is not a MOS device"),
    (dict(guard="substrate_ring"), "guard: substrate_ring cannot tie the body of sg13_lv_pmos; use nwell_ring"),
    (dict(device="sg13_lv_nmos", guard="nwell_ring"), "guard: nwell_ring cannot tie the body of sg13_lv_nmos; use substrate_ring"),
    (dict(guard="ring"), "guard: 'ring' is not one of"),
    (dict(w="0.145u"), "w: 0.145u is under the kit's minimum of 0.15u"),
    (dict(w="10.005u"), "w: 10.005u is over the kit's maximum of 10u"),
    (dict(l="0.125u"), "l: 0.125u is under the kit's minimum of 0.13u"),
    (dict(l="2.002u"), "l: 2.002u is off the kit's 5 nm grid"),
    (dict(w="0.255u"), "w: 0.255u is under 0.3 um and must then be a multiple of 10 nm"),
    (dict(w="0.29u"), "w: 0.29u is under 0.3u, the narrowest finger that the unit rows draw clean"),
    (dict(style="interdigitated"), "style: 'interdigitated' is not one of common_centroid, row"),
    (dict(fingers=3), "fingers: 3 is odd"),
    (dict(fingers=0), "fingers: 0 must be a whole number of at least 2"),
    (dict(rows=3), "rows: 3 rows do not divide the 5 units of (1, 4)"),
    (dict(rows=0), "rows: 0 must be a whole number of at least 1"),
    (dict(rows=1.0), "rows: 1.0 must be a whole number"),
    (dict(rows=2, ratio=(1, 4)), "rows: two rows need an even count in every branch"),
    (dict(rows=2, style="row", ratio=(2, 4)), "rows: style 'row' places the units in one row"),
    (dict(dummies="yes"), "dummies: 'yes' is not True or False"),
    (dict(ports={"OUT1": "X"}), "ports: OUT1 not among IN, OUT, S, B"),
    (dict(ports={"IN": "X", "OUT": "X"}), "ports: IN and OUT share the name X"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[m.split(":")[0] + "-" + str(list(c.values())[0]) for c, m in BAD])
def test_bad_input_refused_before_drawing(pcell_cache, tmp_path, monkeypatch, change, message):
    arguments = dict(device="sg13_lv_pmos", ratio=(1, 4))
    arguments.update(change)
    assert message in refused_before_drawing(monkeypatch, tmp_path, lambda: gisqr.mirror(**arguments), gisqr.MirrorError)


@pytest.mark.parametrize("arguments", [
    dict(w="0.3u", l="0.13u"),
    dict(w="10u", l="0.13u", ratio=(1, 1)),
    dict(w="1u", l="10u", ratio=(1, 1)),
    dict(w="0.5u", l="0.13u", fingers=4, ratio=(1, 3)),
], ids=["smallest", "widest", "longest", "four-fingers"])
def test_just_inside_the_limits_is_accepted(built, arguments):
    arguments = dict(dict(ratio=(1, 2)), **arguments)
    cell, gds, spice = built(lambda: gisqr.mirror("sg13_lv_nmos", **arguments))
    assert compare(gds, spice) == []


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_thick_oxide_devices_get_one_marker(built, device):
    cell, gds, spice = built(lambda: gisqr.mirror(device, ratio=(2, 4), w="1u", l="0.45u"))
    assert compare(gds, spice) == []
    layout = db.Layout()
    layout.read(str(gds))
    marker = db.Region(layout.top_cell().shapes(layout.layer(*tech.layer("ThickGateOx.drawing"))))
    assert marker.count() == 1
