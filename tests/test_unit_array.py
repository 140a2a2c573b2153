import json

import klayout.db as db
import pytest

import gisqr
from gisqr import netlist, tech
from gisqr.blocks import sources
from gisqr.build import example_unit_array
from gisqr.cell import DEVICE_PROPERTY, guards_path
from gisqr.primitives.unit_array import placement, shape

from conftest import census, compare, labels, refused_before_drawing


def units(found, fingers=2):
    """Units of each bit, counted from the drawn fingers."""
    return {name: len(gates) // fingers for name, gates in found.items() if name.startswith("MB")}


def centre_of(found):
    real = [g for name, gates in found.items() if name.startswith("MB") for g in gates]
    xs, ys = [g[0] for g in real], [g[1] for g in real]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def test_the_example_call(built):
    cell, gds, spice = built(example_unit_array)
    assert cell.ports == ["G", "S", "D0", "D1", "D2", "D3", "D4", "D5", "B"]
    assert compare(gds, spice) == []
    assert units(census(gds)) == {f"MB{k}": 2 ** k for k in range(6)}
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    for k in range(6):
        assert devices[f"XMB{k}"]["nodes"] == [f"D{k}", "G", "S", "B"]
    found = labels(gds)
    assert set(found) == set(cell.ports) and all(all(on) for on in found.values())


@pytest.mark.parametrize("bits", range(1, 9))
def test_every_bit_centred_and_bit_0_next_to_the_centre(built, bits):
    cell, gds, _ = built(lambda: gisqr.unit_array("sg13_lv_nmos", bits=bits))
    found = census(gds)
    assert units(found) == {f"MB{k}": 2 ** k for k in range(bits)}
    centre = centre_of(found)
    for k in range(1, bits):
        gates = found[f"MB{k}"]
        mean = (sum(g[0] for g in gates) / len(gates), sum(g[1] for g in gates) / len(gates))
        assert mean == pytest.approx(centre, abs=1e-6)
    bit0 = found["MB0"]
    distance = abs(sum(g[0] for g in bit0) / len(bit0) - centre[0]) + abs(sum(g[1] for g in bit0) / len(bit0) - centre[1])
    assert distance <= cell.unit_width


def test_spare_units_fill_the_ends_of_the_outer_rows():
    grid = placement(5, "common_centroid", 3, 11)
    assert grid[0][0] is None and grid[2][-1] is None
    assert sum(row.count(None) for row in grid) == 2
    assert grid[1][5] == 0


def test_shape_is_odd_by_odd_and_leaves_few_spares():
    for bits in range(1, 9):
        rows, columns = shape(bits, 2.76, 8.0)
        assert rows % 2 == 1 and columns % 2 == 1
        assert 0 <= rows * columns - (2 ** bits - 1) < columns


def test_row_style_places_the_bits_in_order(built):
    cell, gds, spice = built(lambda: gisqr.unit_array("sg13_lv_nmos", bits=4, style="row"))
    found = census(gds)
    assert compare(gds, spice) == []
    for k in range(3):
        assert max(g[0] for g in found[f"MB{k}"]) < min(g[0] for g in found[f"MB{k + 1}"])
    assert len({round(g[1], 3) for k in range(4) for g in found[f"MB{k}"]}) == 1


def test_a_ring_of_dummy_units(built):
    cell, gds, _ = built(lambda: gisqr.unit_array("sg13_lv_nmos", bits=4))
    found = census(gds)
    gates = sorted((round(g[1], 3), g[0], name) for name, found_gates in found.items() for g in found_gates)
    rows = sorted({y for y, _, _ in gates})
    for y in rows:
        names = [name for row_y, _, name in sorted(gates) if row_y == y]
        if y in (rows[0], rows[-1]):
            assert all(name.startswith("MD") for name in names)
        else:
            assert all(name.startswith("MD") for name in names[:2] + names[-2:])
    declared = json.loads(guards_path(gds).read_text())
    dummies = {name for name in found if name.startswith("MD")}
    assert {d["device"] for d in declared["dummies"]} == dummies
    assert set(declared["rings"][0]["encloses"]) == set(found)


def test_no_dummy_ring_when_asked(built):
    cell, gds, spice = built(lambda: gisqr.unit_array("sg13_lv_nmos", bits=4, dummies=False))
    assert not any(name.startswith("MD") for name in census(gds))
    assert compare(gds, spice) == []


def test_tracks_never_cross_a_device_contact(built):
    cell, gds, _ = built(lambda: gisqr.unit_array("sg13_lv_nmos", bits=5))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    contacts = db.Region()
    cont = layout.layer(*tech.layer("Cont.drawing"))
    for instance in top.each_inst():
        if instance.property(DEVICE_PROPERTY) is not None:
            contacts.insert(db.Region(instance.cell.begin_shapes_rec(cont)).transformed(instance.trans))
    for metal in ("Metal2", "Metal3"):
        tracks = db.Region(top.shapes(layout.layer(*tech.layer(f"{metal}.drawing"))))
        assert (tracks & contacts).is_empty()


def test_tail_units_span_the_tail_range(built):
    cell, gds, spice = built(lambda: sources.build_cell("tail_units"))
    assert cell.ports == ["TBIAS", "VSS", "D0", "D1", "D2", "D3", "D4", "D5"]
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert sum(devices[f"XMB{k}"]["w_nm"] for k in range(6)) == 63 * 20000
    assert compare(gds, spice) == []


BAD = [
    (dict(bits=0), "bits: 0 is not a whole number from 1 to 8"),
    (dict(bits=9), "bits: 9 is not a whole number from 1 to 8"),
    (dict(bits=6.0), "bits: 6.0 is not a whole number"),
    (dict(bits="6"), "bits: '6' is not a whole number"),
    (dict(bits=True), "bits: True is not a whole number"),
    (dict(device="nokit"), "device: 'nokit' is not a MOS device"),
    (dict(style="interdigitated"), "style: 'interdigitated' is not one of common_centroid, row"),
    (dict(w="0.145u"), "w: 0.145u is under the kit's minimum of 0.15u"),
    (dict(w="0.29u"), "w: 0.29u is under 0.3u, the narrowest finger that the unit rows draw clean"),
    (dict(l="10.005u"), "l: 10.005u is over the kit's maximum of 10u"),
    (dict(l="1.001u"), "l: 1.001u is off the kit's 5 nm grid"),
    (dict(fingers=1), "fingers: 1 must be a whole number of at least 2"),
    (dict(dummies=None), "dummies: None is not True or False"),
    (dict(ports={"D6": "X"}), "ports: D6 not among"),
    (dict(ports={"G": "A", "D0": "A"}), "ports: D0 and G share the name A"),
    (dict(ports={"G": "bad name"}), "ports: 'bad name' is not a net name"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[m.split(":")[0] + "-" + str(list(c.values())[0]) for c, m in BAD])
def test_bad_input_refused_before_drawing(pcell_cache, tmp_path, monkeypatch, change, message):
    arguments = dict(device="sg13_lv_nmos", bits=6)
    arguments.update(change)
    assert message in refused_before_drawing(monkeypatch, tmp_path, lambda: gisqr.unit_array(**arguments), gisqr.UnitArrayError)


def test_widest_and_longest_units_are_accepted(built):
    for arguments in (dict(w="10u", l="0.13u"), dict(w="0.3u", l="10u"), dict(w="1u", l="0.5u", fingers=6)):
        cell, gds, spice = built(lambda: gisqr.unit_array("sg13_lv_nmos", bits=2, **arguments))
        assert compare(gds, spice) == []


def activ_holes(gds):
    """Holes of the merged Activ of the top cell's own shapes: the ring's inside, cut once by each tie strip."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.shapes(layout.layer(*tech.layer("Activ.drawing")))).merged()
    return sum(polygon.holes() for polygon in activ.each())


def test_tail_units_get_tie_strips_that_keep_every_part_within_the_latch_up_distance(built):
    from gisqr.checks import rules

    cell, gds, spice = built(lambda: sources.build_cell("tail_units"))
    layout = db.Layout()
    layout.read(str(gds))
    assert rules.latch_up(layout, layout.top_cell()) == {}
    assert activ_holes(gds) == 3
    assert compare(gds, spice) == []


def test_a_small_array_gets_no_tie_strip(built):
    cell, gds, _ = built(lambda: gisqr.unit_array("sg13_lv_nmos", bits=3))
    assert activ_holes(gds) == 1


def test_tie_strips_stand_in_gaps_mirrored_through_the_middle_row():
    from gisqr.primitives.units import symmetric_gaps

    assert symmetric_gaps(9, 0) == set()
    assert symmetric_gaps(9, 2) == {2, 5}
    # nine rows have no middle gap, four have one
    assert symmetric_gaps(9, 1) is None
    assert symmetric_gaps(4, 1) == {1}
    assert symmetric_gaps(2, 2) is None
    for rows in range(2, 24):
        for count in range(rows):
            gaps = symmetric_gaps(rows, count)
            if gaps is not None:
                assert gaps == {rows - 2 - gap for gap in gaps} and len(gaps) == count


def test_farthest_point_of_a_row_by_hand():
    from gisqr.primitives.units import farthest_point

    # a row from 0 to 10 um between ties ending at -0.5 um and starting at 20 um: the point halfway between
    # the ties, 9.75 um, is 10.25 um from both, farther than either edge of the row (0.5 and 10 um)
    assert farthest_point([0.0], 10.0, [(-1.0, -0.5), (20.0, 20.5)]) == pytest.approx(10.25)
    # rows from 0 to 10 and from 30 to 40 um between ties ending at -0.5 um and starting at 50 um: the upper
    # row's bottom edge, 20 um from the tie above, is the farthest point (the lower row's top edge is 10.5 um
    # from the tie below), whichever row comes first
    assert farthest_point([0.0, 30.0], 10.0, [(-1.0, -0.5), (50.0, 51.0)]) == pytest.approx(20.0)
    assert farthest_point([30.0, 0.0], 10.0, [(-1.0, -0.5), (50.0, 51.0)]) == pytest.approx(20.0)
