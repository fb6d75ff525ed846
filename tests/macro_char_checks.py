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
import session_cache

MACRO = "eras_blk"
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
    """The macro's Liberty files as ``eras char all`` regenerates them from source with the cells
    (``char_checks.regenerated``: work/char/macros/<macro>/): one characterisation a session."""
    return cc.regenerated(work) / "macros" / MACRO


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


# The macro's arcs: one per (input, output) pair its function links (eras.char.macro), each re-simulated
# by the bench on the table views of that pair, named "<macro>:<input>-><output>" and, where the view
# stands for one edge's tables or names its side state, more words after it (bench/resim.py
# _BLK_TABLES: the input driven, the other inputs held at the side state the tables were characterised
# at, the other outputs open and watched).  Beside them the bench's leakage view and its screen view
# (every side state of every pair at (1,1): the pin capacitances and timing senses).
PAIRS = (("in0", "out0"), ("in1", "out1"),
         ("a0", "s0"), ("b0", "s0"), ("ci", "s0"),
         ("a0", "s1"), ("b0", "s1"), ("ci", "s1"), ("a1", "s1"), ("b1", "s1"),
         ("a0", "co"), ("b0", "co"), ("ci", "co"), ("a1", "co"), ("b1", "co"))
VIEWS = tuple(f"{MACRO}:{a}->{y}" for a, y in PAIRS)
LEAK_VIEW, SCREEN_VIEW = f"{MACRO}:leak", f"{MACRO}:screen"


def pair_of(view: str) -> str:
    """'<macro>:a0->s1 rise at a1&!b0&!b1&ci' -> '<macro>:a0->s1': the pair a table view re-simulates
    (the leakage and screen views: their own names)."""
    return view.split()[0]


SAMPLE_PAIR = f"{MACRO}:in0->out0"   # the pair re-simulated at the bench's four POINTS in CI


def points(views) -> dict:
    """Table view -> table points re-simulated in CI at every corner the view serves: in0 -> out0 at
    the cell bench's four points (None), every other view at the pin-capacitance point (1,1).  Every
    point of every view at every corner is `make resim`'s (bench/resim.py --points all); in CI the
    writer check (tests/test_31b_writer.py) holds every other written point to the characteriser's
    own numbers, and the regeneration gate the committed ones to the regenerated."""
    return {v: (None if pair_of(v) == SAMPLE_PAIR else ((1, 1),)) for v in views}


def resim_sim(work: Path) -> dict:
    """The bench's entries for the macro (cached): the table views at ``points`` at every corner; the
    screening (pin capacitances and timing senses over every side state) and all 128 leakage states
    at the spec's first corner, where `make resim` runs them at every corner."""
    rs = cc.resim_module()

    def sim(run: Path) -> dict:
        pts = {v: (p if p is not None else rs.POINTS) for v, p in points(rs.MACROS[MACRO]["views"]).items()}
        first = (cc.full_corner(),)
        return rs.simulate_macro(MACRO, extracted(work), cc.bench_corners(), MDIR, cc.kit_root(),
                                 run, cc.jobs(), pts, full=(), screen_at=first, leak_at=first)
    return session_cache.once("mresim", sim)


def sampled_unsimulated(work: Path, corner: str) -> list[str]:
    """What the bench left out at ``corner`` beyond CI's sample: every table point other than (1,1)
    (and the four POINTS of in0 -> out0) may be missing, and away from the first corner the screening
    entries (pin capacitance, timing_sense) and the leakage; anything else missing is listed."""
    rs = cc.resim_module()
    sample = {f"({a},{b})" for a, b in rs.POINTS}
    first = corner == cc.full_corner()

    def allowed(m: str) -> bool:
        pt = re.search(r" \((\d+),(\d+)\) not re-simulated$", m)
        if pt:
            here = f"({pt.group(1)},{pt.group(2)})"
            return here != "(1,1)" and not (" in0->out0 " in m and here in sample)
        return not first and (re.search(r"(capacitance|timing_sense) not re-simulated$", m) is not None
                              or "leakage" in m)
    return [m for m in rs.unsimulated(resim_sim(work)[corner], lib_texts()[corner]) if not allowed(m)]


def resim_unsimulated(work: Path, corner: str | None = None) -> list[str]:
    """Entries of the committed macro Liberty the bench did not re-simulate at ``corner`` (default the
    full corner): every table point of every pair, timing_sense, pin capacitance and leakage state."""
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
    """Planted faults in a macro Liberty: the first cell_rise table of the file (its (1,1) point)
    halved, rise and fall tables swapped everywhere (both caught by the bench), one point of out1's
    cell_fall outside the bench's CI sample doubled (caught by the writer check on a regenerated
    Liberty and by the regeneration gate on a committed one, tests/test_31b_writer.py)."""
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


MUTATIONS = ("delay_halved", "rise_fall_swapped_delay", "rise_fall_swapped_transition")


def resim_mutated(how: str, work: Path, corner: str = "tt_1p20V_25C") -> list[str]:
    """The bench's failures on a copy of the committed macro Liberty with fault ``how`` planted at
    ``corner`` that the committed Liberty itself does not have (a fault must be caught on its own
    account, not by a disagreement already there)."""
    texts = lib_texts()
    texts[corner] = mutate(texts[corner], how)
    before = set(resim_failures(work))
    return [m for m in resim_failures(work, texts) if m not in before]


# --- (3) OpenSTA -----------------------------------------------------------------------------------

STA_POINT = (1, 1)   # table index timed by OpenSTA: 0.1 ns / 0.005 pF at 1.2 V (the spec SDC), 4 ns at 0.4 V
# the unate arcs (one rising and one falling output edge each): both inverter rows, the carry out of
# bit 0's and of bit 1's own inputs
ARCS = (("in0", "out0"), ("in1", "out1"), ("ci", "co"), ("a1", "co"))


def sta_arc(corner: str, work: Path, folder: Path = MDIR) -> list[str]:
    """A netlist with one eras_blk between ports, input transition and load at ``STA_POINT`` of the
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
    from eras.macro import MACROS
    m = MACROS[MACRO]()
    ports = [*m.inputs, *m.outputs]
    (run / "sta_blk.v").write_text("\n".join([
        f"module sta_blk ({', '.join(ports)});", f"  input {', '.join(m.inputs)};",
        f"  output {', '.join(m.outputs)};",
        f"  {MACRO} u1 ({', '.join(f'.{p}({p})' for p in ports)});", "endmodule", ""]))
    (run / "sta_blk.sdc").write_text(f"set_input_transition {slew} [all_inputs]\nset_load {load} [all_outputs]\n")
    cmds = [f"read_liberty {lib}", f"read_verilog {run / 'sta_blk.v'}", "link_design sta_blk",
            f"read_sdc {run / 'sta_blk.sdc'}"]
    for a, y in ARCS:   # each arc's two reports after a marker line of its own
        cmds.append(f'puts "ERAS_ARC {a} {y}"')
        for e in ("rise", "fall"):
            cmds.append(f"report_checks -unconstrained -{e}_from [get_ports {a}] -to [get_ports {y}] -digits 9")
    out = cc.sta("\n".join(cmds), run)
    reports = dict(zip(ARCS, re.split(r"^ERAS_ARC \S+ \S+$", out, flags=re.M)[1:]))
    for a, y in ARCS:
        t = [g for g in cell.one("pin", y).sub("timing") if g.attr("related_pin") == a]
        if len(t) != 1:
            bad.append(f"{corner}: {len(t)} timing groups {a} -> {y}")
            continue
        rise, fall = L.table(t[0].one("cell_rise"))[2], L.table(t[0].one("cell_fall"))[2]
        arcs = re.findall(rf"^\s*([-\d.]+)\s+([-\d.]+)\s+([v^]) u1/{y} \({MACRO}\)", reports.get((a, y), ""), re.M)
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


# --- the arc plan ------------------------------------------------------------------------------------

SENSES = {"out0": "positive_unate", "out1": "positive_unate", "co": "positive_unate",
          "s0": "non_unate", "s1": "non_unate"}


def arc_pairs_problems(folder: Path = MDIR) -> list[str]:
    """Each corner's macro Liberty has one timing and one internal_power group per pair of PAIRS and
    no other, none with a ``when``, each timing group of the output's sense (SENSES)."""
    from eras.char import liberty as L
    bad = []
    for c in corners():
        cell = L.read(lib_path(c, folder)).one("cell", MACRO)
        got: dict[str, list[tuple[str, str]]] = {"timing": [], "internal_power": []}
        for pin in cell.sub("pin"):
            for kind in got:
                for g in pin.sub(kind):
                    got[kind].append((g.attr("related_pin"), pin.name))
                    if g.attr("when") is not None:
                        bad.append(f"{c}: {kind} {g.attr('related_pin')} -> {pin.name} has a when")
                    if kind == "timing" and g.attr("timing_sense") != SENSES[pin.name]:
                        bad.append(f"{c}: {g.attr('related_pin')} -> {pin.name} is {g.attr('timing_sense')}, "
                                   f"not {SENSES[pin.name]}")
        for kind, pairs in got.items():
            if sorted(pairs) != sorted(PAIRS):
                bad.append(f"{c}: {kind} groups {sorted(pairs)} are not the pairs {sorted(PAIRS)}")
    return bad
