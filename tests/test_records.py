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
