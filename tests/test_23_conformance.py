"""Layout conformance: each cell, the abutment array and the macro hold exactly the contacts and
vias their primitives promised.  The kit's DRC and LVS pass a column with a contact missing, so
damaged copies (a contact or via removed, one added, one moved out of its region) must fail here,
and a contact moved by one grid step inside its column must still pass."""
import pytest

import damage
from eras import arrays, cells, macro
from eras.kit import drc, rules
from eras.signoff import conformance

NAMES = [*cells.CELLS, *arrays.ARRAYS, *macro.MACROS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """name -> (layout, promises, fresh GDS), each built from source once per module."""
    folder = tmp_path_factory.mktemp("conformance")
    cache = {}

    def get(name):
        if name not in cache:
            lay, promises = conformance.promises_of(name)
            gds = folder / f"{name}.gds"
            lay.write(gds)
            cache[name] = (lay, promises, gds)
        return cache[name]
    return get


def problems(built, name, gds=None) -> list[str]:
    """The one shared check: ``gds`` (default: the fresh build) against the promises of ``name``."""
    _, promises, fresh = built(name)
    return conformance.check(gds or fresh, name, promises)


def promise(built, name, cut, what, where=lambda lay, p: True):
    """The first promise of ``name`` on ``cut`` whose description contains ``what`` (and ``where``)."""
    lay, promises, _ = built(name)
    found = [p for p in promises if p.cut == cut and what in p.what and where(lay, p)]
    assert found, f"{name}: no {cut} promise '{what}'"
    return found[0]


def box(p):
    r = p.region
    return (r.x0, r.y0, r.x1, r.y1)


def on_metal2_pin(net):
    """Selects a promise whose region lies on the Metal2 shape of pin ``net``."""
    def where(lay, p):
        return any(m == "Metal2" and r.x0 <= p.region.cx <= r.x1 and r.y0 <= p.region.cy <= r.y1
                   for m, r in lay.pins.get(net, []))
    return where


def off_power(lay, p):
    return not (on_metal2_pin("VDD")(lay, p) or on_metal2_pin("VSS")(lay, p))


def in_mirrored_row(lay, p):
    return p.region.cy > cells.get("eras_inv_1").canvas.height and "eras_inv_1" in p.cell


# --- every build conforms -------------------------------------------------------------------
@pytest.mark.parametrize("name", NAMES)
def test_fresh_build_conforms(built, name):
    assert problems(built, name) == []


def test_every_cut_layer_is_promised_in_the_macro(built):
    _, promises, _ = built("eras_blk")
    assert {p.cut for p in promises} == set(conformance.CUTS)


# --- one cut removed: the exact count fails ---------------------------------------------------
REMOVED = {  # id: (name, cut, promise description, selector)
    "pmos_sd_contact": ("eras_inv_1", "Cont", "S/D column 0 of sg13_lv_pmos", lambda lay, p: True),
    "poly_contact": ("eras_inv_1", "Cont", "poly contact", lambda lay, p: True),
    "tie_contact": ("eras_tap", "Cont", "tie row", lambda lay, p: True),
    "pin_Y_via1": ("eras_inv_1", "Via1", "Via1 landing", on_metal2_pin("Y")),
    "array_mirrored_sd_contact": ("eras_array_inv", "Cont", "S/D column 1 of sg13_lv_pmos", in_mirrored_row),
    "macro_strap_via1": ("eras_blk", "Via1", "VSS strap Via1 array", lambda lay, p: True),
    "macro_strap_via2": ("eras_blk", "Via2", "Via2 landing", on_metal2_pin("VDD")),
    "macro_route_via2": ("eras_blk", "Via2", "Via2 landing", off_power),
}


@pytest.mark.parametrize("case", REMOVED)
def test_one_cut_removed_fails(built, tmp_path, case):
    name, cut, what, where = REMOVED[case]
    p = promise(built, name, cut, what, where)
    bad = damage.remove_one(built(name)[2], tmp_path / f"{case}.gds", f"{cut}.drawing", box(p))
    found = problems(built, name, bad)
    assert len(found) == 1, found
    assert found[0].startswith(f"{name}: {cut} in {p.what} at ") and f"(drawn in {p.cell})" in found[0], found
    assert found[0].endswith(f"promised {p.count}, found {p.count - 1}"), found


def test_pmos_column_promises_several_contacts(built):
    assert promise(built, "eras_inv_1", "Cont", "S/D column 0 of sg13_lv_pmos").count >= 2


# --- one cut added: more than the primitive drew fails -----------------------------------------
def test_extra_tie_contact_fails(built, tmp_path):
    p = promise(built, "eras_tap", "Cont", "tie row")
    x, a = cells.get("eras_tap").canvas.site_width, drc("Cnt.a")  # between the first two contacts
    bad = damage.add_rect(built("eras_tap")[2], tmp_path / "extra_tie.gds", "Cont.drawing",
                          (x - a / 2, p.region.cy - a / 2, x + a / 2, p.region.cy + a / 2))
    found = problems(built, "eras_tap", bad)
    assert len(found) == 1 and f"promised {p.count}, found {p.count + 1}" in found[0], found


def test_stray_via1_fails(built, tmp_path):
    v = drc("V1.a")
    bad = damage.add_rect(built("eras_inv_1")[2], tmp_path / "stray_via1.gds", "Via1.drawing",
                          (0.5, 2.8, 0.5 + v, 2.8 + v))  # clear of both pin landings
    found = problems(built, "eras_inv_1", bad)
    assert len(found) == 1 and "lies in no promised Via1 region: promised 0, found 1" in found[0], found


# --- just inside / just past: the top contact of the PMOS column moved -------------------------
G, E = rules().grid, drc("M1.c1")  # the column's Metal1 end cap is how far a contact may move up


@pytest.mark.parametrize("dx,dy,ok", [(0, G, True), (0, E, True), (0, E + G, False), (G, 0, False)],
                         ids=["up_one_grid_step", "up_to_column_end", "one_step_past_the_end", "sideways_one_step"])
def test_contact_moved_in_or_out_of_its_column(built, tmp_path, dx, dy, ok):
    p = promise(built, "eras_inv_1", "Cont", "S/D column 0 of sg13_lv_pmos")
    bad = damage.move_one(built("eras_inv_1")[2], tmp_path / "moved.gds", "Cont.drawing", box(p), -1, dx, dy)
    found = problems(built, "eras_inv_1", bad)
    if ok:
        assert found == []
    else:
        assert any(f"promised {p.count}, found {p.count - 1} (1 more straddling its edge)" in f for f in found), found


# --- bad input: a clear error naming the thing --------------------------------------------------
def test_unknown_name_is_refused():
    with pytest.raises(KeyError, match="nosuchcell"):
        conformance.promises_of("nosuchcell")


def test_missing_top_cell_is_refused(built):
    with pytest.raises(ValueError, match="no cell 'eras_tap'"):
        conformance.check(built("eras_inv_1")[2], "eras_tap", built("eras_tap")[1])


def test_missing_gds_is_refused(built, tmp_path):
    with pytest.raises(FileNotFoundError, match="nothere.gds"):
        conformance.check(tmp_path / "nothere.gds", "eras_inv_1", built("eras_inv_1")[1])


# --- MY: promises of a child mirrored about its own y axis ---------------------------------------
MY = "eras_my"  # a small array: inverters and gated cells in MY, in an unmirrored row and an MX row
MY_ROWS = [[("eras_inv_1", "MY"), ("eras_ginv_1", "MY"), "eras_inv_1"],
           [("eras_inv_1", "MY"), ("eras_gbuf_1", "MY"), "eras_tap"]]


@pytest.fixture(scope="module")
def mirrored(tmp_path_factory):
    lay, _ = arrays.tile(MY, MY_ROWS)
    gds = tmp_path_factory.mktemp("conformance_my") / f"{MY}.gds"
    lay.write(gds)
    return lay.all_promises(), gds


def _my_inv_promise(promises, upper: bool, what: str):
    """The ``what`` promise of the MY inverter at the left end of the bottom (or the MX) row."""
    c = cells.get("eras_inv_1")
    found = [p for p in promises if what in p.what and p.cell == f"{MY}/eras_inv_1" and p.region.x1 <= c.width
             and (p.region.cy > c.canvas.height) == upper]
    assert len(found) == 1, found
    return found[0]


def test_my_build_conforms(mirrored):
    promises, gds = mirrored
    assert conformance.check(gds, MY, promises) == []


@pytest.mark.parametrize("upper", [False, True], ids=["MY", "MX_MY"])
def test_my_promise_is_the_mirror_image(mirrored, upper):
    """Not vacuous: the inverter is not symmetric, so its MY promises lie where R0 ones would not."""
    c = cells.get("eras_inv_1")
    r0 = [p.region for p in c.layout().all_promises() if p.what == "poly contact"][0]
    my = _my_inv_promise(mirrored[0], upper, "poly contact").region
    assert (my.x0, my.x1) == (rules().snap(c.width - r0.x1), rules().snap(c.width - r0.x0))
    assert (my.x0, my.x1) != (r0.x0, r0.x1)


@pytest.mark.parametrize("upper", [False, True], ids=["MY", "MX_MY"])
@pytest.mark.parametrize("dx,dy,ok", [(0, G, True), (G, 0, False)], ids=["up_one_grid_step", "sideways_one_step"])
def test_my_contact_moved_in_or_out_of_its_column(mirrored, tmp_path, upper, dx, dy, ok):
    promises, gds = mirrored
    p = _my_inv_promise(promises, upper, "S/D column 0 of sg13_lv_pmos")
    bad = damage.move_one(gds, tmp_path / "moved.gds", "Cont.drawing", box(p), 0, dx, dy)
    found = conformance.check(bad, MY, promises)
    if ok:
        assert found == []
    else:
        assert any(f"promised {p.count}, found {p.count - 1} (1 more straddling its edge)" in f for f in found), found
