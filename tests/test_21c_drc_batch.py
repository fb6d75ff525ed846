"""One run of the kit DRC deck over several layouts (eras.signoff.drc.run_drc_batch): each marker is
counted for the layout it lies in, and a run or a marker that cannot be attributed fails them all.

The kit deck on a damaged copy of eras_inv_1 placed among clean ones: a Metal1 island 5 nm closer
than M1.b to the output strap fails that copy alone, one exactly at M1.b and the clean inverter pass.
Canned reports (the deck's runner replaced): a marker in a layout's cell, or on the batch's top cell
inside one layout's box, fails that layout alone; a marker across two boxes or outside every box, a
runner exit without markers and a run that writes no report fail every layout."""
import klayout.db as kdb
import pytest

import damage
from eras import cells
from eras.kit import drc
from eras.signoff import drc as drc_mod
from eras.signoff import targets

INV = "eras_inv_1"


def test_damaged_copy_among_clean_ones_fails_alone(work):
    c = cells.get(INV)
    c.layout()
    t = targets.prepare(INV, work / "batch" / "built")

    def island(space, name):
        x = c.stage.out.x1 + space
        return damage.add_rect(t.gds, work / "batch" / f"{name}.gds", "Metal1.drawing",
                               (x, 2.80, x + drc("M1.a"), 2.80 + 0.6))
    items = [("clean", t.gds, INV), ("at_rule", island(drc("M1.b"), "at_rule"), INV),
             ("below_rule", island(drc("M1.b") - 0.005, "below_rule"), INV)]
    r = drc_mod.run_drc_batch(items, work / "batch" / "run")
    assert r["clean"].clean and r["at_rule"].clean, (r["clean"], r["at_rule"])
    assert not r["below_rule"].clean and set(r["below_rule"].violations) == {"M1.b"}, r["below_rule"]


# --- canned reports ---------------------------------------------------------------------------------

DB = """<?xml version="1.0" encoding="utf-8"?>
<report-database><items>{items}</items></report-database>"""


def item(cell, points=""):
    return (f"<item><category>'M1.b'</category><cell>{cell}</cell>"
            f"<values><value>edge-pair: {points}</value></values></item>")


@pytest.fixture
def two(tmp_path):
    """Two 10 x 10 um layouts, a and b, each a Metal1 box in a cell of its own."""
    out = []
    for name in ("a", "b"):
        ly = kdb.Layout()
        ly.dbu = 0.001
        cell = ly.create_cell(name)
        cell.shapes(ly.layer(8, 0)).insert(kdb.DBox(0, 0, 10, 10))
        gds = tmp_path / f"{name}.gds"
        ly.write(str(gds))
        out.append((name, gds, name))
    return out


def _run(tmp_path, monkeypatch, items, xml_items, rc=0, report=True):
    run = tmp_path / "run"

    def fake(*a, **k):
        run.mkdir(parents=True, exist_ok=True)
        if report:
            (run / "x_full.lyrdb").write_text(DB.format(items=xml_items))

        class P:
            returncode = rc
            stdout = stderr = ""
        return P
    monkeypatch.setattr(drc_mod.subprocess, "run", fake)
    return drc_mod.run_drc_batch(items, run)


def test_canned_clean_run_passes_all(two, tmp_path, monkeypatch):
    r = _run(tmp_path, monkeypatch, two, "")
    assert r["a"].clean and r["b"].clean


@pytest.mark.parametrize("where,fails", [
    ("b", {"b"}),                                                   # a marker in b's own cell
    ("a", {"a"}),                                                   # ... in a's
    (f"{drc_mod.BATCH_TOP}|(1,1;1,2)|(2,1;2,2)", {"a"}),           # on the top cell, inside a's box
    (f"{drc_mod.BATCH_TOP}|(31,1;31,2)|(32,1;32,2)", {"b"}),       # ... inside b's (placed 20 um past a)
    (f"{drc_mod.BATCH_TOP}|(9,1;9,2)|(31,1;31,2)", {"a", "b"}),     # across both boxes: every layout
    (f"{drc_mod.BATCH_TOP}|(15,1;15,2)|(16,1;16,2)", {"a", "b"}),   # in the gap: every layout
    ("unknown_cell|(1,1;1,2)", {"a", "b"}),                         # a cell of no layout: every layout
])
def test_canned_marker_attribution(two, tmp_path, monkeypatch, where, fails):
    cell, *pts = where.split("|")
    r = _run(tmp_path, monkeypatch, two, item(cell, "|".join(pts)))
    assert {n for n, x in r.items() if not x.clean} == fails, r


@pytest.mark.parametrize("rc,report", [(1, True), (0, False)])
def test_canned_run_that_did_not_finish_fails_all(two, tmp_path, monkeypatch, rc, report):
    r = _run(tmp_path, monkeypatch, two, "", rc=rc, report=report)
    assert not r["a"].clean and not r["b"].clean, r


def test_missing_input_or_cell_or_twice_named_is_refused(two, tmp_path):
    (a, b) = two
    with pytest.raises(FileNotFoundError):
        drc_mod.run_drc_batch([a, ("c", tmp_path / "none.gds", "c")], tmp_path / "r1")
    with pytest.raises(ValueError, match="no cell zz"):
        drc_mod.run_drc_batch([a, ("zz", b[1], "zz")], tmp_path / "r2")
    with pytest.raises(ValueError, match="twice"):
        drc_mod.run_drc_batch([a, ("a", b[1], "b")], tmp_path / "r3")
