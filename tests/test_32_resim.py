"""(c) Independent re-simulation gate: hand-written decks in bench/ (no eras.char code) re-simulate
every Liberty entry type of each cell within 5 % or 2 ps (spec gates), and catch planted faults.
At the spec's first corner every point of every table is re-simulated; the other corners take the
bench's POINTS sample (`make resim` runs every point at every corner)."""
import pytest

import char_checks as cc

pytestmark = pytest.mark.central
ENTRIES = sorted(cc.RESIM_ENTRIES)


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


def test_every_table_point_resimulated_at_first_corner(work):
    assert cc.resim_unsimulated(work) == []


def test_coverage_check_sees_a_sampled_corner(work):  # negative control: POINTS leave table points out
    assert any("(2,1) not re-simulated" in m for m in cc.resim_unsimulated(work, "ss_1p08V_125C"))


def test_doubled_point_outside_old_sample_caught(work):
    assert cc.DOUBLED_POINT not in cc.resim_module().POINTS
    assert any(f"('cell_rise', {cc.DOUBLED_POINT[0]}, {cc.DOUBLED_POINT[1]})" in m
               for m in cc.resim_mutated("point_doubled", work))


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
