"""LEF views: committed equals regenerated, pins equal the GDS pin shapes, a moved pin is caught;
the LEF against the fresh GDS by code that is not the writer's (tests/lefcheck.py: cover, SIZE,
ORIGIN, FOREIGN, SITE, CLASS, DIRECTION, USE), each with damaged and just-inside copies."""
from pathlib import Path

import pytest

import lefcheck
from eras import cells
from eras.cells.base import CELLS_DIR, REPO
from eras.kit import rules
from eras.views.lef import write_cell_lef, write_library_lef

pytestmark = pytest.mark.central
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


@pytest.mark.parametrize("how", sorted(lefcheck.DAMAGES))
@pytest.mark.parametrize("name", NAMES)
def test_damaged_lef_is_caught(name, how, built):
    problems = lefcheck.damaged_problems(name, built[name], how)
    assert any(lefcheck.DAMAGES[how][1] in p for p in problems), f"LEF damage {how} passed: {problems}"


@pytest.mark.parametrize("how", sorted(lefcheck.INSIDE))
@pytest.mark.parametrize("name", NAMES)
def test_just_inside_lef_passes(name, how, built):
    problems = lefcheck.damaged_problems(name, built[name], how)
    assert not problems, problems


@pytest.mark.parametrize("name", NAMES)
def test_gds_without_prboundary_is_caught(name, built, tmp_path):
    bad = lefcheck.without_layer(built[name], tmp_path / f"{name}.gds", "prBoundary.boundary")
    problems = lefcheck.lef_problems(name, bad)
    assert any("no prBoundary" in p for p in problems), problems


@pytest.mark.parametrize("name", NAMES)
def test_library_macro_differing_from_cell_lef_is_caught(name, built):
    problems = lefcheck.library_edit_problems(name, built[name])
    assert any("lib/eras.lef differs" in p for p in problems), problems
