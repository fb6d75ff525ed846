"""The committed Liberty read back by the independent bench (bench/resim.py, no eras code), so that a
writer bug cannot regenerate itself past the gates: (1) units, thresholds, operating conditions,
voltage_map, template and table axes and limits against spec/signoff.yaml; (2) each output's function
string against ngspice DC levels of the extracted netlist at every input state and corner; (3) every
timing and internal_power group's timing_sense, when and sdf_cond derived from the function, on the
committed libraries and on a canned one written for the test, with conditional arcs (tests/cases/when_arcs.lib).
Each gate has damaged copies that fail and equivalent copies that pass."""
import pytest

import char_checks as cc
from eras import cells

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]


# --- (1) the header against the spec -------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_header_matches_spec(corner):
    assert cc.header_problems(cc.LIB / f"eras_{corner}.lib", corner) == []


@pytest.mark.parametrize("how", sorted(cc.HEADER_DAMAGE))
def test_damaged_liberty_header_fails(how, tmp_path):
    assert cc.header_problems(cc.damaged_header(how, tmp_path), "tt_1p20V_25C") != []


@pytest.mark.parametrize("how", sorted(cc.HEADER_EQUIVALENT))
def test_equivalent_liberty_header_passes(how, tmp_path):
    assert cc.header_problems(cc.equivalent_header(how, tmp_path), "tt_1p20V_25C") == []


# --- (2) function strings against the extracted netlist ------------------------------------------

@pytest.mark.parametrize("expr, state, value", [
    ("!A", {"A": 0}, 1), ("A'", {"A": 1}, 0), ("A B", {"A": 1, "B": 0}, 0), ("A*B+C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1), ("A&B^C", {"A": 0, "B": 0, "C": 1}, 0),   # XOR binds before AND
    ("!(A^B)", {"A": 1, "B": 1}, 1), ("(A+B)'C", {"A": 0, "B": 0, "C": 1}, 1), ("0|1", {}, 1)])
def test_bench_reads_liberty_expressions(expr, state, value):
    assert cc.expr_value(expr, state) == value


@pytest.mark.parametrize("expr", ["!A", "A&B^C", "A^B&C", "A B^C", "A|B&C^!D", "(A+B)'C", "A^B^C",
                                  "(A&B)|(CI&(A^B))", "A B+B CI+A CI", "!(A^B^CI)"])
def test_writer_parser_agrees_with_the_bench(expr):
    """The characteriser's own reading of a function (arcs, Verilog, whens) equals the bench's at
    every state: XOR binds before AND in both (the Liberty manual's order, OpenSTA's too)."""
    from eras.char import logic
    tree = logic.parse(expr)
    names = sorted(logic.variables(tree))
    for st in logic.states(names):
        assert logic.evaluate(tree, st) == cc.expr_value(expr, st), (expr, st)


@pytest.mark.parametrize("name", [n for n in cells.CELLS if cells.get(n).outputs])
def test_liberty_function_matches_extracted_netlist(name, work):
    assert cc.function_dc(name, work) == []


@pytest.mark.parametrize("name", ["eras_inv_1", "eras_tiehi", "eras_gbuf_1"])
def test_inverted_function_fails(name, work):
    assert cc.function_dc_rewritten(name, "!({})", work) != []


@pytest.mark.parametrize("name", ["eras_inv_1", "eras_tiehi", "eras_gbuf_1"])
def test_equivalent_function_passes(name, work):
    assert cc.function_dc_rewritten(name, "(({}))''", work) == []


# --- (3) timing_sense and when derived from the function -----------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_arcs_derived_from_function(corner):
    assert cc.arc_problems(cc.lib_texts()[corner]) == []


def test_canned_conditional_arcs_pass():
    assert cc.when_case() == []


@pytest.mark.parametrize("how", sorted(cc.WHEN_DAMAGE))
def test_canned_arc_damage_fails(how):
    assert any(cc.WHEN_DAMAGE[how][1] in m for m in cc.when_case(how))


@pytest.mark.parametrize("how", sorted(cc.WHEN_EQUIVALENT))
def test_canned_equivalent_conditions_pass(how):
    assert cc.when_case(equivalent=how) == []


# --- the bench's command line reads back before it simulates ---------------------------------------

def test_bench_cli_passes_committed_liberty(work, tmp_path):
    assert cc.bench_cli_header(None, work, tmp_path)[0] == 0


def test_bench_cli_stops_on_damaged_header(work, tmp_path):
    rc, out = cc.bench_cli_header("nom_temperature", work, tmp_path)
    assert rc == 1 and "nom_temperature 125" in out


def test_bench_cli_names_unknown_corner(work, tmp_path):
    rc, out = cc.bench_cli({"eras_tap": cc.extracted("eras_tap", work)}, cc.LIB, work, "--corner", "nokit_corner")
    assert rc == 2 and "nokit_corner" in out
