"""One pin set across views: CDL (PININFO), LEF (DIRECTION, USE), Liberty (pin direction, pg_pin
pg_type) and Verilog (ports; power under `ifdef USE_POWER_PINS) of every cell and macro name the
same pins with the same directions and power/ground roles (tests/viewcheck.py readers, not the
writers).  An extra pin in any one view fails: the kit's LVS does not flag an unconnected one."""
import pytest

import viewcheck
from eras import cells, macro

pytestmark = pytest.mark.central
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
