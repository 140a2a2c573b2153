import klayout.db as db
import pytest

import gisqr
from gisqr import netlist, tech
from gisqr.blocks import pairs
from gisqr.build import example_pair

from conftest import census, compare, labels, refused_before_drawing
from gisqr.cell import DEVICE_PROPERTY


@pytest.mark.parametrize("make", [
    lambda: pairs.build_cell("lo_pair"),
    lambda: pairs.build_cell("rf_pair"),
    example_pair,
    lambda: gisqr.pair("sg13_lv_pmos", w="2u", l="0.15u", fingers=3, style="interdigitated", join="drains_sources"),
], ids=["lo_pair", "rf_pair", "example_pair", "pmos_interdigitated"])
def test_netlist_matches_layout_devices(built, make):
    cell, gds, spice = built(make)
    assert compare(gds, spice) == []


def test_device_sizes_of_the_example(built):
    cell, gds, spice = built(example_pair)
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert devices["XM1"]["w_nm"] == 32000 and devices["XM2"]["w_nm"] == 32000
    assert devices["XM1"]["ng"] == 8 and devices["XM1"]["l_nm"] == 130


def test_comparison_sees_a_missing_finger(built):
    cell, gds, spice = built(example_pair)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    victim = next(i for i in top.each_inst() if i.property(DEVICE_PROPERTY) == "M2")
    victim.delete()
    layout.write(str(gds))
    assert compare(gds, spice) == ["M2: 7 fingers drawn, ng=8"]


def centroid(gates):
    return sum(g[0] for g in gates) / len(gates), sum(g[1] for g in gates) / len(gates)


@pytest.mark.parametrize("fingers", [2, 6, 8, 20])
def test_common_centroid_centroids_coincide(built, fingers):
    cell, gds, _ = built(lambda: gisqr.pair("sg13_lv_nmos", w="4u", l="0.13u", fingers=fingers))
    layout = census(gds)
    a, b = centroid(layout["M1"]), centroid(layout["M2"])
    assert a == pytest.approx(b, abs=1e-6)


@pytest.mark.parametrize("fingers,offset", [(4, 2.0), (8, 2.0), (3, 1 / 3), (5, 1 / 5)])
def test_interdigitated_centroids_differ_along_the_row(built, fingers, offset):
    cell, gds, _ = built(lambda: gisqr.pair("sg13_lv_nmos", w="4u", l="0.13u", fingers=fingers, style="interdigitated"))
    layout = census(gds)
    (ax, ay), (bx, by) = centroid(layout["M1"]), centroid(layout["M2"])
    assert ay == pytest.approx(by, abs=1e-6)
    assert bx - ax == pytest.approx(offset * cell.pitch, abs=1e-6)


@pytest.mark.parametrize("make", [pairs.build_cell.__get__("lo_pair"), pairs.build_cell.__get__("rf_pair"), example_pair],
                         ids=["lo_pair", "rf_pair", "example_pair"])
def test_dummies_at_both_ends(built, make):
    cell, gds, _ = built(make)
    gates = sorted((x, device) for device, found in census(gds).items() for x, *_ in found)
    assert gates[0][1] == "MD1" and gates[-1][1] == "MD2"
    assert all(device not in ("MD1", "MD2") for _, device in gates[1:-1])


def test_no_dummies_when_asked(built):
    cell, gds, spice = built(lambda: gisqr.pair("sg13_lv_nmos", w="4u", l="0.13u", fingers=4, dummies=False))
    assert set(census(gds)) == {"M1", "M2"}
    assert compare(gds, spice) == []


@pytest.mark.parametrize("make", [pairs.build_cell.__get__("lo_pair"), pairs.build_cell.__get__("rf_pair"), example_pair],
                         ids=["lo_pair", "rf_pair", "example_pair"])
def test_every_port_labelled_on_metal_in_the_top(built, make):
    cell, gds, spice = built(make)
    found = labels(gds)
    ports = netlist.subckt_ports(spice.read_text(), cell.name)
    assert set(found) == set(ports)
    assert all(all(on_metal) for on_metal in found.values())


def test_cell_ports_as_the_mixer_names_them(built):
    lo, _, lo_spice = built(pairs.build_cell.__get__("lo_pair"))
    rf, _, rf_spice = built(pairs.build_cell.__get__("rf_pair"))
    assert lo.ports == ["X", "LOP", "LON", "S", "VSS"]
    assert rf.ports == ["IFN", "IFP", "RFP", "RFN", "X", "VSS"]
    lo_devices = {d["name"]: d["nodes"] for d in netlist.read_devices(lo_spice.read_text())}
    assert lo_devices["XM1"] == ["X", "LOP", "S", "VSS"] and lo_devices["XM2"] == ["X", "LON", "S", "VSS"]


def test_pair_sizes_of_the_plan(built):
    for make, total, fingers in ((pairs.build_cell.__get__("lo_pair"), 80000, 20), (pairs.build_cell.__get__("rf_pair"), 128000, 32)):
        _, _, spice = built(make)
        devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
        for name in ("XM1", "XM2"):
            assert (devices[name]["w_nm"], devices[name]["l_nm"], devices[name]["ng"]) == (total, 130, fingers)
            assert devices[name]["model"] == "sg13_lv_nmos"


def test_no_m_on_any_card(built):
    for make in (pairs.build_cell.__get__("lo_pair"), pairs.build_cell.__get__("rf_pair"), example_pair):
        _, _, spice = built(make)
        assert all(d["m"] is None for d in netlist.read_devices(spice.read_text()))
        assert " m=" not in spice.read_text()


def test_device_refuses_m():
    with pytest.raises(ValueError, match="m="):
        netlist.Device("M1", "sg13_lv_nmos", ["d", "g", "s", "b"], w="1u", l="0.13u", m=2)


BAD = [
    (dict(device="nokit"), "device: 'nokit' is not a MOS device"),
    (dict(fingers=7), "fingers: common_centroid needs an even finger count"),
    (dict(fingers=0), "fingers: 0 must be a whole number"),
    (dict(fingers=2.0), "fingers: 2.0 must be a whole number"),
    (dict(w="0.145u"), "w: 0.145u is under the kit's minimum of 0.15u"),
    (dict(l="0.125u"), "l: 0.125u is under the kit's minimum of 0.13u"),
    (dict(w="10.005u"), "w: 10.005u is over the kit's maximum of 10u"),
    (dict(l="10.005u"), "l: 10.005u is over the kit's maximum of 10u"),
    (dict(w="4.002u"), "w: 4.002u is off the kit's 5 nm grid"),
    (dict(l="0.132u"), "l: 0.132u is off the kit's 5 nm grid"),
    (dict(w="0.255u"), "w: 0.255u is under 0.3 um and must then be a multiple of 10 nm"),
    (dict(w="four"), "w: 'four' is not a length"),
    (dict(style="mirrored"), "style: 'mirrored' is not one of common_centroid, interdigitated"),
    (dict(join="drains"), "join: 'drains' is not one of sources, drains_sources"),
    (dict(ports={"G3": "X"}), "ports: G3 not among"),
    (dict(w="1.465u"), "w: 1.465u leaves no room for 3 Metal2 rails"),
    (dict(w="0.875u", join="drains_sources"), "w: 0.875u leaves no room for 2 Metal2 rails"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[m.split(":")[0] + "-" + str(list(c.values())[0]) for c, m in BAD])
def test_bad_input_refused_before_drawing(pcell_cache, tmp_path, monkeypatch, change, message):
    arguments = dict(device="sg13_lv_nmos", w="4u", l="0.13u", fingers=8, style="common_centroid")
    arguments.update(change)
    assert message in refused_before_drawing(monkeypatch, tmp_path, lambda: gisqr.pair(**arguments), gisqr.PairError)


@pytest.mark.parametrize("arguments", [
    dict(w="1.47u", l="0.13u", fingers=2, style="interdigitated"),
    dict(w="0.88u", l="0.13u", fingers=2, join="drains_sources"),
    dict(w="10u", l="0.13u", fingers=2),
    dict(w="4u", l="10u", fingers=2),
], ids=["three-rails", "two-rails", "widest", "longest"])
def test_just_inside_the_limits_is_accepted(built, arguments):
    cell, gds, spice = built(lambda: gisqr.pair("sg13_lv_nmos", **arguments))
    assert compare(gds, spice) == []


def test_width_too_narrow_for_the_rails():
    with pytest.raises(gisqr.PairError, match="^w: 0.5u leaves no room for 3 Metal2 rails"):
        gisqr.pair("sg13_lv_nmos", w="0.5u", l="0.13u", fingers=2)


def test_gates_sources_joins_both_gates_on_one_bar(built):
    cell, gds, spice = built(lambda: gisqr.pair("sg13_lv_pmos", w="2u", l="1u", fingers=8, join="gates_sources",
                                                name="sources"))
    assert cell.ports == ["D1", "D2", "G", "S", "B"]
    assert compare(gds, spice) == []
    devices = {d["name"]: d["nodes"] for d in netlist.read_devices(spice.read_text())}
    assert devices["XM1"] == ["D1", "G", "S", "B"] and devices["XM2"] == ["D2", "G", "S", "B"]
    assert [metal for metal, _ in cell.pins["G"]] == ["Metal1"]
    found = labels(gds)
    assert set(found) == set(cell.ports) and all(all(on_metal) for on_metal in found.values())


def test_gates_sources_ties_a_shared_source_and_body_to_the_ring(built):
    cell, gds, _ = built(lambda: gisqr.pair("sg13_lv_pmos", w="2u", l="1u", fingers=8, join="gates_sources",
                                            ports={"D1": "OUTP", "D2": "OUTN", "G": "PG", "S": "VDD", "B": "VDD"}))
    assert cell.ports == ["OUTP", "OUTN", "PG", "VDD"]
    rail = next(box for metal, box in cell.pins["VDD"] if metal == "Metal2")
    ring = next(box for metal, box in cell.pins["VDD"] if metal == "Metal1")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    shapes = lambda name: db.Region(top.shapes(layout.layer(*tech.layer(name))))  # noqa: E731
    band = db.DBox(ring.left, rail.bottom, ring.right, rail.top).to_itype(layout.dbu)
    assert (db.Region(band) - shapes("Metal2.drawing")).is_empty()
    for x in (ring.left, ring.right - 0.36):
        side = db.DBox(x, rail.bottom, x + 0.36, rail.top).to_itype(layout.dbu)
        assert not shapes("Via1.drawing").interacting(db.Region(side)).is_empty()


def test_only_gates_sources_lets_source_and_body_share_a_name():
    with pytest.raises(gisqr.PairError, match="ports: B and S share the name VDD"):
        gisqr.pair("sg13_lv_pmos", w="2u", l="1u", fingers=8, ports={"S": "VDD", "B": "VDD"})
