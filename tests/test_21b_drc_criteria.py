"""DRC gate criteria on canned runner results: exit code, report present, no marker item."""
import pytest

from eras.signoff import drc as drc_mod

DB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><items>{items}</items></report-database>"""
ITEM = "<item><category>'M1.b'</category><cell>x</cell></item>"


@pytest.mark.parametrize("rc,items,report,clean", [
    (0, 0, True, True),
    (0, 1, True, False),   # one marker is enough to fail
    (1, 0, True, False),   # the runner says violations
    (0, 0, False, False),  # no report written: not clean
])
def test_drc_criteria(tmp_path, monkeypatch, rc, items, report, clean):
    run = tmp_path / "run"

    def fake(*a, **k):
        run.mkdir(parents=True, exist_ok=True)
        if report:
            (run / "x_full.lyrdb").write_text(DB.format(items=ITEM * items))

        class P:
            returncode = rc
            stdout = stderr = ""
        return P
    monkeypatch.setattr(drc_mod.subprocess, "run", fake)
    (tmp_path / "x.gds").write_bytes(b"")
    r = drc_mod.run_drc(tmp_path / "x.gds", "x", run)
    assert r.clean is clean
    if items:
        assert r.violations == {"M1.b": 1}
