import pytest

from gisqr import netlist, pcells
from gisqr.blocks import enable, harmonic_mixer, mixer, specs

from conftest import drawn_as_listed, labels, mos_cards, spec_copy


@pytest.fixture(scope="module")
def block(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixer")
    mix = harmonic_mixer(spec=specs.SPECS)
    return mix, mix.gds(folder / "mixer.gds"), mix.spice(folder / "mixer.spice")


def test_ports_and_pins(block):
    mix, gds, spice = block
    assert mixer.PORTS == ["VDD", "VSS", "LOP", "LON", "RFP", "RFN", "IFP", "IFN", "IBIAS", "EN", "GAIN",
                           "TAIL0", "TAIL1", "TAIL2", "TAIL3", "TAIL4", "TAIL5", "STROBE", "CMP_TAIL",
                           "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "OFS_HALF", "CMP_OFS"]
    assert netlist.subckt_ports(spice.read_text(), "harmonic_mixer") == mixer.PORTS
    assert labels(gds) == {}
    left = mix.bbox().left
    for port in mixer.PORTS:
        (metal, box), = mix.pins[port]
        assert metal == "Metal4" and box.left == pytest.approx(left), port


def test_every_mos_card_is_drawn_and_no_card_has_m(block):
    _, gds, spice = block
    drawn_as_listed(gds, spice)


def test_every_part_is_in_the_netlist_once(block):
    mix, _, spice = block
    text = spice.read_text()
    for key, part in mix.parts.items():
        for card in part.subckt.cards:
            assert text.count(f"X{key}_{card.name} ") == 1, (key, card.name)


def test_x_joins_the_three_stages_and_the_termination_sits_at_the_rf_pins(block):
    _, _, spice = block
    cards = mos_cards(spice)
    assert cards["harmonic_gen_lo_pair_M1"][0][0] == "X"
    assert cards["mixing_stage_rf_pair_M1"][0][2] == "X"
    assert cards["injection_inj_mirror_M1"][0][0] == "X"
    terms = [line.split() for line in spice.read_text().splitlines() if line.startswith("Xterm_res_R")]
    assert sorted(words[1] for words in terms) == ["RFN", "RFP"]


def test_enable_pulls_ibias_down_through_an_inverter(block):
    _, _, spice = block
    cards = mos_cards(spice)
    assert cards["enable_MPULL"][0] == ["IBIAS", "enable_EN_OFF", "VSS", "VSS"]
    assert cards["enable_inverter_MN"][0] == ["enable_EN_OFF", "EN", "VSS", "VSS"]
    assert cards["enable_inverter_MP"][0] == ["enable_EN_OFF", "EN", "VDD", "VDD"]
    assert enable.PORTS == ["EN", "IBIAS", "VDD", "VSS"]


def test_the_offset_dac_and_the_if_comparator_sit_beside_the_if_outputs(block):
    mix, _, spice = block
    box = {key: mix.places[key] * mix.parts[key].bbox() for key in mix.parts}
    assert box["offset_dac"].left > box["harmonic_gen"].right
    assert box["comparator_if"].left > box["mixing_stage"].right
    assert box["comparator_if"].top <= box["harmonic_gen"].bottom

    # the comparator's ports join the block's nets, its auto-zero reference on IFN
    nodes = {}
    for words in (line.split() for line in spice.read_text().splitlines()):
        if words and words[0].startswith("Xcomparator_if_"):
            nodes.setdefault(words[0], set()).update(words[1:-1])
    found = set().union(*nodes.values())
    assert {"IFP", "IFN", "OFS_HALF", "CMP_OFS", "STROBE"} <= found
    assert not {"INP", "INN", "CM", "ON", "CMP"} & found


def test_lef_says_it_comes_later(block):
    mix, _, _ = block
    with pytest.raises(NotImplementedError, match="harmonic_mixer: lef.. comes with the LEF step"):
        mix.lef()


def test_a_missing_spec_file_is_named(pcell_cache, tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(specs.SpecError, match=f"spec: {path}: no such parameter file"):
        harmonic_mixer(spec=path)


def test_a_spec_without_a_part_names_the_file_and_the_table(pcell_cache, tmp_path):
    text = specs.SPECS.read_text().replace("[term_res]", "[nokit_res]")
    path = tmp_path / "specs.toml"
    path.write_text(text)
    with pytest.raises(KeyError, match=rf"{path} has no \[term_res\] table"):
        harmonic_mixer(spec=path)


def test_a_refused_size_names_the_file_and_the_table(pcell_cache, tmp_path):
    path = spec_copy(tmp_path, "rf_pair", change=("w", '"0.1u"'))
    with pytest.raises(ValueError, match=rf"{path} \[rf_pair\]: w: "):
        harmonic_mixer(spec=path)


def test_a_refused_size_of_a_table_read_inside_another_names_its_own(pcell_cache, tmp_path):
    path = spec_copy(tmp_path, "tail_units", change=("w", '"5.003u"'))
    with pytest.raises(ValueError, match=rf"{path} \[tail_units\]: "):
        harmonic_mixer(spec=path)
