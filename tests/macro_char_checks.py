"""Shared checks for the hard macro's Liberty (macros/<macro>/<macro>_<corner>.lib, tests/test_52_*):
the regeneration gate, the independent re-simulation gate (bench/resim.py, simulate_macro) and
OpenSTA.  Each returns a list of problems (empty = pass) or a result to assert on.

The regeneration (``eras char <macro> --macro-out``), the extraction (eras.build + eras.signoff.pex,
not eras.char) and the bench run are each done once per session and cached.  Cell-library helpers
come from tests/char_checks.py.
"""
from __future__ import annotations

import re
from pathlib import Path

import char_checks as cc

MACRO = "eras_blk_inv"
MDIR = cc.REPO / "macros" / MACRO
_cache: dict = {}


def corners() -> list[str]:
    return list(cc.spec()["corners"])


def lib_path(corner: str, folder: Path = MDIR) -> Path:
    return Path(folder) / f"{MACRO}_{corner}.lib"


def lib_texts(folder: Path = MDIR) -> dict[str, str]:
    return {c: lib_path(c, folder).read_text() for c in corners()}


# --- (1) regeneration gate -------------------------------------------------------------------------

def regenerated(work: Path) -> Path:
    """``eras char <macro> --macro-out`` from source into work/mchar; returns the folder of the
    macro's Liberty files.  Once per session."""
    key = ("regen", str(work))
    if key not in _cache:
        from eras.cli import main
        out = Path(work) / "mchar"
        rc = main(["char", MACRO, "--jobs", str(cc.jobs()), "--run-dir", str(out / "run"),
                   "--macro-out", str(out / "lib")])
        assert rc == 0, f"eras char {MACRO} failed (exit {rc})"
        _cache[key] = out / "lib" / MACRO
    return _cache[key]


def macro_regen(work: Path) -> list[str]:
    """Every corner's committed macro Liberty vs the regenerated one (eras.char.compare)."""
    from eras.char.compare import compare_text
    bad = []
    for c in corners():
        a, b = lib_path(c), lib_path(c, regenerated(work))
        missing = [str(p) for p in (a, b) if not p.is_file()]
        if missing:
            bad += [f"missing {p}" for p in missing]
            continue
        bad += [f"{a.name}: {m}" for m in compare_text(a.read_text(), b.read_text())]
    return bad


# one delay and one transition of pin out0 (arc in0 -> out0) in the committed tt Liberty
REGEN_ENTRIES = {
    "delay": ("cell_fall", (3, 3)),            # ~0.38 ns: the 1 % decides
    "transition": ("rise_transition", (0, 0)),  # ~17 ps: the 0.5 ps floor decides
}


def regen_case(entry: str, side: int, factor: float, corner: str = "tt_1p20V_25C") -> list[str]:
    """The regeneration gate on a copy of the committed macro Liberty with one table entry moved by
    ``side * factor * limit`` (limit: max(1 % of it, 0.5 ps), spec gates)."""
    from eras.char.compare import compare_text, limit
    g = cc.spec()["gates"]
    what, index = REGEN_ENTRIES[entry]
    text = lib_path(corner).read_text()
    _, old = cc.set_entry(text, MACRO, what, None, index)
    lim = limit("delay", old, g["liberty_regen_rel"], g["liberty_regen_abs_ns"])
    new, _ = cc.set_entry(text, MACRO, what, old + side * factor * lim, index)
    return compare_text(text, new)


# --- (2) independent re-simulation -----------------------------------------------------------------

def extracted(work: Path) -> Path:
    """The macro built from source (eras.build) and extracted with Magic (eras.signoff.pex)."""
    key = ("pex", str(work))
    if key not in _cache:
        from eras.build import build
        from eras.macro import MACROS
        from eras.signoff.pex import extract
        d = Path(work) / "pex3" / MACRO
        cdl = MACROS[MACRO]().write_cdl(d / f"{MACRO}.cdl")
        _cache[key] = extract(build(MACRO, d), MACRO, d / "run", cdl)
    return _cache[key]


# arc view -> table points re-simulated at the corners other than the spec's first: in0 -> out0 at the
# cell bench's four points, in1 -> out1 at the pin-capacitance point only (the rows are drawn alike;
# one point keeps the run short).  At the spec's first corner every point of both arc views.
POINTS = {f"{MACRO}:in0": None, f"{MACRO}:in1": ((1, 1),)}


def resim_sim(work: Path) -> dict:
    """The bench's entries for the macro at every spec corner (cached)."""
    key = ("resim", str(work))
    if key not in _cache:
        rs = cc.resim_module()
        pts = {v: (p if p is not None else rs.POINTS) for v, p in POINTS.items()}
        _cache[key] = rs.simulate_macro(MACRO, extracted(work), cc.bench_corners(), MDIR, cc.kit_root(),
                                        Path(work) / "mresim", min(cc.jobs(), 4), pts, full=(cc.full_corner(),))
    return _cache[key]


def resim_unsimulated(work: Path, corner: str | None = None) -> list[str]:
    """Entries of the committed macro Liberty the bench did not re-simulate at ``corner`` (default the
    full corner): every table point of both rows' arcs, pin capacitance and leakage state."""
    corner = corner or cc.full_corner()
    return cc.resim_module().unsimulated(resim_sim(work)[corner], lib_texts()[corner])


def header_problems(corner: str, folder: Path = MDIR) -> list[str]:
    """The bench's read-back of the macro Liberty's header against the spec (cc.header_problems)."""
    return cc.header_problems(lib_path(corner, folder), corner)


# damaged copies of the tt macro Liberty (same patterns as the cell library's, tests/char_checks.py)
HEADER_DAMAGE = ("nom_temperature", "operating_voltage", "capacitive_load_unit", "table_load_axis",
                 "slew_upper_threshold_pct_fall")


def damaged_header(how: str, tmp: Path, corner: str = "tt_1p20V_25C") -> Path:
    """A temporary copy of the macro Liberty with one header fact damaged (cc.HEADER_DAMAGE)."""
    path = lib_path(corner, tmp)
    path.write_text(cc._sub_once(lib_path(corner).read_text(), *cc.HEADER_DAMAGE[how], how))
    return path


def resim_rows(work: Path, texts: dict[str, str] | None = None) -> list[dict]:
    g = cc.spec()["gates"]
    return cc.resim_module().check(resim_sim(work), texts or lib_texts(), g["resim_rel"], g["resim_abs_ns"])


def resim_failures(work: Path, texts: dict[str, str] | None = None) -> list[str]:
    return [f"{r['corner']} {r['cell']} {r['entry']} ({r['kind']}): Liberty {r['lib']}, re-simulated {r['sim']}, "
            f"limit {r['limit']:.3g}" for r in resim_rows(work, texts) if not r["ok"]]


def liberty_kinds(text: str) -> set[str]:
    """Numeric entry kinds of a Liberty that a characterisation produces (eras.char.compare kinds)."""
    from eras.char import liberty as L
    from eras.char.compare import flatten
    return {e.kind for e in flatten(L.parse(text)).values()} - {"axis", "other", "text"}


def worst_deviation(rows: list[dict]) -> dict:
    """The numeric row with the largest |lib - sim| / limit, with that fraction and the relative deviation."""
    num = [r for r in rows if r["kind"] != "text" and r["lib"] is not None]
    w = max(num, key=lambda r: abs(r["lib"] - r["sim"]) / r["limit"])
    return {**w, "of_limit": abs(w["lib"] - w["sim"]) / w["limit"], "rel": abs(w["lib"] - w["sim"]) / abs(w["sim"])}


def mutate(text: str, how: str) -> str:
    """Planted faults in a macro Liberty (pin out0, arc in0 -> out0, which the bench re-simulates)."""
    if how == "delay_halved":
        _, old = cc.set_entry(text, MACRO, "cell_rise", None, (1, 1))
        return cc.set_entry(text, MACRO, "cell_rise", old / 2, (1, 1))[0]
    if how == "rise_fall_swapped_delay":
        return cc._swap_groups(text, "cell_rise", "cell_fall")
    if how == "rise_fall_swapped_transition":
        return cc._swap_groups(text, "rise_transition", "fall_transition")
    if how == "point_doubled_in1":  # row 1 (in1 -> out1), a point outside both old samples
        return _scale_pin_point(text, "out1", "cell_fall", cc.DOUBLED_POINT, 2.0)
    raise KeyError(how)


def _scale_pin_point(text: str, pin: str, what: str, index: tuple[int, int], factor: float) -> str:
    """``text`` with one point of the first ``what`` table under ``pin`` of the macro scaled."""
    start = text.index(f"    pin ({pin}) {{\n")
    end = text.index("\n    }\n", start)
    block = f"  cell ({MACRO}) {{\n" + text[start:end] + "\n  }\n"   # the pin alone, as set_entry reads a cell
    _, old = cc.set_entry(block, MACRO, what, None, index)
    new, _ = cc.set_entry(block, MACRO, what, old * factor, index)
    body = new[len(f"  cell ({MACRO}) {{\n"):-len("\n  }\n")]
    return text[:start] + body + text[end:]


MUTATIONS = ("delay_halved", "rise_fall_swapped_delay", "rise_fall_swapped_transition", "point_doubled_in1")


def resim_mutated(how: str, work: Path, corner: str = "tt_1p20V_25C") -> list[str]:
    texts = lib_texts()
    texts[corner] = mutate(texts[corner], how)
    return resim_failures(work, texts)


# --- (3) OpenSTA -----------------------------------------------------------------------------------

STA_POINT = (1, 1)   # table index timed by OpenSTA: 0.1 ns / 0.005 pF at 1.2 V (the spec SDC), 4 ns at 0.4 V
ARCS = (("in0", "out0"), ("in1", "out1"))


def sta_arc(corner: str, work: Path, folder: Path = MDIR) -> list[str]:
    """A netlist with one eras_blk_inv between ports, input transition and load at ``STA_POINT`` of the
    corner's axes: OpenSTA's in -> out delays (rise and fall, both rows) equal the table entries."""
    from eras.char import liberty as L
    lib = lib_path(corner, folder)
    cell = L.read(lib).one("cell", MACRO)
    run = Path(work) / "sta" / f"macro_arc_{corner}"
    run.mkdir(parents=True, exist_ok=True)
    first = cell.one("pin", "out0").one("timing")
    i1, i2, _ = L.table(first.one("cell_rise"))
    si, li = STA_POINT
    slew, load = i1[si], i2[li]
    bad = []
    if corner in ("tt_1p20V_25C", "ss_1p08V_125C"):
        s = cc.spec()["sdc"]
        if (slew, load) != (s["input_transition_ns"], s["output_load_pf"]):
            bad.append(f"{corner}: STA point {slew} ns / {load} pF is not the spec SDC's")
    (run / "sta_blk.v").write_text("\n".join([
        "module sta_blk (in0, in1, out0, out1);", "  input in0, in1;", "  output out0, out1;",
        f"  {MACRO} u1 (.in0(in0), .in1(in1), .out0(out0), .out1(out1));", "endmodule", ""]))
    (run / "sta_blk.sdc").write_text(f"set_input_transition {slew} [all_inputs]\nset_load {load} [all_outputs]\n")
    cmds = [f"read_liberty {lib}", f"read_verilog {run / 'sta_blk.v'}", "link_design sta_blk",
            f"read_sdc {run / 'sta_blk.sdc'}"]
    for a, y in ARCS:
        for e in ("rise", "fall"):
            cmds.append(f"report_checks -unconstrained -{e}_from [get_ports {a}] -to [get_ports {y}] -digits 9")
    out = cc.sta("\n".join(cmds), run)
    for a, y in ARCS:
        t = [g for g in cell.one("pin", y).sub("timing") if g.attr("related_pin") == a]
        if len(t) != 1:
            bad.append(f"{corner}: {len(t)} timing groups {a} -> {y}")
            continue
        rise, fall = L.table(t[0].one("cell_rise"))[2], L.table(t[0].one("cell_fall"))[2]
        arcs = re.findall(rf"^\s*([-\d.]+)\s+([-\d.]+)\s+([v^]) u1/{y} \({MACRO}\)", out, re.M)
        if sorted(e for _, _, e in arcs) != ["^", "v"]:
            bad.append(f"{corner}: expected one rising and one falling u1/{y} arc in the STA report:\n{out}")
            continue
        for delay, _, edge in arcs:
            want = rise[si][li] if edge == "^" else fall[si][li]
            # OpenSTA keeps single-precision floats: a few float32 steps (2**-23 relative), as 1e-7 ns
            # is for the 1.2 V cell test; at 0.4 V (~16 ns) one float32 step is ~1e-6 ns
            if abs(float(delay) - want) > max(1e-7, 4 * 2.0 ** -23 * abs(want)):
                bad.append(f"{corner}: STA {a} -> u1/{y} {'rise' if edge == '^' else 'fall'} {delay} ns, "
                           f"table {want} ns at {STA_POINT}")
    return bad
