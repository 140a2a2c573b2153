import klayout.db as db
import pytest

import gisqr
from gisqr import netlist, tech
from gisqr.blocks import resistors
from gisqr.cell import DEVICE_PROPERTY
from gisqr.checks import guards
from gisqr.primitives.resistor import ResistorError, check, kit_model, limits, parse_value, segment_value

from conftest import device_boxes, labels, printed, refused_before_drawing, run_ngspice


def cards(spice):
    return {line.split()[0]: line.split() for line in spice.read_text().splitlines() if line.startswith("XR")}


def bodies(gds):
    """PolyRes body of each tagged instance, as (x, y, w_nm, l_nm) in um and nm."""
    found, _ = device_boxes(gds, "PolyRes.drawing")
    return {device: [(box.center().x, box.center().y, round(box.width() * 1000), round(box.height() * 1000)) for box in boxes]
            for device, boxes in found.items()}


def dc_resistance(folder, spice, subckt, nodes, a, b, corner="res_typ", floating=()):
    """Resistance from port a to port b of one instance, every other port at 0 V unless floating."""
    wired = [node if node == a or node in floating else "0" for node in nodes]
    deck = f"""* resistance of {subckt}
.lib cornerRES.lib {corner}
.include {spice}
X1 {' '.join(wired)} {subckt}
V1 {a} 0 1
.control
set num_threads=1
op
print 1/(-i(V1))
.endc
.end
"""
    return printed(run_ngspice(folder, deck), "1/(-i(v1))")


# refused input

def shortest():
    """Resistance of the kit's shortest segment at w = 1u."""
    return segment_value("rppd", 1000, limits("rppd")["minL"])


BAD = [
    (dict(device="nokit"), "device: 'nokit'"),
    (dict(device="rhigh"), "device: 'rhigh'"),
    (dict(w="0.495u"), "w: 0.495u is under the kit's minimum of 0.5u"),
    (dict(w="1000.005u"), "w: 1000.005u is over the kit's maximum"),
    (dict(w="1.002u"), "w: 1.002u is off the kit's 5 nm grid"),
    (dict(w="wide"), "w: 'wide' is not a length"),
    (dict(value=None, length="0.495u"), "length: 0.495u is under the kit's minimum of 0.5u"),
    (dict(value=None, length="1000.005u"), "length: 1000.005u is over the kit's maximum"),
    (dict(value=None, length="2.002u"), "length: 2.002u is off the kit's 5 nm grid"),
    (dict(value="10k", length="2u"), "value, length: give exactly one"),
    (dict(value=None), "value, length: give exactly one"),
    (dict(value="16q"), "value: '16q' is not a resistance"),
    (dict(value=-5), "value: -5 is not a positive resistance"),
    (dict(value=0), "value: 0 is not a positive resistance"),
    (dict(value=True), "value: True is not a resistance"),
    (dict(value="3000k", segments=1), "value: 3000k needs segments of"),
    (dict(segments=0), "segments: 0 must be a whole number"),
    (dict(segments=1.5), "segments: 1.5 must be a whole number"),
    (dict(segments=True), "segments: True must be a whole number"),
    (dict(segments=3, branches=2), "segments: 3 is odd"),
    (dict(branches=3), "branches: 3 is not 1 or 2"),
    (dict(branches=True), "branches: True is not 1 or 2"),
    (dict(style="abba"), "style: 'abba' is not one of"),
    (dict(dummies="yes"), "dummies: 'yes' is not True or False"),
    (dict(ports={"C": "X"}), "ports: C not among A, B, SUB"),
    (dict(ports={"A": "X", "B": "X"}), "ports: A and B share the name X"),
    (dict(ports={"A": "VSS", "SUB": "VSS"}), "ports: A and SUB share the name VSS"),
    (dict(ports={"A1": "X", "A2": "X"}, branches=2, segments=2), "ports: A1 and A2 share the name X"),
    (dict(ports={"A": "n1_1"}, segments=2), "ports: n1_1 is a name of the cell's own inner nodes"),
    (dict(ports="A"), "ports: 'A' must be a dict"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[m.split(":")[0] + str(i) for i, (_, m) in enumerate(BAD)])
def test_bad_input_is_refused_before_drawing(monkeypatch, tmp_path, change, message):
    arguments = dict(device="rppd", value="10k", w="1u")
    arguments.update(change)
    device = arguments.pop("device")
    text = refused_before_drawing(monkeypatch, tmp_path, lambda: gisqr.resistor(device, **arguments), ResistorError)
    assert text.startswith(message), text


@pytest.mark.parametrize("factor,refused", [(0.999, True), (1.001, False)])
def test_a_value_just_under_the_shortest_segment_is_refused(monkeypatch, tmp_path, factor, refused):
    value = shortest() * factor
    call = lambda: check("rppd", value, "1u", 1, True, None, 1, "common_centroid")
    if refused:
        assert "use fewer segments or a wider w" in refused_before_drawing(monkeypatch, tmp_path, call, ResistorError)
    else:
        assert call()[2] == 1


def test_the_kit_limits_are_accepted(pcell_cache):
    cell = gisqr.resistor("rppd", length="0.5u", w="0.5u", name="shortest_rppd")
    assert cell.segment_length == 0.5


def test_the_model_is_read_from_the_kit():
    model = kit_model("rppd")
    assert model["rsh"] == 260.0 and model["rzspec"] == pytest.approx(35e-6)
    assert model["dw"] == pytest.approx(0.006e-6) and model["xw"] == pytest.approx(0.006e-6)


@pytest.mark.parametrize("corners,message", [
    (None, "cornerRES.lib is not readable"),
    (".LIB res_typ\n.param rsh_rhigh = 1360\n.ENDL res_typ\n", "rsh_rppd in res_typ"),
    (".LIB res_bcs\n.param rsh_rppd = 234.0\n.ENDL res_bcs\n", "has no res_typ section"),
    (".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n", "resistors_mod.lib is not readable"),
], ids=["no-corner-file", "no-sheet", "no-typical", "no-model-file"])
def test_a_kit_without_the_model_fails(monkeypatch, tmp_path, corners, message):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if corners is not None:
        (models / "cornerRES.lib").write_text(corners)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit_model.cache_clear()
    try:
        with pytest.raises(tech.TechError, match=message):
            kit_model("rppd")
    finally:
        monkeypatch.undo()
        kit_model.cache_clear()


# netlist and layout

@pytest.mark.parametrize("name", resistors.CELLS)
def test_the_mixer_cells(built, name):
    cell, gds, spice = built(lambda: resistors.build_cell(name))
    values = resistors.parameters(name)
    found = cards(spice)
    assert all("m=" not in " ".join(words) for words in found.values())
    real = [words for card, words in found.items() if not card.startswith("XRD")]
    assert len(real) == values["segments"] * values["branches"]
    assert all(f"w={values['w']}" in words for words in found.values())

    # every card drawn once, with its own body
    drawn = bodies(gds)
    assert sorted(drawn) == sorted(card[1:] for card in found)
    for card, words in found.items():
        (x, y, w_nm, l_nm), = drawn[card[1:]]
        params = dict(word.split("=") for word in words if "=" in word)
        assert (w_nm, l_nm) == (tech.to_nm(params["w"]), tech.to_nm(params["l"]))

    ports = labels(gds)
    assert set(ports) == set(cell.ports) and all(all(on) for on in ports.values())
    assert guards.check_cell(name, gds)[0]


def test_the_pair_is_common_centroid(built):
    cell, gds, _ = built(lambda: resistors.build_cell("load_res"))
    drawn = bodies(gds)
    centre = {branch: sum(x for card, ((x, *_),) in drawn.items() if card.startswith(f"R{branch}_")) / 8
              for branch in (1, 2)}
    assert centre[1] == pytest.approx(centre[2], abs=1e-6)
    assert [card[:2] for card in cell.slots] == ["RD", "R1", "R2", "R2", "R1"] * 1 + ["R1", "R2", "R2", "R1"] * 3 + ["RD"]


def test_ends_named_as_one_net_are_joined(built, tmp_path):
    # the centre tap: both B ends carry CM, a resistance from IFP to IFN of two loads in series
    cell, gds, spice = built(lambda: resistors.build_cell("load_res"))
    assert cell.ports == ["IFP", "CM", "IFN", "VSS"]
    value = dc_resistance(tmp_path / "tap", spice, "load_res", ["IFP", "CM", "IFN", "VSS"], "IFP", "IFN", floating=["CM"])
    assert value == pytest.approx(2 * cell.resistance, rel=1e-3)


# value against a DC simulation of the cell's own netlist at tt, the second method

@pytest.mark.parametrize("name", resistors.CELLS)
def test_value_against_simulation(built, tmp_path, name):
    cell, _, spice = built(lambda: resistors.build_cell(name))
    asked = parse_value(resistors.parameters(name)["value"])
    ports = resistors.parameters(name)["ports"]
    nodes = [ports[port] for port in ("A1", "B1", "A2", "B2", "SUB")]
    nodes = list(dict.fromkeys(nodes))
    simulated = dc_resistance(tmp_path, spice, name, nodes, ports["A1"], ports["B1"])
    assert simulated == pytest.approx(asked, rel=0.01)
    assert simulated == pytest.approx(cell.resistance, rel=1e-3)


def test_a_length_gives_the_simulated_value(built, tmp_path):
    cell, _, spice = built(lambda: gisqr.resistor("rppd", length="3.005u", w="0.5u", segments=3, name="by_length"))
    simulated = dc_resistance(tmp_path, spice, "by_length", ["A", "B", "SUB"], "A", "B")
    assert simulated == pytest.approx(cell.resistance, rel=1e-3)
    assert cell.resistance == pytest.approx(3 * segment_value("rppd", 500, 3005))


def test_the_corner_sheet_resistance_moves_the_value(built, tmp_path):
    # the bcs and wcs corners hold 0.9 and 1.1 of the typical sheet resistance, the ends stay put
    cell, _, spice = built(lambda: resistors.build_cell("bias_res"))
    nodes = ["GP", "VB", "GN", "VSS"]
    low = dc_resistance(tmp_path / "bcs", spice, "bias_res", nodes, "GP", "VB", corner="res_bcs")
    high = dc_resistance(tmp_path / "wcs", spice, "bias_res", nodes, "GP", "VB", corner="res_wcs")
    assert low < cell.resistance < high
    assert low / cell.resistance == pytest.approx(0.9, abs=0.01)
    assert high / cell.resistance == pytest.approx(1.1, abs=0.01)


# the guard check on resistors

def test_a_dummy_head_cut_from_the_ring_fails(built):
    cell, gds, _ = built(lambda: resistors.build_cell("bias_res"))
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal = layout.layer(*tech.layer("Metal1.drawing"))
    dummy = next(i for i in top.each_inst() if i.property(DEVICE_PROPERTY) == "RD2").bbox()
    gap = db.Region(db.Box(dummy.left - 100, dummy.top + 50, dummy.right + 100, dummy.top + 250))
    kept = db.Region(top.shapes(metal)) - gap
    top.shapes(metal).clear()
    top.shapes(metal).insert(kept)
    options = db.SaveLayoutOptions()
    options.gds2_write_cell_properties = True
    layout.write(str(gds), options)
    assert guards.check_cell("bias_res", gds) == (False, "bias_res: dummy RD2 gate not on VSS (its net carries no label)")


@pytest.mark.parametrize("branches,style", [(1, "common_centroid"), (2, "common_centroid"), (2, "interdigitated")])
def test_segments_left_open_make_a_row_near_a_square(built, branches, style):
    cell, _, _ = built(lambda: gisqr.resistor("rppd", value="20k", w="1u", branches=branches, style=style,
                                              name=f"open_{branches}_{style}"))
    box = cell.bbox()
    assert 0.5 < box.width() / box.height() < 2.0
    if branches == 2 and style == "common_centroid":
        assert cell.segments % 2 == 0
    assert cell.resistance == pytest.approx(20e3, rel=0.005)
