import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import injection, sources
from gisqr.blocks.injection import InjectionError

from conftest import drawn_as_listed, labels, mos_cards, refused_before_drawing, spec_copy


def spec_file(tmp_path, drop=None, change=None):
    """A copy of the spec whose [injection] table lacks `drop` or has `change` (key, TOML value) in place."""
    return spec_copy(tmp_path, "injection", drop, change)


@pytest.fixture(scope="module")
def cell_files(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("injection")
    cell = injection.build_cell()
    return cell, cell.gds(folder / "injection.gds"), cell.spice(folder / "injection.spice")


def test_ports_and_pins(cell_files):
    cell, gds, spice = cell_files
    assert injection.PORTS == ["IBIAS"] + [f"TAIL{k}" for k in range(6)] + ["X", "VDD", "VSS"]
    assert netlist.subckt_ports(spice.read_text(), "injection") == injection.PORTS
    assert labels(gds) == {}
    for port in injection.PORTS:
        assert [metal for metal, _ in cell.pins[port]] == ["Metal4"], port


def test_every_mos_card_is_drawn_and_no_card_has_m(cell_files):
    _, gds, spice = cell_files
    drawn_as_listed(gds, spice)


def test_the_reference_takes_the_spec_sizes(cell_files):
    _, _, spice = cell_files
    values = injection.parameters()
    found = {}
    for name, (nodes, w_nm, l_nm, ng) in mos_cards(spice).items():
        if nodes[1] == "IBIAS":
            assert nodes[2:] == ["VSS", "VSS"], name
            found[nodes[0]] = (ng, w_nm / ng, l_nm)
    assert found.pop("IINJ") == (values["base_fingers"], tech.to_nm(values["w"]), tech.to_nm(values["l"]))
    assert found == {f"D{k}": (values["bit_fingers"][k], tech.to_nm(values["bit_w"][k]), tech.to_nm(values["bit_l"][k]))
                     for k in range(6)}


def test_fingers_of_one_size_share_a_row(cell_files):
    cell, _, _ = cell_files
    values = injection.parameters()
    rows = {key: sorted(card.name for card in part.subckt.cards if not card.name.startswith("MD"))
            for key, part in cell.parts.items() if key not in ("inj_mirror", "switches")}
    assert rows == {"matched": ["M3", "M4", "M5", "MB"], "bit2": ["M2"], "bit1": ["M1"], "bit0": ["M0"]}
    assert len(injection.groups(values)) == 4


def test_each_switch_joins_its_bit_to_the_mirror(cell_files):
    _, _, spice = cell_files
    values = injection.parameters()
    cards = mos_cards(spice)
    for k in range(6):
        nodes, w_nm, l_nm, _ = cards[f"switches_MS{k}"]
        assert nodes == ["IINJ", f"TAIL{k}", f"D{k}", "VSS"]
        assert (w_nm, l_nm) == (tech.to_nm(values["switch_w"]), tech.to_nm(values["switch_l"]))
    nodes, _, _, _ = cards["inj_mirror_M1"]
    assert nodes == ["X", "IINJ", "VDD", "VDD"]


@pytest.mark.parametrize("counts", [
    {"MB": (4, "IINJ"), "M5": (4, "D5"), "M4": (2, "D4"), "M3": (1, "D3")},
    {"M2": (1, "D2")},
    {"MA": (3, "DA"), "MB": (6, "DB"), "MC": (1, "DC")},
], ids=["matched", "one finger", "two odd"])
def test_every_drain_strip_serves_one_device(counts):
    fingers, strips = injection.arrangement(counts)
    assert fingers[0] is None and fingers[-1] is None and len(strips) == len(fingers) + 1
    drains = {drain: owner for owner, (_, drain) in counts.items()}
    for k, owner in enumerate(fingers):
        sides = {strips[k], strips[k + 1]}
        if owner is None:
            assert len(sides) == 1
        else:
            assert sides == {"VSS", counts[owner][1]}
    for k, strip in enumerate(strips[1:-1], start=1):
        if strip != "VSS":
            assert {fingers[k - 1], fingers[k]} - {None} == {drains[strip]}
    assert {owner: fingers.count(owner) for owner in counts} == {owner: count for owner, (count, _) in counts.items()}


def test_the_mirror_part_takes_its_own_name_and_ports(built):
    cell, _, spice = built(lambda: sources.build_cell("inj_mirror", cell_name="part",
                                                      ports={"IN": "IINJ", "OUT": "X", "S": "VDD", "B": "VDD"}))
    assert cell.name == "part" and cell.ports == ["IINJ", "X", "VDD"]
    assert netlist.subckt_ports(spice.read_text(), "part") == ["IINJ", "X", "VDD"]


def test_the_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(injection.requirements())
    before = pcells.runs
    injection.build_cell()
    assert pcells.runs == before


@pytest.mark.parametrize("key", injection.REQUIRED)
def test_a_missing_key_is_refused_by_name(monkeypatch, tmp_path, key):
    path = spec_file(tmp_path, drop=key)
    message = refused_before_drawing(monkeypatch, tmp_path, lambda: injection.build_cell(path), KeyError)
    assert "[injection]" in message and key in message


BAD = [
    (("bit_fingers", "[1, 1, 1, 2, 4]"), "bit_fingers: [1, 1, 1, 2, 4] must be a list of 6 entries"),
    (("bit_fingers", "[1, 1, 1, 0, 2, 4]"), "bit_fingers[3]: 0 must be a whole number"),
    (("bit_fingers", "[1, 1, 1, 1, 1, 1]"), "bit_fingers: M5, M4, M3 of 5u by 1u have odd finger counts"),
    (("base_fingers", "4.0"), "base_fingers: 4.0 must be a whole number"),
    (("bit_l", '["1u", "1u", "1u", "1u", "1u", "10.5u"]'), "bit_l[5]: 10.5u is over the kit's maximum"),
    (("bit_w", '["0.9u", "1.7u", "3u", "5u", "5u"]'), "bit_w: ['0.9u', '1.7u', '3u', '5u', '5u'] must be a list of 6 entries"),
    (("bit_w", '["0.9u", "1.7u", "3.003u", "5u", "5u", "5u"]'), "bit_w[2]: 3.003u is off the kit's 5 nm grid"),
    (("bit_w", '["0.9u", "0.2u", "3u", "5u", "5u", "5u"]'), "bit_w[1]: 0.2u is under 0.3u"),
    (("bit_w", '["0.5u", "1.7u", "3u", "5u", "5u", "5u"]'), "bit_w[0]: 0.5u leaves no room for 2 Metal2 rails"),
    (("l", '"0.1u"'), "l: 0.1u is under the kit's minimum"),
    (("w", '"0.25u"'), "w: 0.25u is under 0.3u"),
    (("switch_w", '"0.5u"'), "switch_w: 0.5u gives fingers of 0.25u, under 0.3u"),
    (("switch_w", '"2.005u"'), "switch_w: 2.005u does not split into 2 fingers"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[change[0] + "-" + change[1] for change, _ in BAD])
def test_a_bad_table_is_refused_by_key(monkeypatch, tmp_path, change, message):
    path = spec_file(tmp_path, change=change)
    assert message in refused_before_drawing(monkeypatch, tmp_path, lambda: injection.build_cell(path), InjectionError)
