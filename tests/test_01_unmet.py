"""The unmet list is well formed and every skip or xfail in the tests names one of its rows."""
from pathlib import Path

import pytest

from eras import unmet

pytestmark = pytest.mark.central
TESTS = Path(__file__).parent


def test_unmet_list_well_formed():
    unmet.load()


def test_every_skip_names_an_unmet_row():
    ids = {r["id"] for r in unmet.load()}
    assert unmet.unnamed_skips(TESTS, ids) == []


def test_unnamed_skip_is_caught(tmp_path):
    (tmp_path / "test_x.py").write_text((TESTS / "cases" / "skip_unnamed.py.txt").read_text())
    assert len(unmet.unnamed_skips(tmp_path, {"real_row"})) == 2
