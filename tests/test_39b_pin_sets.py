"""One pin set across views: CDL (PININFO), LEF (DIRECTION, USE), Liberty (pin direction, pg_pin
pg_type) and Verilog (ports; power under `ifdef USE_POWER_PINS) of every cell of eras.cells.CELLS
and every macro, and the pins a cell's source declares, name the same pins with the same directions
and signal/power/ground/nwell roles (tests/viewcheck.py readers, not the writers).  An extra pin in
any one view fails: the kit's LVS does not flag an unconnected one."""
import pytest

import viewcheck
from eras import cells, macro

NAMES = sorted(cells.CELLS) + sorted(macro.MACROS)
VIEWS = [(n, label, kind) for n in NAMES for label, (kind, _) in viewcheck.view_paths(n).items()]


@pytest.mark.parametrize("name", NAMES)
def test_views_carry_one_pin_set(name):
    problems = viewcheck.pin_set_problems(name)
    assert not problems, problems


# Each damage on every view of a kind it applies to (a CDL states no power role).
CASES = [(n, lb, how) for n, lb, k in VIEWS for how in sorted(viewcheck.DAMAGES) if k in viewcheck.DAMAGE_KINDS[how]]


@pytest.mark.parametrize("name,label,how", CASES, ids=[f"{n}:{lb}:{how}" for n, lb, how in CASES])
def test_damaged_view_is_caught(name, label, how):
    problems = viewcheck.damaged_pin_problems(name, label, how)
    expect = viewcheck.DAMAGES[how][1].format(label=label)
    assert any(expect in p for p in problems), f"{how} in {label} passed: {problems}"


# Every supply of every cell (a gated slice's VDDV, primary power, and VDD, NWell bias, among them)
# given another role in each view that states one: LEF POWER <-> GROUND, Liberty primary_power <->
# primary_ground and nwell -> primary_power, Verilog out of the `ifdef.
SUPPLIES = [(n, lb, pin) for n, lb, k in VIEWS if n in cells.CELLS and k in viewcheck.DAMAGE_KINDS["role"]
            for pin in viewcheck.supply_pins(n)]


@pytest.mark.parametrize("name,label,pin", SUPPLIES, ids=[f"{n}:{lb}:{p}" for n, lb, p in SUPPLIES])
def test_supply_role_damage_is_caught(name, label, pin):
    problems = viewcheck.damaged_pin_problems(name, label, "role", pin)
    assert any(f"pin {pin}: role differs" in p for p in problems), f"role of {pin} in {label} passed: {problems}"


# The roles of the slice family on a Liberty written for the test (tests/cases/slice_family_pins.lib: a gated
# slice's VDDV primary_power and VDD nwell), beside the committed CDL and LEF: the check itself,
# whatever the committed Liberty holds.
CASE_CELLS = viewcheck.case_cells()
CASE_LABELS = {"lef": "cells/{n}/{n}.lef", "liberty": str(viewcheck.CASE_LIBERTY.relative_to(viewcheck.REPO))}
CASE_SUPPLIES = [(n, kind, pin) for n in CASE_CELLS for kind in CASE_LABELS for pin in viewcheck.supply_pins(n)]


@pytest.mark.parametrize("name", CASE_CELLS)
def test_case_liberty_carries_one_pin_set(name):
    problems = viewcheck.pin_set_problems(name, viewcheck.case_views(name))
    assert not problems, problems


@pytest.mark.parametrize("name,kind,pin", CASE_SUPPLIES, ids=[f"{n}:{k}:{p}" for n, k, p in CASE_SUPPLIES])
def test_supply_role_damage_is_caught_on_case_liberty(name, kind, pin):
    label = CASE_LABELS[kind].format(n=name)
    problems = viewcheck.damaged_pin_problems(name, label, "role", pin, viewcheck.case_views(name))
    assert any(f"pin {pin}: role differs" in p for p in problems), f"role of {pin} in {label} passed: {problems}"


@pytest.mark.parametrize("name,label,kind", [v for v in VIEWS if v[2] in viewcheck.INSIDE],
                         ids=[f"{n}:{lb}" for n, lb, k in VIEWS if k in viewcheck.INSIDE])
def test_just_inside_view_passes(name, label, kind):
    problems = viewcheck.damaged_pin_problems(name, label, "inside")
    assert not problems, problems


@pytest.mark.parametrize("helper", ["viewcheck.py", "lefcheck.py"])
def test_readers_do_not_import_the_writers(helper):
    assert viewcheck.writer_imports((viewcheck.REPO / "tests" / helper).read_text()) == []


def test_writer_import_is_caught():
    src = "import os\ndef f():\n    from eras.views.lef import parse\n    import eras.char.liberty as lib\n"
    assert viewcheck.writer_imports(src) == ["eras.char.liberty", "eras.views.lef", "eras.views.lef.parse"]
