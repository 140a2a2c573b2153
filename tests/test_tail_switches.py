import importlib.util
import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import sources, tail_switches
from gisqr.blocks.tail_switches import TailSwitchError, rows_of
from gisqr.cell import guards_path
from gisqr.checks import guards
from gisqr.primitives.units import track_pitch

from conftest import compare, labels, refused_before_drawing, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tail_switches"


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


def pin_box(cell, net):
    (metal, box), = cell.pins[net]
    return metal, box


def drain_x(cell, bits=6):
    return {f"D{k}": pin_box(cell, f"D{k}")[1].center().x for k in range(bits)}


def cuts_in(gds, layer, box):
    layout = db.Layout()
    layout.read(str(gds))
    cuts = db.Region(layout.top_cell().shapes(layout.layer(*tech.layer(layer))))
    return cuts.inside(db.Region(box.to_itype(layout.dbu))).count()


def spec_file(tmp_path, switch_bits=6, unit_bits=6, drop=None):
    values = {"bits": switch_bits, "w": '"2u"', "l": '"0.13u"'}
    values.pop(drop, None)
    lines = ["[tail_units]", f"bits = {unit_bits}", "", "[tail_switches]"] + [f"{k} = {v}" for k, v in values.items()]
    path = tmp_path / "specs.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_spec_cell(built):
    cell, gds, spice = built(lambda: tail_switches.build_cell("tail_switches"))
    values = tail_switches.parameters("tail_switches")
    drains = [f"D{k}" for k in range(6)]
    gates = [f"TAIL{k}" for k in range(6)]
    assert cell.ports == drains + ["S"] + gates + ["VSS"]
    assert netlist.subckt_ports(spice.read_text(), "tail_switches") == cell.ports
    assert compare(gds, spice) == []
    devices = netlist.read_devices(spice.read_text())
    assert [d["name"] for d in devices] == [f"XMS{k}" for k in range(6)]
    for k, device in enumerate(devices):
        assert device["nodes"] == [f"D{k}", f"TAIL{k}", "S", "VSS"]
        assert device["model"] == "sg13_lv_nmos" and device["m"] is None
        assert device["l_nm"] == tech.to_nm(values["l"])
        assert device["ng"] == 2 * 2 ** k
        assert device["w_nm"] == tech.to_nm(values["w"]) * 2 * 2 ** k
    found = labels(gds)
    assert set(found) == set(cell.ports) and all(all(on) for on in found.values())
    assert {net: pin_box(cell, net)[0] for net in cell.ports} == {**{net: "Metal3" for net in drains + ["S"] + gates},
                                                                 "VSS": "Metal1"}


@pytest.mark.parametrize("bits", [1, 3, 6, 8])
def test_switch_sizes_keep_the_bit_ratio(built, bits):
    cell, gds, spice = built(lambda: tail_switches.tail_switches(bits=bits, w="1u"))
    assert compare(gds, spice) == []
    devices = netlist.read_devices(spice.read_text())
    assert len(devices) == bits
    for k, device in enumerate(devices):
        assert device["w_nm"] == devices[0]["w_nm"] * 2 ** k
        assert device["ng"] == devices[0]["ng"] * 2 ** k
    assert (devices[0]["w_nm"], devices[0]["ng"]) == (2000, 2)


def test_no_label_but_the_ports(built):
    cell, gds, _ = built(lambda: tail_switches.tail_switches())
    found = texts(gds)
    assert set(found) == set(cell.ports)
    assert all(layer.endswith((".pin", ".text")) for layers in found.values() for layer in layers)


def test_drain_lines_face_the_unit_array(pcell_cache):
    units = sources.build_cell("tail_units")
    switches = tail_switches.build_cell("tail_switches")
    left, right = drain_x(units), drain_x(switches)

    # the same order and pitch: D5 leftmost, D0 rightmost in both cells
    for lines in (left, right):
        assert sorted(lines, key=lines.get) == [f"D{k}" for k in reversed(range(6))]
        steps = [lines[f"D{k}"] - lines[f"D{k + 1}"] for k in range(5)]
        assert steps == pytest.approx([track_pitch()] * 5, abs=1e-6)

    # placed side by side, every strap from one cell's line to the other's is as long as the next
    lengths = [(switches.bbox().right - right[net]) + (left[net] - units.bbox().left) for net in right]
    assert max(lengths) - min(lengths) == pytest.approx(0, abs=1e-6)

    # the drain lines are the switches' rightmost Metal3, and no longer than the unit array's
    metal3 = db.Region(switches.top.shapes(switches.layout.layer(*tech.layer("Metal3.drawing")))).merged()
    lines = [pin_box(switches, f"D{k}")[1].to_itype(switches.layout.dbu) for k in range(6)]
    others = [polygon.bbox() for polygon in metal3.each() if polygon.bbox() not in lines]
    assert others and max(box.right for box in others) < min(box.left for box in lines)
    assert pin_box(switches, "D0")[1].height() <= pin_box(units, "D0")[1].height()


def test_every_row_reaches_its_drain_line_and_the_stripe(built):
    cell, gds, _ = built(lambda: tail_switches.tail_switches())
    rows = 0
    for k in range(6):
        count = len(rows_of("MS", 2 ** k))
        assert cuts_in(gds, "Via2.drawing", pin_box(cell, f"D{k}")[1]) == count
        rows += count
    assert rows == 1 + 1 + 1 + 2 + 4 + 8
    stripe = cuts_in(gds, "Via2.drawing", pin_box(cell, "S")[1])
    assert stripe > rows and stripe % rows == 0


def test_ring_declared_and_found(built):
    cell, gds, _ = built(lambda: tail_switches.tail_switches(name="ringed_switches"))
    declared = json.loads(guards_path(gds).read_text())
    assert declared == {"cell": "ringed_switches", "dummies": [], "rings": [
        {"kind": "substrate_ring", "net": "VSS", "encloses": [f"MS{k}" for k in range(6)]},
    ]}
    passed, line = guards.check_cell(cell.name, gds)
    assert passed, line


def test_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(tail_switches.requirements("tail_switches"))
    before = pcells.runs
    tail_switches.build_cell("tail_switches")
    assert pcells.runs == before


def load_bench_netlist():
    spec = importlib.util.spec_from_file_location("tail_switches_netlist", BENCH / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench(folder, deck, corner):
    folder.mkdir(parents=True)
    assert load_bench_netlist().main([str(folder)]) == 0
    shutil.copy(BENCH / f"corner_{corner}.inc", folder / "corner.inc")
    return run_ngspice(folder, (BENCH / deck).read_text())


@pytest.mark.parametrize("corner", ["slow_hot", "slow_cold"])
def test_every_bit_drops_under_10_mv_at_the_slow_corners(pcell_cache, tmp_path, corner):
    output = bench(tmp_path / corner, "on.sp", corner)
    found = {int(match.group(1)): (float(match.group(2)), float(match.group(3)))
             for match in re.finditer(r"^tail_on bit (\d) current_ua (\S+) per_unit_ua \S+ drop_mv (\S+)", output, re.M)}
    assert sorted(found) == list(range(6)), output[-2000:]
    for k, (current, drop) in found.items():
        assert 0 < drop < 10
        assert current / 2 ** k == pytest.approx(found[0][0], rel=1e-3)
    assert found[5][0] > 500


def test_off_leakage_is_under_a_hundredth_of_a_unit_at_fast_cold(pcell_cache, tmp_path):
    output = bench(tmp_path / "fast_cold", "off.sp", "fast_cold")
    match = re.search(r"^tail_off total_na (\S+)", output, re.M)
    assert match, output[-2000:]
    assert 0 < float(match.group(1)) < 200


def test_an_unknown_cell_is_refused():
    with pytest.raises(KeyError, match="lo_pair is not one of the tail switch cells tail_switches"):
        tail_switches.parameters("lo_pair")


def test_a_spec_without_w_is_refused(tmp_path):
    with pytest.raises(KeyError, match=r"\[tail_switches\] lacks w"):
        tail_switches.parameters("tail_switches", spec_file(tmp_path, drop="w"))


@pytest.mark.parametrize("switch_bits,unit_bits", [(5, 6), (6, 5)])
def test_bits_other_than_the_unit_array_are_refused_before_drawing(monkeypatch, tmp_path, switch_bits, unit_bits):
    path = spec_file(tmp_path, switch_bits, unit_bits)
    text = refused_before_drawing(monkeypatch, tmp_path, lambda: tail_switches.build_cell("tail_switches", path),
                                  TailSwitchError)
    assert text.startswith(f"{path} [tail_switches]: bits: {switch_bits} differs from the {unit_bits} bits of [tail_units]")


BAD = [
    (dict(bits=0), "bits: 0 is not a whole number from 1 to 8"),
    (dict(bits=9), "bits: 9 is not a whole number from 1 to 8"),
    (dict(bits=6.0), "bits: 6.0 is not a whole number"),
    (dict(bits=True), "bits: True is not a whole number"),
    (dict(bits="6"), "bits: '6' is not a whole number"),
    (dict(w="0.29u"), "w: 0.29u is under 0.3u, the narrowest finger that the unit rows draw clean"),
    (dict(w="0.145u"), "w: 0.145u is under the kit's minimum of 0.15u"),
    (dict(w="10.005u"), "w: 10.005u is over the kit's maximum of 10u"),
    (dict(w="2.002u"), "w: 2.002u is off the kit's 5 nm grid"),
    (dict(w="wide"), "w: 'wide' is not a length"),
    (dict(l="0.125u"), "l: 0.125u is under the kit's minimum of 0.13u"),
    (dict(l="10.005u"), "l: 10.005u is over the kit's maximum of 10u"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[m.split(":")[0] + "-" + str(list(c.values())[0]) for c, m in BAD])
def test_bad_input_refused_before_drawing(monkeypatch, tmp_path, change, message):
    text = refused_before_drawing(monkeypatch, tmp_path, lambda: tail_switches.tail_switches(**change), TailSwitchError)
    assert text.startswith(message.split(":")[0] + ":")
    assert message in text


@pytest.mark.parametrize("arguments", [
    dict(bits=2, w="0.3u"),
    dict(bits=1, w="10u"),
    dict(bits=1, l="10u"),
], ids=["narrowest", "widest", "longest"])
def test_just_inside_the_limits_is_accepted(built, arguments):
    cell, gds, spice = built(lambda: tail_switches.tail_switches(**arguments))
    assert compare(gds, spice) == []
