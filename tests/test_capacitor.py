import math
import re
import shutil

import klayout.db as db
import pytest

from gisqr import netlist, tech
from gisqr.blocks import capacitors
from gisqr.cell import DEVICE_PROPERTY
from gisqr.primitives.capacitor import (CapacitorError, capacitance, capacitor, farads, gap, kit_model, plan, rectangle,
                                       least_side, requirements)

from conftest import device_boxes, printed, refused_before_drawing, run_ngspice

# the perimeter term is 0.5 % of a 28 um unit, so this tolerance tells it apart
TOLERANCE = 0.001


def cards(spice):
    """The cap_cmim cards of a netlist: (name, nodes, params)."""
    found = []
    for line in spice.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper().startswith("XC"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nodes, params))
    return found


def mims(gds):
    """MIM boxes of each tagged instance, in um, by the device it is tagged with."""
    return device_boxes(gds, "MIM.drawing")


def pin_labels(gds):
    """Label text -> [(metal, on drawn metal)] on the TopMetal1 and Metal5 pin layers."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for metal in ("TopMetal1", "Metal5"):
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(f"{metal}.drawing"))))
        for shape in top.shapes(layout.layer(*tech.layer(f"{metal}.pin"))).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
                found.setdefault(shape.text.string, []).append((metal, on_metal))
    return found


def simulate(folder, spice, cell, corner="typ"):
    """Capacitance in F from A to B of the cell's own netlist, by an AC run at 1 MHz."""
    deck = f"""capacitance of {cell.name} at cap_{corner}
.lib cornerCAP.lib cap_{corner}
.include {spice}
xdut plus 0 {cell.name}
vsource plus 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let measured = -imag(i(vsource)) / (2 * pi * real(frequency))
print measured
.endc
.end
"""
    output = run_ngspice(folder, deck)
    assert not re.search(r"^(Error|PPerror|ERROR)", output, re.M), output[-2000:]
    return printed(output, "measured")


def small_case():
    return capacitor(value="0.3p", unit="5u", name="small_cap")


@pytest.mark.parametrize("name", capacitors.CELLS)
def test_the_mixer_cells(built, name):
    values = capacitors.parameters(name)
    cell, gds, spice = built(lambda: capacitors.build_cell(name))
    ports = [values["ports"]["A"], values["ports"]["B"]]
    assert cell.ports == ports
    assert netlist.subckt_ports(spice.read_text(), name) == ports

    # one card for each unit, top plate first, no m=
    found = cards(spice)
    assert len(found) == cell.units == cell.rows * cell.columns
    assert cell.rows <= cell.columns <= 2 * cell.rows
    side = netlist.length(round(cell.side * 1000))
    for _, nodes, params in found:
        assert nodes == ports + ["cap_cmim"]
        assert params == {"w": side, "l": side}
    assert " m=" not in spice.read_text()

    # one MIM of the drawn side in each tagged instance, and none loose
    drawn, loose = mims(gds)
    assert loose == 0
    assert sorted(drawn) == sorted(card[0][1:] for card in found)
    for boxes in drawn.values():
        assert [(round(box.width(), 3), round(box.height(), 3)) for box in boxes] == [(cell.side, cell.side)]

    labels = pin_labels(gds)
    assert labels == {ports[0]: [("TopMetal1", True)], ports[1]: [("Metal5", True)]}


@pytest.mark.parametrize("name", capacitors.CELLS)
def test_each_cell_gives_at_least_its_value_within_a_fraction_of_a_percent(name):
    values = capacitors.parameters(name)
    units, _, _, side_nm = plan(values["value"], values["unit"])
    asked = farads(values["value"])
    given = units * capacitance(side_nm / 1000)
    assert asked <= given < asked * 1.002
    # one grid step less would fall short
    assert units * capacitance(side_nm / 1000 - tech.GRID_NM / 1000) < asked


def test_the_bypass_stays_above_ten_picofarads_at_the_low_corner():
    values = capacitors.parameters("bypass_cap")
    units, _, _, side_nm = plan(values["value"], values["unit"])
    model = kit_model()
    assert model["area"]["bcs"] == pytest.approx(0.9 * model["area"]["typ"], rel=1e-12)
    assert units * capacitance(side_nm / 1000, "bcs") >= 10e-12


@pytest.mark.parametrize("name", list(capacitors.CELLS) + ["small_cap"])
def test_reported_capacitance_against_an_ac_run(built, tmp_path, name):
    cell, _, spice = built(small_case if name == "small_cap" else lambda: capacitors.build_cell(name))
    measured = simulate(tmp_path / "ac", spice, cell)
    assert cell.capacitance == pytest.approx(measured, rel=TOLERANCE)

    # the tolerance would catch the perimeter term left out or the area counted twice
    model = kit_model()
    area = cell.units * model["area"]["typ"] * cell.side ** 2
    assert abs(area - measured) > 3 * TOLERANCE * measured
    assert abs(2 * area + cell.units * 4 * model["sidewall"] * cell.side - measured) > 3 * TOLERANCE * measured


def test_the_bypass_at_cap_bcs_in_an_ac_run(built, tmp_path):
    cell, _, spice = built(lambda: capacitors.build_cell("bypass_cap"))
    measured = simulate(tmp_path / "ac", spice, cell, corner="bcs")
    assert measured >= 10e-12
    assert cell.units * capacitance(cell.side, "bcs") == pytest.approx(measured, rel=TOLERANCE)


def test_counts_fill_a_rectangle_no_longer_than_twice_its_height():
    assert rectangle(1) == (1, 1, 1)
    assert rectangle(2) == (2, 1, 2)
    assert rectangle(3) == (4, 2, 2)
    assert rectangle(5) == (6, 2, 3)
    assert rectangle(7) == (8, 2, 4)
    assert rectangle(10) == (12, 3, 4)
    assert rectangle(13) == (15, 3, 5)


def test_requirements_name_the_drawn_unit():
    assert requirements("2p", "28u") == [("cmim", {"w": "25.77u", "l": "25.77u"})]


@pytest.mark.parametrize("arguments,side", [
    (dict(value="9f", unit="2.4u"), 2.4),
    (dict(value="7.9997p", unit="72.975u"), 72.975),
], ids=["least-unit", "largest-unit"])
def test_just_inside_the_unit_limits_is_accepted(built, arguments, side):
    cell, gds, spice = built(lambda: capacitor(**arguments))
    assert (cell.units, cell.side) == (1, side)
    assert len(cards(spice)) == 1


def test_a_value_just_inside_the_chip_budget_is_accepted():
    units, _, _, side_nm = plan("263p", "28u")
    assert units * (side_nm / 1000) ** 2 <= tech.rule("Mim_gR")


BAD = [
    (dict(device="nokit"), "device: 'nokit' is not a capacitor that gisqr draws in ihp-sg13g2 (known: cap_cmim)"),
    (dict(device="cap_rfcmim"), "device: 'cap_rfcmim' is not a capacitor"),
    (dict(value="2x"), "value: '2x' is not a capacitance"),
    (dict(value=-1), "value: -1 is not a positive capacitance"),
    (dict(value="-2p"), "value: '-2p' is not a positive capacitance"),
    (dict(value=0), "value: 0 is not a positive capacitance"),
    (dict(value=None), "value: None is not a capacitance"),
    (dict(value=True), "value: True is not a capacitance"),
    (dict(value=float("inf")), "value: inf is not a positive capacitance"),
    (dict(value="263.5p"), "value: 263.5p needs more than the kit's recommended 174800 um2 of MIM on a chip"),
    (dict(value="8.98f", unit="2.4u"), "value: 8.98f needs a unit of 2.395u, under the least side 2.4u"),
    (dict(value="10f", unit="2.5u"), "unit: 2.5u gives 2 units of 1.775u for 10f, under the least side 2.4u"),
    (dict(unit="1.135u"), "unit: 1.135u is under 2.4u"),
    (dict(unit="1.14u"), "unit: 1.14u is under 2.4u"),
    (dict(unit="2.395u"), "unit: 2.395u is under 2.4u"),
    (dict(unit="72.98u"), "unit: 72.98u gives 8.001 pF a unit, over the kit's cmim_maxC of 8 pF"),
    (dict(unit="75.005u"), "unit: 75.005u gives a MIM of 5625.8 um2, over the kit's 5625 um2"),
    (dict(unit="10.002u"), "unit: 10.002u is off the kit's 5 nm grid"),
    (dict(unit="wide"), "unit: 'wide' is not a length"),
    (dict(unit=None), "unit: None is not a length"),
    (dict(ports={"C": "X"}), "ports: C not among A, B"),
    (dict(ports={"A": "X", "B": "X"}), "ports: A and B share the name X"),
    (dict(ports="A"), "ports: 'A' must be a dict"),
    (dict(ports={"A": "two words"}), "ports: 'two words' is not a net name"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[f"{m.split(':')[0]}-{list(c.values())[0]}" for c, m in BAD])
def test_bad_input_refused_before_drawing(pcell_cache, tmp_path, monkeypatch, change, message):
    arguments = dict(device="cap_cmim", value="2p", unit="28u")
    arguments.update(change)
    assert message in refused_before_drawing(monkeypatch, tmp_path, lambda: capacitor(**arguments), CapacitorError)


def test_unknown_cell_of_the_block():
    with pytest.raises(KeyError, match="not one of the capacitor cells"):
        capacitors.parameters("tail_units")


def kit_copy(tmp_path):
    folder = tmp_path / "models"
    source = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    folder.mkdir()
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(source / name, folder / name)
    return folder


def test_the_kit_copy_reads_as_the_kit(tmp_path):
    assert kit_model(kit_copy(tmp_path)) == kit_model()


@pytest.mark.parametrize("name,old,new,message", [
    ("cornerCAP.lib", None, None, "cornerCAP.lib is not readable"),
    ("capacitors_mod.lib", None, None, "capacitors_mod.lib is not readable"),
    ("cornerCAP.lib", ".LIB cap_bcs", ".LIB cap_best", "cornerCAP.lib has no cap_bcs section"),
    ("cornerCAP.lib", ".param cap_carea = 1.1*1.5E-15", ".param cap_area = 1.1*1.5E-15", "cornerCAP.lib has no cap_carea in its cap_wcs"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5F-15", "cornerCAP.lib: cap_carea of cap_typ = 1.5F-15 is not"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=forty", "capacitors_mod.lib: CJSW of cmim_core = forty is not"),
    ("capacitors_mod.lib", "CJSW=40E-18", "", "capacitors_mod.lib: cmim_core has no CJSW"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-15", "capacitors_mod.lib: cmim_core does not take CJ from cap_carea"),
    ("capacitors_mod.lib", ".model cmim_core", ".model cmim_other", "capacitors_mod.lib has no .model cmim_core"),
], ids=["no-corners", "no-models", "no-bcs", "no-carea", "garbled-carea", "garbled-cjsw", "no-cjsw", "cj-typed", "no-model"])
def test_a_missing_or_garbled_kit_file_fails_and_names_it(tmp_path, name, old, new, message):
    folder = kit_copy(tmp_path)
    path = folder / name
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    with pytest.raises(tech.TechError) as raised:
        kit_model(folder)
    assert message in str(raised.value)
    assert str(folder) in str(raised.value)


def test_the_gap_comes_from_the_rules():
    # wide Metal5 space between plates that stand Mim_c out of their MIMs
    assert gap() == pytest.approx(2 * tech.rule("Mim_c") + tech.rule("Mn_f"))
    assert gap() >= tech.rule("Mim_b")
    assert math.isclose(least_side(), 2.4)
