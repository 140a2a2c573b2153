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
