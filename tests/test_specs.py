import tomllib
from pathlib import Path

import pytest

from gisqr.blocks import pairs, specs

CASES = Path(__file__).parent / "cases"


def test_missing_table_names_the_cell():
    with pytest.raises(KeyError, match=r"has no \[nokit_pair\] table"):
        pairs.parameters("nokit_pair")


def test_garbled_specs_file_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        pairs.parameters("lo_pair", CASES / "garbled_specs.toml")


def test_missing_specs_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pairs.parameters("lo_pair", tmp_path / "none.toml")


def test_missing_key_names_it(monkeypatch):
    monkeypatch.setattr(specs, "SPECS", CASES / "short_specs.toml")
    with pytest.raises(KeyError, match=r"\[lo_pair\] lacks fingers"):
        pairs.build_cell("lo_pair")
