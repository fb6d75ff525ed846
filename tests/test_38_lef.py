"""LEF views of every cell of eras.cells.CELLS: committed equals regenerated, pins equal the GDS pin
shapes, a moved pin is caught; the LEF against the fresh GDS by code that is not the writer's
(tests/lefcheck.py: cover, SIZE, ORIGIN, FOREIGN, SITE, CLASS by what the cell is, DIRECTION, USE),
each with damaged and just-inside copies."""
import pytest

import lefcheck
import viewcheck
from eras import cells
from eras.cells.base import CELLS_DIR, REPO
from eras.kit import rules
from eras.views.lef import write_cell_lef, write_library_lef

NAMES = sorted(cells.CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_committed_cell_lef_is_regenerated(name, tmp_path):
    new = write_cell_lef(cells.get(name), tmp_path / f"{name}.lef")
    committed = CELLS_DIR / name / f"{name}.lef"
    assert committed.is_file(), f"{committed} not committed (run: eras views all)"
    assert committed.read_bytes() == new.read_bytes(), f"{committed} differs from the regenerated LEF"


def test_committed_library_lef_is_regenerated(tmp_path):
    new = write_library_lef([cells.get(n) for n in cells.CELLS], tmp_path / "eras.lef")
    committed = REPO / "lib" / "eras.lef"
    assert committed.read_bytes() == new.read_bytes()
    macros = lefcheck.parse_lef(committed.read_text())
    assert set(macros) == set(cells.CELLS)
    assert "SITE eras_slice" in committed.read_text()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("lefgds")
    out = {}
    for n in NAMES:
        out[n] = d / f"{n}.gds"
        cells.get(n).layout().write(out[n])
    return out


@pytest.mark.parametrize("lef", ["cell", "library"])
@pytest.mark.parametrize("name", NAMES)
def test_lef_pins_are_gds_pin_shapes(name, lef, built):
    path = CELLS_DIR / name / f"{name}.lef" if lef == "cell" else REPO / "lib" / "eras.lef"
    macros = lefcheck.parse_lef(path.read_text())
    c = cells.get(name)
    assert macros[name]["size"] == (c.width, c.canvas.height)
    assert set(macros[name]["pins"]) == {p.name for p in c.pins}
    problems = lefcheck.check_files(path, built[name], name)
    assert not problems, problems


def _first_pin(name):
    c = cells.get(name)
    sig = [p.name for p in c.pins if p.use == "signal"]
    return sig[0] if sig else c.pins[0].name


@pytest.mark.parametrize("dx,dy", [(1, 0), (-1, 0), (0, 1), (0, -1)])
@pytest.mark.parametrize("name", NAMES)
def test_moved_lef_pin_is_caught(name, dx, dy, built):
    """Negative control: one pin RECT moved by one grid step must fail the check above."""
    g = rules().grid
    path = CELLS_DIR / name / f"{name}.lef"
    text = lefcheck.moved(path.read_text(), name, _first_pin(name), dx * g, dy * g)
    assert text != path.read_text()
    assert lefcheck.check_files(text, built[name], name), "a pin moved off its shape passed"


# --- the LEF against the fresh GDS, read by code that is not the writer's (tests/lefcheck.py) -------

@pytest.mark.parametrize("name", NAMES)
def test_lef_matches_fresh_gds(name, built):
    """Pins + OBS cover all Metal1-3; SIZE/ORIGIN from prBoundary; FOREIGN, SITE, CLASS; DIRECTION
    and USE as the CDL and Liberty say; lib/eras.lef's MACRO equals the cell's own."""
    problems = lefcheck.lef_problems(name, built[name])
    assert not problems, problems


# Each damage where it applies: OBS damages where there is an OBS (a fill has none), a tie's or a
# fill's CLASS made CORE, each supply (a gated slice's VDDV and VDD among them) made USE SIGNAL, a
# signal pin added to a fill.
DAMAGED = [(n, how, arg) for n in NAMES for how, arg in lefcheck.damage_cases(n)]
INSIDE = [(n, how) for n in NAMES for how, _ in lefcheck.damage_cases(n, inside=True)]


def _words(how):
    return (lefcheck.CELL_DAMAGES.get(how) or lefcheck.DAMAGES[how])[1]


@pytest.mark.parametrize("name,how,arg", DAMAGED,
                         ids=[f"{n}:{how}" + (f":{a}" if a else "") for n, how, a in DAMAGED])
def test_damaged_lef_is_caught(name, how, arg, built):
    problems = lefcheck.damaged_problems(name, built[name], how, arg)
    assert any(_words(how) in p for p in problems), f"LEF damage {how} {arg or ''} passed: {problems}"


@pytest.mark.parametrize("name,how", INSIDE, ids=[f"{n}:{how}" for n, how in INSIDE])
def test_just_inside_lef_passes(name, how, built):
    problems = lefcheck.damaged_problems(name, built[name], how)
    assert not problems, problems


# The class and pin facts of the slice family on a Liberty written for the test (tests/cases/slice_family_pins.lib:
# constant functions, pg_type nwell), beside the committed CDL and LEF: the check itself, whatever
# the committed Liberty holds.
CASE_CELLS = viewcheck.case_cells()
CASE_DAMAGED = [(n, how, arg) for n in CASE_CELLS for how, arg in lefcheck.damage_cases(n)
                if how in lefcheck.CELL_DAMAGES]


@pytest.mark.parametrize("name", CASE_CELLS)
def test_lef_matches_case_liberty(name, built):
    problems = lefcheck.lef_problems(name, built[name], viewcheck.case_views(name))
    assert not problems, problems


@pytest.mark.parametrize("name,how,arg", CASE_DAMAGED,
                         ids=[f"{n}:{how}" + (f":{a}" if a else "") for n, how, a in CASE_DAMAGED])
def test_damaged_lef_is_caught_on_case_liberty(name, how, arg, built):
    problems = lefcheck.damaged_problems(name, built[name], how, arg, viewcheck.case_views(name))
    assert any(_words(how) in p for p in problems), f"LEF damage {how} {arg or ''} passed: {problems}"


@pytest.mark.parametrize("name", NAMES)
def test_gds_without_prboundary_is_caught(name, built, tmp_path):
    bad = lefcheck.without_layer(built[name], tmp_path / f"{name}.gds", "prBoundary.boundary")
    problems = lefcheck.lef_problems(name, bad)
    assert any("no prBoundary" in p for p in problems), problems


@pytest.mark.parametrize("name", NAMES)
def test_library_macro_differing_from_cell_lef_is_caught(name, built):
    problems = lefcheck.library_edit_problems(name, built[name])
    assert any("lib/eras.lef differs" in p for p in problems), problems
