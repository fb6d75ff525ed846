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


# --- one run a table point (eras.char.bench.simulate_edge) and the cost eras char prints -----------

@pytest.fixture(scope="module")
def inv_dut(tmp_path_factory):
    from eras import cells
    from eras.char import engine
    return engine.extract(cells.get("eras_inv_1"), tmp_path_factory.mktemp("window"))


def _point(dut, run, start):
    from eras.char import bench, spec
    corner, conv = spec.corners()["tt_1p20V_25C"], spec.liberty()
    return bench.simulate_edge(dut, corner, conv, "A", "Y", {}, "negative_unate", corner.slews[2], corner.loads[3],
                               run, start)


def test_one_run_when_the_window_is_one_doubling_past(inv_dut, tmp_path):
    """Simulating one doubling more than the point needs: one run, and the fewest settled window."""
    first = _point(inv_dut, tmp_path / "a", 6)          # long enough, and run again at the window + 1
    again = _point(inv_dut, tmp_path / "b", first.doublings + 1)
    assert first.tries == 2 and again.tries == 1 and again.doublings == first.doublings
    assert (again.delay, again.energy, again.in_cap) == (first.delay, first.energy, first.in_cap)


def test_too_short_a_window_is_raised(tmp_path):
    """Negative control: simulating a window shorter than the point needs (eras_buf_2 at 0.4 V, index
    (1,1), which needs at least one doubling) costs a run more and lands on the same window."""
    from eras import cells
    from eras.char import bench, engine, spec
    dut = engine.extract(cells.get("eras_buf_2"), tmp_path / "x")
    corner, conv = spec.corners()["tt_0p40V_25C"], spec.liberty()

    def point(run, start):
        return bench.simulate_edge(dut, corner, conv, "A", "X", {}, "positive_unate", corner.slews[1],
                                   corner.loads[1], run, start)
    good = point(tmp_path / "a", None)
    assert good.doublings >= 1
    short = point(tmp_path / "b", good.doublings - 1)
    assert short.tries >= 2 and short.doublings == good.doublings


def test_cost_report_per_cell_and_corner():
    """The table eras char prints: per cell and corner points, runs, CPU-s and CPU-s a point; totals."""
    from eras.char import engine
    costs = {("c1", "tt", "edge"): engine.Cost(16, 17, 8.0), ("c1", "tt", "leak"): engine.Cost(2, 2, 0.4),
             ("c2", "ss", "edge"): engine.Cost(4, 8, 2.0)}
    text = engine.cost_report(costs).splitlines()
    assert text[1] == "cost: c1 tt | 16 17 8.0 0.50 | 2 0.4"
    assert text[2] == "cost: c2 ss | 4 8 2.0 0.50 | 0 0.0"
    assert text[-1] == "cost: total | 20 25 10.0 0.50 | 2 0.4"


def test_char_prints_its_cost(tmp_path):
    rc, out = __import__("checks").verb("char", "eras_inv_1", "--corner", "tt_1p20V_25C", "--jobs", "2",
                                        "--run-dir", tmp_path / "run", "--out", tmp_path / "lib", "--no-datasheet")
    assert rc == 0, out
    line = next(ln for ln in out.splitlines() if ln.startswith("cost: eras_inv_1 tt_1p20V_25C |"))
    points, runs, cpu, per = line.split("|")[1].split()
    assert int(points) == 16 and 16 <= int(runs) <= 20 and float(cpu) > 0
    assert (tmp_path / "run" / "cost.txt").read_text().splitlines()[1] == line
