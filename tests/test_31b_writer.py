"""(b2) The Liberty writer: every number of every regenerated Liberty (cells and macro, every corner)
equals the characteriser's own number of the same run (``eras char`` leaves them beside its run,
eras.char.engine.write_raw), read back with the independent bench's parser.  With the regeneration
gate (committed against regenerated, tests/test_31_liberty_regen.py) this holds every committed
table point, including the ones the bench's CI sample does not re-simulate (tests/test_32_resim.py).
Damaged copies of a regenerated Liberty must fail; a number moved within the writer's six digits
passes."""
import pytest

import char_checks as cc
import macro_char_checks as mc

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]
INV, FA = "eras_inv_1", "eras_fa28_1"


def cell_lib(work, corner: str) -> str:
    return (cc.regenerated(work) / "lib" / f"eras_{corner}.lib").read_text()


def macro_lib(work, corner: str) -> str:
    return (cc.regenerated(work) / "macros" / mc.MACRO / f"{mc.MACRO}_{corner}.lib").read_text()


def macro_raw(work, corner: str) -> dict:
    import json
    path = cc.regenerated(work) / "run" / "macros" / mc.MACRO / "raw" / f"{mc.MACRO}_{corner}.json"
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_written_cell_liberty_equals_computed(corner, work):
    raw = cc.regenerated_raw(work, f"eras_{corner}")
    assert set(raw) >= {INV, FA}
    assert cc.writer_problems(cell_lib(work, corner), raw) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_written_macro_liberty_equals_computed(corner, work):
    assert cc.writer_problems(macro_lib(work, corner), macro_raw(work, corner)) == []


def _scaled(text: str, cell: str, what: str, index, factor: float, when=None) -> str:
    _, old = cc.set_entry(text, cell, what, None, index, when)
    return cc.set_entry(text, cell, what, old * factor, index, when)[0]


DAMAGE = {
    # a point outside the bench's CI sample doubled (the bench's POINTS leave (2,1) out)
    "point_doubled": lambda t: _scaled(t, INV, "cell_rise", cc.DOUBLED_POINT, 2.0),
    "adder_point_doubled": lambda t: _scaled(t, FA, "fall_transition", cc.DOUBLED_POINT, 2.0),
    "power_edges_swapped": lambda t: cc._swap_groups(t, "rise_power", "fall_power"),
    "cap_halved": lambda t: _scaled(t, INV, "rise_capacitance", None, 0.5),
    "leakage_states_swapped": lambda t: cc.mutate(t, "leakage_states_swapped"),
    "cell_leakage_min_for_mean": lambda t: cc.mutate(t, "min_for_max_leakage"),
    # the writer's six digits: 2e-5 is past them, 0.5e-5 within
    "just_past": lambda t: _scaled(t, INV, "cell_fall", (3, 3), 1 + 2e-5),
}


@pytest.mark.parametrize("how", sorted(DAMAGE))
def test_damaged_written_liberty_fails(how, work):
    corner = CORNERS[0]
    assert cc.writer_problems(DAMAGE[how](cell_lib(work, corner)), cc.regenerated_raw(work, f"eras_{corner}")) != []


def test_number_within_six_digits_passes(work):
    corner = CORNERS[0]
    text = _scaled(cell_lib(work, corner), INV, "cell_fall", (3, 3), 1 + 0.5e-5)
    assert cc.writer_problems(text, cc.regenerated_raw(work, f"eras_{corner}")) == []


def test_damaged_macro_point_outside_sample_fails(work):
    corner = CORNERS[0]
    text = mc._scale_pin_point(macro_lib(work, corner), "out1", "cell_fall", cc.DOUBLED_POINT, 2.0)
    assert any("out1" in m and "(2,1)" in m for m in cc.writer_problems(text, macro_raw(work, corner)))


def test_cell_left_out_of_liberty_fails(work):
    corner = CORNERS[0]
    text = cell_lib(work, corner)
    block = cc.re.search(rf"^  cell \({INV}\) \{{\n.*?^  \}}\n", text, cc.re.M | cc.re.S).group(0)
    assert any(INV in m for m in cc.writer_problems(text.replace(block, ""), cc.regenerated_raw(work, f"eras_{corner}")))


def test_arc_left_out_of_raw_fails(work):
    """A Liberty that holds a table the characteriser did not compute fails too."""
    corner = CORNERS[0]
    raw = cc.regenerated_raw(work, f"eras_{corner}")
    raw[FA]["arcs"] = raw[FA]["arcs"][1:]
    assert any("groups written" in m for m in cc.writer_problems(cell_lib(work, corner), raw))


def test_empty_liberty_is_an_error(work):
    with pytest.raises(Exception):
        cc.writer_problems("", cc.regenerated_raw(work, f"eras_{CORNERS[0]}"))


def test_missing_raw_is_an_error(work, tmp_path):
    with pytest.raises(FileNotFoundError):
        cc.regenerated_raw(work, "eras_nocorner")


def test_committed_point_doubled_fails_regeneration_gate():
    """The same fault in a committed Liberty: the regeneration gate (committed against regenerated)."""
    from eras.char.compare import compare_text
    text = (cc.LIB / f"eras_{CORNERS[0]}.lib").read_text()
    assert any("values[2][1]" in m for m in compare_text(text, DAMAGE["point_doubled"](text)))
