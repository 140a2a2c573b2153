import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import mixing_stage, pairs
from gisqr.primitives.switch import INVERTER_FINGERS, INVERTER_L, INVERTER_W_N, INVERTER_W_P

from conftest import drawn_as_listed, labels, mos_cards


@pytest.fixture(scope="module")
def cell_files(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixing_stage")
    cell = mixing_stage.build_cell()
    return cell, cell.gds(folder / "mixing_stage.gds"), cell.spice(folder / "mixing_stage.spice")


def test_ports_and_pins(cell_files):
    cell, gds, spice = cell_files
    assert mixing_stage.PORTS == ["X", "RFP", "RFN", "IFP", "IFN", "IBIAS", "GAIN", "VDD", "VSS"]
    assert netlist.subckt_ports(spice.read_text(), "mixing_stage") == mixing_stage.PORTS
    # labels on Metal1 to Metal3 are the parts' own pins, which absorb leaves out
    assert labels(gds) == {}
    for port in mixing_stage.PORTS:
        assert [metal for metal, _ in cell.pins[port]] == ["Metal4"], port


def test_every_mos_card_is_drawn_and_no_card_has_m(cell_files):
    _, gds, spice = cell_files
    drawn_as_listed(gds, spice)


def test_every_part_is_in_the_netlist_once(cell_files):
    cell, _, spice = cell_files
    text = spice.read_text()
    for key, part in cell.parts.items():
        for card in part.subckt.cards:
            assert text.count(f"X{key}_{card.name} ") == 1, (key, card.name)


def test_the_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(mixing_stage.requirements())
    before = pcells.runs
    mixing_stage.build_cell()
    assert pcells.runs == before


def test_the_core_devices_sit_on_their_nets(cell_files):
    _, _, spice = cell_files
    cards = mos_cards(spice)
    assert cards["rf_pair_M1"][0] == ["IFN", "RGP", "X", "VSS"]
    assert cards["rf_pair_M2"][0] == ["IFP", "RGN", "X", "VSS"]
    assert cards["load_sources_M1"][0] == ["IFP", "PG", "VDD", "VDD"]
    assert cards["load_sources_M2"][0] == ["IFN", "PG", "VDD", "VDD"]
    assert cards["inverter_MN"][0] == ["GAIN_LOW", "GAIN", "VSS", "VSS"]
    assert cards["inverter_MP"][0] == ["GAIN_LOW", "GAIN", "VDD", "VDD"]
    assert cards["gain_switch_MN"][0][1] == "GAIN_LOW"


def test_the_load_sources_and_the_inverter_have_their_sizes(cell_files):
    _, _, spice = cell_files
    cards = mos_cards(spice)
    load = pairs.parameters("load_sources")
    for name in ("load_sources_M1", "load_sources_M2"):
        _, w_nm, l_nm, ng = cards[name]
        assert (w_nm, l_nm, ng) == (tech.to_nm(load["w"]) * load["fingers"], tech.to_nm(load["l"]), load["fingers"])
    assert (load["w"], load["l"], load["fingers"]) == ("8u", "1u", 48)
    for name, w in (("inverter_MN", INVERTER_W_N), ("inverter_MP", INVERTER_W_P)):
        _, w_nm, l_nm, ng = cards[name]
        assert (w_nm, l_nm, ng) == (tech.to_nm(w) * INVERTER_FINGERS, tech.to_nm(INVERTER_L), INVERTER_FINGERS)


def test_the_if_tracks_have_one_length(cell_files):
    cell, _, _ = cell_files
    (_, first), = cell.pins["IFP"]
    (_, second), = cell.pins["IFN"]
    assert (first.left, first.right, first.width()) == (second.left, second.right, second.width())
