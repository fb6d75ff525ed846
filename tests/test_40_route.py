"""The router: routes join what they must, no shorts, kit spacing, reserved tracks free; an
unroutable net raises an error naming it; two nets forced through one node are rejected."""
import pytest

import netcheck
from eras.kit import drc
from eras.layout import Layout, Rect
from eras.route import Grid, RouteError, Router, Shape
from eras.template import Canvas

C = Canvas()
NCOLS = 8


def pin_rect(col, t0, t1):
    """A cell-style Metal2 pin on column ``col`` from track t0 to track t1."""
    x, h = C.column_x(col), drc("M2.a") / 2
    return Rect(x - h, C.track_y(t0), x + h, C.track_y(t1))


def scene(pins, blocks=()):
    """A one-row test field: labelled Metal2 pins {(net, label): rect} and unknown-net blockages."""
    lay = Layout("route_t")
    lay.rect("prBoundary.boundary", 0, 0, NCOLS * C.site_width, C.height)
    obstacles = []
    for (net, _), r in pins.items():
        lay.pin("Metal2", net, r.x0, r.y0, r.x1, r.y1)
        obstacles.append(Shape("Metal2", r, net, "pin"))
    for layer, r in blocks:
        lay.rect(f"{layer}.drawing", r.x0, r.y0, r.x1, r.y1)
        obstacles.append(Shape(layer, r, None, "block"))
    grid = Grid.for_rows(C, 0.0, 0.0, NCOLS, [False], 0.0, C.height)
    return lay, Router(grid, obstacles)


PINS = {  # b sits between a's pins on the same tracks, so a must detour; d's natural track is reserved
    ("a", 1): pin_rect(1, 4, 6), ("a", 2): pin_rect(6, 4, 6),
    ("b", 1): pin_rect(3, 4, 6), ("b", 2): pin_rect(4, 4, 6),
    ("d", 1): pin_rect(0, 9, 11), ("d", 2): pin_rect(7, 9, 11),
    ("c", 1): pin_rect(5, 7, 8),
}


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    lay, rt = scene(PINS)
    nets = []
    for net in ("b", "a", "d", "c"):
        terms = [rt.pin(f"{net}{k}", "Metal2", r) for (n, k), r in PINS.items() if n == net]
        if net == "c":
            terms.append(rt.edge("c_edge", C.column_x(5), "bottom"))
        nets.append((net, terms))
    rt.route_all(nets)
    rt.draw(lay)
    x = C.column_x(5)
    lay.pin("Metal2", "c", x - drc("M2.a") / 2, 0, x + drc("M2.a") / 2, 0.72)
    gds = tmp_path_factory.mktemp("route") / "route_t.gds"
    lay.write(gds)
    return rt, gds


def test_routes_join_their_pins_and_nothing_else(routed):
    rt, gds = routed
    comps = netcheck.label_components(gds)
    for net in ("a", "b", "c", "d"):
        holding = [c for c in comps if net in c]
        assert len(holding) == 1, f"net {net} split over {len(holding)} components: {comps}"
        assert holding[0] == {net}, f"net {net} shorted to {holding[0] - {net}}"


def test_kit_width_and_spacing(routed):
    rt, gds = routed
    assert not netcheck.spacing_problems(gds)
    assert not rt.check()


def test_reserved_tracks_stay_free(routed):
    rt, gds = routed
    h = drc("M3.a") / 2
    bands = [(C.track_y(k) - h, C.track_y(k) + h) for k in C.vddv_tracks]
    for net, r in rt.routes.items():
        for s in r.shapes:
            if s.layer in ("Metal3", "Via2"):
                for lo, hi in bands:
                    assert s.rect.y1 <= lo - drc("M3.b") + 1e-9 or s.rect.y0 >= hi + drc("M3.b") - 1e-9, \
                        f"net {net} {s.layer} {s.rect} on a reserved track"
    # d's pins overlap both reserved tracks; it must have left them on Metal2 to cross on Metal3.
    assert any(s.layer == "Metal3" for s in rt.routes["d"].shapes)


def test_no_node_shared(routed):
    rt, _ = routed
    seen = {}
    for net, r in rt.routes.items():
        for e in r.edges:
            for n in e:
                assert seen.setdefault(n, net) == net, f"node {n} used by {seen[n]} and {net}"


def test_blocked_net_raises_naming_it():
    """Negative: a pin walled in on Metal2 and Metal3 by unknown-net metal cannot be reached."""
    a1, a2 = pin_rect(1, 4, 6), pin_rect(6, 4, 6)
    s2 = drc("M2.b")
    wall = [("Metal3", Rect(0, 0, NCOLS * C.site_width, C.height)),          # no Metal3 anywhere
            ("Metal2", Rect(a1.x0, 0, a1.x1, a1.y0 - s2)),                   # column above/below the pin
            ("Metal2", Rect(a1.x0, a1.y1 + s2, a1.x1, C.height))]
    _, rt = scene({("blk", 1): a1, ("blk", 2): a2}, wall)
    with pytest.raises(RouteError, match=r"net blk\b"):
        rt.route("blk", [rt.pin("blk1", "Metal2", a1), rt.pin("blk2", "Metal2", a2)])


def test_two_nets_through_one_node_rejected():
    """Negative: a second net whose terminal is a node already reserved by a routed net."""
    _, rt = scene({("a", 1): pin_rect(2, 4, 6)})
    rt.route("a", [rt.pin("a1", "Metal2", pin_rect(2, 4, 6)), rt.edge("a_edge", C.column_x(2), "bottom")])
    with pytest.raises(RouteError, match=r"net z.*reserved by net a"):
        rt.route("z", [rt.edge("z_edge", C.column_x(2), "bottom"), rt.edge("z_top", C.column_x(2), "top")])


def test_only_corridor_taken_by_first_net():
    """Negative: two nets that can only cross on the same Metal3 track: the second one fails."""
    p = {("a", 1): pin_rect(0, 4, 6), ("a", 2): pin_rect(7, 4, 6),
         ("b", 1): pin_rect(1, 0, 2), ("b", 2): pin_rect(6, 0, 2)}
    y5, keep = C.track_y(5), drc("M3.a") / 2 + drc("M3.e")  # wide blockage: M3.e spacing
    w = NCOLS * C.site_width
    blocks = [("Metal3", Rect(0, 0, w, y5 - keep)), ("Metal3", Rect(0, y5 + keep, w, C.height))]
    _, rt = scene(p, blocks)
    rt.route("a", [rt.pin("a1", "Metal2", p[("a", 1)]), rt.pin("a2", "Metal2", p[("a", 2)])])
    assert any(s.layer == "Metal3" and abs(s.rect.cy - y5) < 1e-6 for s in rt.routes["a"].shapes)
    with pytest.raises(RouteError, match=r"net b\b.*blocked"):
        rt.route("b", [rt.pin("b1", "Metal2", p[("b", 1)]), rt.pin("b2", "Metal2", p[("b", 2)])])


def test_check_catches_a_planted_short(routed):
    """The final geometry check is not vacuous: a shape of net a dropped onto net b is reported."""
    rt, _ = routed
    b = [s for s in rt.routes["b"].shapes if s.layer == "Metal3"][0]
    bad = Shape("Metal3", b.rect, "a", "route")
    rt.routes["a"].shapes.append(bad)
    try:
        problems = rt.check()
    finally:
        rt.routes["a"].shapes.remove(bad)
    assert any("net a" in p and "short" in p for p in problems), problems


def test_macro_routes_are_clean():
    from eras import macro
    rt, edges = macro.MACROS["eras_blk"]().router()
    assert not rt.check()
    assert set(rt.routes) == {"mid0", "mid1", "in0", "in1", "out0", "out1",
                              "a0", "b0", "a1", "b1", "ci", "s0", "s1", "c1", "co"}
    # the carry between the adder bits is closed by its link before routing: checked joined,
    # nothing routed
    assert [n for n, r in rt.routes.items() if r.abutted] == ["c1"]
    assert rt.routes["c1"].shapes == [] and len(rt.routes["c1"].terminals) == 2
    assert any(layer == "Metal2" and j.y0 < j.y1 for layer, j in rt.routes["c1"].joints)


def test_touching_pins_are_not_routed():
    """A net whose two pins touch end to end is recorded joined and draws nothing; with a third pin
    away from them only that one is routed to, from either of the two."""
    top = pin_rect(2, 6, 11)
    low = Rect(top.x0, C.track_y(1), top.x1, top.y0)       # ends where ``top`` begins
    far = pin_rect(6, 4, 6)
    _, rt = scene({("j", 1): low, ("j", 2): top, ("k", 1): low, ("k", 2): top, ("k", 3): far})
    r = rt.route("j", [rt.pin("j1", "Metal2", low), rt.pin("j2", "Metal2", top)])
    assert r.abutted and not r.edges and not rt.check()
    _, rt = scene({("k", 1): low, ("k", 2): top, ("k", 3): far})
    r = rt.route("k", [rt.pin("k1", "Metal2", low), rt.pin("k2", "Metal2", top), rt.pin("k3", "Metal2", far)])
    assert not r.abutted and not rt.check()
    # one connection from the joined pair to the far pin: up at one end, down at the other
    assert len(r.vias) == 2


def test_pins_a_grid_step_apart_are_routed():
    """Just past touching: the same two pins with one grid step between them are not joined, so the
    router must join them itself."""
    from eras.kit import rules
    top = pin_rect(2, 6, 11)
    low = Rect(top.x0, C.track_y(1), top.x1, top.y0 - rules().grid)
    _, rt = scene({("j", 1): low, ("j", 2): top})
    r = rt.route("j", [rt.pin("j1", "Metal2", low), rt.pin("j2", "Metal2", top)])
    assert not r.abutted and r.edges and not rt.check()


def test_unturned_bit_cannot_be_linked():
    """Negative: the adder's bit 1 left unturned (MX only) puts its CI under nothing of bit 0's CO:
    the carry link refuses to draw, so the macro is not built."""
    from eras import macro
    m = macro.MACROS["eras_blk"]()
    next(i for i in m.rows[3] if i.cell == macro.FA).orient = "R0"
    with pytest.raises(ValueError, match="do not line up across a rail"):
        m.router()


def test_link_between_two_nets_is_refused():
    """Negative: a link whose two pins sit on different nets (the carry named onto ci) is an error."""
    from eras import macro
    m = macro.MACROS["eras_blk"]()
    bit0, bit1 = (next(i for i in m.rows[r] if i.cell == macro.FA) for r in (2, 3))
    bit1.conns["CI"] = "ci"
    with pytest.raises(RouteError, match="would join nets c1 and ci"):
        m.router()


def test_abutment_check_sees_touching_neighbours():
    """Shapes of two instances that touch: fine on one net, a short on two (or with one unknown)."""
    from eras import macro
    a = Rect(1.0, 1.0, 1.2, 2.0)
    b = Rect(1.0, 2.0, 1.2, 3.0)                    # ends where ``a`` begins
    far = Rect(1.0, 2.0 + drc("M2.b"), 1.2, 3.0)    # exactly the kit spacing away
    same = [Shape("Metal2", a, "n", "X0_0/x"), Shape("Metal2", b, "n", "X1_0/x")]
    assert macro.Macro.abutment_problems(same) == []
    for other in ("m", None):
        bad = [Shape("Metal2", a, "n", "X0_0/x"), Shape("Metal2", b, other, "X1_0/x")]
        assert any("touches" in p for p in macro.Macro.abutment_problems(bad)), other
    apart = [Shape("Metal2", a, "n", "X0_0/x"), Shape("Metal2", far, "m", "X1_0/x")]
    assert macro.Macro.abutment_problems(apart) == []
    closer = Rect(far.x0, far.y0 - rules_grid(), far.x1, far.y1)
    assert macro.Macro.abutment_problems([apart[0], Shape("Metal2", closer, "m", "X1_0/x")])
    # two shapes of one instance are the cell's own business
    assert macro.Macro.abutment_problems([Shape("Metal2", a, "n", "X0_0/x"), Shape("Metal2", b, "m", "X0_0/x")]) == []


def rules_grid() -> float:
    from eras.kit import rules
    return rules().grid


def test_short_piece_grows_to_minimum_area():
    """A Metal2 jog between two Via2 on neighbouring tracks is below M2.d and must be grown."""
    _, rt = scene({})
    x, y0, y1 = C.column_x(3), C.track_y(4), C.track_y(5)
    pad = drc("V2.a") / 2 + drc("V2.c1")
    piece = Shape("Metal2", Rect(x - 0.1, y0 - pad, x + 0.1, y1 + pad), "n", "route")
    area = (piece.rect.x1 - piece.rect.x0) * (piece.rect.y1 - piece.rect.y0)
    assert area < drc("M2.d")  # the case is real: 0.2 x 0.71 < 0.144
    out = rt._min_area("n", [piece], [])
    r = out[0].rect
    assert (r.x1 - r.x0) * (r.y1 - r.y0) >= drc("M2.d") - 1e-9
    assert r.y0 <= piece.rect.y0 and r.y1 >= piece.rect.y1


def test_short_piece_without_room_raises_naming_net():
    """Negative: the same jog walled in above and below at exactly M2.b cannot grow."""
    x, y0, y1 = C.column_x(3), C.track_y(4), C.track_y(5)
    pad = drc("V2.a") / 2 + drc("V2.c1")
    r = Rect(x - 0.1, y0 - pad, x + 0.1, y1 + pad)
    s = drc("M2.b")
    _, rt = scene({}, [("Metal2", Rect(x - 0.1, r.y1 + s, x + 0.1, r.y1 + s + 0.5)),
                       ("Metal2", Rect(x - 0.1, r.y0 - s - 0.5, x + 0.1, r.y0 - s))])
    with pytest.raises(RouteError, match=r"net n: Metal2 .*minimum area"):
        rt._min_area("n", [Shape("Metal2", r, "n", "route")], [])


@pytest.mark.parametrize("layer,rule", [("Metal2", "M2.b"), ("Metal3", "M3.b"), ("Via2", "V2.b")])
def test_spacing_gate_at_and_just_past_the_rule(layer, rule):
    """A foreign shape at exactly the kit spacing is accepted; one grid step closer, on either
    side and in either axis, is a conflict."""
    from eras.kit import rules
    from eras.route.geometry import ShapeIndex
    g, s = rules().grid, drc(rule)
    base = Rect(1.0, 1.0, 1.2, 1.2)
    idx = ShapeIndex()
    idx.add(Shape(layer, base, "x"))
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        def at(d):
            ox, oy = dx * (0.2 + d), dy * (0.2 + d)
            return Shape(layer, Rect(base.x0 + ox, base.y0 + oy, base.x1 + ox, base.y1 + oy), "y")
        assert not idx.conflicts(at(s)), f"{layer} at {s} flagged"
        assert idx.conflicts(at(s - g)), f"{layer} at {s - g} not flagged"
        assert not idx.conflicts(Shape(layer, at(s - g).rect, "x")), "same net must not conflict"


def test_drawn_geometry_check_catches_a_bridge():
    """The final check over the drawn layout: clean as drawn; a planted Metal2 bridge between two
    routed nets is reported as a short; a route left undrawn is reported too."""
    from eras import macro
    from eras.route.router import check_layout
    m = macro.MACROS["eras_blk"]()
    lay = Layout(m.name)
    rt, _ = m.router(lay)
    rt.draw(lay)
    assert not check_layout(rt, lay)
    a = [s.rect for s in rt.routes["in0"].shapes if s.layer == "Metal2"][0]
    b = [s.rect for s in rt.routes["mid0"].shapes if s.layer == "Metal2"][0]
    lay.rect("Metal2.drawing", a.x1 - 0.05, b.y0, b.x0 + 0.05, b.y0 + drc("M2.a"))
    problems = check_layout(rt, lay)
    assert any("short" in p for p in problems), problems
    bare = Layout(m.name)
    rt2, _ = m.router(bare)
    assert any("not drawn" in p for p in check_layout(rt2, bare))
