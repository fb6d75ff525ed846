"""Shared checks for characterisation, Liberty, Verilog, STA and independent re-simulation
(tests/test_3x_*.py).  Each returns a list of problems (empty = pass) or a result to assert on.

One characterisation run (``eras char all`` into the session's scratch folder) is shared by every
test through ``regenerated``; extraction and the independent bench are cached the same way.
"""
from __future__ import annotations

import ast
import os
import re
import subprocess
import sys
from pathlib import Path

import yaml

import session_cache

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "spec" / "signoff.yaml"
LIB = REPO / "lib"
CASES = Path(__file__).resolve().parent / "cases"
_cache: dict = {}


def spec() -> dict:
    return yaml.safe_load(SPEC.read_text())


def jobs() -> int:
    return int(os.environ.get("ERAS_JOBS", len(os.sched_getaffinity(0)) or 1))


def regenerated(work: Path) -> Path:
    """``eras char all`` from source into a folder (lib/, cells/, macros/, run/) shared by the
    session's workers; once per session (tests/session_cache.py).  The macros' Liberty lands in
    <folder>/macros/<macro>/ (tests/macro_char_checks.py reads it there: one characterisation of each
    macro a session)."""
    def char(out: Path) -> Path:
        from eras.cli import main
        rc = main(["char", "all", "--jobs", str(jobs()), "--run-dir", str(out / "run"),
                   "--out", str(out / "lib"), "--cells-dir", str(out / "cells"),
                   "--macro-out", str(out / "macros")])
        assert rc == 0, f"eras char failed (exit {rc})"
        return out
    return session_cache.once("char", char)


def extracted(name: str, work: Path) -> Path:
    """Build ``name`` from source and extract it with Magic (eras.signoff.pex, not eras.char)."""
    key = ("pex", name, str(work))
    if key not in _cache:
        from eras import cells
        from eras.signoff.pex import extract
        d = Path(work) / "pex3" / name
        d.mkdir(parents=True, exist_ok=True)
        gds = d / f"{name}.gds"
        c = cells.get(name)
        c.layout().write(gds)
        _cache[key] = extract(gds, name, d / "run", c.cdl)
    return _cache[key]


def kit_extracted(cell: str, work: Path) -> Path:
    """A kit cell's own layout (the kit GDS) extracted with Magic (eras.signoff.pex, not eras.char)."""
    key = ("kitpex", cell, str(work))
    if key not in _cache:
        from eras.char.engine import kit_cdl
        from eras.signoff.kit_xor import kit_gds
        from eras.signoff.pex import extract
        _cache[key] = extract(kit_gds(), cell, Path(work) / "pex3_kit" / cell, kit_cdl())
    return _cache[key]


# --- (a) function after extraction ---------------------------------------------------------------

def verilog_outputs(model: Path, name: str, inputs: list[str], outputs: list[str], vectors: list[dict],
                    run: Path) -> list[dict]:
    """Outputs of the generated Verilog model on ``vectors`` (iverilog, specify on)."""
    run.mkdir(parents=True, exist_ok=True)
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in inputs] + [f"  wire {p};" for p in outputs]
    tb += [f"  {name} dut ({conns});", "  initial begin"]
    for v in vectors:
        tb += [f"    {p} = 1'b{v[p]};" for p in inputs]
        tb.append("    #10 $display(\"VEC " + " ".join("%b" for _ in outputs) + "\", " + ", ".join(outputs) + ");")
    tb += ["    $finish;", "  end", "endmodule"]
    (run / "tb.v").write_text("\n".join(tb) + "\n")
    subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(run / "tb.vvp"), str(run / "tb.v"), str(model)],
                   check=True, capture_output=True, text=True)
    p = subprocess.run(["vvp", "-n", str(run / "tb.vvp")], check=True, capture_output=True, text=True)
    rows = [ln.split()[1:] for ln in p.stdout.splitlines() if ln.startswith("VEC ")]
    return [dict(zip(outputs, r)) for r in rows]


def function_after_extraction(name: str, corner: str, work: Path) -> list[str]:
    """ngspice on the Magic-extracted netlist vs the generated Verilog model: every single-input
    transition, each output sampled at the end of each vector (>= 90 % VDD is 1, <= 10 % is 0)."""
    from eras import cells
    from eras.char import bench, logic
    from eras.char import spec as cspec
    cell = cells.get(name)
    regen = regenerated(work)
    model = regen / "cells" / name / f"{name}.v"
    vectors = logic.transition_vectors(cell.inputs)
    run = Path(work) / "func" / name / corner
    want = verilog_outputs(model, name, cell.inputs, cell.outputs, vectors, run / "iverilog")
    c = cspec.corners()[corner]
    dut = bench.Dut.from_netlist(extracted(name, work), name, *supplies(cell))
    period = 20 * max(c.slews) * 1e-9
    got = bench.simulate_vectors(dut, c, cspec.liberty(), cell.inputs, cell.outputs, vectors, period,
                                 c.ref_slew, c.ref_load, run / "ngspice")
    bad = []
    if len(want) != len(vectors):
        bad.append(f"iverilog printed {len(want)} rows for {len(vectors)} vectors")
    for k, (v, w, g) in enumerate(zip(vectors, want, got)):
        for o in cell.outputs:
            volts = g[o]
            bit = "1" if volts >= 0.9 * c.vdd else "0" if volts <= 0.1 * c.vdd else "x"
            if bit != w[o]:
                bad.append(f"{corner} vector {k} {v}: {o} = {volts:.4g} V ({bit}), Verilog model gives {w[o]}")
    return bad


def supplies(cell) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """The pins a bench puts on its supply (every power and NWell pin: a gated cell's VDDV and VDD)
    and on its ground, from the cell's pin list."""
    return (tuple(p.name for p in cell.pins if p.use in ("power", "nwell")),
            tuple(p.name for p in cell.pins if p.use == "ground"))


TAP_MAX_SUPPLY_A = 1e-9   # stated DC test of a cell with no logic: at most 1 nA from VDD, every corner


def no_logic_dc(name: str, corner: str, work: Path) -> list[str]:
    """Stated DC test for cells without logic (tap, fill): the supply current at the corner's VDD
    stays below TAP_MAX_SUPPLY_A (no conducting path or short between the rails)."""
    from eras import cells
    from eras.char import bench
    from eras.char import spec as cspec
    c = cspec.corners()[corner]
    dut = bench.Dut.from_netlist(extracted(name, work), name, *supplies(cells.get(name)))
    p = bench.simulate_leakage(dut, c, {}, Path(work) / "dc" / name / corner)  # pW = VDD * I(VDD)
    i = p * 1e-12 / c.vdd
    return [] if 0 <= i <= TAP_MAX_SUPPLY_A else [f"{name} {corner}: VDD current {i:.3g} A (limit {TAP_MAX_SUPPLY_A:g} A)"]


TIE_RAIL_FRAC = 0.01   # stated DC test of a tie: its open output within 1 % of VDD of the stated rail


def at_rail(volts: float, vdd: float, bit: int) -> bool:
    """``volts`` within TIE_RAIL_FRAC * ``vdd`` of the rail of logic value ``bit`` (1: VDD, 0: VSS)."""
    return abs(volts - vdd * bit) <= TIE_RAIL_FRAC * vdd


def tie_output_volts(name: str, corner: str, netlist: Path, run: Path) -> dict[str, float]:
    """DC operating point of a tie's extracted ``netlist`` at ``corner``, output open: {pin: volts}."""
    from eras import cells
    from eras.char import bench
    from eras.char import spec as cspec
    cell = cells.get(name)
    c = cspec.corners()[corner]
    dut = bench.Dut.from_netlist(netlist, name, *supplies(cell))
    lets = "\n".join(f"let v_{o.lower()} = v({dut.node(o)})\nprint v_{o.lower()}" for o in cell.outputs)
    r = bench.run_deck(bench.header(c, dut, f"tie {name} DC") + bench.control(f"op\n{lets}"), run)
    return {o: r[f"v_{o.lower()}"] for o in cell.outputs}


def tie_rail(name: str, corner: str, work: Path, netlist: Path | None = None, text: str | None = None) -> list[str]:
    """Stated DC test of a tie cell: after extraction (default: built from source now) each output,
    left open, sits within TIE_RAIL_FRAC of VDD of the rail its Liberty function states ("1": VDD,
    "0": VSS; the committed ``corner`` Liberty unless ``text``), read with the bench's own parser."""
    rs = resim_module()
    text = text if text is not None else lib_texts()[corner]
    run = Path(work) / "tie" / name / corner / ("given" if netlist else "source")
    netlist = netlist or extracted(name, work)
    cg = rs.groups(rs.parse_liberty(text), "cell", name)
    if len(cg) != 1:
        return [f"eras_{corner}.lib: {len(cg)} cells named {name}"]
    fns = {p["args"][0]: rs.attr(p, "function") for p in rs.groups(cg[0], "pin")
           if rs.attr(p, "direction") == "output"}
    vdd = bench_corners()[corner]["vdd"]
    volts = tie_output_volts(name, corner, netlist, run)
    bad = []
    for pin, v in volts.items():
        if fns.get(pin) is None:
            bad.append(f"{name} {corner}: output {pin} has no Liberty function")
            continue
        want = rs.evaluate(rs.parse_expr(fns[pin]), {})
        if not at_rail(v, vdd, want):
            bad.append(f'{name} {corner}: {pin} = {v:.4g} V, function "{fns[pin]}" states {vdd * want:g} V '
                       f"(limit {TIE_RAIL_FRAC * vdd:.3g} V)")
    return bad


def tie_label_moved(name: str, work: Path) -> Path:
    """A damaged tie extracted: its output pin Y moved from the output device's drain onto the node
    n1 (the diode's drain, Metal1), which sits near the other rail.  Ports and devices still match
    the schematic, so only a DC test of the output's level can tell."""
    from eras import cells
    from eras.signoff.pex import extract
    cell = cells.get(name)
    lay = cell.layout()
    for lb in [lb for lb in lay.cell.labels if lb.text in cell.outputs]:
        lay.cell.remove(lb)
    n1 = cell.mn.sd[1] if cell.high else cell.mp.sd[1]
    for o in cell.outputs:
        lay.pin("Metal1", o, n1.x0, n1.y0, n1.x1, n1.y1)
    d = Path(work) / "tie_damaged" / name
    d.mkdir(parents=True, exist_ok=True)
    lay.write(d / f"{name}.gds")
    return extract(d / f"{name}.gds", name, d / "run", cell.cdl)


def tie_rail_damaged(name: str, how: str, work: Path, corner: str = "tt_1p20V_25C") -> list[str]:
    """The tie DC test on a damaged copy: 'function_inverted' (the committed Liberty with the
    tie's function negated) or 'label_moved' (the layout with its output pin on n1)."""
    if how == "function_inverted":
        return tie_rail(name, corner, work, text=with_function(lib_texts()[corner], name, "!({})"))
    if how == "function_rewritten":  # just inside: the same constant written another way
        return tie_rail(name, corner, work, text=with_function(lib_texts()[corner], name, "(({}))''"))
    if how == "label_moved":
        return tie_rail(name, corner, work, netlist=tie_label_moved(name, work))
    raise KeyError(how)


# --- (b) Liberty regeneration gate ----------------------------------------------------------------

def liberty_regen(work: Path) -> list[str]:
    from eras.char.compare import compare_dirs
    return compare_dirs(LIB, regenerated(work) / "lib")


_NUMTOK = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def text_with_numbers(a: str, b: str, rel: float) -> list[str]:
    """Equal text, numbers within ``rel`` (views: Verilog and datasheet, rounded figures)."""
    ta, tb = _NUMTOK.split(a), _NUMTOK.split(b)
    na, nb = _NUMTOK.findall(a), _NUMTOK.findall(b)
    if ta != tb or len(na) != len(nb):
        return ["text differs"]
    bad = []
    for x, y in zip(na, nb):
        fx, fy = float(x), float(y)
        if abs(fx - fy) > rel * max(abs(fx), abs(fy)) and x != y:
            bad.append(f"{x} vs {y}")
    return bad


def views_regen(name: str, work: Path) -> list[str]:
    """Committed cells/<name>/<name>.v and datasheet.md vs regenerated (numbers within the regen gate;
    the datasheet's 4-digit figures get one more unit in the last place)."""
    rel = spec()["gates"]["liberty_regen_rel"]
    bad = []
    for f in (f"{name}.v", "datasheet.md"):
        a, b = REPO / "cells" / name / f, regenerated(work) / "cells" / name / f
        if not a.is_file():
            bad.append(f"not committed: {a}")
            continue
        bad += [f"{f}: {m}" for m in text_with_numbers(a.read_text(), b.read_text(), rel + 1e-3)]
    return bad


def set_entry(text: str, cell: str, what: str, value: float | None = None, index=None,
              when: str | None = None) -> tuple[str, float]:
    """Replace one number of ``cell`` in a Liberty written by eras.char.liberty: a table (``what`` =
    cell_rise ..., ``index`` = (i, j)), an attribute (rise_capacitance, cell_leakage_power ...), or a
    leakage_power value (``what`` = 'leakage', ``when``).  Returns (new text, old value)."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n.*?^  \}}\n", text, re.M | re.S)
    a, b = m.span()
    block = text[a:b]
    if index is not None:
        t = re.search(rf"{what} \(\w+\) \{{.*?values \( \\\n(.*?)\);", block, re.S)
        rows_span = t.span(1)
        rows = t.group(1)
        lines = rows.split("\n")
        i, j = index
        nums = _NUMTOK.findall(lines[i])
        old = float(nums[j])
        parts = lines[i].split(", ")
        parts[j] = parts[j].replace(nums[j], "{:.10g}".format(value if value is not None else old), 1)
        lines[i] = ", ".join(parts)
        block = block[:rows_span[0]] + "\n".join(lines) + block[rows_span[1]:]
    elif what == "leakage":
        t = re.search(rf"value : ([^;]+);\n\s*when : \"{re.escape(when)}\";", block)
        old = float(t.group(1))
        block = block[:t.start(1)] + "{:.10g}".format(value if value is not None else old) + block[t.end(1):]
    else:
        t = re.search(rf"\b{what} : ([^;]+);", block)
        old = float(t.group(1))
        block = block[:t.start(1)] + "{:.10g}".format(value if value is not None else old) + block[t.end(1):]
    return text[:a] + block + text[b:], old


TIME_KINDS = ("delay", "transition")
# one entry of each kind in eras_inv_1 (committed tt Liberty): (what, index, when)
REGEN_ENTRIES = {
    "delay_small": ("cell_rise", (0, 0), None),      # ~20 ps: the 0.5 ps floor decides
    "delay_large": ("cell_fall", (3, 3), None),      # ~0.6 ns: the 1 % decides
    "transition": ("rise_transition", (2, 1), None),
    "capacitance": ("rise_capacitance", None, None),
    "internal_power": ("fall_power", (1, 2), None),
    "leakage": ("leakage", None, "A"),
    "cell_leakage": ("cell_leakage_power", None, None),
}


def kind_of(entry: str) -> str:
    return {"delay_small": "delay", "delay_large": "delay", "cell_leakage": "leakage"}.get(entry, entry)


def regen_case(entry: str, side: int, factor: float, corner: str = "tt_1p20V_25C") -> list[str]:
    """The regeneration gate on a copy of the committed Liberty with one entry moved by
    ``side * factor * limit`` (limit from spec gates: max(1 % of it, 0.5 ps) for times, else 1 %)."""
    from eras.char.compare import compare_text
    g = spec()["gates"]
    what, index, when = REGEN_ENTRIES[entry]
    text = (LIB / f"eras_{corner}.lib").read_text()
    _, old = set_entry(text, "eras_inv_1", what, None, index, when)
    lim = g["liberty_regen_rel"] * abs(old)
    if kind_of(entry) in TIME_KINDS:
        lim = max(lim, g["liberty_regen_abs_ns"])
    new, _ = set_entry(text, "eras_inv_1", what, old + side * factor * lim, index, when)
    return compare_text(text, new)


# --- (c) independent re-simulation ---------------------------------------------------------------

def resim_module():
    sys.path.insert(0, str(REPO / "bench"))
    try:
        import resim
    finally:
        sys.path.pop(0)
    return resim


def bench_imports() -> set[str]:
    """Top-level modules the independent bench imports (it must not import eras)."""
    mods = set()
    for f in (REPO / "bench").glob("*.py"):
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.Import):
                mods |= {a.name.split(".")[0] for a in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module:
                mods.add(node.module.split(".")[0])
    return mods


def bench_corners() -> dict[str, dict]:
    """Spec corners as the bench takes them: {name: {model, vdd, temp}}."""
    return {k: {"model": v["model"], "vdd": float(v["vdd"]), "temp": float(v["temp"])}
            for k, v in spec()["corners"].items()}


def full_corner() -> str:
    """The corner at which CI re-simulates every table point: the spec's first corner."""
    return next(iter(spec()["corners"]))


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


FA_SAMPLE_VIEW = "eras_fa28_1:CI->CO when A&!B"   # the adder's arc view at the bench's four POINTS in CI


def resim_points() -> dict:
    """Arc view -> table points the bench re-simulates in CI at every corner: every one-arc cell's
    view at the bench's four POINTS (its default), the adder's view FA_SAMPLE_VIEW (its slowest carry
    arc) at POINTS too, every other adder view at the pin-capacitance point (1,1), as for the macro's
    pairs (tests/macro_char_checks.py).  Every point of every view at every corner is `make resim`'s;
    in CI the writer check (tests/test_31b_writer.py) holds every other written point to the
    characteriser's own numbers, and the regeneration gate the committed ones to the regenerated."""
    rs = resim_module()
    return {v: (rs.POINTS if v == FA_SAMPLE_VIEW else ((1, 1),)) for v in rs.CELLS["eras_fa28_1"]["views"]}


def resim_sim(work: Path) -> dict:
    """The bench's simulated entries for every cell and spec corner (cached): ``resim_points`` of
    every arc at every corner (`make resim` runs every point at every corner)."""
    rs = resim_module()

    def sim(run: Path) -> dict:
        from eras import cells
        nets = {n: extracted(n, work) for n in cells.CELLS}  # every cell; bench.CELLS must know each
        return rs.simulate(nets, bench_corners(), LIB, kit_root(), run, jobs(), points=resim_points())
    return session_cache.once("resim", sim)


def resim_unsimulated(work: Path, corner: str | None = None) -> list[str]:
    """Entries of the committed cell Liberty the bench did not re-simulate at ``corner`` (default the
    spec's first corner): table points, pin capacitances and leakage states of every cell."""
    corner = corner or full_corner()
    return resim_module().unsimulated(resim_sim(work)[corner], lib_texts()[corner])


def sampled_unsimulated(work: Path, corner: str, sim: dict | None = None) -> list[str]:
    """``resim_unsimulated`` less the table points outside CI's sample (``resim_points``): what
    remains (an arc, a table, a pin capacitance, a leakage state or a sampled point left out) is a gap."""
    rs = resim_module()
    want = {v.split(":", 1)[1]: {f"({a},{b})" for a, b in p} for v, p in resim_points().items()}
    sample = {f"({a},{b})" for a, b in rs.POINTS}
    msgs = rs.unsimulated((sim or resim_sim(work))[corner], lib_texts()[corner])

    def allowed(m: str) -> bool:
        hit = re.fullmatch(r"cell (\S+) (.+) \S+ (\(\d+,\d+\)) not re-simulated", m)
        if not hit:
            return False
        cell, arc, point = hit.groups()
        return point not in (want.get(arc, sample) if cell == "eras_fa28_1" else sample)
    return [m for m in msgs if not allowed(m)]


def lib_texts() -> dict[str, str]:
    return {c: (LIB / f"eras_{c}.lib").read_text() for c in spec()["corners"]}


def resim_rows(work: Path, texts: dict[str, str] | None = None) -> list[dict]:
    g = spec()["gates"]
    return resim_module().check(resim_sim(work), texts or lib_texts(), g["resim_rel"], g["resim_abs_ns"])


def resim_failures(work: Path, texts: dict[str, str] | None = None) -> list[str]:
    return [f"{r['corner']} {r['cell']} {r['entry']} ({r['kind']}): Liberty {r['lib']}, re-simulated {r['sim']}, "
            f"limit {r['limit']:.3g}" for r in resim_rows(work, texts) if not r["ok"]]


# bench entry -> where it sits in the Liberty text (set_entry arguments)
RESIM_ENTRIES = {
    "delay_small": (("cell_fall", 0, 0), "cell_fall", (0, 0), None),     # ~20 ps: the 2 ps floor decides
    "delay_large": (("cell_rise", 1, 1), "cell_rise", (1, 1), None),     # the 5 % decides
    "transition": (("fall_transition", 3, 0), "fall_transition", (3, 0), None),
    "capacitance": ("rise_capacitance", "rise_capacitance", None, None),
    "internal_power": (("rise_power", 0, 3), "rise_power", (0, 3), None),
    "leakage": (("leakage", (("A", 1),)), "leakage", None, "A"),
    "cell_leakage": ("cell_leakage_power", "cell_leakage_power", None, None),
}


def resim_case(entry: str, side: int, factor: float, work: Path, corner: str = "tt_1p20V_25C") -> list[str]:
    """The re-simulation gate on a copy of the committed Liberty whose ``entry`` is set to the
    re-simulated value + ``side * factor * limit`` (limit: max(5 %, 2 ps) for times, else 5 %)."""
    g = spec()["gates"]
    bench_key, what, index, when = RESIM_ENTRIES[entry]
    kind, sim = resim_sim(work)[corner]["eras_inv_1"][bench_key]
    lim = g["resim_rel"] * abs(sim)
    if kind in TIME_KINDS:
        lim = max(lim, g["resim_abs_ns"])
    texts = lib_texts()
    texts[corner], _ = set_entry(texts[corner], "eras_inv_1", what, sim + side * factor * lim, index, when)
    return resim_failures(work, texts)


def _swap_groups(text: str, a: str, b: str) -> str:
    return text.replace(f"{a} (", "@@SWAP@@ (").replace(f"{b} (", f"{a} (").replace("@@SWAP@@ (", f"{b} (")


def _tables(text: str, cell: str, what: str) -> list[list[float]]:
    from eras.char import liberty as L
    g = L.parse(text).one("cell", cell)
    for pin in g.sub("pin"):
        for grp in pin.sub("timing") + pin.sub("internal_power"):
            for t in grp.sub(what):
                return L.table(t)[2]
    raise KeyError(what)


def mutate(text: str, how: str) -> str:
    """Planted Liberty faults for the independent gate (all on eras_inv_1)."""
    if how == "delay_halved":
        _, old = set_entry(text, "eras_inv_1", "cell_rise", None, (1, 1))
        return set_entry(text, "eras_inv_1", "cell_rise", old / 2, (1, 1))[0]
    if how == "power_doubled":
        _, old = set_entry(text, "eras_inv_1", "fall_power", None, (1, 1))
        return set_entry(text, "eras_inv_1", "fall_power", old * 2, (1, 1))[0]
    if how == "cap_halved":
        _, old = set_entry(text, "eras_inv_1", "rise_capacitance", None)
        return set_entry(text, "eras_inv_1", "rise_capacitance", old / 2)[0]
    if how == "leakage_doubled":
        _, old = set_entry(text, "eras_inv_1", "leakage", None, when="!A")
        return set_entry(text, "eras_inv_1", "leakage", old * 2, when="!A")[0]
    if how == "edge_swapped_delay":
        return _swap_groups(text, "cell_rise", "cell_fall")
    if how == "edge_swapped_transition":
        return _swap_groups(text, "rise_transition", "fall_transition")
    if how == "edge_swapped_power":
        return _swap_groups(text, "rise_power", "fall_power")
    if how == "sense_swapped":
        return text.replace("timing_sense : negative_unate;", "timing_sense : positive_unate;")
    if how == "leakage_states_swapped":
        return text.replace('when : "!A";', 'when : "@@";').replace('when : "A";', 'when : "!A";').replace(
            'when : "@@";', 'when : "A";')
    if how == "min_for_max_leakage":  # cell_leakage_power = min over the states instead of their mean
        m = re.search(r"^  cell \(eras_inv_1\) \{\n.*?^  \}\n", text, re.M | re.S).group(0)
        vals = [float(x) for x in re.findall(r"value : ([^;]+);", m)]
        return set_entry(text, "eras_inv_1", "cell_leakage_power", min(vals))[0]
    if how == "point_doubled":  # one table point outside the old POINTS sample
        _, old = set_entry(text, "eras_inv_1", "cell_rise", None, DOUBLED_POINT)
        return set_entry(text, "eras_inv_1", "cell_rise", old * 2, DOUBLED_POINT)[0]
    if how == "min_for_max_delay":  # both delay tables = min(rise, fall)
        r, f = _tables(text, "eras_inv_1", "cell_rise"), _tables(text, "eras_inv_1", "cell_fall")
        for i in range(len(r)):
            for j in range(len(r[i])):
                lo = min(r[i][j], f[i][j])
                text = set_entry(text, "eras_inv_1", "cell_rise", lo, (i, j))[0]
                text = set_entry(text, "eras_inv_1", "cell_fall", lo, (i, j))[0]
        return text
    raise KeyError(how)


MUTATIONS = ("delay_halved", "power_doubled", "cap_halved", "leakage_doubled", "edge_swapped_delay",
             "edge_swapped_transition", "edge_swapped_power", "sense_swapped", "leakage_states_swapped",
             "min_for_max_leakage", "min_for_max_delay")
DOUBLED_POINT = (2, 1)   # not in bench POINTS: the writer check and the regeneration gate catch it


def resim_mutated(how: str, work: Path, corner: str = "tt_1p20V_25C") -> list[str]:
    texts = lib_texts()
    texts[corner] = mutate(texts[corner], how)
    return resim_failures(work, texts)



# --- (c2) the Liberty read back by the independent bench (no eras code) ----------------------------

def header_problems(path: Path, corner: str) -> list[str]:
    """The bench's read-back of one corner's Liberty (units, thresholds, operating conditions,
    voltage_map, template and table axes, limits) against spec/signoff.yaml, loaded here."""
    return resim_module().header_problems(Path(path).read_text(), corner, spec(), Path(path).name)


# Damaged copies of the committed tt cell Liberty, one header fact each: (pattern, replacement), the
# pattern matching exactly once.  Every unit, every threshold, each operating condition, the
# voltage_map, a template axis, one table's axis and each limit.
HEADER_DAMAGE = {
    "time_unit": (r'time_unit : "1ns";', 'time_unit : "1ps";'),
    "capacitive_load_unit": (r"capacitive_load_unit \(1,pf\);", "capacitive_load_unit (1,ff);"),
    "voltage_unit": (r'voltage_unit : "1V";', 'voltage_unit : "1mV";'),
    "current_unit": (r'current_unit : "1uA";', 'current_unit : "1mA";'),
    "leakage_power_unit": (r'leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";'),
    **{f"{a}_{e}": (rf"\b{a}_{e} : (\d+);", f"{a}_{e} : 45;")
       for a in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
       for e in ("rise", "fall")},
    "slew_derate_from_library": (r"slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"),
    "nom_voltage": (r"nom_voltage : 1.2;", "nom_voltage : 1.08;"),
    "nom_temperature": (r"nom_temperature : 25;", "nom_temperature : 125;"),
    "nom_process": (r"nom_process : 1;", "nom_process : 1.1;"),
    "operating_voltage": (r"(operating_conditions \(\w+\) \{\n(?:.*\n)*?\s*)voltage : 1.2;", r"\1voltage : 1.08;"),
    "operating_temperature": (r"(operating_conditions \(\w+\) \{\n(?:.*\n)*?\s*)temperature : 25;", r"\1temperature : 125;"),
    "operating_process": (r"(operating_conditions \(\w+\) \{\n(?:.*\n)*?\s*)process : 1;", r"\1process : 1.1;"),
    "operating_conditions_name": (r"operating_conditions \(tt_1p20V_25C\)", "operating_conditions (ss_1p08V_125C)"),
    "default_operating_conditions": (r"default_operating_conditions : tt_1p20V_25C;",
                                     "default_operating_conditions : ss_1p08V_125C;"),
    "voltage_map_vdd": (r"voltage_map \(VDD, 1.2\);", "voltage_map (VDD, 1.08);"),
    "voltage_map_vss": (r"voltage_map \(VSS, 0\);", "voltage_map (VSS, 0.1);"),
    "template_slew_axis": (r'(lu_table_template \(delay_template\) \{\n(?:.*\n)*?\s*index_1 \("0.02, 0.1, )0.4',
                           r"\g<1>0.5"),
    "template_load_axis": (r'(power_lut_template \(energy_template\) \{\n(?:.*\n)*?\s*index_2 \("0.001, 0.005, )0.02',
                           r"\g<1>0.025"),
    "template_variable": (r"variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
    "table_load_axis": (r'(cell_fall \(delay_template\) \{\n\s*index_1 \("[^"]*"\);\n\s*index_2 \("0.001, )0.005',
                        r"\g<1>0.006"),
    "table_slew_axis": (r'(fall_power \(energy_template\) \{\n\s*index_1 \("0.02, 0.1, 0.4, )1.2', r"\g<1>1.3"),
    "table_row_missing": (r'(rise_transition \(delay_template\) \{\n(?:.*\n){3})\s*"[^"]*", \\\n', r"\1"),
    "pin_max_transition": (r"(\n\s+)max_transition : 1.2;", r"\1max_transition : 2.5;"),
    "default_max_transition": (r"default_max_transition : 1.2;", "default_max_transition : 2.5;"),
    "default_max_capacitance": (r"default_max_capacitance : 0.3;", "default_max_capacitance : 0.5;"),
    "pin_max_capacitance": (r"(\n\s+)max_capacitance : 0.3;", r"\1max_capacitance : 0.5;"),
    "default_max_fanout": (r"default_max_fanout : 8;", "default_max_fanout : 10;"),
    "library_name": (r"library \(eras_tt_1p20V_25C\)", "library (eras_ss_1p08V_125C)"),
    # the gated cells' supplies: VDDV (primary power) and VDD (NWell bias)
    "voltage_map_vddv": (r"voltage_map \(VDDV, 1.2\);", "voltage_map (VDDV, 1.08);"),
    "nwell_pg_type": (r"pg_type : nwell;", "pg_type : primary_power;"),
    "related_bias_pin": (r'(related_ground_pin : "VSS";\n\s*)related_bias_pin : "VDD";', r'\1related_bias_pin : "VSS";'),
    "related_bias_pin_missing": (r'(related_ground_pin : "VSS";\n)\s*related_bias_pin : "VDD";\n', r"\1"),
    "related_power_pin_on_bias": (r'related_power_pin : "VDDV";', 'related_power_pin : "VDD";'),
    "leakage_related_pg_pin": (r'related_pg_pin : "VDDV";', 'related_pg_pin : "VSS";'),
}
# Just-inside copies: the same facts written differently (numbers as other decimals, attributes moved);
# the read-back compares values, so each must pass.
HEADER_EQUIVALENT = {
    "numbers_rewritten": [(r"nom_voltage : 1.2;", "nom_voltage : 1.20;"),
                          (r"nom_temperature : 25;", "nom_temperature : 25.0;"),
                          (r"voltage_map \(VDD, 1.2\);", "voltage_map (VDD, 1.200);"),
                          (r'(lu_table_template \(delay_template\) \{\n(?:.*\n)*?\s*index_1 \()"0.02, ', r'\1"2e-2, '),
                          (r"default_max_fanout : 8;", "default_max_fanout : 8.0;"),
                          (r"voltage_map \(VDDV, 1.2\);", "voltage_map (VDDV, 1.20);")],
    "attributes_moved": [(r"(  slew_derate_from_library : 1;\n)(  nom_process : 1;\n)", r"\2\1")],
}


def _sub_once(text: str, pattern: str, repl: str, what: str) -> str:
    new, n = re.subn(pattern, repl, text, count=1)
    if n != 1 or new == text:
        raise AssertionError(f"{what}: pattern {pattern!r} not found in the committed Liberty")
    return new


def damaged_header(how: str, tmp: Path, corner: str = "tt_1p20V_25C") -> Path:
    """A temporary copy of the committed cell Liberty with one header fact damaged (HEADER_DAMAGE)."""
    path = Path(tmp) / f"eras_{corner}.lib"
    path.write_text(_sub_once((LIB / path.name).read_text(), *HEADER_DAMAGE[how], how))
    return path


def equivalent_header(how: str, tmp: Path, corner: str = "tt_1p20V_25C") -> Path:
    """A temporary copy of the committed cell Liberty with the same facts written differently."""
    path = Path(tmp) / f"eras_{corner}.lib"
    text = (LIB / path.name).read_text()
    for pattern, repl in HEADER_EQUIVALENT[how]:
        text = _sub_once(text, pattern, repl, how)
    path.write_text(text)
    return path


def function_dc(name: str, work: Path, texts: dict[str, str] | None = None) -> list[str]:
    """Each corner's Liberty function strings of cell ``name`` against ngspice DC levels of its
    extracted netlist at that corner, every input state (bench function_problems)."""
    rs = resim_module()
    texts = texts or lib_texts()
    bad = []
    for c, corner in bench_corners().items():
        bad += rs.function_problems(texts[c], name, extracted(name, work), {c: corner}, kit_root(),
                                    Path(work) / "logic" / name, min(jobs(), 2), f"eras_{c}.lib")
    return bad


def with_function(text: str, cell: str, wrap: str) -> str:
    """``text`` with the first function string of ``cell`` rewritten: ``wrap`` holds '{}' for the old one."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n.*?^  \}}\n", text, re.M | re.S)
    block = m.group(0)
    f = re.search(r'function : "([^"]*)";', block)
    block = block[:f.start(1)] + wrap.format(f.group(1)) + block[f.end(1):]
    return text[:m.start()] + block + text[m.end():]


def function_dc_rewritten(name: str, wrap: str, work: Path, corner: str = "tt_1p20V_25C") -> list[str]:
    """The DC function check on a copy of the committed Liberty whose ``name`` function is ``wrap``ped
    (e.g. '!({})' inverts it, '({})\\'\\'' writes the same function another way)."""
    texts = lib_texts()
    texts[corner] = with_function(texts[corner], name, wrap)
    return function_dc(name, work, texts)


def expr_value(expr: str, state: dict[str, int]) -> int:
    """A Liberty function string evaluated by the bench's own parser."""
    rs = resim_module()
    return rs.evaluate(rs.parse_expr(expr), state)


def arc_problems(text: str, name: str = "Liberty") -> list[str]:
    """The bench's arc check: timing_sense, when and sdf_cond of every group derived from the function."""
    return resim_module().arc_problems(text, name)


def bench_cli(netlists: dict[str, Path], lib_dir: Path, work: Path, *extra: str) -> tuple[int, str]:
    """bench/resim.py's command line on ``netlists`` ({cell: path}) and ``lib_dir``: (exit, output)."""
    args = [f"--netlist={n}={p}" for n, p in netlists.items()]
    p = subprocess.run([sys.executable, str(REPO / "bench" / "resim.py"), *args, "--lib", str(lib_dir),
                        "--spec", str(SPEC), "--run-dir", str(Path(work) / "bench_cli"), "--jobs", "2", *extra],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr


def bench_cli_header(how: str | None, work: Path, tmp: Path, corner: str = "tt_1p20V_25C") -> tuple[int, str]:
    """The bench command line on the tap cell at ``corner`` with a copy of the cell Liberty folder whose
    ``corner`` file has header damage ``how`` (HEADER_DAMAGE; None = as committed)."""
    lib = Path(tmp) / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    for c, text in lib_texts().items():
        (lib / f"eras_{c}.lib").write_text(text)
    if how:
        damaged_header(how, lib, corner)
    return bench_cli({"eras_tap": extracted("eras_tap", work)}, lib, work, "--corner", corner)

WHEN_CASE = CASES / "when_arcs.lib"   # written for the test: case_xor2 (Y = A^B), case_maj3 (CO = majority)


def _group_span(text: str, cell: str, kind: str, related: str, when: str) -> tuple[int, int]:
    """Start and end of the ``kind`` group of ``cell`` with this related_pin and when (two-space indent)."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n.*?^  \}}\n", text, re.M | re.S)
    for g in re.finditer(rf"^(\s+){kind} \(\) \{{\n.*?^\1\}}\n", m.group(0), re.M | re.S):
        if f'related_pin : "{related}";' in g.group(0) and f'when : "{when}";' in g.group(0):
            return m.start() + g.start(), m.start() + g.end()
    raise KeyError(f"{cell}: no {kind} group {related} when {when}")


def _edit_group(text: str, cell: str, kind: str, related: str, when: str, old: str, new: str) -> str:
    a, b = _group_span(text, cell, kind, related, when)
    block = text[a:b]
    if old not in block:
        raise KeyError(f"{cell} {kind} {related} when {when}: no {old!r}")
    return text[:a] + block.replace(old, new) + text[b:]


def _drop_group(text: str, cell: str, kind: str, related: str, when: str) -> str:
    a, b = _group_span(text, cell, kind, related, when)
    return text[:a] + text[b:]


def _drop_related(text: str, cell: str, related: str) -> str:
    for kind, when in (("timing", "!A"), ("timing", "A"), ("internal_power", "!A"), ("internal_power", "A")):
        text = _drop_group(text, cell, kind, related, when)
    return text


# damaged copies of the canned Liberty: how -> (edit, a phrase the bench's finding must contain)
WHEN_DAMAGE = {
    "when_inverted": (lambda t: _edit_group(t, "case_xor2", "timing", "A", "!B", '"!B"', '"B"'), "overlap"),
    "when_arc_missing": (lambda t: _drop_group(t, "case_maj3", "timing", "A", "B&!C"), "covers B&!C"),
    "when_overlapping": (lambda t: _edit_group(t, "case_maj3", "timing", "A", "!B&C", '"!B&C"', '"B^C"'), "overlap"),
    "sense_swapped": (lambda t: _edit_group(t, "case_xor2", "timing", "B", "A", "negative_unate", "positive_unate"),
                      "timing_sense positive_unate, the function gives negative_unate"),
    "when_too_wide": (lambda t: _edit_group(t, "case_maj3", "internal_power", "C", "!A&B", '"!A&B"', '"B"'),
                      "does not toggle"),
    "sdf_cond_differs": (lambda t: _edit_group(t, "case_maj3", "timing", "C", "A&!B", 'sdf_cond : "A&!B"',
                                               'sdf_cond : "A"'), "sdf_cond"),
    "arc_from_independent_pin": (lambda t: t.replace('function : "A^B";', 'function : "A";'),
                                 "from B, which the function does not depend on"),
    "dependent_pin_without_arc": (lambda t: _drop_related(t, "case_xor2", "B"), "no timing group from B"),
}
# just-inside: the same conditions written in other Liberty notation (postfix ', juxtaposition)
WHEN_EQUIVALENT = {
    "when_postfix": lambda t: _edit_group(t, "case_maj3", "timing", "A", "!B&C", 'when : "!B&C"', "when : \"B' C\""),
    "function_rewritten": lambda t: t.replace('function : "(A B)+(A C)+(B C)";', 'function : "A*(B+C) | B&C";'),
}


def when_case(how: str | None = None, equivalent: str | None = None) -> list[str]:
    """The arc check on the canned Liberty, as written or with one damage / equivalent rewrite."""
    text = WHEN_CASE.read_text()
    if how:
        text = WHEN_DAMAGE[how][0](text)
    if equivalent:
        text = WHEN_EQUIVALENT[equivalent](text)
    return arc_problems(text, WHEN_CASE.name)

# --- (d) Verilog specify vs Liberty --------------------------------------------------------------

def specify_vs_liberty(model: Path, lib_dir: Path) -> list[str]:
    """Every specify delay equals the Liberty value its header says it comes from."""
    from eras.char import liberty as L
    text = Path(model).read_text()
    m = re.search(r"// source: liberty=(\S+) corner=(\S+) index=(\d+),(\d+)", text)
    paths = re.findall(r"^\s*(?:if \((.*?)\) )?\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", text, re.M)
    if not paths:
        return [] if "specify" not in text else [f"{model}: specify without parsable paths"]
    if not m:
        return [f"{model}: no 'source:' comment naming the Liberty and table point"]
    libfile, corner, si, li = m.group(1), m.group(2), int(m.group(3)), int(m.group(4))
    if libfile != f"eras_{corner}.lib":
        return [f"{model}: source {libfile} is not corner {corner}'s Liberty"]
    cell = re.search(r"^module (\w+)", text, re.M).group(1)
    g = L.read(Path(lib_dir) / libfile).one("cell", cell)
    bad = []
    rs = resim_module()
    for cond, a, y, rise, fall in paths:
        ts = [t for t in g.one("pin", y).sub("timing") if t.attr("related_pin") == a]
        if cond:  # the group whose when holds in exactly the states the Verilog condition does
            ts = [t for t in ts if t.attr("when") is not None and same_condition(rs, cond, t.attr("when"))]
        if len(ts) != 1:
            bad.append(f"{a}->{y}{' if ' + cond if cond else ''}: {len(ts)} timing groups")
            continue
        for name, val in (("cell_rise", rise), ("cell_fall", fall)):
            want = L.table(ts[0].one(name))[2][si][li]
            if float(val) != want:
                bad.append(f"{cell} {a}->{y} {name}: specify {val}, Liberty {want} at ({si},{li})")
    return bad


def same_condition(rs, verilog: str, when: str) -> bool:
    """A specify condition (Verilog ~ & | ^) and a Liberty when hold in the same states (the bench's
    own expression reader, which takes '!' where Verilog writes '~')."""
    v, w = rs.parse_expr(verilog.replace("~", "!")), rs.parse_expr(when)
    names = sorted(rs.support(v) | rs.support(w))
    return all(rs.evaluate(v, st) == rs.evaluate(w, st) for st in rs.input_states(names))


def verilog_compile(model: Path, run: Path, power_pins: bool) -> list[str]:
    """iverilog (-g2005 -gspecify) elaborates the model on its own, with or without
    USE_POWER_PINS defined: every message it prints is a problem."""
    run.mkdir(parents=True, exist_ok=True)
    cmd = ["iverilog", "-g2005", "-gspecify", "-o", str(run / "model.vvp")]
    cmd += ["-DUSE_POWER_PINS"] if power_pins else []
    p = subprocess.run(cmd + [str(model)], capture_output=True, text=True, cwd=run, stdin=subprocess.DEVNULL)
    out = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.strip()]
    return out or ([f"iverilog exited {p.returncode}"] if p.returncode else [])


# --- (e) OpenSTA ---------------------------------------------------------------------------------

def sta(script: str, run: Path) -> str:
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.tcl").write_text(script + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(run / "run.tcl")], capture_output=True,
                       text=True, cwd=run, stdin=subprocess.DEVNULL)
    return p.stdout + p.stderr + (f"\nexit status {p.returncode}" if p.returncode else "")


def sta_read(lib: Path, work: Path) -> list[str]:
    """OpenSTA reads ``lib``: any Warning or Error line is a problem."""
    out = sta(f"read_liberty {lib}", Path(work) / "sta" / lib.stem)
    return [ln for ln in out.splitlines() if re.search(r"warning|error|exit status", ln, re.I)]


def sta_arc(corner: str, work: Path, lib_dir: Path = LIB) -> list[str]:
    """Time in -> u1(eras_inv_1) -> out with tests/cases SDC; both arc delays must equal the table
    entries at the SDC's slew and load (which must be the spec's values and table points)."""
    from eras.char import liberty as L
    s = spec()["sdc"]
    sdc = (CASES / "sta_inv.sdc").read_text()
    tr = float(re.search(r"set_input_transition (\S+)", sdc).group(1))
    ld = float(re.search(r"set_load (\S+)", sdc).group(1))
    bad = []
    if (tr, ld) != (s["input_transition_ns"], s["output_load_pf"]):
        bad.append(f"tests/cases/sta_inv.sdc: {tr} ns / {ld} pF differ from spec sdc")
    lib = Path(lib_dir) / f"eras_{corner}.lib"
    t = L.read(lib).one("cell", "eras_inv_1").one("pin", "Y").one("timing")
    i1, i2, rise = L.table(t.one("cell_rise"))
    fall = L.table(t.one("cell_fall"))[2]
    if tr not in i1 or ld not in i2:
        return bad + [f"{corner}: SDC slew/load not on the table axes"]
    si, li = i1.index(tr), i2.index(ld)
    out = sta("\n".join([f"read_liberty {lib}", f"read_verilog {CASES / 'sta_inv.v'}", "link_design sta_inv",
                         f"read_sdc {CASES / 'sta_inv.sdc'}",
                         "report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -digits 9",
                         "report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -digits 9"]),
              Path(work) / "sta" / f"arc_{corner}")
    arcs = re.findall(r"^\s*([-\d.]+)\s+([-\d.]+)\s+([v^]) u1/Y \(eras_inv_1\)", out, re.M)
    if len(arcs) != 2:
        return bad + [f"{corner}: no u1/Y arcs in the STA report:\n{out}"]
    for delay, _, edge in arcs:
        want = fall[si][li] if edge == "v" else rise[si][li]
        if abs(float(delay) - want) > 1e-7:  # OpenSTA keeps single-precision floats
            bad.append(f"{corner}: STA u1/Y {'fall' if edge == 'v' else 'rise'} {delay} ns, table {want} ns")
    return bad


# --- the command line ----------------------------------------------------------------------------

def missing_tool(tool: str, tmp: Path) -> tuple[int, str]:
    """Run ``eras char all`` with PATH holding every needed tool except ``tool``: (exit, stderr)."""
    import shutil
    bin_ = Path(tmp) / f"bin_without_{tool}"
    bin_.mkdir(parents=True, exist_ok=True)
    for t in ("magic", "ngspice"):
        if t != tool and shutil.which(t):
            (bin_ / t).unlink(missing_ok=True)
            (bin_ / t).symlink_to(shutil.which(t))
    env = dict(os.environ, PATH=str(bin_))
    p = subprocess.run([sys.executable, "-m", "eras.cli", "char", "all", "--jobs", "1", "--run-dir",
                        str(Path(tmp) / "run")], capture_output=True, text=True, env=env, cwd=REPO)
    return p.returncode, p.stderr


def char_help() -> str:
    p = subprocess.run([sys.executable, "-m", "eras.cli", "char", "--help"], capture_output=True, text=True, cwd=REPO)
    return p.stdout


# --- datasheet figures vs the independent bench ----------------------------------------------------

KIT_PEER = {"eras_inv_1": "sg13g2_inv_1", "eras_tap": "sg13g2_decap_4",    # as the datasheets state
            "eras_inv_2": "sg13g2_inv_2", "eras_inv_4": "sg13g2_inv_4",
            "eras_buf_1": "sg13g2_buf_1", "eras_buf_2": "sg13g2_buf_2",
            "eras_tiehi": "sg13g2_tiehi", "eras_tielo": "sg13g2_tielo",
            "eras_fill_1": "sg13g2_fill_1", "eras_fill_2": "sg13g2_fill_2",
            "eras_ginv_1": "sg13g2_inv_1", "eras_gbuf_1": "sg13g2_buf_1",
            # the kit has no full adder: its peer is the kit cells Yosys maps one onto (bench COMPOSITES)
            "eras_fa28_1": "kit_fa_composite"}


def datasheet_rows(path: Path) -> dict[str, dict[str, tuple[float, float]]]:
    """{corner: {quantity: (cell figure, kit figure)}} from a datasheet's tables."""
    out, corner = {}, None
    for ln in Path(path).read_text().splitlines():
        m = re.match(r"## (\S+?):", ln)
        if m:
            corner = m.group(1)
            out[corner] = {}
            continue
        if ln.startswith("## "):   # a section that is no corner's table (an adder's energy sweep)
            corner = None
            continue
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if corner and len(cols) == 4 and cols[0] not in ("quantity", "---"):
            try:
                out[corner][cols[0]] = (float(cols[1]), float(cols[2]))
            except ValueError:
                pass
    return out


def _bench_key(quantity: str):
    """Datasheet quantity -> (bench entry, scale from Liberty units to the datasheet's).  A conditional
    arc ('A->S when !B&!CI cell_rise (ps)') names the bench entry of that arc, (input, output, held
    state) appended; a pin capacitance names its pin ('A rise_capacitance (fF)')."""
    pt = (1, 1)  # the datasheets' reference point, Liberty table index (1,1)

    def state(cond):  # '!B&CI' -> (('B', 0), ('CI', 1)); datasheet_vs_bench compares states as sets
        return tuple((lit.lstrip("!"), 0 if lit.startswith("!") else 1) for lit in cond.split("&"))

    def arc(m):  # none for an unconditional arc (a one-arc cell's entries carry none)
        return ((m.group(1), m.group(2), state(m.group(3))),) if m.group(3) else ()

    m = re.fullmatch(r"(\w+) (rise|fall)_capacitance \(fF\)", quantity)
    if m:
        return (f"{m.group(2)}_capacitance", m.group(1)), 1e3
    a = r"(\w+)->(\w+)(?: when ([!\w&]+))?"
    m = re.fullmatch(rf"{a} (cell_rise|cell_fall|rise_transition|fall_transition) \(ps\)", quantity)
    if m:
        return (m.group(4), *pt, *arc(m)), 1e3
    m = re.fullmatch(rf"{a} internal energy, output (rise|fall) \(fJ\)", quantity)
    if m:
        return (f"{m.group(4)}_power", *pt, *arc(m)), 1e3
    m = re.fullmatch(r"leakage when ([!\w&]+) \(pW\)", quantity)
    if m:
        return ("leakage", state(m.group(1))), 1.0
    if quantity.startswith("cell_leakage_power"):
        return "cell_leakage_power", 1.0
    raise KeyError(quantity)


def resim_kit_peer(peer: str, work: Path) -> Path:
    """The netlist the bench runs for a kit peer: the kit cell's own layout extracted, or for a bench
    composite (bench COMPOSITES, the full adder's) the bench's wrapper around its extracted parts."""
    rs = resim_module()
    if peer not in rs.COMPOSITES:
        return kit_extracted(peer, work)
    parts = {c: kit_extracted(c, work) for c, _ in rs.COMPOSITES[peer]["parts"]}
    return rs.composite_netlist(peer, parts, Path(work) / "pex3_kit" / peer / f"{peer}.spice")


def datasheet_bench(work: Path) -> dict:
    """The independent bench at the datasheets' point, table index (1,1), at every corner: every kit
    peer (its own layout, extracted) in a run of its own, once per session; every cell of KIT_PEER from
    the cells' re-simulation (``resim_sim``, whose POINTS hold (1,1)), not simulated twice."""
    rs = resim_module()
    assert (1, 1) in rs.POINTS

    def sim(run: Path) -> dict:
        nets = {p: resim_kit_peer(p, work) for p in dict.fromkeys(KIT_PEER.values())}
        return rs.simulate(nets, bench_corners(), LIB, kit_root(), run, jobs(), points=((1, 1),))
    peers = session_cache.once("ds_bench", sim)
    cells = resim_sim(work)
    return {c: {**{n: cells[c][n] for n in KIT_PEER}, **peers[c]} for c in peers}


def datasheet_vs_bench(name: str, work: Path, path: Path | None = None) -> list[str]:
    """Every figure of cells/<name>/datasheet.md, the cell's and the kit cell's, against the
    independent bench (bench/resim.py) at the same point: within 5 % or 2 ps (spec resim gates)."""
    s = spec()
    g = s["gates"]
    peer = KIT_PEER[name]
    sim = datasheet_bench(work)
    rows = datasheet_rows(path or REPO / "cells" / name / "datasheet.md")
    bad = []

    def canon(k):  # an entry with each state (a tuple of (pin, 0/1) pairs) sorted by pin
        if not isinstance(k, tuple):
            return k
        if k and all(isinstance(x, tuple) and len(x) == 2 and isinstance(x[0], str) and isinstance(x[1], int)
                     for x in k):
            return tuple(sorted(k))
        return tuple(canon(x) for x in k)

    if set(rows) != set(s["corners"]):
        bad.append(f"datasheet corners {sorted(rows)} != spec corners")
    for corner, qs in rows.items():
        for q, figures in qs.items():
            entry, scale = _bench_key(q)
            for who, fig in zip((name, peer), figures):
                ents = {canon(k): v for k, v in sim[corner][who].items()}
                e = canon(entry)
                if e not in ents and isinstance(e, tuple) and e[0].endswith("capacitance"):
                    e = e[0]   # a one-input cell's bench keeps its pin capacitance without the pin
                if e not in ents:
                    bad.append(f"{corner} {who} {q}: the bench has no entry {entry}")
                    continue
                kind, val = ents[e]
                val *= scale
                lim = g["resim_rel"] * abs(val)
                if kind in TIME_KINDS:
                    lim = max(lim, g["resim_abs_ns"] * scale)
                if abs(fig - val) > lim:
                    bad.append(f"{corner} {who} {q}: datasheet {fig}, re-simulated {val:.4g} (limit {lim:.3g})")
    return bad


# --- (c3) the writer: every written number against the characteriser's own ----------------------

WRITER_REL = 1e-5   # the writer prints 6 significant digits (eras.char.liberty.FMT)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def _close(got: float, want: float) -> bool:
    return abs(got - want) <= WRITER_REL * max(abs(want), 1e-30)


def writer_problems(text: str, raw: dict, name: str = "Liberty") -> list[str]:
    """Every number of every table, pin capacitance and leakage state that the characteriser computed
    (``raw``: eras.char.engine.raw of one corner, written beside the run) against what the Liberty
    ``text`` holds, read back with the independent bench's parser (bench/resim.py): a value written
    to the wrong point, table, edge, arc or state, or not written, is caught without a second
    simulation.  Checked the other way too: the Liberty holds no table the characteriser did not
    compute."""
    rs = resim_module()
    lib = rs.parse_liberty(text)
    bad = []
    for cell, r in raw.items():
        cg = rs.groups(lib, "cell", cell)
        if len(cg) != 1:
            bad.append(f"{name}: {len(cg)} cell groups {cell}")
            continue
        cg = cg[0]
        seen = 0
        for a in r["arcs"]:
            arc = f"{cell} {a['related']}->{a['output']}" + (f" when {a['when']}" if a["when"] else "")
            pg = rs.groups(cg, "pin", a["output"])
            if len(pg) != 1:
                bad.append(f"{name}: {arc}: no pin {a['output']}")
                continue
            for gtype, tables in (("timing", TIMING_TABLES), ("internal_power", POWER_TABLES)):
                gs = [g for g in rs.groups(pg[0], gtype)
                      if rs.attr(g, "related_pin") == a["related"] and rs.attr(g, "when") == a["when"]]
                if len(gs) != 1:
                    bad.append(f"{name}: {arc}: {len(gs)} {gtype} groups")
                    continue
                seen += 1
                for t in tables:
                    tg = rs.groups(gs[0], t)
                    if len(tg) != 1:
                        bad.append(f"{name}: {arc}: {len(tg)} {t} tables")
                        continue
                    vals = rs.table(tg[0])[2]
                    want = a["tables"][t]
                    if [len(x) for x in vals] != [len(x) for x in want]:
                        bad.append(f"{name}: {arc} {t}: shape {[len(x) for x in vals]} != {[len(x) for x in want]}")
                        continue
                    for si, row in enumerate(want):
                        for li, w in enumerate(row):
                            if not _close(vals[si][li], w):
                                bad.append(f"{name}: {arc} {t} ({si},{li}): written {vals[si][li]}, computed {w:.6g}")
        written = sum(len(rs.groups(p, k)) for p in rs.groups(cg, "pin") for k in ("timing", "internal_power"))
        if written != seen:
            bad.append(f"{name}: {cell}: {written} timing/internal_power groups written, {seen} computed")
        for pin, c in r["caps"].items():
            pg = rs.groups(cg, "pin", pin)
            got = {k: rs.attr(pg[0], k) if pg else None for k in ("rise_capacitance", "fall_capacitance", "capacitance")}
            want = {"rise_capacitance": c["rise"], "fall_capacitance": c["fall"], "capacitance": (c["rise"] + c["fall"]) / 2}
            for k, w in want.items():
                if got[k] is None or not _close(float(got[k]), w):
                    bad.append(f"{name}: {cell} pin {pin} {k}: written {got[k]}, computed {w:.6g}")
        for when, w in r["leakage"]:
            if when is None:
                continue
            gs = [g for g in rs.groups(cg, "leakage_power") if rs.attr(g, "when") == when]
            if len(gs) != 1 or not _close(float(rs.attr(gs[0], "value")), w):
                bad.append(f"{name}: {cell} leakage when {when}: written "
                           f"{[rs.attr(g, 'value') for g in gs]}, computed {w:.6g}")
        got = rs.attr(cg, "cell_leakage_power")
        if got is None or not _close(float(got), r["cell_leakage_power"]):
            bad.append(f"{name}: {cell} cell_leakage_power: written {got}, computed {r['cell_leakage_power']:.6g}")
    return bad


def regenerated_raw(work: Path, lib_name: str) -> dict:
    """The characteriser's raw numbers of one regenerated library (``eras char`` writes them beside its run)."""
    import json
    return json.loads((regenerated(work) / "run" / "raw" / f"{lib_name}.json").read_text())
