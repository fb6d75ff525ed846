"""``eras char``: a useful --help, and a missing tool is a one-line error naming it."""
import pytest

import char_checks as cc



@pytest.mark.parametrize("tool", ["ngspice", "magic"])
def test_missing_tool_is_named(tool, tmp_path):
    rc, err = cc.missing_tool(tool, tmp_path)
    assert rc != 0 and len(err.strip().splitlines()) == 1 and tool in err, err


def test_help_names_options_and_corners():
    h = cc.char_help()
    for word in ("--jobs", "--run-dir", "--corner", "--out", "all", *cc.spec()["corners"]):
        assert word in h
