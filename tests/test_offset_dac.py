import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from gisqr import netlist, pcells, tech
from gisqr.blocks import offset_dac, sources

from conftest import drawn_as_listed, labels, mos_cards, refused_before_drawing, spec_copy

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "offset_dac"


def spec_file(tmp_path, drop=None, change=None):
    return spec_copy(tmp_path, "offset_dac", drop, change)


@pytest.fixture(scope="module")
def cell_files(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_dac")
    cell = offset_dac.build_cell()
    return cell, cell.gds(folder / "offset_dac.gds"), cell.spice(folder / "offset_dac.spice")


def test_ports_and_pins(cell_files):
    cell, gds, spice = cell_files
    assert offset_dac.PORTS == ["IFP", "IFN", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "OFS_HALF", "IBIAS", "VDD", "VSS"]
    assert netlist.subckt_ports(spice.read_text(), "offset_dac") == offset_dac.PORTS
    assert labels(gds) == {}
    for port in offset_dac.PORTS:
        assert [metal for metal, _ in cell.pins[port]] == ["Metal4"], port


def test_every_mos_card_is_drawn_and_no_card_has_m(cell_files):
    _, gds, spice = cell_files
    drawn_as_listed(gds, spice)


def test_the_sinks_and_the_diode_take_the_unit(cell_files):
    _, _, spice = cell_files
    values = offset_dac.parameters()
    cards = mos_cards(spice)
    unit = (tech.to_nm(values["unit_w"]), tech.to_nm(values["unit_l"]))
    fingers = values["unit_fingers"]
    for j in range(offset_dac.ARRAY_BITS):
        nodes, w_nm, l_nm, ng = cards[f"sinks_MB{j}"]
        assert nodes == [f"D{j}", "NB", "VSS", "VSS"]
        assert (w_nm / ng, l_nm, ng) == (*unit, fingers * 2 ** j)
    count = offset_dac.currents(values, sources.parameters("tail_units"))["diode_units"]
    assert count == 18
    assert cards["diode_M0"][0] == ["NB", "NB", "VSS", "VSS"] and cards["diode_M0"][3] == fingers * count
    assert cards["diode_M1"][0] == ["DX", "NB", "VSS", "VSS"] and cards["diode_M1"][3] == fingers
    assert cards["reference_MR"][0] == ["PD", "IBIAS", "VSS", "VSS"]
    assert cards["pmos_mirror_M0"][0] == ["PD", "PD", "VDD", "VDD"]
    assert cards["pmos_mirror_M1"][0] == ["NB", "PD", "VDD", "VDD"]


def sinks_on(cards, code, half):
    """Sinks that the switches join to IFP and to IFN at a code, from the netlist's gates."""
    high = {f"OFS{k}": (code >> k) & 1 for k in range(offset_dac.BITS)}
    high.update({f"OFS{k}B": 1 - ((code >> k) & 1) for k in range(offset_dac.BITS)})
    high.update({"OFS_HALF": half, "HALFB": 1 - half, "VDD": 1, "VSS": 0})
    units = {f"D{j}": 2 ** j for j in range(offset_dac.ARRAY_BITS)}
    units["DX"] = 1
    found = {"IFP": 0, "IFN": 0}
    for name, (nodes, _, _, _) in cards.items():
        if name.startswith("switches_") and high[nodes[1]]:
            found[nodes[0]] += units[nodes[2]]
    return found


def test_every_code_steers_the_sinks_to_its_level(cell_files):
    _, _, spice = cell_files
    cards = mos_cards(spice)
    for half in (0, 1):
        for code in range(32):
            found = sinks_on(cards, code, half)
            assert found["IFP"] + found["IFN"] == 64, (code, half)
            # a sink on IFN lowers V(IFN) and so raises the level; one LSB is four sinks
            assert (found["IFN"] - found["IFP"]) / 4 == code - 15.5 - 0.5 * half, (code, half)


def test_the_switches_take_the_spec_size(cell_files):
    _, _, spice = cell_files
    values = offset_dac.parameters()
    switches = {name: card for name, card in mos_cards(spice).items() if name.startswith("switches_")}
    assert len(switches) == 2 * len(offset_dac.SINKS)
    for name, (nodes, w_nm, l_nm, ng) in switches.items():
        assert nodes[3] == "VSS" and ng == 2 * offset_dac.switch_units(nodes[2].removeprefix("D")), name
        assert (w_nm / ng, l_nm) == (tech.to_nm(values["switch_w"]), tech.to_nm(values["switch_l"])), name


def test_the_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(offset_dac.requirements())
    before = pcells.runs
    offset_dac.build_cell()
    assert pcells.runs == before


@pytest.mark.parametrize("key", offset_dac.REQUIRED)
def test_a_missing_key_is_refused_by_name(monkeypatch, tmp_path, key):
    path = spec_file(tmp_path, drop=key)
    message = refused_before_drawing(monkeypatch, tmp_path, lambda: offset_dac.build_cell(path), KeyError)
    assert "[offset_dac]" in message and key in message and str(path) in message


BAD = [
    (("unit_current", '"0.3u"'), "unit_current: 0.3u takes 13.7 diode units"),
    (("unit_current", '"0.225u"'), "unit_current: 0.225u takes 18.2 diode units"),
    (("unit_current", '"0.23 uA"'), "unit_current: '0.23 uA' is not a current"),
    (("unit_current", '"-0.228u"'), "unit_current: '-0.228u' is not a current"),
    (("unit_current", "0.228"), "unit_current: 0.228 is not a current"),
    (("unit_current", '"0.05u"'), "not a whole number from 1 to 64"),
    (("unit_fingers", "3"), "unit_fingers: 3 is odd"),
    (("reference_fingers", "2.0"), "reference_fingers: 2.0 must be a whole number"),
    (("unit_w", '"0.2u"'), "unit_w: 0.2u is under 0.3u"),
    (("unit_l", '"11u"'), "unit_l: 11u is over the kit's maximum"),
    (("pmos_l", '"0.1u"'), "pmos_l: 0.1u is under the kit's minimum"),
    (("switch_w", '"0.503u"'), "switch_w: 0.503u is off the kit's"),
    (("pmos_ratio", "[4]"), "pmos_ratio: [4] must be two unit counts"),
    (("pmos_ratio", "[4, 0]"), "pmos_ratio[1]: 0 must be a whole number"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[change[0] + "-" + change[1] for change, _ in BAD])
def test_a_bad_table_is_refused_by_key(monkeypatch, tmp_path, change, message):
    path = spec_file(tmp_path, change=change)
    found = refused_before_drawing(monkeypatch, tmp_path, lambda: offset_dac.build_cell(path),
                                   offset_dac.OffsetDacError)
    assert message in found and str(path) in found and "[offset_dac]" in found


def test_a_whole_diode_count_just_inside_the_tolerance_is_taken(tmp_path):
    values = dict(offset_dac.parameters())
    tail = sources.parameters("tail_units")
    branch = offset_dac.currents(values, tail)["branch"]
    values["unit_current"] = f"{branch / 18 / 1.0099 * 1e6:.6f}u"
    assert offset_dac.currents(values, tail)["diode_units"] == 18
    values["unit_current"] = f"{branch / 18 / 1.0103 * 1e6:.6f}u"
    with pytest.raises(offset_dac.OffsetDacError, match="unit_current"):
        offset_dac.currents(values, tail)


# the level bench's post script

def load_levels():
    spec = importlib.util.spec_from_file_location("bench_offset_dac_levels", BENCH / "levels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


levels = load_levels()
UNIT = 0.228e-6
LOAD = 2900.0


def log_text(unit=UNIT, moved=None, errors=None, jumps=None, half_shift=0.0, hand=1.0, drop=(), extra=(), swap=False):
    """A level deck's log of an exact DAC: `errors` adds LSB to levels by (code, half), `jumps` to the levels of
    one half from a code up, `half_shift` to every level with OFS_HALF high, `moved` LSB to compliance points by
    (level, code); `hand` scales the unit line."""
    lsb = 4 * unit
    lines = ["Circuit: offset DAC levels", ""]
    for half in (0, 1):
        for code in range(32):
            on_n = (2 * code + 1 - half) * unit
            jump = sum(size for (start, side), size in (jumps or {}).items() if side == half and code >= start)
            delta = ((errors or {}).get((code, half), 0.0) + jump + half_shift * half) * lsb / 2
            sink_n, sink_p = on_n + delta, 64 * unit - on_n - delta
            if swap:
                sink_n, sink_p = sink_p, sink_n
            line = f"offset_dac_level {code} {half} {sink_p:.9e} {sink_n:.9e} 3.6e-05"
            if (code, half) not in drop:
                lines.append(line)
    for level in ("0.7", "1.05"):
        for code in (0, 31):
            on_n = (2 * code + 1) * unit
            delta = (moved or {}).get((float(level), code), 0.0) * lsb / 2
            lines.append(f"offset_dac_compliance {level} {code} {64 * unit - on_n - delta:.9e} {on_n + delta:.9e}")
    if "unit" not in drop:
        lines.append(f"offset_dac_unit {unit * hand:.9e}")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def post(tmp_path, text, *options):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, str(BENCH / "levels.py"), str(path), "--load", str(LOAD), *options],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, figures


def test_an_exact_dac_reads_its_levels(tmp_path):
    result, figures = post(tmp_path, log_text())
    assert result.returncode == 0, result.stderr
    lsb_mv = 4 * UNIT * LOAD * 1e3
    assert float(figures["lsb_mv"]) == pytest.approx(lsb_mv, abs=1e-4)
    assert float(figures["level_h0_c00_mv"]) == pytest.approx(-15.5 * lsb_mv, abs=1e-3)
    assert float(figures["level_h0_c31_mv"]) == pytest.approx(15.5 * lsb_mv, abs=1e-3)
    assert float(figures["level_h1_c16_mv"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["level_h0_c16_ua"]) == pytest.approx(0.5 * 4 * UNIT * 1e6, abs=1e-4)
    assert float(figures["hand_ratio"]) == pytest.approx(1.0, abs=1e-4)
    assert float(figures["half_shift_lsb"]) == pytest.approx(0.5, abs=1e-4)
    assert abs(float(figures["step_error_max_lsb"])) < 1e-4
    assert float(figures["full_scale_ua"]) == pytest.approx(64 * UNIT * 1e6, abs=1e-3)
    assert float(figures["total_step_na"]) < 1e-3


HAND = [(1 / 1.099, True), (1 / 1.101, False), (1 / 0.901, True), (1 / 0.899, False), (0.5, False), (2.0, False)]


@pytest.mark.parametrize("hand,passes", HAND, ids=["ratio-1.099", "ratio-1.101", "ratio-0.901", "ratio-0.899",
                                                   "unit-halved", "unit-doubled"])
def test_the_hand_value_is_held_to_ten_percent(tmp_path, hand, passes):
    result, figures = post(tmp_path, log_text(hand=hand))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "times the hand value" in result.stderr


def test_swapped_if_pins_fail_the_hand_check(tmp_path):
    result, figures = post(tmp_path, log_text(swap=True))
    assert result.returncode == 1
    assert float(figures["hand_ratio"]) == pytest.approx(-1.0, abs=1e-4)
    assert "-1.000 times the hand value" in result.stderr


@pytest.mark.parametrize("size,passes", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_a_step_error_just_inside_and_past_the_limit(tmp_path, size, passes):
    result, figures = post(tmp_path, log_text(jumps={(10, 1): size}), "--half-limit", "1")
    assert (result.returncode == 0) == passes, result.stderr
    assert float(figures["step_error_max_lsb"]) == pytest.approx(size, abs=1e-4)
    assert (figures["step_error_code"], figures["step_error_half"]) == ("9", "1")


@pytest.mark.parametrize("first,second,code", [(0.2, 0.3, "19"), (0.3, 0.2, "4"), (0.2, -0.3, "19"), (-0.3, 0.2, "4")],
                         ids=["larger-second", "larger-first", "negative-second", "negative-first"])
def test_the_largest_step_error_is_found_in_either_order(tmp_path, first, second, code):
    result, figures = post(tmp_path, log_text(jumps={(5, 1): first, (20, 1): second}), "--half-limit", "1")
    assert result.returncode == 0, result.stderr
    assert float(figures["step_error_max_lsb"]) == pytest.approx(max(first, second, key=abs), abs=1e-4)
    assert figures["step_error_code"] == code


@pytest.mark.parametrize("first,second,expected",
                         [(0.1, 0.2, 0.2), (0.2, 0.1, 0.2), (-0.2, 0.1, -0.2), (0.1, -0.2, -0.2)])
def test_the_largest_level_error_is_found_in_either_order(tmp_path, first, second, expected):
    result, figures = post(tmp_path, log_text(errors={(3, 0): first, (25, 1): second}), "--half-limit", "1")
    assert result.returncode == 0, result.stderr
    assert float(figures["level_error_max_lsb"]) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("shift,passes", [(0.24, True), (0.26, False), (-0.24, True), (-0.26, False)])
def test_a_half_shift_just_inside_and_past_the_limit(tmp_path, shift, passes):
    result, figures = post(tmp_path, log_text(half_shift=shift))
    assert (result.returncode == 0) == passes, result.stderr
    assert float(figures["half_shift_lsb"]) == pytest.approx(0.5 - shift, abs=1e-4)
    assert abs(float(figures["step_error_max_lsb"])) < 1e-4


@pytest.mark.parametrize("first,second,expected", [(0.1, 0.2, 0.2), (0.2, 0.1, 0.2)],
                         ids=["larger-second", "larger-first"])
def test_the_largest_half_shift_error_is_found_in_either_order(tmp_path, first, second, expected):
    errors = {(7, 1): -first, (20, 1): -second}
    result, figures = post(tmp_path, log_text(errors=errors), "--step-limit", "1")
    assert result.returncode == 0, result.stderr
    assert float(figures["half_shift_error_max_lsb"]) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("size,passes", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_a_compliance_move_just_inside_and_past_the_limit(tmp_path, size, passes):
    result, figures = post(tmp_path, log_text(moved={(1.05, 31): size}))
    assert (result.returncode == 0) == passes, result.stderr
    assert float(figures["compliance_max_lsb"]) == pytest.approx(size, abs=1e-4)


@pytest.mark.parametrize("first,second,expected", [(0.3, -0.4, -0.4), (-0.4, 0.3, -0.4)],
                         ids=["larger-second", "larger-first"])
def test_the_largest_compliance_move_is_found_in_either_order(tmp_path, first, second, expected):
    result, figures = post(tmp_path, log_text(moved={(0.7, 0): first, (1.05, 31): second}))
    assert result.returncode == 0, result.stderr
    assert float(figures["compliance_max_lsb"]) == pytest.approx(expected, abs=1e-4)


def test_largest_takes_the_first_of_equal_magnitudes():
    assert levels.largest({"a": 0.2, "b": -0.2}) == "a"
    assert levels.largest({"b": -0.2, "a": 0.2}) == "b"
    assert levels.largest({"a": 0.1, "b": -0.3, "c": 0.2}) == "b"


NOT_A_LINE = "is not a level, compliance or unit line"
GARBLED = [
    ("garbled-number", lambda text: text.replace("offset_dac_level 7 1 ", "offset_dac_level 7 1 x"), NOT_A_LINE),
    ("fractional-code", lambda text: text.replace("offset_dac_level 7 1 ", "offset_dac_level 7.5 1 "),
     "code '7.5' is not a whole number"),
    ("code-out-of-range", lambda text: text.replace("offset_dac_level 7 1 ", "offset_dac_level 32 1 "),
     "code 32 half 1 is not one of the sweep's"),
    ("level-twice", lambda text: text + "offset_dac_level 7 1 1e-6 1e-6 3e-5\n", "code 7 half 1 is given twice"),
    ("unit-twice", lambda text: text + "offset_dac_unit 2e-7\n", "the unit's drain current is given twice"),
    ("unknown-compliance", lambda text: text + "offset_dac_compliance 0.8 0 1e-6 1e-6\n",
     "level 0.8 code 0 is not one of the compliance points"),
    ("six-numbers", lambda text: text.replace("offset_dac_level 3 0 ", "offset_dac_level 3 0 1e-6 ", 1), NOT_A_LINE),
    ("nan", lambda text: text.replace("offset_dac_level 3 0 ", "offset_dac_level 3 0 nan ", 1), NOT_A_LINE),
    ("empty", lambda text: "", "empty"),
]


@pytest.mark.parametrize("change,complaint", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_a_garbled_log_fails(tmp_path, change, complaint):
    result, figures = post(tmp_path, change(log_text()))
    assert result.returncode == 1
    assert complaint in result.stderr
    assert not figures


@pytest.mark.parametrize("drop,complaint", [
    ({(7, 1)}, "no code 7 half 1"),
    ({(0, 0)}, "no code 0 half 0"),
    ({"unit"}, "no the unit's drain current"),
], ids=["level", "first-level", "unit"])
def test_a_missing_line_fails(tmp_path, drop, complaint):
    result, figures = post(tmp_path, log_text(drop=drop))
    assert result.returncode == 1
    assert complaint in result.stderr
    assert not figures


def test_a_non_finite_unit_fails(tmp_path):
    result, figures = post(tmp_path, log_text(drop={"unit"}) + "offset_dac_unit inf\n")
    assert result.returncode == 1
    assert "is not a level, compliance or unit line" in result.stderr
    assert not figures


def test_a_missing_compliance_point_fails(tmp_path):
    text = "\n".join(line for line in log_text().splitlines() if not line.startswith("offset_dac_compliance 1.05 31"))
    result, figures = post(tmp_path, text + "\n")
    assert result.returncode == 1
    assert "no compliance 1.05 V code 31" in result.stderr
    assert not figures


def test_a_negative_unit_fails(tmp_path):
    text = log_text(drop={"unit"}) + "offset_dac_unit -2.28e-07\n"
    result, figures = post(tmp_path, text)
    assert result.returncode == 1
    assert "is not positive" in result.stderr


def test_a_missing_log_fails(tmp_path):
    result, figures = post(tmp_path, None)
    assert result.returncode == 1
    assert "run.log: no such file" in result.stderr


@pytest.mark.parametrize("options,complaint", [
    (["--load", "0"], "is not a positive resistance in ohm"),
    (["--load", "2.9k"], "is not a resistance in ohm"),
    (["--hand-tolerance", "1.5"], "is not a fraction between 0 and 1"),
    (["--step-limit", "-0.5"], "is not a positive number of LSB"),
], ids=["zero-load", "suffixed-load", "tolerance-over-one", "negative-limit"])
def test_bad_options_fail(tmp_path, options, complaint):
    result, figures = post(tmp_path, log_text(), *options)
    assert result.returncode != 0
    assert complaint in result.stderr
    assert not figures
