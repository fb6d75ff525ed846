"""(c) Independent re-simulation gate: decks in bench/ written apart from eras.char (no shared code)
re-simulate every Liberty entry type of every arc of each cell within 5 % or 2 ps (spec gates), at
every corner, at CI's sample of each table (char_checks.resim_points), and catch planted faults.  `make resim`
runs every point at every corner; in CI every other written point is held to the characteriser's
own numbers by the writer check (tests/test_31b_writer.py)."""
import pytest

import char_checks as cc

ENTRIES = sorted(cc.RESIM_ENTRIES)
CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]


def test_bench_shares_no_code_with_char():
    assert "eras" not in cc.bench_imports()


def test_every_entry_type_and_cell_resimulated(work):
    rows = cc.resim_rows(work)
    kinds = {r["kind"] for r in rows}
    assert {"delay", "transition", "capacitance", "internal_power", "leakage", "text"} <= kinds
    tables = {r["entry"][0] for r in rows if isinstance(r["entry"], tuple)}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "timing_sense", "leakage"} <= tables
    from eras import cells
    assert {r["cell"] for r in rows} == set(cells.CELLS)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_arc_resimulated_at_every_corner(corner, work):
    assert cc.sampled_unsimulated(work, corner) == []


def test_coverage_check_sees_a_sampled_corner(work):  # negative control: POINTS leave table points out
    assert any("(2,1) not re-simulated" in m for m in cc.resim_unsimulated(work, "ss_1p08V_125C"))


def test_sampled_coverage_sees_a_missing_arc(work):
    """Negative control: one arc's (1,1) run taken out of the adder's sample is named."""
    sim = {c: {n: dict(e) for n, e in cells_.items()} for c, cells_ in cc.resim_sim(work).items()}
    ent = sim[CORNERS[0]]["eras_fa28_1"]
    (key,) = [k for k in ent if isinstance(k, tuple) and k[:3] == ("cell_rise", 1, 1) and k[3][:2] == ("B", "CO")
              and dict(k[3][2]) == {"A": 1, "CI": 0}]
    del ent[key]
    assert any("B->CO" in m and "cell_rise (1,1)" in m for m in cc.sampled_unsimulated(work, CORNERS[0], sim))


def test_committed_liberty_matches_independent_simulation(work):
    assert cc.resim_failures(work) == []


@pytest.mark.parametrize("how", cc.MUTATIONS)
def test_planted_liberty_fault_caught(how, work):
    assert cc.resim_mutated(how, work) != []


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("entry", ENTRIES)
def test_resim_gate_just_past_fails(entry, side, work):
    assert cc.resim_case(entry, side, 1.02, work) != []


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("entry", ENTRIES)
def test_resim_gate_just_inside_passes(entry, side, work):
    assert cc.resim_case(entry, side, 0.98, work) == []


def test_bench_leakage_states_in_one_run_equal_one_run_each(work, tmp_path):
    """The bench runs every input state of a leakage view in one ngspice run (bench/resim.py _leaks:
    the input sources altered between operating points): eras_fa28_1's eight states at tt 0.4 V give
    each state's leakage power as a run of its own does (an operating point found from the state
    before it agrees to 1e-4 of the smallest current, far inside the gate's 5 %)."""
    rs = cc.resim_module()
    net = cc.extracted("eras_fa28_1", work)
    corner = cc.bench_corners()["tt_0p40V_25C"]
    states = rs.input_states(("A", "B", "CI"))
    alone = [rs._leak(cc.kit_root(), corner, net, "eras_fa28_1:leak", st, tmp_path / f"s{k}")
             for k, st in enumerate(states)]
    together = rs._leaks(cc.kit_root(), corner, net, "eras_fa28_1:leak", states, tmp_path / "all")
    assert len(together) == 8 and len({round(p, 3) for _, p in alone}) > 1
    assert [p for _, p in together] == pytest.approx([p for _, p in alone], rel=1e-5)


def test_bench_leakage_run_with_a_state_missing_fails(work, tmp_path, monkeypatch):
    """A run of several states that printed fewer currents than its states need (here the last
    state's print cut off) is an error naming the run, not a shorter list."""
    rs = cc.resim_module()
    net = cc.extracted("eras_fa28_1", work)
    corner = cc.bench_corners()["tt_1p20V_25C"]
    real = rs._ngspice

    def cut(*a, **k):
        out = real(*a, **k)
        return out[:out.rindex("i(vdd)")]
    monkeypatch.setattr(rs, "_ngspice", cut)
    with pytest.raises(RuntimeError, match="printed currents"):
        rs._leaks(cc.kit_root(), corner, net, "eras_fa28_1:leak", rs.input_states(("A", "B", "CI")), tmp_path)
