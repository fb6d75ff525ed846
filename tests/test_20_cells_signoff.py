"""Cells and the abutment arrays: the kit's DRC (zero errors) and LVS (match + device count).

The DRC of every cell and array is one run of the kit deck over all of them, each marker counted for
the layout it lies in (``checks.drc_all``; tests/test_21c_drc_batch.py holds that attribution to a
damaged copy among clean ones and to canned reports); `make signoff` runs the deck on each alone.

A cell without devices (fill) has no LVS: tests/test_26_fill_dc.py gives it its stated DC test.
``eras_array_rows`` sets every row cell beside every other; that it does is read back from its GDS
(which slices abut, in which orientation), not taken from the generator, and so are its VDDV nets."""
import pytest

import checks
import damage
from eras import arrays, cells
from eras.signoff import targets

ARRAYS = list(arrays.ARRAYS)
ROWS = "eras_array_rows"


@pytest.mark.parametrize("name", [*cells.CELLS, *ARRAYS])
def test_drc_clean(name):
    r = checks.drc_all()[name]
    assert r.clean, str(r)


@pytest.mark.parametrize("name", [*(n for n in cells.CELLS if cells.get(n).devices), *ARRAYS])
def test_lvs_match(name, work):
    r = checks.lvs(name, work)
    assert r.ok, str(r)


@pytest.fixture(scope="module")
def rows(work):
    """eras_array_rows built from source: its GDS and composed CDL."""
    return targets.prepare(ROWS, work / "pairs" / ROWS)


def test_every_row_cell_beside_every_other(rows):
    assert checks.pair_problems(rows.gds, ROWS, list(cells.CELLS)) == []


def test_one_vddv_net_per_run_of_gated_slices(rows):
    assert checks.vddv_problems(rows.gds, ROWS, rows.cdl) == []


def test_array_has_gated_runs_and_fill(rows):
    """Not vacuous: the array holds runs of two or more abutted gated slices, and fill slices."""
    run = [p for row in checks.array_rows(rows.gds, ROWS) for r in row for p in r]
    gated = [cells.get(p.cell).canvas.gated for p in run]
    assert any(a and b for a, b in zip(gated, gated[1:]))
    assert {"eras_fill_1", "eras_fill_2"} <= {p.cell for p in run}


def _middle_slice(rows):
    """A slice in the middle of the bottom row, and the two pairs it takes part in."""
    run = checks.array_rows(rows.gds, ROWS)[0][0]
    k = len(run) // 2
    left, mid, right = run[k - 1:k + 2]
    pairs = [f"{a.cell} {a.orient} is never left of {b.cell} {b.orient}" for a, b in ((left, mid), (mid, right))]
    return mid, pairs


def test_slice_removed_loses_its_pairs(rows, tmp_path):
    """Damaged: without one slice, its two pairs occur nowhere (each occurs once) and the gap ends
    the run, so the check names exactly those two."""
    mid, lost = _middle_slice(rows)
    bad = damage.remove_instance(rows.gds, tmp_path / "gap.gds", *mid.centre)
    assert sorted(checks.pair_problems(bad, ROWS, list(cells.CELLS))) == sorted(set(lost))


def test_slice_appended_keeps_every_pair(rows, tmp_path):
    """Just inside: one more slice abutted at the right end of the bottom row adds a pair and loses none."""
    last = checks.array_rows(rows.gds, ROWS)[0][-1][-1]
    ok = damage.copy_instance(rows.gds, tmp_path / "more.gds", *last.centre, last.width)
    assert checks.pair_problems(ok, ROWS, list(cells.CELLS)) == []


def test_lvs_of_a_device_free_cell_is_refused_with_its_reason(work):
    """`eras lvs` names why a fill has no LVS (its DC test stands instead); 'all' leaves it out."""
    from eras.signoff import targets
    rc, out = checks.verb("lvs", "eras_fill_1", "--run-dir", work / "lvs_fill")
    assert rc == 2 and "no devices" in out and "DC test" in out
    assert "eras_fill_1" not in targets.names(["all"], devices_only=True)
