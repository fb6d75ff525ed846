"""(c) The independent bench on the 28-transistor full adder eras_fa28_1: one arc view per conditional
timing/internal_power group (related pin, output, held side-input state), a three-input leakage view,
pin capacitance as the largest over an input's arcs; a `when` that names the wrong state is caught by
the read-back and by the re-simulation itself.  The datasheet's kit column is the bench's composite of
the four kit cells Yosys maps a full adder onto (kit_fa_composite)."""
import re

import pytest

import char_checks as cc

FA, PEER, TT = "eras_fa28_1", "kit_fa_composite", "tt_1p20V_25C"
DOUBLED = "B->CO when A&!CI fall_transition (ps)"


def fa_failures(work, texts) -> list[str]:
    """The re-simulation gate's failures on eras_fa28_1 with these Liberty texts."""
    return [m for m in cc.resim_failures(work, texts) if f" {FA} " in m]


def with_when(text: str, rel: str, old: str, new: str) -> str:
    """``text`` with the when (and sdf_cond) of the timing and internal_power groups of FA from ``rel``
    with when ``old`` rewritten to ``new``."""
    text = cc._edit_group(text, FA, "timing", rel, old, f'sdf_cond : "{old}"', f'sdf_cond : "{new}"')
    for kind in ("timing", "internal_power"):
        text = cc._edit_group(text, FA, kind, rel, old, f'when : "{old}"', f'when : "{new}"')
    return text


def whens_exchanged(text: str, rel: str, a: str, b: str) -> str:
    """The groups from ``rel`` with when ``a`` and with when ``b`` exchange their conditions."""
    return with_when(with_when(with_when(text, rel, a, "@@"), rel, b, a), rel, "@@", b)


def fa_datasheet(work, tmp_path, kit_factor: float = 1.0):
    """A datasheet of eras_fa28_1 in the generated format (every row type the FA has) whose figures are
    the bench's own at (1,1), the kit figure of row DOUBLED scaled by ``kit_factor``."""
    rs = cc.resim_module()
    sim = cc.datasheet_bench(work)
    lines = [f"# {FA}", ""]
    for corner in cc.bench_corners():
        fa, kit = sim[corner][FA], sim[corner][PEER]
        rows = [(f"{p} {d}_capacitance (fF)", (f"{d}_capacitance", p), 1e3)
                for p in ("A", "B", "CI") for d in ("rise", "fall")]
        for label in rs._FA_ARCS:
            arc = rs._arc_key(f"{FA}:{label}")
            rows += [(f"{label} {t} (ps)", (t, 1, 1, arc), 1e3)
                     for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            rows += [(f"{label} internal energy, output {d} (fJ)", (f"{d}_power", 1, 1, arc), 1e3)
                     for d in ("rise", "fall")]
        rows += [(f"leakage when {rs.state_text(dict(k[1]))} (pW)", k, 1.0) for k in fa if k[0] == "leakage"]
        rows.append(("cell_leakage_power (pW, mean of states)", "cell_leakage_power", 1.0))
        lines += [f"## {corner}: bench figures", "", f"| quantity | {FA} | {PEER} | ratio |", "|---|---|---|---|"]
        for q, e, scale in rows:
            a, b = fa[e][1] * scale, kit[e][1] * scale * (kit_factor if q == DOUBLED else 1.0)
            lines.append(f"| {q} | {a:.6g} | {b:.6g} | {a / b:.4g} |")
        lines.append("")
    path = tmp_path / "datasheet.md"
    path.write_text("\n".join(lines))
    return path


def test_bench_views_are_the_liberty_groups():
    rs = cc.resim_module()
    for corner, text in cc.lib_texts().items():
        lib = rs.parse_liberty(text)
        for view in rs.CELLS[FA]["views"]:
            for kind in ("timing", "internal_power"):
                rel, out, held = rs._arc_key(view)
                pin = rs.groups(rs.groups(lib, "cell", FA)[0], "pin", out)[0]
                hits = [g for g in rs.groups(pin, kind) if rs.attr(g, "related_pin") == rel
                        and rs._holds(rs.attr(g, "when"), dict(held))]
                assert len(hits) == 1, f"{corner} {view} {kind}"
        assert sum(len(rs.groups(p, "timing")) for p in rs.groups(rs.groups(lib, "cell", FA)[0], "pin")) == 18


def test_fa_resimulated_at_every_corner(work):
    assert fa_failures(work, cc.lib_texts()) == []
    for corner in cc.bench_corners():
        assert [m for m in cc.sampled_unsimulated(work, corner) if f"cell {FA} " in m] == []


def test_fa_missing_view_reported(work):  # negative control: one arc view's entries left out
    rs = cc.resim_module()
    arc = rs._arc_key(f"{FA}:A->S when B&CI")
    sim = dict(cc.resim_sim(work)[TT])
    sim[FA] = {k: v for k, v in sim[FA].items() if not (isinstance(k, tuple) and k[3:] == (arc,))}
    bad = rs.unsimulated(sim, cc.lib_texts()[TT])
    assert any("A->S when B&CI cell_rise (1,1) not re-simulated" in m for m in bad)
    assert not any("A->S when !B&!CI" in m and "(1,1)" in m for m in bad)


def test_fa_sample_view_point_missing_reported(work):  # negative control: CI's sample of the adder's views
    """In CI the adder's sample view (cc.FA_SAMPLE_VIEW) is re-simulated at the bench's four POINTS and
    every other view at (1,1): one of the sample view's POINTS left out is a gap, and so is (1,1) of
    another view, while the other points of another view are `make resim`'s."""
    rs = cc.resim_module()
    sample = rs._arc_key(cc.FA_SAMPLE_VIEW)
    other = rs._arc_key(f"{FA}:A->S when B&CI")
    for arc, point, gap in ((sample, (0, 3), True), (other, (1, 1), True), (other, (0, 3), False)):
        sim = {c: {n: dict(e) for n, e in cells_.items()} for c, cells_ in cc.resim_sim(work).items()}
        ent = sim[TT][FA]
        keys = [k for k in ent if isinstance(k, tuple) and k[:3] == ("cell_rise", *point) and k[3:] == (arc,)]
        assert len(keys) == (1 if (arc, point) != (other, (0, 3)) else 0)
        for k in keys:
            del ent[k]
        got = [m for m in cc.sampled_unsimulated(work, TT, sim) if f"cell {FA} " in m]
        where = f"cell_rise ({point[0]},{point[1]}) not re-simulated"
        assert any(where in m for m in got) == gap, (arc, point, got)
    # the last one is left out of CI's run, not found: the whole list names it
    assert any(m.startswith(f"cell {FA} A->S when B&CI cell_rise (0,3) ") for m in cc.resim_unsimulated(work, TT))


def test_fa_when_overlap_caught(work):
    texts = cc.lib_texts()
    texts[TT] = with_when(texts[TT], "A", "!B&!CI", "B&CI")
    assert any("overlap" in m for m in cc.arc_problems(texts[TT]))
    assert any("('A', 'S', (('B', 0), ('CI', 0)))" in m and "Liberty None" in m for m in fa_failures(work, texts))


def test_fa_when_exchange_caught_by_resimulation(work):
    texts = cc.lib_texts()
    texts[TT] = whens_exchanged(texts[TT], "A", "!B&!CI", "B&CI")   # senses stay legal, delays differ
    assert cc.arc_problems(texts[TT]) == []
    bad = fa_failures(work, texts)
    assert any("('cell_rise', 1, 1, ('A', 'S', (('B', 0), ('CI', 0))))" in m for m in bad)


def test_fa_function_dc(work):
    assert cc.function_dc(FA, work) == []


def test_fa_functions_exchanged_caught(work):
    texts = {c: t.replace('function : "A^B^CI";', "@@").replace('function : "(A&B)|(A&CI)|(B&CI)";',
                                                              'function : "A^B^CI";')
             .replace("@@", 'function : "(A&B)|(A&CI)|(B&CI)";') for c, t in cc.lib_texts().items()}
    assert texts != cc.lib_texts()
    assert cc.function_dc(FA, work, texts) != []


def test_kit_composite_is_a_full_adder(work):  # the peer's wiring: the FA's functions at DC, every corner
    rs = cc.resim_module()
    net = cc.resim_kit_peer(PEER, work)
    for c, corner in cc.bench_corners().items():
        text = re.sub(rf"\bcell \({FA}\)", f"cell ({PEER})", cc.lib_texts()[c])
        assert rs.function_problems(text, PEER, net, {c: corner}, cc.kit_root(), work / "logic" / PEER) == []


def test_datasheet_rows_of_the_fa_parse():
    assert cc._bench_key("A->S when !B&!CI cell_rise (ps)") == (
        ("cell_rise", 1, 1, ("A", "S", (("B", 0), ("CI", 0)))), 1e3)
    assert cc._bench_key("CI->CO when A&!B internal energy, output fall (fJ)")[0] == (
        "fall_power", 1, 1, ("CI", "CO", (("A", 1), ("B", 0))))
    assert cc._bench_key("A rise_capacitance (fF)")[0] == ("rise_capacitance", "A")
    assert cc._bench_key("leakage when !A&!B&CI (pW)")[0] == ("leakage", (("A", 0), ("B", 0), ("CI", 1)))


def test_fa_datasheet_figures_checked_against_the_bench(work, tmp_path):
    assert cc.datasheet_vs_bench(FA, work, fa_datasheet(work, tmp_path)) == []


def test_fa_datasheet_doubled_kit_figure_caught(work, tmp_path):
    assert cc.datasheet_vs_bench(FA, work, fa_datasheet(work, tmp_path, 2.0)) != []
