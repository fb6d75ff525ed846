"""The unmet list is well formed and every skip or xfail in the tests names one of its rows."""
from pathlib import Path

import sys

import pytest

from eras import unmet

TESTS = Path(__file__).parent


def test_unmet_list_well_formed():
    unmet.load()


def test_every_skip_names_an_unmet_row():
    ids = {r["id"] for r in unmet.load()}
    assert unmet.unnamed_skips(TESTS, ids) == []


def test_unnamed_skip_is_caught(tmp_path):
    (tmp_path / "test_x.py").write_text((TESTS / "cases" / "skip_unnamed.py.txt").read_text())
    assert len(unmet.unnamed_skips(tmp_path, {"real_row"})) == 2


# --- the CI stages (spec/items.yaml) ----------------------------------------------------------------

def test_items_name_every_registry_cell_once():
    from eras import cells
    named = [c for r in unmet.items()["cells"] for c in r["cells"]]
    assert sorted(named) == sorted(cells.CELLS)


def test_unbuilt_items_are_unmet_rows():
    ids = {r["id"] for r in unmet.load()}
    assert [r["id"] for r in unmet.items()["cells"] if not r["cells"] and r["id"] not in ids] == []


def test_sequential_stage_may_be_empty_while_its_cells_are_unmet():
    assert unmet.stage_may_be_empty("sequential", unmet.load()) == []


def test_stage_with_built_cells_may_not_be_empty():
    assert unmet.stage_may_be_empty("further", unmet.load()) != []


def test_stage_may_not_be_empty_once_its_row_is_gone():
    rows = [r for r in unmet.load() if r["id"] != "msl"]
    assert any("msl" in m for m in unmet.stage_may_be_empty("sequential", rows))


def test_unknown_stage_is_an_error():
    with pytest.raises(KeyError, match="nostage"):
        unmet.stage_may_be_empty("nostage", unmet.load())


def test_duplicate_item_id_is_an_error(tmp_path):
    bad = tmp_path / "items.yaml"
    bad.write_text("stages: [central]\ncells:\n  - {id: a, stage: central, cells: []}\n"
                   "  - {id: a, stage: central, cells: []}\n")
    with pytest.raises(ValueError, match="written twice"):
        unmet.items(bad)


def _collected(marker: str, path: Path) -> set[str]:
    import subprocess
    out = subprocess.run([sys.executable, "-m", "pytest", "-q", "--collect-only", "-p", "no:cacheprovider",
                          "-m", marker, str(path)], capture_output=True, text=True, cwd=TESTS.parent).stdout
    return {ln.strip() for ln in out.splitlines() if "::" in ln}


def test_each_test_has_one_stage():
    """Every test of a file carries exactly one stage marker (tests/conftest.py)."""
    f = TESTS / "test_20_cells_signoff.py"
    every = _collected("", f)
    by = {s: _collected(s, f) for s in ("central", "sequential", "further")}
    assert every and set().union(*by.values()) == every
    assert sum(len(v) for v in by.values()) == len(every)


def test_cell_tests_run_in_their_cells_stage():
    """A test parametrised on a cell runs in that cell's stage: a buffer's in stage 3, the adder's in 1."""
    f = TESTS / "test_20_cells_signoff.py"
    assert any("[eras_buf_1]" in t for t in _collected("further", f))
    assert any("[eras_fa28_1]" in t for t in _collected("central", f))
    assert not any("[eras_buf_1]" in t for t in _collected("central", f))


def _stage_dir(tmp_path, conftest: str, test: str):
    (tmp_path / "conftest.py").write_text(conftest)
    (tmp_path / "test_x.py").write_text(test)
    (tmp_path / "pytest.ini").write_text("[pytest]\nmarkers =\n  central: x\n")
    return tmp_path


def test_stage_runs_its_tests(tmp_path):
    d = _stage_dir(tmp_path, "", "import pytest\n@pytest.mark.central\ndef test_a():\n    assert True\n")
    from stage import run
    assert run("s", "central", ["-q", "-p", "no:cacheprovider", "--rootdir", str(d)], d, sys.executable) == 0


def test_stage_fails_when_a_test_fails(tmp_path):
    d = _stage_dir(tmp_path, "", "import pytest\n@pytest.mark.central\ndef test_a():\n    assert False\n")
    from stage import run
    assert run("s", "central", ["-q", "-p", "no:cacheprovider", "--rootdir", str(d)], d, sys.executable) != 0


def test_stage_fails_when_collection_fails(tmp_path):
    """A conftest that does not import is not an empty stage (it used to print 'no tests yet' and pass)."""
    d = _stage_dir(tmp_path, "raise ImportError('broken conftest')\n", "def test_a():\n    pass\n")
    from stage import run
    assert run("s", "central", ["-q", "-p", "no:cacheprovider"], d, sys.executable) == 1


def test_empty_stage_asks_the_unmet_list(tmp_path):
    """Nothing collected: the stage passes only as `eras.unmet --stage-may-be-empty` says."""
    d = _stage_dir(tmp_path, "", "def test_a():\n    pass\n")
    from stage import run
    assert run("s", "sequential", ["-q"], d, sys.executable) == 0
    assert run("s", "further", ["-q"], d, sys.executable) == 1
