import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import bias, pairs

from conftest import drawn_as_listed, labels, mos_cards, refused_before_drawing, spec_copy


def spec_file(tmp_path, drop=None, change=None):
    """A copy of the spec whose [bias] table lacks `drop` or has `change` (key, TOML value) in place."""
    return spec_copy(tmp_path, "bias", drop, change)


@pytest.fixture(scope="module")
def cell_files(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    cell = bias.build_cell()
    return cell, cell.gds(folder / "bias.gds"), cell.spice(folder / "bias.spice")


def test_ports_and_pins(cell_files):
    cell, gds, spice = cell_files
    assert bias.PORTS == ["IBIAS", "VBRF", "VREF", "VDD", "VSS"]
    assert netlist.subckt_ports(spice.read_text(), "bias") == bias.PORTS
    assert labels(gds) == {}
    for port in bias.PORTS:
        assert [metal for metal, _ in cell.pins[port]] == ["Metal4"], port


def test_every_mos_card_is_drawn_and_no_card_has_m(cell_files):
    _, gds, spice = cell_files
    drawn_as_listed(gds, spice)


def test_the_devices_take_the_spec_sizes_and_nets(cell_files):
    _, _, spice = cell_files
    values = bias.parameters()
    cards = mos_cards(spice)
    nodes, w_nm, l_nm, ng = cards["unit_MU"]
    assert nodes == ["PBR", "IBIAS", "VSS", "VSS"]
    assert (w_nm / ng, l_nm, ng) == (tech.to_nm(values["unit_w"]), tech.to_nm(values["unit_l"]), values["unit_fingers"])
    for name, out, units in (("mirror_M0", "PBR", 1), ("mirror_M1", "VBRF", values["replica_units"]),
                             ("mirror_M2", "VREF", 1)):
        nodes, w_nm, l_nm, ng = cards[name]
        assert nodes == [out, "PBR", "VDD", "VDD"], name
        assert (w_nm / ng, l_nm) == (tech.to_nm(values["pmos_w"]), tech.to_nm(values["pmos_l"])), name
        assert ng == 2 * units, name


def test_the_replica_matches_the_rf_finger(cell_files):
    _, _, spice = cell_files
    values = bias.parameters()
    nodes, w_nm, l_nm, ng = mos_cards(spice)["replica_MR"]
    assert nodes == ["VBRF", "VBRF", "XR", "VSS"]
    assert l_nm == tech.to_nm(pairs.parameters("rf_pair")["l"])
    assert (w_nm / ng, ng) == (tech.to_nm(values["replica_w"]), values["replica_fingers"])


def test_the_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(bias.requirements())
    before = pcells.runs
    bias.build_cell()
    assert pcells.runs == before


@pytest.mark.parametrize("key", bias.REQUIRED)
def test_a_missing_key_is_refused_by_name(monkeypatch, tmp_path, key):
    path = spec_file(tmp_path, drop=key)
    message = refused_before_drawing(monkeypatch, tmp_path, lambda: bias.build_cell(path), KeyError)
    assert "[bias]" in message and key in message

BAD = [
    (("unit_fingers", "3"), "unit_fingers: 3 is odd"),
    (("replica_fingers", "8.0"), "replica_fingers: 8.0 must be a whole number"),
    (("replica_units", "0"), "replica_units: 0"),
    (("replica_units", "2.5"), "replica_units: 2.5 must be a whole number"),
    (("unit_w", '"0.2u"'), "unit_w: 0.2u is under 0.3u"),
    (("pmos_l", '"0.1u"'), "pmos_l: 0.1u is under the kit's minimum"),
    (("replica_w", '"11u"'), "replica_w: 11u is over the kit's maximum"),
    (("x_res", '"25 kiloohm"'), "x_res: '25 kiloohm' is not a resistance"),
    (("ref_res", '"-1k"'), "ref_res: '-1k' is not a resistance"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[change[0] + "-" + change[1] for change, _ in BAD])
def test_a_bad_table_is_refused_by_key(monkeypatch, tmp_path, change, message):
    path = spec_file(tmp_path, change=change)
    assert message in refused_before_drawing(monkeypatch, tmp_path, lambda: bias.build_cell(path), bias.BiasError)
