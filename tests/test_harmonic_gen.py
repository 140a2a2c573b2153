import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import capacitors, harmonic_gen, pairs, resistors
from gisqr.cell import straps_path

from conftest import drawn_as_listed, labels, mos_cards


@pytest.fixture(scope="module")
def cell_files(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("harmonic_gen")
    cell = harmonic_gen.build_cell()
    return cell, cell.gds(folder / "harmonic_gen.gds"), cell.spice(folder / "harmonic_gen.spice")


def test_ports_and_pins(cell_files):
    cell, gds, spice = cell_files
    assert netlist.subckt_ports(spice.read_text(), "harmonic_gen") == harmonic_gen.PORTS
    # labels on Metal1 to Metal3 are the parts' own pins, which absorb leaves out
    assert labels(gds) == {}
    for port in harmonic_gen.PORTS:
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
    pcells.prepare(harmonic_gen.requirements())
    before = pcells.runs
    harmonic_gen.build_cell()
    assert pcells.runs == before


def test_each_bit_strap_joins_its_switch_to_its_units(cell_files):
    cell, gds, _ = cell_files
    layout = db.Layout()
    layout.read(str(gds))
    metal = db.Region(layout.top_cell().shapes(layout.layer(*tech.layer("Metal4.drawing"))))
    for k in range(6):
        strap = cell.straps[f"D{k}"]
        _, left = cell.parts["tail_switches"].pins[f"D{k}"][0]
        _, right = cell.parts["tail_units"].pins[f"D{k}"][0]
        dx_left = cell.places["tail_switches"][0]
        dx_right = cell.places["tail_units"][0]
        assert strap.left <= left.left + dx_left + 1e-6 and strap.right >= right.right + dx_right - 1e-6
        assert not metal.interacting(db.Region(strap.to_itype(layout.dbu))).is_empty()
    # one strap for each bit, each in its own band
    bands = sorted((strap.bottom, strap.top) for strap in cell.straps.values())
    assert all(first[1] < second[0] for first, second in zip(bands, bands[1:]))


def test_the_straps_file_holds_each_bit_strap(cell_files):
    cell, gds, _ = cell_files
    table = json.loads(straps_path(gds).read_text())
    assert table["cell"] == "harmonic_gen" and sorted(table["straps"]) == [f"D{k}" for k in range(6)]
    for net, box in cell.straps.items():
        assert table["straps"][net] == pytest.approx({"left": box.left, "bottom": box.bottom,
                                                      "right": box.right, "top": box.top}, abs=5e-4)


def test_the_tail_bit_fault_cuts_the_built_cell(cell_files, tmp_path):
    _, gds, _ = cell_files
    copy = tmp_path / gds.name
    shutil.copy(gds, copy)
    shutil.copy(straps_path(gds), straps_path(copy))
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, str(root / "tests" / "faults" / "open_tail_bit.py"), str(copy)],
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(root)))
    assert result.returncode == 0, result.stderr
    assert "cut the strap of D3" in result.stdout


@pytest.mark.parametrize("make,ports", [
    (lambda: capacitors.build_cell("lo_coupling", ports={"A": "GP", "B": "LOP"}, cell_name="part"), ["GP", "LOP"]),
    (lambda: resistors.build_cell("bias_res", ports={"A1": "GP", "A2": "GN", "B1": "VB", "B2": "VB", "SUB": "VSS"},
                                  cell_name="part"), ["GP", "VB", "GN", "VSS"]),
    (lambda: pairs.build_cell("lo_pair", ports={"G1": "GP", "G2": "GN"}, cell_name="part"), ["D", "GP", "GN", "S", "B"]),
], ids=["capacitor", "resistor", "pair"])
def test_a_part_takes_its_own_name_and_ports(built, make, ports):
    cell, _, spice = built(make)
    assert cell.name == "part" and cell.ports == ports
    assert netlist.subckt_ports(spice.read_text(), "part") == ports


def test_the_replica_matches_the_lo_finger(cell_files):
    _, _, spice = cell_files
    cards = mos_cards(spice)
    nodes, w_nm, l_nm, ng = cards["replica_MR"]
    _, finger_w, finger_l, finger_ng = cards["lo_pair_M1"]
    assert l_nm == finger_l and w_nm / ng == finger_w / finger_ng
    assert nodes[:3] == ["VB", "VB", "REP"]
