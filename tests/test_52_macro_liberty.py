"""The hard macro's Liberty (macros/eras_blk_inv/eras_blk_inv_<corner>.lib) under the cell Liberty's
gates: (1) regeneration from source within 1 % or 0.5 ps (spec gates, eras.char.compare); (2) the
independent bench (bench/resim.py, no eras code) re-simulates the extracted macro, both arcs (the
other row's input tied to VSS, its output open) at every table point at the spec's first corner, and
at the other corners in0 -> out0 at four table points and in1 -> out1 at index (1,1), every entry type
and all four leakage states, within 5 % or 2 ps, and reads each macro Liberty's header back against
the spec; (3) OpenSTA reads every macro Liberty silently and times in -> eras_blk_inv -> out at the
table value at index (1,1) (0.1 ns / 0.005 pF at 1.2 V)."""
import pytest

import char_checks as cc
import macro_char_checks as mc

pytestmark = pytest.mark.central
CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]


# --- (1) regeneration ------------------------------------------------------------------------------

def test_committed_macro_liberty_equals_regenerated(work):
    assert mc.macro_regen(work) == []


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("entry", sorted(mc.REGEN_ENTRIES))
def test_macro_regen_gate_just_past_fails(entry, side):
    assert mc.regen_case(entry, side, 1.02) != []


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("entry", sorted(mc.REGEN_ENTRIES))
def test_macro_regen_gate_just_inside_passes(entry, side):
    assert mc.regen_case(entry, side, 0.98) == []


# --- (2) independent re-simulation ---------------------------------------------------------------

def test_macro_bench_shares_no_code_with_char():
    assert "eras" not in cc.bench_imports()


def test_every_macro_entry_type_resimulated(work):
    rows = mc.resim_rows(work)
    assert all(mc.liberty_kinds(t) <= {r["kind"] for r in rows} for t in mc.lib_texts().values())
    tables = {r["entry"][0] for r in rows if isinstance(r["entry"], tuple)}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "timing_sense", "leakage"} <= tables
    assert {r["cell"] for r in rows} == {f"{mc.MACRO}:in0", f"{mc.MACRO}:in1", f"{mc.MACRO}:leak"}
    assert {r["corner"] for r in rows} == set(CORNERS)
    assert len([r for r in rows if r["entry"][0] == "leakage" and r["corner"] == CORNERS[0]]) == 4


def test_committed_macro_liberty_matches_independent_simulation(work):
    assert mc.resim_failures(work) == []


@pytest.mark.parametrize("how", mc.MUTATIONS)
def test_planted_macro_liberty_fault_caught(how, work):
    assert mc.resim_mutated(how, work) != []


def test_every_macro_table_point_resimulated_at_first_corner(work):
    assert mc.resim_unsimulated(work) == []


def test_macro_coverage_check_sees_a_sampled_corner(work):  # negative control: row 1 sampled at (1,1) only
    assert any("in1->out1 cell_rise (0,0) not re-simulated" in m for m in mc.resim_unsimulated(work, CORNERS[1]))


@pytest.mark.parametrize("corner", CORNERS)
def test_macro_liberty_header_matches_spec(corner):
    assert mc.header_problems(corner) == []


@pytest.mark.parametrize("how", mc.HEADER_DAMAGE)
def test_damaged_macro_liberty_header_fails(how, tmp_path):
    assert mc.header_problems(CORNERS[0], mc.damaged_header(how, tmp_path).parent) != []


# --- (3) OpenSTA -----------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_committed_macro_liberty_silently(corner, work):
    assert cc.sta_read(mc.lib_path(corner), work) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_regenerated_macro_liberty_silently(corner, work):
    assert cc.sta_read(mc.lib_path(corner, mc.regenerated(work)), work / "regen") == []


def test_sta_read_check_sees_macro_warnings(work, tmp_path):
    bad = tmp_path / "bad_macro.lib"
    bad.write_text(mc.lib_path(CORNERS[0]).read_text().replace("positive_unate", "positive_unat"))
    assert cc.sta_read(bad, work) != []


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_macro_arc_equals_table(corner, work):
    assert mc.sta_arc(corner, work) == []
