import tomllib

import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import cm_amp, specs
from gisqr.primitives.capacitor import farads

from conftest import device_boxes, drawn_as_listed, labels, printed, refused_before_drawing, run_ngspice


def cards(spice, model):
    """Cards of one kit model in the flat netlist, by name without the X: (nodes, params)."""
    found = {}
    for line in spice.read_text().splitlines():
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if not words or not words[0].startswith("X") or positional[-1] != model:
            continue
        found[words[0][1:]] = (positional[:-1], dict(word.split("=", 1) for word in words if "=" in word))
    return found


@pytest.fixture(scope="module")
def cell_files(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cm_amp")
    cell = cm_amp.build_cell()
    return cell, cell.gds(folder / "cm_amp.gds"), cell.spice(folder / "cm_amp.spice")


def spec_without(tmp_path, key):
    table = tomllib.loads(specs.SPECS.read_text())["cm_amp"]
    lines = ["[cm_amp]"] + [f"{name} = {value!r}".replace("'", '"') for name, value in table.items() if name != key]
    path = tmp_path / "specs.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ports_and_pins(cell_files):
    cell, gds, spice = cell_files
    assert cm_amp.PORTS == ["CM", "VREF", "PG", "IFP", "IFN", "IBIAS", "VDD", "VSS"]
    assert netlist.subckt_ports(spice.read_text(), "cm_amp") == cm_amp.PORTS
    assert labels(gds) == {}
    for port in cm_amp.PORTS:
        assert [metal for metal, _ in cell.pins[port]] == ["Metal4"], port


def test_every_mos_card_is_drawn_and_no_card_has_m(cell_files):
    _, gds, spice = cell_files
    drawn_as_listed(gds, spice)


def test_the_devices_take_their_sizes_and_nets(cell_files):
    _, _, spice = cell_files
    values = cm_amp.parameters()
    found = cards(spice, "sg13_lv_nmos") | cards(spice, "sg13_lv_pmos")
    pair_w = netlist.length(tech.to_nm(values["pair_w"]) * values["pair_fingers"])
    expected = {
        "pair_M1": (["O1", "CM", "OT", "VSS"], pair_w, values["pair_l"], values["pair_fingers"]),
        "pair_M2": (["PG", "VREF", "OT", "VSS"], pair_w, values["pair_l"], values["pair_fingers"]),
        "tail_MT": (["OT", "IBIAS", "VSS", "VSS"], values["tail_w"], values["tail_l"], 1),
    }
    for name, (nodes, w, l, ng) in expected.items():
        assert found[name][0] == nodes, name
        assert (found[name][1]["w"], found[name][1]["l"], int(found[name][1]["ng"])) == (w, l, ng), name
    load = {name: card for name, card in found.items() if name in ("load_M0", "load_M1")}
    assert [card[0] for card in load.values()] == [["O1", "O1", "VDD", "VDD"], ["PG", "O1", "VDD", "VDD"]]
    assert {card[1]["l"] for card in load.values()} == {values["load_l"]}
    assert len({card[1]["w"] for card in load.values()}) == 1


def test_both_miller_capacitors_are_drawn_alike_from_pg(cell_files):
    cell, gds, spice = cell_files
    found = cards(spice, "cap_cmim")
    assert sorted(found) == ["miller_n_C1", "miller_p_C1"]
    assert found["miller_p_C1"][0] == ["PG", "IFP"] and found["miller_n_C1"][0] == ["PG", "IFN"]
    assert found["miller_p_C1"][1] == found["miller_n_C1"][1]
    drawn, _ = device_boxes(gds, "MIM.drawing")
    for name, (_, params) in found.items():
        side = tech.to_nm(params["w"]) / 1000
        assert [(round(box.width(), 3), round(box.height(), 3)) for box in drawn[name]] == [(side, side)], name
    wanted = farads(cm_amp.parameters()["miller"])
    for key in ("miller_p", "miller_n"):
        assert wanted <= cell.parts[key].capacitance < 1.01 * wanted


def test_the_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(cm_amp.requirements())
    before = pcells.runs
    cm_amp.build_cell()
    assert pcells.runs == before


@pytest.mark.parametrize("key", cm_amp.REQUIRED)
def test_a_table_without_a_key_is_refused_by_its_name(monkeypatch, tmp_path, key):
    path = spec_without(tmp_path, key)
    message = refused_before_drawing(monkeypatch, tmp_path, lambda: cm_amp.build_cell(path), KeyError)
    assert f"[cm_amp] lacks {key}" in message


@pytest.mark.parametrize("key,value,start", [
    ("pair_fingers", "3", "[cm_amp] pair_w, pair_l, pair_fingers: fingers:"),
    ("load_l", '"0.1u"', "[cm_amp] load_w, load_l: l:"),
    ("tail_w", '"5.001u"', "[cm_amp] tail_w, tail_l: w:"),
    ("miller", '"1000p"', "[cm_amp] miller: value:"),
])
def test_a_bad_size_names_its_spec_keys(monkeypatch, tmp_path, key, value, start):
    path = spec_without(tmp_path, key)
    path.write_text(path.read_text() + f"{key} = {value}\n")
    message = refused_before_drawing(monkeypatch, tmp_path, lambda: cm_amp.build_cell(path), cm_amp.CmAmpError)
    assert message.startswith(f"{path} {start}"), message


SIGN_DECK = """common-mode amplifier sign at tt, VREF 0.75 V, CM 5 mV above and below
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include {netlist}
vsup vdd 0 1.2
vref ref 0 0.75
vabove above 0 0.755
vbelow below 0 0.745
iref vdd ibias 20u
xref ibias ibias 0 0 sg13_lv_nmos w=20u l=1u ng=4
xabove above ref pg_above ref ref ibias vdd 0 cm_amp
xbelow below ref pg_below ref ref ibias vdd 0 cm_amp
.control
set num_threads=1
op
print v(pg_above) v(pg_below)
.endc
.end
"""


def test_cm_above_vref_raises_pg(cell_files, tmp_path):
    _, _, spice = cell_files
    output = run_ngspice(tmp_path, SIGN_DECK.format(netlist=spice))
    above, below = printed(output, "v(pg_above)"), printed(output, "v(pg_below)")
    assert above > below + 0.15
