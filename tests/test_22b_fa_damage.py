"""The full adder's sign-off catches its own kinds of damage (issue: A and CI swapped on the layout's
pin labels; the !CO node cut between the carry and the sum stage), and leaves harmless edits alone."""
import pytest

import checks
import damage
from eras import cells
from eras.kit import drc, rules
from eras.signoff import targets

FA = "eras_fa28_1"


@pytest.fixture(scope="module")
def fa(work):
    c = cells.get(FA)
    c.layout()   # draws, so the cell knows its tracks and straps
    return c, targets.prepare(FA, work / "damage_fa")


def test_inputs_a_and_ci_swapped_on_the_labels_fail_lvs(fa, work):
    """A and CI are not interchangeable (CI drives three gates, A four): swapped labels must not match."""
    c, t = fa
    bad = damage.swap_labels(t.gds, work / "damage_fa" / "a_ci_swapped.gds", "Metal2.text", "A", "CI")
    r = checks.lvs(FA, work, gds=bad, tag="a_ci_swapped")
    assert not r.match, str(r)


def test_label_moved_within_its_pin_matches(fa, work):
    """Just inside: the A label moved inside its own pin stub names the same net."""
    c, t = fa
    ok = damage.move_label(t.gds, work / "damage_fa" / "a_moved.gds", "Metal2.text", "A", 0, drc("M2.a") / 2)
    r = checks.lvs(FA, work, gds=ok, tag="a_moved")
    assert r.ok, str(r)


def test_con_cut_between_carry_and_sum_fails_lvs(fa, work):
    """The carry stage's con strap (carry strip) and the sum stage's con gate (sum strip) lose each
    other: cut the con track half-way between them."""
    c, t = fa
    from eras.cells.fa28 import TRACK
    gate = min(g.cx for seq, mn, _ in c.strips for g, n in zip(mn.gates, seq[1::2]) if n == "con")
    x = (gate + c.straps["con"]) / 2
    y = c.tracks[TRACK["con"]]
    w = drc("M1.b")
    bad = damage.cut_rect(t.gds, work / "damage_fa" / "con_cut.gds", "Metal1.drawing",
                          (x - w / 2, y - drc("M1.a"), x + w / 2, y + drc("M1.a")))
    r = checks.lvs(FA, work, gds=bad, tag="con_cut")
    assert not r.match, str(r)


def test_con_track_cut_past_its_end_matches(fa, work):
    """Just inside: the same cut placed just past the con track's right end touches nothing of it."""
    c, t = fa
    from eras.cells.fa28 import TRACK
    y = c.tracks[TRACK["con"]]
    end = max(r.x1 for r in c.taps["con"])
    w = drc("M1.b")
    ok = damage.cut_rect(t.gds, work / "damage_fa" / "con_cut_past.gds", "Metal1.drawing",
                         (end + drc("M1.b"), y - drc("M1.a"), end + drc("M1.b") + w, y + drc("M1.a")))
    r = checks.lvs(FA, work, gds=ok, tag="con_cut_past")
    assert r.ok, str(r)


# --- the carry column: each carry closed by its Metal2 link across the shared rail ----------------
COLUMN = "eras_array_fa4"


@pytest.fixture(scope="module")
def column(work):
    return targets.prepare(COLUMN, work / "damage_fa" / COLUMN)


def _link(row: int):
    """The carry link across the rail above bit ``row`` of the column, in the array's frame."""
    from eras import arrays
    lay, _ = arrays.tile(COLUMN, arrays.ARRAY_ROWS[COLUMN])
    h = cells.get(FA).canvas.height
    x = cells.get(FA).column(cells.get(FA).co_column if row % 2 == 0 else cells.get(FA).ci_column)
    return x, (row + 1) * h


def _cut_link(column, work, row: int, width: float, tag: str):
    """A copy with a cut ``width`` wide from the left edge into the link above bit ``row``."""
    x, y = _link(row)
    x0 = x - drc("M2.a") / 2 - rules().grid
    return damage.cut_in_top(column.gds, work / "damage_fa" / f"{tag}.gds", "Metal2.drawing",
                           (x0, y - drc("M2.b") / 4, x0 + width, y + drc("M2.b") / 4))


def test_carry_link_cut_fails_lvs(column, work):
    bad = _cut_link(column, work, 1, drc("M2.a") + 2 * rules().grid, "link_cut")
    r = checks.lvs(COLUMN, work, gds=bad, tag="link_cut")
    assert not r.match, str(r)


def test_carry_link_notched_matches(column, work):
    """Just inside: a notch that leaves half the link keeps the carry one net (the DRC would flag
    the width; LVS sees a join)."""
    ok = _cut_link(column, work, 1, drc("M2.a") / 2 + rules().grid, "link_notch")
    r = checks.lvs(COLUMN, work, gds=ok, tag="link_notch")
    assert r.ok, str(r)
