"""Shared fixtures.  Every test rebuilds what it checks from source into a temporary folder."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
os.environ["PDK"] = "ihp-sg13g2"  # never the inherited value (another kit's, on these machines)
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("OMP_WAIT_POLICY", "passive")


def pytest_configure(config):
    config.addinivalue_line("markers", "central: central cells and the routed blocks: CI stage 1")
    config.addinivalue_line("markers", "sequential: sequential cells with their Liberty arcs: CI stage 2")
    config.addinivalue_line("markers", "further: every other cell: CI stage 3")


def _stage(item) -> str:
    """The CI stage of a test: that of the cell it is parametrised on (spec/items.yaml), else its
    file's ``STAGE`` (default central: the library-wide checks, the arrays, the macro and the blocks)."""
    from eras import cells, unmet
    params = getattr(getattr(item, "callspec", None), "params", {})
    for key in ("name", "cell"):
        v = params.get(key)
        if isinstance(v, str) and v in cells.CELLS:
            return unmet.stage_of(v)
    return getattr(item.module, "STAGE", "central")


# Under pytest-xdist the first test that starts each long computation goes first, longest first, so
# that they overlap instead of queueing one after another on the workers that wait for them: the
# characterisation from source, the macro's and the cells' independent-bench runs, the two blocks'
# flows, the energy sweep and its bench, the datasheet bench.
STARTERS = ("test_30_char_function.py::test_cell_matches_verilog_model",
            "test_52_macro_liberty.py::test_every_macro_entry_type_resimulated",
            "test_32_resim.py::test_every_entry_type_and_cell_resimulated",
            "test_61_rows_block.py::", "test_60_block.py::",
            "test_33b_fa_energy.py::test_independent_bench_agrees",
            "test_33b_fa_energy.py::test_report_regenerates",
            "test_32b_resim_fa.py::test_fa_datasheet_figures_checked_against_the_bench")


def pytest_collection_modifyitems(config, items):
    """Under pytest-xdist (`make test`, --dist loadgroup --no-loadscope-reorder): the tests that use
    a module- or session-scoped fixture of their own file run on one worker, so that fixture (a
    block's flow run, a damaged array) is made once; every other test goes to whichever worker is
    free, the STARTERS first.  Results that tests of several files read are shared through
    tests/session_cache.py.  A run without workers keeps the files' order."""
    if hasattr(config, "workerinput"):   # an xdist worker: the controller schedules what it collects
        first = []
        for pattern in STARTERS:
            hit = next((it for it in items if pattern in it.nodeid and it not in first), None)
            if hit is not None:
                first.append(hit)
        items[:] = first + [it for it in items if it not in first]
    for item in items:
        item.add_marker(getattr(pytest.mark, _stage(item)))
        info = getattr(item, "_fixtureinfo", None)
        if info is None:
            continue
        own = [fd for name in info.names_closure for fd in info.name2fixturedefs.get(name, ())
               if fd.scope in ("module", "session") and Path(fd.func.__code__.co_filename) == Path(str(item.fspath))]
        if own:
            item.add_marker(pytest.mark.xdist_group(item.module.__name__))


@pytest.fixture(scope="session", autouse=True)
def _shared_results(tmp_path_factory):
    """The folder session_cache shares between the workers of one run."""
    import session_cache
    session_cache.set_root(tmp_path_factory.getbasetemp())


@pytest.fixture(scope="session")
def work(tmp_path_factory) -> Path:
    """One scratch folder for the session (GDS, run folders); nothing here is committed."""
    return tmp_path_factory.mktemp("eras")


@pytest.fixture(scope="session")
def spec() -> dict:
    """spec/signoff.yaml as the flows read it (eras.block.load_spec)."""
    from eras import block
    return block.load_spec()


def pytest_terminal_summary(terminalreporter):
    """The run's heavy computations with their CPU-seconds (tests/session_cache.py records them in the
    folder `make test` shares between its stages)."""
    import json
    folder = os.environ.get("ERAS_TEST_SHARED")
    path = Path(folder) / "costs.jsonl" if folder else None
    if path is None or not path.is_file():
        return
    rows = [json.loads(ln) for ln in path.read_text().splitlines() if ln.strip()]
    terminalreporter.write_sep("-", "computations of this make test (CPU-s, wall s)")
    for r in rows:
        terminalreporter.write_line(f"{r['key']:24s} {r['cpu_s']:9.1f} {r['wall_s']:9.1f}")
    cost = Path(folder) / "char" / "run" / "cost.txt"
    if cost.is_file():
        terminalreporter.write_sep("-", "characterisation from source: ngspice cost (eras char)")
        terminalreporter.write_line(cost.read_text().rstrip())
