"""The hard macro's Liberty (macros/eras_blk/eras_blk_<corner>.lib) under the cell Liberty's gates:
(1) regeneration from source within 1 % or 0.5 ps (spec gates, eras.char.compare); (2) the
independent bench (bench/resim.py, no eras code) re-simulates the extracted macro, every arc (one per
input -> output pair, on its table views: the other inputs held at the side state its tables were
characterised at, the other outputs open) at every table point at the spec's first corner, and at the
other corners in0 -> out0 at four table points and every other arc at index (1,1); the pin
capacitances and timing senses over every side state of every pair at (1,1), at every corner; every
entry type and all 128 leakage states, within 5 % or 2 ps, and reads each macro Liberty's header back
against the spec; (3) OpenSTA reads every macro Liberty silently and times in -> eras_blk -> out (both
inverter rows, ci and a1 -> co) at the table value at index (1,1) (0.1 ns / 0.005 pF at 1.2 V)."""
import pytest

import char_checks as cc
import macro_char_checks as mc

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
    assert {mc.pair_of(r["cell"]) for r in rows} == {*mc.VIEWS, mc.LEAK_VIEW, mc.SCREEN_VIEW}
    assert {r["corner"] for r in rows} == set(CORNERS)
    assert len([r for r in rows if r["entry"][0] == "leakage" and r["corner"] == CORNERS[0]]) == 2 ** 7


def test_committed_macro_liberty_matches_independent_simulation(work):
    assert mc.resim_failures(work) == []


@pytest.mark.parametrize("how", mc.MUTATIONS)
def test_planted_macro_liberty_fault_caught(how, work):
    assert mc.resim_mutated(how, work) != []


@pytest.mark.parametrize("corner", CORNERS)
def test_every_macro_pair_resimulated_at_every_corner(corner, work):
    """Every pair's tables at (1,1) (in0 -> out0 at the four POINTS) at every corner it serves; the
    screening and every leakage state at the first corner (`make resim`: every point everywhere)."""
    assert mc.sampled_unsimulated(work, corner) == []


def test_sampled_coverage_sees_a_missing_pair(work):
    """Negative control: without one pair's (1,1) run the coverage check names that pair."""
    sim = dict(mc.resim_sim(work)[CORNERS[0]])
    (view,) = [v for v in sim if mc.pair_of(v) == f"{mc.MACRO}:b1->co"]
    del sim[view]
    rs = cc.resim_module()
    bad = [m for m in rs.unsimulated(sim, mc.lib_texts()[CORNERS[0]]) if "(1,1) not re-simulated" in m]
    assert bad and all("b1->co" in m for m in bad)


def test_macro_coverage_check_sees_a_sampled_corner(work):  # negative control: row 1 sampled at (1,1) only
    assert any("in1->out1 cell_rise (0,0) not re-simulated" in m for m in mc.resim_unsimulated(work, CORNERS[1]))


def test_macro_one_edge_view_covers_its_edge_alone(work):
    """a0 -> s1's tables come from two states at tt 1.2 V (rise at one, fall at the other): without its
    fall view the bench reports the fall tables unsimulated, and the rise tables still covered."""
    rs = cc.resim_module()
    sim = dict(mc.resim_sim(work)[CORNERS[0]])
    (fall,) = [v for v in sim if mc.pair_of(v) == f"{mc.MACRO}:a0->s1" and " fall " in v]
    del sim[fall]
    bad = rs.unsimulated(sim, mc.lib_texts()[CORNERS[0]])
    assert any("a0->s1 cell_fall (1,1) not re-simulated" in m for m in bad)
    assert any("a0->s1 fall_power (1,1) not re-simulated" in m for m in bad)
    assert not any(("a0->s1 cell_rise" in m or "a0->s1 rise_" in m) and "(1,1)" in m for m in bad)


def test_macro_timing_sense_over_every_state_caught(work):
    """The bench's sense of a0 -> s0 is over all its side states (non_unate): a Liberty claiming
    positive_unate (the sense of half of them) fails."""
    texts = mc.lib_texts()
    pin = texts[CORNERS[0]].index("    pin (s0) {")
    at = texts[CORNERS[0]].index("timing_sense : non_unate;", pin)
    texts[CORNERS[0]] = texts[CORNERS[0]][:at] + "timing_sense : positive_unate;" + \
        texts[CORNERS[0]][at + len("timing_sense : non_unate;"):]
    new = set(mc.resim_failures(work, texts)) - set(mc.resim_failures(work))
    assert len(new) == 1 and all("timing_sense" in m and "'a0', 's0'" in m for m in new)


def test_macro_arcs_one_per_pair():
    """Every input -> output pair the macro's function links has exactly one timing group, without a
    when, at every corner; the adder's sum arcs are non_unate (each input toggles a sum both ways)."""
    assert mc.arc_pairs_problems() == []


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


@pytest.mark.parametrize("corner", CORNERS)
def test_macro_pins_name_their_supply(corner):
    """Each signal pin's related_power_pin is the supply of the slices it reaches: VDDV for the
    adders' pins, VDD for the inverters'; both are primary-power pg_pins."""
    from eras.char import liberty as L
    from eras.macro import MACROS
    m = MACROS[mc.MACRO]()
    cell = L.read(mc.lib_path(corner)).one("cell", mc.MACRO)
    assert {g.name: g.attr("pg_type") for g in cell.sub("pg_pin")} == \
        {"VDD": "primary_power", "VDDV": "primary_power", "VSS": "primary_ground"}
    got = {p.name: p.attr("related_power_pin") for p in cell.sub("pin")}
    assert got == {p: m.power_of(p) for p in [*m.inputs, *m.outputs]}
    assert set(got.values()) == {"VDD", "VDDV"}


# --- the side state each arc is characterised at (eras.char.macro.choose), on made-up screening runs -

def _screen(*delays):
    """Screening runs of one pair: one side state per (rise, fall) delay pair, in ns."""
    from types import SimpleNamespace
    from eras.char import logic
    return [(logic.Arc("y", "a", "positive_unate", (("b", k),), None), SimpleNamespace(delay={"rise": r, "fall": f}))
            for k, (r, f) in enumerate(delays)]


GATES = {"resim_rel": 0.05, "resim_abs_ns": 0.002}


def test_one_state_when_it_dominates_both_edges():
    from eras.char.macro import choose
    ch = choose(_screen((1.00, 0.80), (0.96, 0.79), (0.50, 0.40)), GATES)
    assert len(ch.arcs) == 1 and ch.rise.side == (("b", 0),)


def test_just_inside_the_gate_keeps_one_state():
    """The state slowest on rise is 5 % short of the slowest fall (the gate exactly): one state."""
    from eras.char.macro import choose
    ch = choose(_screen((1.00, 0.95), (0.60, 1.00)), GATES)
    assert len(ch.arcs) == 1 and ch.rise.side == (("b", 0),)


def test_just_past_the_gate_takes_a_state_per_edge():
    """Negative: 5 % and a hair short on fall: rise tables from one state, fall tables from the other."""
    from eras.char.macro import choose
    ch = choose(_screen((1.00, 0.9499), (0.60, 1.00)), GATES)
    assert (ch.rise.side, ch.fall.side) == ((("b", 0),), (("b", 1),))


def test_first_corner_state_kept_where_it_holds():
    from eras.char.macro import choose
    first = choose(_screen((1.00, 0.80), (0.99, 0.81)), GATES)          # state 1: the closer on both
    assert first.rise.side == (("b", 1),)
    kept = choose(_screen((1.00, 0.80), (0.97, 0.79)), GATES, first)    # still within 5 % at this corner
    assert kept.rise.side == (("b", 1),)
    dropped = choose(_screen((1.00, 0.80), (0.90, 0.79)), GATES, first)  # 10 % short on rise: not kept
    assert dropped.rise.side == (("b", 0),)
