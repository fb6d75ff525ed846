"""The routed macro eras_blk_inv: kit DRC and LVS, committed views, the LEF against the fresh GDS
(tests/lefcheck.py), the structural Verilog compiled with the cell models."""
import re

import pytest

import checks
import lefcheck
import viewcheck
from eras import macro
from eras.kit import rules

pytestmark = pytest.mark.central
NAME = "eras_blk_inv"
DIR = macro.MACROS_DIR / NAME


@pytest.fixture(scope="module")
def blk():
    return macro.MACROS[NAME]()


@pytest.fixture(scope="module")
def gds(blk, tmp_path_factory):
    path = tmp_path_factory.mktemp("macro") / f"{NAME}.gds"
    blk.layout().write(path)
    return path


def test_macro_drc_clean(work):
    r = checks.drc(NAME, work)
    assert r.clean, str(r)


def test_macro_lvs_match(work, blk):
    r = checks.lvs(NAME, work)
    assert r.ok, str(r)
    assert r.devices == blk.devices == 12


def test_swapped_io_in_cdl_fails_lvs(work, tmp_path):
    """Negative: the macro CDL with in0 and out0 swapped on the instances must not match."""
    good = macro.MACROS[NAME]().write_cdl(tmp_path / "good.cdl").read_text()
    lines = []
    for line in good.splitlines():
        if line.startswith("X"):
            line = re.sub(r"\bin0\b", "@@", line)
            line = re.sub(r"\bout0\b", "in0", line)
            line = line.replace("@@", "out0")
        lines.append(line)
    bad = tmp_path / f"{NAME}_swap.cdl"
    bad.write_text("\n".join(lines) + "\n")
    assert bad.read_text() != good
    r = checks.lvs(NAME, work, cdl=bad, tag="run_swap")
    assert not r.match and not r.ok, f"swapped in0/out0 passed LVS: {r}"


@pytest.mark.parametrize("view", ["lef", "cdl", "v"])
def test_committed_views_are_regenerated(view, blk, tmp_path):
    committed = DIR / f"{NAME}.{view}"
    write = {"lef": blk.write_lef, "cdl": blk.write_cdl, "v": blk.write_verilog}[view]
    new = write(tmp_path / f"{NAME}.{view}")
    assert committed.is_file(), f"{committed} not committed"
    assert committed.read_bytes() == new.read_bytes(), f"{committed} differs from the regenerated one"


def test_lef_pins_are_gds_pin_shapes(blk, gds):
    lef = DIR / f"{NAME}.lef"
    m = lefcheck.parse_lef(lef.read_text())[NAME]
    assert m["class"] == "BLOCK"
    assert m["size"] == (blk.width, blk.height)
    assert set(m["pins"]) == {n for n, _ in blk.pins}
    problems = lefcheck.check_files(lef, gds, NAME)
    assert not problems, problems


@pytest.mark.parametrize("dx,dy", [(1, 0), (-1, 0), (0, 1), (0, -1)])
@pytest.mark.parametrize("pin", ["in0", "out1", "VDD"])
def test_moved_macro_pin_is_caught(pin, dx, dy, gds):
    g = rules().grid
    text = lefcheck.moved((DIR / f"{NAME}.lef").read_text(), NAME, pin, dx * g, dy * g)
    assert lefcheck.check_files(text, gds, NAME), "a macro pin moved off its shape passed"


def test_signal_pins_on_boundary_and_power_straps(blk):
    m = lefcheck.parse_lef((DIR / f"{NAME}.lef").read_text())[NAME]
    H = round(blk.height * 1000)
    W = round(blk.width * 1000)
    for net, _ in blk.pins:
        shapes = m["pins"][net]
        if net in ("VDD", "VSS"):
            m2 = [r for l, r in shapes if l == "Metal2"]
            assert any(r[1] == 0 and r[3] == H for r in m2), f"{net}: no full-height Metal2 strap"
            m3 = [r for l, r in shapes if l == "Metal3"]
            assert len(m3) == len(blk.rows) and all(r[0] == 0 and r[2] == W for r in m3)
        else:
            assert shapes and all(l == "Metal2" and (r[1] == 0 or r[3] == H) for l, r in shapes), \
                f"{net}: pin not on the macro edge: {shapes}"


def test_every_top_net_labelled(gds, blk):
    pins = lefcheck.gds_pins(gds, NAME)
    assert set(pins) == {n for n, _ in blk.pins}


# --- the LEF against the fresh GDS, read by code that is not the writer's (tests/lefcheck.py) -------

def test_lef_matches_fresh_gds(gds):
    """Pins + OBS cover all Metal1-3; SIZE/ORIGIN from prBoundary; FOREIGN; CLASS BLOCK, no SITE;
    DIRECTION and USE as the CDL and Liberty say."""
    problems = lefcheck.lef_problems(NAME, gds)
    assert not problems, problems


@pytest.mark.parametrize("how", sorted(lefcheck.DAMAGES))
def test_damaged_lef_is_caught(how, gds):
    problems = lefcheck.damaged_problems(NAME, gds, how)
    assert any(lefcheck.DAMAGES[how][1] in p for p in problems), f"LEF damage {how} passed: {problems}"


@pytest.mark.parametrize("how", sorted(lefcheck.INSIDE))
def test_just_inside_lef_passes(how, gds):
    problems = lefcheck.damaged_problems(NAME, gds, how)
    assert not problems, problems


def test_gds_without_prboundary_is_caught(gds, tmp_path):
    bad = lefcheck.without_layer(gds, tmp_path / f"{NAME}.gds", "prBoundary.boundary")
    problems = lefcheck.lef_problems(NAME, bad)
    assert any("no prBoundary" in p for p in problems), problems


# --- the structural Verilog ------------------------------------------------------------------------

CELL_MODELS = sorted(viewcheck.REPO.glob("cells/*/*.v"))


@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)], ids=["signal", "power"])
def test_verilog_compiles_with_cell_models(defines, tmp_path):
    problems = viewcheck.compile_problems(NAME, [DIR / f"{NAME}.v", *CELL_MODELS], tmp_path, defines)
    assert not problems, problems


@pytest.mark.parametrize("how", ["port", "cell"])
def test_damaged_verilog_fails_to_compile(how, tmp_path):
    bad = tmp_path / f"{NAME}.v"
    bad.write_text(viewcheck.damaged_verilog((DIR / f"{NAME}.v").read_text(), how))
    problems = viewcheck.compile_problems(NAME, [bad, *CELL_MODELS], tmp_path, ("USE_POWER_PINS",))
    assert problems, f"a netlist with a wrong {how} compiled"
