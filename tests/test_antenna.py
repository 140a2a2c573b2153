import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gisqr import tech
from gisqr.checks import antenna

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def nm(rule):
    return round(tech.rule(rule) * 1000)


def sizes():
    """Drawn sizes in nm: the sg13_lv_nmos minimum gate and the kit's minima around its contact."""
    limits = tech.mos_limits("sg13_lv_nmos")
    cont = nm("Cnt_a")
    return {
        "width": round(limits["min_w"]), "length": round(limits["min_l"]),
        "cont": cont, "endcap": nm("Gat_c"),
        "pad": cont + 2 * nm("Cnt_d"), "metal_pad": cont + 2 * nm("M1_c1"), "line_width": nm("M1_a"),
    }


def gate_with_line(name, line_nm):
    """A minimum sg13_lv_nmos gate whose poly is contacted to a Metal1 line line_nm long."""
    size = sizes()
    width, length, cont, endcap = size["width"], size["length"], size["cont"], size["endcap"]
    pad, metal_pad, line_width = size["pad"], size["metal_pad"], size["line_width"]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def draw(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*tech.layer(layer))).insert(db.Box(left, bottom, right, top_edge))

    # gate and its poly up to the contact pad; source and drain stay uncontacted, so no diode joins the gate's net
    beside = 300
    draw("Activ.drawing", -length // 2 - beside, 0, length // 2 + beside, width)
    draw("GatPoly.drawing", -length // 2, -endcap, length // 2, width + endcap)
    y = width + endcap + pad // 2
    draw("GatPoly.drawing", -pad // 2, y - pad // 2, pad // 2, y + pad // 2)
    draw("Cont.drawing", -cont // 2, y - cont // 2, cont // 2, y + cont // 2)

    # contact metal and the line
    draw("Metal1.drawing", -metal_pad // 2, y - metal_pad // 2, metal_pad // 2, y + metal_pad // 2)
    draw("Metal1.drawing", metal_pad // 2, y - line_width // 2, metal_pad // 2 + line_nm, y + line_width // 2)

    path = CASES / f"{name}.gds"
    layout.write(str(path))
    return path


def areas(path):
    """Gate, poly over field, Cont and Metal1 areas of a layout in nm2."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()

    poly, active = region("GatPoly.drawing"), region("Activ.drawing")
    return {
        "gate": (poly & active).area(),
        "poly_field": (poly - active).area(),
        "cont": region("Cont.drawing").area(),
        "metal1": region("Metal1.drawing").area(),
    }


@pytest.fixture(scope="module")
def layouts():
    """Lines just past the kit's Ant.b ratio and about 3 % under it."""
    size = sizes()
    limit = float(tech.drc_rules()["Ant_b"]) * size["width"] * size["length"]
    pad, line_width, grid = size["metal_pad"] ** 2, size["line_width"], tech.GRID_NM

    # the deck flags ratio >= limit: long is the first grid step past, short the last at or under 97 %
    long_nm = (math.floor((limit - pad) / line_width / grid) + 1) * grid
    short_nm = math.floor((0.97 * limit - pad) / line_width / grid) * grid
    return {
        "long": gate_with_line("generated_antenna_long", long_nm),
        "short": gate_with_line("generated_antenna_short", short_nm),
    }


def test_layouts_straddle_the_ratio(layouts):
    rules = tech.drc_rules()
    long, short = areas(layouts["long"]), areas(layouts["short"])
    assert long["metal1"] / long["gate"] >= float(rules["Ant_b"])
    assert short["metal1"] / short["gate"] <= 0.97 * float(rules["Ant_b"])
    assert short["poly_field"] / short["gate"] < float(rules["Ant_a"]) / 10
    assert short["cont"] / short["gate"] < float(rules["Ant_c"]) / 10


@pytest.fixture(scope="module")
def kit_runs(layouts, tmp_path_factory):
    out = tmp_path_factory.mktemp("antenna")
    results = {key: antenna.check(path, path.stem, out / path.stem) for key, path in layouts.items()}
    return results, out


def test_line_past_the_ratio_fails(kit_runs):
    result = kit_runs[0]["long"]
    assert not result.passed
    assert result.markers["Ant.b_Metal1"] == 1
    assert "Ant.b_Metal1: 1" in result.detail
    assert all(rule.startswith("Ant.b_") for rule in result.markers)


def test_line_under_the_ratio_passes(kit_runs):
    result = kit_runs[0]["short"]
    assert result.passed, result.detail
    assert result.markers == {}


def test_deck_used_the_default_ratio(kit_runs):
    # the deck reads sg13g2_tech_mod.json too, but merges the default file over it
    report = next((kit_runs[1] / "generated_antenna_long").glob("*.lyrdb"))
    found = re.search(r"Ant\.b_Metal1: [^<]*= ([0-9.]+)\.<", report.read_text())
    assert float(found.group(1)) == float(tech.drc_rules()["Ant_b"])


def test_missing_layout_fails(tmp_path):
    result = antenna.check(tmp_path / "nokit.gds", "nokit", tmp_path / "run")
    assert not result.passed
    assert result.detail == f"no layout at {tmp_path / 'nokit.gds'}"


def test_missing_runner_or_klayout_fails(layouts, tmp_path, monkeypatch):
    result = antenna.check(layouts["short"], "generated_antenna_short", tmp_path / "run", runner=tmp_path / "nokit_run_drc.py")
    assert not result.passed and "no DRC runner" in result.detail

    monkeypatch.setenv("PATH", str(tmp_path))
    result = antenna.check(layouts["short"], "generated_antenna_short", tmp_path / "run")
    assert not result.passed and result.detail == "klayout is not on PATH"


def report_text(cell, items="<items>\n</items>"):
    return f"<?xml version='1.0'?>\n<report-database>\n<top-cell>{cell}</top-cell>\n{items}\n</report-database>\n"


def item(rule):
    return f"<item><category>'{rule}'</category><cell>generated_antenna_short</cell></item>"


def test_parser_refuses_garbled_and_itemless_reports(tmp_path):
    with pytest.raises(antenna.ReportError, match="not readable"):
        antenna.read_report(CASES / "garbled_antenna.lyrdb")
    itemless = tmp_path / "itemless.lyrdb"
    itemless.write_text(report_text("generated_antenna_short", items=""))
    with pytest.raises(antenna.ReportError, match="no items section"):
        antenna.read_report(itemless)


@pytest.mark.parametrize("report,code,passed,detail", [
    (None, 1, False, "run_drc.py exited 1 and wrote no report"),
    ("clean", 1, False, "exited 1 with no markers, so the run did not finish"),
    ("clean", 0, True, "no markers"),
    ("garbled", 0, False, "not readable as a report database"),
    ("itemless", 0, False, "has no items section"),
    ("other_cell", 0, False, "is a report on cell 'nokit'"),
    ("a_then_c", 1, False, "Ant.a: 2, Ant.c: 1"),
    ("c_then_a", 1, False, "Ant.a: 2, Ant.c: 1"),
])
def test_judgement_of_stand_in_runs(layouts, tmp_path, report, code, passed, detail):
    cell = "generated_antenna_short"
    texts = {
        "clean": report_text(cell),
        "garbled": (CASES / "garbled_antenna.lyrdb").read_text(),
        "itemless": report_text(cell, items=""),
        "other_cell": report_text("nokit"),
        "a_then_c": report_text(cell, f"<items>{item('Ant.a')}{item('Ant.a')}{item('Ant.c')}</items>"),
        "c_then_a": report_text(cell, f"<items>{item('Ant.c')}{item('Ant.a')}{item('Ant.a')}</items>"),
    }
    lines = ["import sys", "run_dir = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]"]
    if report:
        (tmp_path / "given.lyrdb").write_text(texts[report])
        lines.append(f"open(run_dir + '/stand_in.lyrdb', 'w').write(open({str(tmp_path / 'given.lyrdb')!r}).read())")
    lines.append(f"sys.exit({code})")
    runner = tmp_path / "run_drc.py"
    runner.write_text("\n".join(lines) + "\n")

    result = antenna.check(layouts["short"], cell, tmp_path / "run", runner=runner)
    assert result.passed == passed
    assert detail in result.detail


@pytest.mark.parametrize("order", [("long", "short"), ("short", "long")])
def test_command_line_judges_every_cell(layouts, tmp_path, order):
    config = tmp_path / "antenna.toml"
    config.write_text("".join(f'[[cell]]\nname = "{layouts[key].stem}"\nlayout = "{layouts[key]}"\n\n' for key in order))
    run = subprocess.run(
        [sys.executable, "-m", "gisqr.checks.antenna", str(config), "--out", str(tmp_path / "out"), "--jobs", "2"],
        cwd=ROOT, capture_output=True, text=True,
    )
    lines = run.stdout.splitlines()
    assert run.returncode == 1, run.stderr
    assert [line.split()[0] for line in lines] == [layouts[key].stem for key in order]
    verdicts = {line.split()[0]: line for line in lines}
    assert verdicts["generated_antenna_long"].split()[1] == "FAIL"
    assert "Ant.b_Metal1: 1" in verdicts["generated_antenna_long"]
    assert verdicts["generated_antenna_short"].split()[1:] == ["pass", "no", "markers"]


def test_a_cell_name_that_is_not_text_stops_the_command_line(tmp_path, capsys):
    config = tmp_path / "antenna.toml"
    config.write_text("[[cell]]\nname = [1]\nlayout = 'x/{cell}.gds'\n")
    assert antenna.main([str(config), "--out", str(tmp_path / "out")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"antenna: {config}: cell name [1] is not text" in captured.err
