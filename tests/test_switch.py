import json

import klayout.db as db
import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import switches
from gisqr.cell import guards_path
from gisqr.checks import guards
from gisqr.primitives.switch import (INVERTER_FINGERS, INVERTER_W_N, INVERTER_W_P, ONB, SwitchError, requirements,
                                     switch)

from conftest import census, compare, labels, refused_before_drawing


def texts(gds):
    """Every label string of the layout, by the layer it lies on."""
    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for name, number in tech.layers().items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add(name)
    return found


def rows(gds, device):
    return len({round(gate[1], 3) for gate in census(gds)[device]})


def test_the_example_call(built):
    cell, gds, spice = built(lambda: switch(name="example_switch"))
    assert cell.ports == ["A", "B", "ON", "VDD", "VSS"]
    assert compare(gds, spice) == []
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert devices["XMN"]["nodes"] == ["B", "ON", "A", "VSS"]
    assert devices["XMP"]["nodes"] == ["B", ONB, "A", "VDD"]
    assert devices["XMNI"]["nodes"] == [ONB, "ON", "VSS", "VSS"]
    assert devices["XMPI"]["nodes"] == [ONB, "ON", "VDD", "VDD"]
    assert (devices["XMN"]["w_nm"], devices["XMP"]["w_nm"], devices["XMN"]["ng"]) == (16000, 32000, 8)
    assert (devices["XMN"]["model"], devices["XMP"]["model"]) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert all(device["m"] is None for device in devices.values())
    found = labels(gds)
    assert set(found) == set(cell.ports) and all(all(on) for on in found.values())


def test_the_inverter_has_its_fixed_size(built):
    _, _, spice = built(lambda: switch(w_n="3u", w_p="6u", fingers=12))
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert devices["XMNI"]["w_nm"] == tech.to_nm(INVERTER_W_N) * INVERTER_FINGERS
    assert devices["XMPI"]["w_nm"] == tech.to_nm(INVERTER_W_P) * INVERTER_FINGERS
    assert devices["XMNI"]["ng"] == devices["XMPI"]["ng"] == INVERTER_FINGERS


def test_the_inner_net_has_no_label(built):
    cell, gds, _ = built(lambda: switch(ports={"ON": "GAIN_LOW"}))
    found = texts(gds)
    assert ONB not in found
    assert set(found) == set(cell.ports)
    assert all(layer.endswith((".pin", ".text")) for layers in found.values() for layer in layers)


def test_gain_switch_takes_the_spec(built):
    cell, gds, spice = built(lambda: switches.build_cell("gain_switch"))
    values = switches.parameters("gain_switch")
    assert cell.ports == ["SHP", "SHN", "GAIN_LOW", "VDD", "VSS"]
    assert netlist.subckt_ports(spice.read_text(), "gain_switch") == cell.ports
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert devices["XMP"]["w_nm"] == tech.to_nm(values["w_p"]) * values["fingers"]
    assert devices["XMN"]["w_nm"] == tech.to_nm(values["w_n"]) * values["fingers"]
    assert devices["XMP"]["nodes"] == ["SHN", ONB, "SHP", "VDD"]
    assert compare(gds, spice) == []
    assert rows(gds, "MP") == rows(gds, "MN") == 2


@pytest.mark.parametrize("fingers,expected", [(24, [1, 24]), (26, [2, 14, 12]), (2, [1, 2])])
def test_rows_past_24_fingers(built, fingers, expected):
    cell, gds, spice = built(lambda: switch(fingers=fingers))
    assert compare(gds, spice) == []
    assert cell.rows == expected[0]
    for device in ("MN", "MP"):
        gates = census(gds)[device]
        heights = sorted({round(gate[1], 3) for gate in gates})
        assert [sum(1 for gate in gates if round(gate[1], 3) == y) for y in heights] == expected[1:]


def test_rings_declared_and_found(built):
    cell, gds, _ = built(lambda: switch(name="ringed_switch"))
    declared = json.loads(guards_path(gds).read_text())
    assert declared == {"cell": "ringed_switch", "dummies": [], "rings": [
        {"kind": "substrate_ring", "net": "VSS", "encloses": ["MN", "MNI"]},
        {"kind": "nwell_ring", "net": "VDD", "encloses": ["MP", "MPI"]},
    ]}
    passed, line = guards.check_cell(cell.name, gds)
    assert passed, line


def test_the_top_row_lines_meet_the_bottom_row(built):
    # B and ONB run straight through both rows; A and ON meet through Metal4
    cell, gds, _ = built(lambda: switch())
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal3 = db.Region(top.shapes(layout.layer(*tech.layer("Metal3.drawing")))).merged()
    found = census(gds)
    bottom_row = max(gate[1] for name in ("MN", "MNI") for gate in found[name]) / layout.dbu
    top_row = min(gate[1] for name in ("MP", "MPI") for gate in found[name]) / layout.dbu
    across = [polygon for polygon in metal3.each() if polygon.bbox().bottom < bottom_row and polygon.bbox().top > top_row]
    assert len(across) == 2
    via3 = db.Region(top.shapes(layout.layer(*tech.layer("Via3.drawing"))))
    metal4 = db.Region(top.shapes(layout.layer(*tech.layer("Metal4.drawing")))).merged()
    assert metal4.count() == 4
    assert all(via3.interacting(db.Region(strap)).count() == 2 for strap in metal4.each())


def test_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(requirements("2u", "6u", "0.13u"))
    before = pcells.runs
    switch(w_n="2u", w_p="6u", l="0.13u", fingers=4)
    assert pcells.runs == before
    assert len(requirements("1u", "2u", "0.13u")) == 2


def test_an_unknown_switch_cell_is_refused():
    with pytest.raises(KeyError, match="lo_pair is not one of the switch cells gain_switch"):
        switches.parameters("lo_pair")


BAD = [
    (dict(w_n="0.145u"), "w_n: 0.145u is under the kit's minimum of 0.15u"),
    (dict(w_p="10.005u"), "w_p: 10.005u is over the kit's maximum of 10u"),
    (dict(w_p="2.002u"), "w_p: 2.002u is off the kit's 5 nm grid"),
    (dict(w_n="0.255u"), "w_n: 0.255u is under 0.3 um and must then be a multiple of 10 nm"),
    (dict(w_n="wide"), "w_n: 'wide' is not a length"),
    (dict(w_n="0.29u"), "w_n: 0.29u is under 0.3u, the narrowest finger that the unit rows draw clean"),
    (dict(w_p="0.15u"), "w_p: 0.15u is under 0.3u"),
    (dict(l="0.125u"), "l: 0.125u is under the kit's minimum of 0.13u"),
    (dict(l="10.005u"), "l: 10.005u is over the kit's maximum of 10u"),
    (dict(fingers=7), "fingers: 7 is odd"),
    (dict(fingers=0), "fingers: 0 must be a whole number of at least 2"),
    (dict(fingers=8.0), "fingers: 8.0 must be a whole number"),
    (dict(fingers=True), "fingers: True must be a whole number"),
    (dict(fingers="8"), "fingers: '8' must be a whole number"),
    (dict(ports={"C": "X"}), "ports: C not among A, B, ON, VDD, VSS"),
    (dict(ports={"A": "X", "B": "X"}), "ports: A and B share the name X"),
    (dict(ports={"VDD": "VSS"}), "ports: VDD and VSS share the name VSS"),
    (dict(ports={"ON": "ONB"}), "ports: ON may not be named ONB"),
    (dict(ports={"A": "two words"}), "ports: 'two words' is not a net name"),
    (dict(ports=["A"]), "ports: ['A'] must be a dict"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[m.split(":")[0] + "-" + str(list(c.values())[0]) for c, m in BAD])
def test_bad_input_refused_before_drawing(pcell_cache, tmp_path, monkeypatch, change, message):
    text = refused_before_drawing(monkeypatch, tmp_path, lambda: switch(**change), SwitchError)
    assert text.startswith(message.split(":")[0] + ":")
    assert message in text


@pytest.mark.parametrize("arguments", [
    dict(w_n="0.3u", w_p="0.3u", fingers=2),
    dict(w_n="10u", w_p="10u", fingers=2),
    dict(l="10u", fingers=2),
], ids=["narrowest", "widest", "longest"])
def test_just_inside_the_limits_is_accepted(built, arguments):
    cell, gds, spice = built(lambda: switch(**arguments))
    assert compare(gds, spice) == []
