import tempfile
from pathlib import Path

import pytest

from gisqr import build, pcells


def test_failing_pcell_stops_with_device_and_parameters(tmp_path):
    with pytest.raises(pcells.PCellError) as error:
        pcells.prepare([("nmos", {"w": "4u", "l": "0.13u", "ng": "0"})], tmp_path)
    assert "nmos(l=0.13u, ng=0, w=4u)" in str(error.value)
    assert not list(tmp_path.glob("*.gds"))


def test_unknown_pcell_stops_with_its_name(tmp_path):
    with pytest.raises(pcells.PCellError, match=r"nokit\(w=4u\): SG13_dev has no PCell"):
        pcells.prepare([("nokit", {"w": "4u"})], tmp_path)


def test_missing_klayout_stops_with_device_and_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("GISQR_KLAYOUT", str(tmp_path / "no-klayout"))
    with pytest.raises(pcells.PCellError) as error:
        pcells.prepare([("nmos", {"w": "4u", "l": "0.13u", "ng": "1"})], tmp_path)
    assert "is not on PATH" in str(error.value)
    assert "nmos(l=0.13u, ng=1, w=4u)" in str(error.value)


def test_good_and_bad_in_one_batch_names_only_the_bad(tmp_path):
    with pytest.raises(pcells.PCellError) as error:
        pcells.prepare([("nmos", {"w": "4u", "l": "0.13u", "ng": "1"}), ("nmos", {"w": "4u", "l": "0.13u", "ng": "0"})], tmp_path)
    assert "ng=0" in str(error.value) and "ng=1" not in str(error.value)


def test_rebuild_with_nothing_changed_starts_no_klayout(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path)]) == 0
    first = pcells.runs
    assert build.main(["--out", str(tmp_path)]) == 0
    assert pcells.runs == first
    assert capsys.readouterr().out.strip().endswith(f"klayout processes started: {first}")
    for name in ("lo_pair", "rf_pair", "example_pair"):
        for suffix in (".gds", ".spice", ".png"):
            assert (tmp_path / f"{name}{suffix}").stat().st_size > 0


def test_one_klayout_process_for_all_cells(tmp_path):
    before = pcells.runs
    assert build.main(["--out", str(tmp_path)]) == 0
    assert pcells.runs == before + 1


def test_build_fails_when_klayout_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("GISQR_KLAYOUT", str(tmp_path / "no-klayout"))
    assert build.main(["--out", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    assert "gisqr.build:" in message and "nmos(l=0.13u, ng=1, w=4u)" in message
    assert not (tmp_path / "lo_pair.gds").exists()


def test_build_refuses_an_unknown_cell(tmp_path, capsys):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "nokit_pair"])
    assert "cells: unknown nokit_pair" in capsys.readouterr().err


def test_equal_sizes_written_differently_share_one_cached_device(tmp_path, monkeypatch):
    monkeypatch.setattr(pcells, "CACHE", tmp_path)
    from gisqr.primitives.pair import requirements
    pcells.prepare(requirements("sg13_lv_nmos", "4.0u", "130n"))
    before = pcells.runs
    import gisqr
    gisqr.pair("sg13_lv_nmos", w="4u", l="0.13u", fingers=2)
    assert pcells.runs == before
    assert len(list(tmp_path.glob("*.gds"))) == 1


def test_each_batch_has_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    # the kit's PCell library writes its preprocessed modules under the temporary folder by fixed names
    seen = []
    run = pcells.subprocess.run

    def recording(command, env, **options):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        return run(command, env=env, **options)

    monkeypatch.setattr(pcells.subprocess, "run", recording)
    pcells.prepare([("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"})], tmp_path / "one")
    pcells.prepare([("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"})], tmp_path / "two")
    assert len(seen) == 2 and seen[0] != seen[1]
    assert all(Path(folder).parent == Path(tempfile.gettempdir()) for folder in seen)
