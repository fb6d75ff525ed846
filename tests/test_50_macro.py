"""The routed macro eras_blk (two inverter rows and a 2-bit ripple of eras_fa28_1): kit DRC and LVS,
committed views, the LEF against the fresh GDS (tests/lefcheck.py), the structural Verilog compiled
with the cell models; the carry between the two adder bits joined by abutment (read back from the
GDS) and VDDV a supply of its own (a copy with the VDDV band shorted to VDD fails LVS)."""
import re

import pytest

import checks
import lefcheck
import viewcheck
from eras import macro
from eras.kit import rules

NAME = "eras_blk"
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
    # 2 x 2 inverters, 4 taps (a decap pair each), 2 x 28 adder devices; fills have none
    assert r.devices == blk.devices == 2 * 2 * 2 + 4 * 2 + 2 * 28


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
@pytest.mark.parametrize("pin", ["in0", "out1", "co", "VDD", "VDDV"])
def test_moved_macro_pin_is_caught(pin, dx, dy, gds):
    g = rules().grid
    text = lefcheck.moved((DIR / f"{NAME}.lef").read_text(), NAME, pin, dx * g, dy * g)
    assert lefcheck.check_files(text, gds, NAME), "a macro pin moved off its shape passed"


def test_signal_pins_on_boundary_and_power_straps(blk):
    m = lefcheck.parse_lef((DIR / f"{NAME}.lef").read_text())[NAME]
    H = round(blk.height * 1000)
    W = round(blk.width * 1000)
    gated_pairs = 1   # rows 2 and 3 (the adders) share one VDD rail and one VDDV band
    for net, _ in blk.pins:
        shapes = m["pins"][net]
        if net in ("VDD", "VSS"):
            m2 = [r for l, r in shapes if l == "Metal2"]
            assert any(r[1] == 0 and r[3] == H for r in m2), f"{net}: no full-height Metal2 strap"
            m3 = [r for l, r in shapes if l == "Metal3"]
            # a Metal3 strap per row, but none for VDD in the two rows beside the VDDV band
            want = len(blk.rows) - (2 * gated_pairs if net == "VDD" else 0)
            assert len(m3) == want and all(r[0] == 0 and r[2] == W for r in m3), (net, m3)
        elif net == "VDDV":
            assert m["pin_info"][net]["use"] == "POWER"
            assert len(shapes) == gated_pairs and all(l == "Metal3" and r[0] == 0 and r[2] == W
                                                      for l, r in shapes), shapes
        else:
            assert shapes and all(l == "Metal2" and (r[1] == 0 or r[3] == H) for l, r in shapes), \
                f"{net}: pin not on the macro edge: {shapes}"


def test_supplies_are_pins_of_their_own(blk):
    """VDD, VDDV and VSS: three macro pins; every adder's VDDV on VDDV, every VDD pin on VDD."""
    assert [n for n, _ in blk.pins][-3:] == ["VDD", "VDDV", "VSS"]
    text = (DIR / f"{NAME}.cdl").read_text()
    fa = re.findall(r"^(X\S+) (.*) eras_fa28_1$", text, re.M)
    assert len(fa) == 2 and all(nets.split()[-3:] == ["VDDV", "VDD", "VSS"] for _, nets in fa), fa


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


# --- the carry joined by abutment, VDDV of its own ------------------------------------------------

def _pin_boxes(gds, cell: str, pin: str) -> list:
    """The Metal2 pin shapes labelled ``pin`` in every placed instance of ``cell``, in the top frame."""
    import klayout.db as kdb
    from eras.kit import layers
    ly = kdb.Layout()
    ly.read(str(gds))
    top, child = ly.cell(NAME), ly.cell(cell)
    pin_li = ly.find_layer(*layers()["Metal2.pin"])
    text_li = ly.find_layer(*layers()["Metal2.text"])
    labels = [s.text for s in child.shapes(text_li).each() if s.is_text() and s.text.string == pin]
    boxes = [s.box for s in child.shapes(pin_li).each()
             if any(s.box.contains(t.trans.disp.to_p()) for t in labels)]
    out = []
    for inst in top.each_inst():
        if inst.cell_index == child.cell_index():
            out.append([b.transformed(inst.cplx_trans) for b in boxes])
    return ly, out


def test_carry_joined_by_abutment(gds, blk):
    """Read back from the GDS: bit 1 sits R180 straight above bit 0, its CI column lined up with bit
    0's CO column across the shared rail; the two and the macro's straight link over the rail are
    one Metal2 polygon, the link being the only metal the macro drew on that net (nothing routed);
    bit 0's CI and bit 1's CO, lined up at the other column, stay apart."""
    import klayout.db as kdb
    from eras.kit import layers
    ly, co = _pin_boxes(gds, "eras_fa28_1", "CO")
    _, ci = _pin_boxes(gds, "eras_fa28_1", "CI")
    assert len(co) == len(ci) == 2
    # bit 0 is the lower instance (R0 row 2), bit 1 the upper (R180 row 3)
    (co0,), (co1,) = sorted(co, key=lambda b: b[0].bottom)
    (ci0,), (ci1,) = sorted(ci, key=lambda b: b[0].bottom)
    assert (co0.left, co0.right) == (ci1.left, ci1.right) and co0.top < ci1.bottom, (co0, ci1)
    assert (ci0.left, ci0.right) == (co1.left, co1.right) and ci0.top < co1.bottom, (ci0, co1)
    m2_li = ly.find_layer(*layers()["Metal2.drawing"])
    m2 = kdb.Region(ly.cell(NAME).begin_shapes_rec(m2_li)).merged()
    carry = [p for p in m2.each() if p.touches(co0) or p.touches(ci1)]
    assert len(carry) == 1 and carry[0].touches(co0) and carry[0].touches(ci1), "the carry is not one polygon"
    assert not any(p.touches(ci0) and p.touches(co1) for p in m2.each()), "bit 0's CI joins bit 1's CO"
    own = kdb.Region(ly.cell(NAME).shapes(m2_li)) & kdb.Region(carry[0])
    link = kdb.Box(co0.left, co0.top, co0.right, ci1.bottom)
    assert [p.bbox() for p in own.merged().each()] == [link], "the macro drew more than the link on the carry"
    # the router left the net unrouted and saw it joined
    rt, _ = blk.router()
    assert rt.routes["c1"].abutted and not rt.check()


def test_vddv_shorted_to_vdd_fails_lvs(work, blk, gds, tmp_path):
    """Negative: a copy with one Via2 where the VDD Metal2 strap crosses the VDDV band (the virtual
    supply shorted to VDD inside the macro) must not match; every device is still extracted."""
    import damage
    from eras.kit import drc
    from eras.macro import POWER_COLUMNS
    (b0, b1), = blk.vddv_bands()
    x, y, h = blk.column_x(POWER_COLUMNS["VDD"]), (b0 + b1) / 2, drc("V2.a") / 2
    bad = damage.add_rect(gds, tmp_path / f"{NAME}.gds", "Via2.drawing", (x - h, y - h, x + h, y + h))
    r = checks.lvs(NAME, work, gds=bad, tag="run_vddv_vdd")
    assert not r.match and not r.ok, f"VDDV shorted to VDD passed LVS: {r}"
    assert r.devices == blk.devices, str(r)
