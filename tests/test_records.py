import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import records  # noqa: E402


class RecordError(Exception):
    pass


def test_lines_keep_their_numbers_and_skip_blank_ones(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time i\n\n  \n1 2\n")
    assert records.read_lines(path, RecordError) == [(1, "time i"), (4, "1 2")]


@pytest.mark.parametrize("content,complaint", [
    (None, "run.txt: no such file"),
    ("", "run.txt: empty"),
    ("\n  \n", "run.txt: empty"),
    (b"time \xff\xfe\n", "run.txt: not readable"),
    ("folder", "run.txt: not readable (Is a directory)"),
], ids=["missing", "empty", "blank", "undecodable", "directory"])
def test_a_bad_file_raises_the_callers_error(tmp_path, content, complaint):
    path = tmp_path / "run.txt"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content == "folder":
        path.mkdir()
    elif content is not None:
        path.write_text(content)
    with pytest.raises(RecordError, match=re.escape(complaint)):
        records.read_lines(path, RecordError)


def test_text_may_be_empty(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    assert records.read_text(path, RecordError) == ""
    with pytest.raises(RecordError, match="missing.log: no such file"):
        records.read_text(tmp_path / "missing.log", RecordError)


def test_number_takes_a_value_just_inside_and_refuses_one_just_outside_or_garbled():
    import argparse
    positive = records.number("a length in s", "a positive length in s")
    at_least = records.number("a level in dB", "a level of 0 dB or more", strict=False)
    assert positive("1e-12") == 1e-12
    assert at_least("0") == 0.0
    for parse, text, message in ((positive, "0", "not a positive length in s"),
                                 (at_least, "-1e-9", "not a level of 0 dB or more"),
                                 (positive, "nan", "not a positive length in s"),
                                 (positive, "inf", "not a positive length in s"),
                                 (positive, "5 ns", "not a length in s")):
        with pytest.raises(argparse.ArgumentTypeError, match=message):
            parse(text)


def test_locate_takes_a_relative_path_in_signoff_dir_only(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert records.locate("run/if.txt") == Path("run/if.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert records.locate("run/if.txt") == tmp_path / "run" / "if.txt"
    assert records.locate("/abs/if.txt") == Path("/abs/if.txt")


@pytest.mark.parametrize("text,complaint", [
    ("gain_db = 9.5\n", None),
    ("  gain_db=9.5  \nother_gain_db = 3\n", None),
    ("gain_db_x = 9.5\n", "0 lines of gain_db, not one"),
    ("gain_db = 9.5\ngain_db = 9.5\n", "2 lines of gain_db, not one"),
    ("gain_db = 9,5\n", "gain_db = '9,5' is not a number"),
    ("gain_db = inf\n", "gain_db = inf is not finite"),
], ids=["plain", "spaced", "other-name", "twice", "garbled", "inf"])
def test_figure_takes_exactly_one_finite_value(text, complaint):
    if complaint is None:
        assert records.figure("run.log", text, "gain_db", RecordError) == 9.5
    else:
        with pytest.raises(RecordError, match=re.escape(complaint)):
            records.figure("run.log", text, "gain_db", RecordError)


# the tail search's code from a bench's log

def search_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


@pytest.mark.parametrize("code,flag,passes", [
    (1, 0, True), (62, 0, True), (0, 0, False), (63, 0, False), (37, 1, False),
], ids=["1", "62", "0", "63", "flag"])
def test_search_refuses_an_end_code_and_the_flag(tmp_path, code, flag, passes):
    path = search_log(tmp_path, f"tail_code = {code}\ntail_fail = {flag}\n")
    if passes:
        assert records.search(path, 63, RecordError) == code
    else:
        with pytest.raises(RecordError, match=re.escape(f"ended at code {code} (flag {flag}), an end of the range")):
            records.search(path, 63, RecordError)


def test_search_takes_the_last_code_as_given(tmp_path):
    path = search_log(tmp_path, "tail_code = 31\ntail_fail = 0\n")
    assert records.search(path, 63, RecordError) == 31
    with pytest.raises(RecordError, match="ended at code 31"):
        records.search(path, 31, RecordError)
    with pytest.raises(RecordError, match="outside 0 to 30"):
        records.search(path, 30, RecordError)


@pytest.mark.parametrize("text,complaint", [
    ("", "0 lines of tail_code, not one"),
    ("tail_fail = 0\n", "0 lines of tail_code, not one"),
    ("tail_code = 37\n", "0 lines of tail_fail, not one"),
    ("tail_code = 37\ntail_code = 37\ntail_fail = 0\n", "2 lines of tail_code, not one"),
    ("tail_code = 3x\ntail_fail = 0\n", "tail_code = '3x' is not a number"),
    ("tail_code = 37\ntail_fail = O\n", "tail_fail = 'O' is not a number"),
    ("tail_code = 37.5\ntail_fail = 0\n", "tail_code = 37.5 is not a whole number"),
    ("tail_code = inf\ntail_fail = 0\n", "tail_code = inf is not a whole number"),
    ("tail_code = -1\ntail_fail = 0\n", "tail_code = -1 is outside 0 to 63"),
    ("tail_code = 64\ntail_fail = 0\n", "tail_code = 64 is outside 0 to 63"),
], ids=["empty", "no-code", "no-flag", "two-codes", "garbled-code", "garbled-flag", "fraction", "inf", "negative",
        "past-63"])
def test_search_refuses_a_garbled_log(tmp_path, text, complaint):
    with pytest.raises(RecordError, match=re.escape(complaint)):
        records.search(search_log(tmp_path, text), 63, RecordError)


def test_search_refuses_a_missing_log(tmp_path):
    with pytest.raises(RecordError, match="run.log: no such file"):
        records.search(tmp_path / "run.log", 63, RecordError)
