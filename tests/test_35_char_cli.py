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


def _runs(run):
    """The ngspice runs a table point took: one folder each (``w<K>``, ``w<K>_fine``)."""
    return sorted(d.name for d in run.iterdir() if d.is_dir())


def test_short_output_edge_is_run_again_at_a_finer_step(inv_dut, tmp_path):
    """eras_inv_1 at tt 1.2 V, index (0,0): its output transition (about 10 ps) spans fewer than
    MIN_TRANSITION_STEPS steps of its window, so the point is run again at the window it found with
    the step a FINE_TRANSITION_STEPS-th of that transition; index (3,3), a slow edge, is not."""
    import re
    from eras.char import bench, spec
    corner, conv = spec.corners()["tt_1p20V_25C"], spec.liberty()

    def point(run, si, li):
        return bench.simulate_edge(inv_dut, corner, conv, "A", "Y", {}, "negative_unate", corner.slews[si],
                                   corner.loads[li], run)
    fast = point(tmp_path / "fast", 0, 0)
    runs = _runs(tmp_path / "fast")
    fine = f"w{fast.doublings}_fine"
    assert fine in runs and fast.tries == len(runs), runs
    deck = (tmp_path / "fast" / fine / "deck.sp").read_text()
    step = float(re.search(r"^tran (\S+) ", deck, re.M).group(1))
    edge = min(fast.transition.values()) * 1e-9
    assert step <= edge / bench.FINE_TRANSITION_STEPS * 1.05, (step, edge)
    slow = point(tmp_path / "slow", 3, 3)
    assert not [r for r in _runs(tmp_path / "slow") if r.endswith("_fine")] and slow.tries == len(_runs(tmp_path / "slow"))


def test_input_ramp_is_written_as_segments(inv_dut):
    """The related input's PWL: RAMP_VERTICES segments on each ramp, their vertices on the straight
    line of the ramp (each a breakpoint of ngspice's time steps)."""
    import re
    from eras.char import bench, spec
    corner, conv = spec.corners()["tt_1p20V_25C"], spec.liberty()
    deck, info = bench.edge_deck(inv_dut, corner, conv, "A", "Y", {}, "negative_unate", 0.1, 0.005, [1e-9])
    pwl = [float(x) for x in re.search(r"^VIN \S+ 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()]
    t, v = pwl[0::2], pwl[1::2]
    n = bench.RAMP_VERTICES
    assert len(t) == 1 + 2 * (n + 1)
    ramp = info["t1"]
    for k in range(n + 1):
        assert t[1 + k] == pytest.approx(info["t1"] + ramp * k / n, rel=1e-5)
        assert v[1 + k] == pytest.approx(corner.vdd * k / n)
        assert t[2 + n + k] == pytest.approx(info["t2"] + ramp * k / n, rel=1e-5)
        assert v[2 + n + k] == pytest.approx(corner.vdd * (n - k) / n)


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
    # one folder an ngspice run: the reference point's window search (``arc0_A_Y_s1_l1/w<K>``), then
    # each round of the other 15 points in one process (``arc0_A_Y_tables/round<k>``)
    base = tmp_path / "run" / "tt_1p20V_25C" / "eras_inv_1"
    first = [d for d in base.glob("arc0_A_Y_s1_l1/w*") if d.is_dir()]
    rounds = [d for d in base.glob("arc0_A_Y_tables/round*") if d.is_dir()]
    assert sorted(p.name for p in base.iterdir() if p.is_dir()) == ["arc0_A_Y_s1_l1", "arc0_A_Y_tables", "leak"]
    assert int(points) == 16 and int(runs) == len(first) + len(rounds) and float(cpu) > 0
    assert 1 <= len(first) <= 3 and 1 <= len(rounds) <= 3, (first, rounds)
    assert (tmp_path / "run" / "cost.txt").read_text().splitlines()[1] == line


# --- the step study's verdict (python -m eras.char.steps) ------------------------------------------

@pytest.mark.parametrize("quantity,ref,value,past", [
    ("delay", 0.2, 0.2 * 1.0099, False), ("delay", 0.2, 0.2 * 1.0101, True),     # 1 % of a long delay
    ("delay", 0.2, 0.2 * 0.9901, False), ("delay", 0.2, 0.2 * 0.9899, True),
    ("transition", 0.01, 0.01 + 0.00049, False), ("transition", 0.01, 0.01 + 0.00051, True),   # 0.5 ps
    ("transition", 0.01, 0.01 - 0.00049, False), ("transition", 0.01, 0.01 - 0.00051, True),
    ("energy", 0.003, 0.003 * 1.0099, False), ("energy", 0.003, 0.003 * 1.0101, True),   # no time floor
    ("energy", 1e-6, 1e-6 * 0.9899, True), ("in_cap", 0.004, 0.004 * 0.9901, False),
    ("in_cap", 0.004, 0.004 * 1.0101, True)])
def test_step_study_gate(quantity, ref, value, past):
    from eras.char import spec, steps
    assert (steps.past_gate(value, ref, quantity, spec.gates()) > 1) == past


# --- every leakage state of a cell in one run (eras.char.bench.simulate_leakages) -------------------

def test_leakage_states_in_one_run_equal_one_run_each(tmp_path):
    """eras_fa28_1 at tt 0.4 V: its eight input states in one ngspice run (sources altered between
    operating points) give each state's leakage as a run of its own does."""
    from eras import cells
    from eras.char import bench, engine, logic, spec
    dut = engine.extract(cells.get("eras_fa28_1"), tmp_path / "x")
    corner = spec.corners()["tt_0p40V_25C"]
    states = list(logic.states(["A", "B", "CI"]))
    together = bench.simulate_leakages(dut, corner, states, tmp_path / "all")
    alone = [bench.simulate_leakage(dut, corner, st, tmp_path / f"s{k}") for k, st in enumerate(states)]
    assert len(together) == 8 and len(set(round(x, 3) for x in alone)) > 1
    assert together == pytest.approx(alone, rel=1e-5)


def test_leakage_states_of_other_inputs_are_refused(inv_dut, tmp_path):
    from eras.char import bench, spec
    corner = spec.corners()["tt_1p20V_25C"]
    with pytest.raises(ValueError, match="not all of the same inputs"):
        bench.simulate_leakages(inv_dut, corner, [{"A": 0}, {"B": 1}], tmp_path)
    with pytest.raises(ValueError, match="none"):
        bench.simulate_leakages(inv_dut, corner, [], tmp_path)


# --- several table points in one ngspice process (eras.char.bench.simulate_edges) ----------------

def _figures(r):
    return (r.delay, r.transition, r.energy, r.in_cap, r.doublings, r.window)


def test_points_of_an_arc_in_one_process_equal_each_point_alone(inv_dut, tmp_path):
    """eras_inv_1 at tt 1.2 V: (0,0) (a short output edge, run again at a finer step), (3,3) and
    (1,2) with a start one doubling short, searched together, give each point's figures and window
    as its own search does, in fewer ngspice processes than the searches alone take."""
    from eras.char import bench, spec
    corner, conv = spec.corners()["tt_1p20V_25C"], spec.liberty()
    pts = [(0, 0, None), (3, 3, None), (1, 2, 0)]
    alone = [bench.simulate_edge(inv_dut, corner, conv, "A", "Y", {}, "negative_unate", corner.slews[si],
                                 corner.loads[li], tmp_path / f"alone{si}{li}", st) for si, li, st in pts]
    together = bench.simulate_edges(inv_dut, corner, conv, "A", "Y",
                                    [bench.EdgePoint({}, "negative_unate", corner.slews[si], corner.loads[li], st)
                                     for si, li, st in pts], tmp_path / "together")
    assert [_figures(r) for r in together] == [_figures(r) for r in alone]
    assert [r.tries for r in together] == [r.tries for r in alone]
    rounds = sorted(d.name for d in (tmp_path / "together").iterdir())
    assert together.tries == len(rounds) == max(r.tries for r in alone) < sum(r.tries for r in alone), rounds


def test_side_states_of_a_pair_in_one_process_equal_each_alone(tmp_path):
    """eras_fa28_1 at ss, A -> S at its four side states of (B, CI) in one process (a DC sweep for
    each state's static currents): each state's figures as its own run gives them (the transients
    alike to the digit; a DC sweep after another state's starts elsewhere, so its static currents,
    and the energies through them, alike to 1e-6)."""
    from eras import cells
    from eras.char import bench, engine, logic, spec
    cell = cells.get("eras_fa28_1")
    dut = engine.extract(cell, tmp_path / "x")
    corner, conv = spec.corners()["ss_1p08V_125C"], spec.liberty()
    arcs = [a for a in logic.arcs(cell.inputs, cell.functions) if (a.related, a.output) == ("A", "S")]
    assert len(arcs) == 4 and len({a.sense for a in arcs}) == 2
    alone = [bench.simulate_edge(dut, corner, conv, "A", "S", a.side_dict, a.sense, corner.slews[1],
                                 corner.loads[1], tmp_path / f"alone{k}") for k, a in enumerate(arcs)]
    together = bench.simulate_edges(dut, corner, conv, "A", "S",
                                    [bench.EdgePoint(a.side_dict, a.sense, corner.slews[1], corner.loads[1])
                                     for a in arcs], tmp_path / "together")
    for t, a in zip(together, alone):
        assert (t.delay, t.transition, t.doublings) == (a.delay, a.transition, a.doublings)
        for q in ("energy", "in_cap"):
            for e in ("rise", "fall"):
                assert getattr(t, q)[e] == pytest.approx(getattr(a, q)[e], rel=1e-6)
    assert together.tries < sum(r.tries for r in alone)


def test_a_failed_process_runs_each_point_alone(inv_dut, tmp_path, monkeypatch):
    """A round's process that fails (ngspice exits with an error) is run again one deck a point, in
    ``round<k>/p<n>``, with the same figures; a point whose own deck fails raises, naming its run."""
    from eras.char import bench, spec
    corner, conv = spec.corners()["tt_1p20V_25C"], spec.liberty()
    pts = [bench.EdgePoint({}, "negative_unate", corner.slews[si], corner.loads[li], 1) for si, li in ((2, 1), (3, 2))]
    good = bench.simulate_edges(inv_dut, corner, conv, "A", "Y", pts, tmp_path / "good")
    real = bench.run_deck

    def fails_together(deck, run, name="deck.sp"):
        if "p1_" in deck:
            raise bench.SimError(f"ngspice failed (exit 1) in {run}; see deck.log")
        return real(deck, run, name)
    monkeypatch.setattr(bench, "run_deck", fails_together)
    again = bench.simulate_edges(inv_dut, corner, conv, "A", "Y", pts, tmp_path / "again")
    assert [_figures(r) for r in again] == [_figures(r) for r in good]
    assert (tmp_path / "again" / "round0" / "p0" / "deck.sp").exists() and (tmp_path / "again" / "round0" / "p1").is_dir()

    def fails_always(deck, run, name="deck.sp"):
        raise bench.SimError(f"ngspice failed (exit 1) in {run}; see deck.log")
    monkeypatch.setattr(bench, "run_deck", fails_always)
    with pytest.raises(bench.SimError, match=r"round0/p0"):
        bench.simulate_edges(inv_dut, corner, conv, "A", "Y", pts, tmp_path / "bad")


def test_grouped_jobs_come_back_in_order(inv_dut, tmp_path, monkeypatch):
    """``engine.run_grouped``: the edge jobs of one arc in one "edges" job, the other jobs as they are,
    results in the order of the jobs (the largest group runs first); an unknown grouping is refused."""
    from eras.char import bench, engine, logic, spec
    from eras import cells
    monkeypatch.setattr(engine, "COSTS", {})   # this process's cost table stays as it was
    corner, conv = spec.corners()["tt_1p20V_25C"], spec.liberty()
    arc = logic.arcs(["A"], cells.get("eras_inv_1").functions)[0]
    pts = [(3, 3), (0, 1), (2, 2)]
    jobs = [("edge", inv_dut, corner, conv, arc, corner.slews[si], corner.loads[li],
             tmp_path / "g" / f"arc0_A_Y_s{si}_l{li}", 1) for si, li in pts]
    jobs.insert(1, ("leaks", inv_dut, corner, [{"A": 0}, {"A": 1}], tmp_path / "g" / "leak"))
    out = engine.run_grouped(jobs, 2)
    assert isinstance(out[1], list) and len(out[1]) == 2 and out[1][0] != out[1][1]
    edges = [r for k, r in enumerate(out) if k != 1]
    alone = [bench.simulate_edge(inv_dut, corner, conv, "A", "Y", {}, "negative_unate", corner.slews[si],
                                 corner.loads[li], tmp_path / "a" / f"{si}{li}", 1) for si, li in pts]
    assert [_figures(r) for r in edges] == [_figures(r) for r in alone]
    assert (tmp_path / "g" / "arc0_A_Y_tables" / "round0" / "deck.sp").exists()
    assert engine.COSTS[("eras_inv_1", "tt_1p20V_25C", "edge")].jobs == 3   # points, not groups
    assert engine.COSTS[("eras_inv_1", "tt_1p20V_25C", "leak")].jobs == 2
    with pytest.raises(ValueError, match="by 'side'"):
        engine.run_grouped(jobs, 2, by="side")
