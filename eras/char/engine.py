"""Characterise cells: extract each layout with Magic, run the table points of each input -> output
pair or arc together in one ngspice process a round (``run_grouped``) and one run per cell and corner
for all its leakage states, in a process pool, and assemble per-corner results for the Liberty writer."""
from __future__ import annotations

import os
import re
import resource
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as registry
from ..cells.base import Slice
from . import bench, logic, spec
from .bench import Dut

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
# Units the bench computes in; the Liberty's units (spec ``liberty``) must be these.
UNITS = {"time_unit": "1ns", "cap_unit": "pf", "voltage_unit": "1V", "current_unit": "1uA", "leakage_unit": "1pW"}
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def check_units(conv: spec.LibertyConv) -> None:
    for k, want in UNITS.items():
        got = getattr(conv, k)
        if str(got).lower() != want.lower():
            raise ValueError(f"spec liberty.{k} is {got!r}; the characterisation computes in {want!r}")


@dataclass
class ArcChar:
    arc: logic.Arc
    tables: dict[str, list[list[float]]] = field(default_factory=dict)  # TABLES -> [slew][load]


@dataclass
class CellChar:
    name: str
    corner: str
    area: float
    pins: tuple
    functions: dict[str, str]
    arcs: list[ArcChar] = field(default_factory=list)
    caps: dict[str, dict[str, float]] = field(default_factory=dict)   # pin -> {rise, fall}
    leakage: list[tuple[str | None, float]] = field(default_factory=list)  # (when, pW)
    filler: bool = False   # no devices and no logic: a fill slice

    @property
    def cell_leakage(self) -> float:
        vals = [v for _, v in self.leakage]
        return sum(vals) / len(vals) if vals else 0.0

    @property
    def logic(self) -> bool:
        return bool(self.functions)


def extract(cell: Slice, run_dir: Path) -> Dut:
    """Build ``cell`` from source and extract it with Magic; the DUT connects ports by name."""
    from ..signoff.pex import extract as pex
    d = Path(run_dir) / "pex" / cell.name
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{cell.name}.gds"
    cell.layout().write(gds)
    cdl = cell.write_cdl(d / f"{cell.name}.cdl") if hasattr(cell, "write_cdl") else cell.cdl
    net = pex(gds, cell.name, d / "run", cdl)
    return Dut.from_netlist(net, cell.name, *supplies(cell), outputs=tuple(cell.outputs))


def supplies(cell) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """(pins on the bench supply, pins on the bench ground) of a cell: every pin of use power or
    nwell (a gated cell's VDDV and VDD), every pin of use ground."""
    power = tuple(p.name for p in cell.pins if p.use in ("power", "nwell")) or ("VDD",)
    ground = tuple(p.name for p in cell.pins if p.use == "ground") or ("VSS",)
    return power, ground


def kit_dut(subckt: str) -> Dut:
    """A kit cell from its schematic netlist (no parasitics)."""
    from ..kit import get_kit
    return Dut.from_netlist(get_kit().root / KIT_SPICE, subckt)


@dataclass(frozen=True)
class Composite:
    """Kit cells wired as one peer where the kit has no cell of its own."""
    ports: tuple[str, ...]
    outputs: tuple[str, ...]
    insts: tuple[tuple[str, dict[str, str]], ...]   # (kit cell, {kit pin: net})


# The full adder: what Yosys 0.69 maps `assign {co,s} = a+b+ci` onto with the kit's typical Liberty
# (measured), the kit having no sg13g2_fa_1 in this release.

KIT_COMPOSITES = {
    "kit_fa_composite": Composite(("A", "B", "CI", "S", "CO", "VDD", "VSS"), ("S", "CO"), (
        ("sg13g2_and2_1", {"A": "A", "B": "CI", "X": "g"}),
        ("sg13g2_xor2_1", {"A": "A", "B": "CI", "X": "p"}),
        ("sg13g2_a21o_1", {"A1": "B", "A2": "p", "B1": "g", "X": "CO"}),
        ("sg13g2_xor2_1", {"A": "B", "B": "p", "X": "S"}))),
}


def kit_composite_dut(name: str, run_dir: Path) -> Dut:
    """A composite kit peer (``KIT_COMPOSITES``): each kit cell extracted from its own layout as
    ``kit_extracted_dut`` does, joined by net name in a wrapper subcircuit ``name``."""
    comp = KIT_COMPOSITES[name]
    ports, outputs, insts = comp.ports, comp.outputs, comp.insts
    run_dir = Path(run_dir)
    lines = [f"* {name}: kit cells extracted from the kit GDS (Magic), joined by eras.char.engine"]
    seen = {}
    for cell, _ in insts:
        if cell not in seen:
            seen[cell] = kit_extracted_dut(cell, run_dir)
            lines.append(f".include {seen[cell].netlist}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    for k, (cell, conns) in enumerate(insts):
        nets = [conns.get(p, p) if p in conns or p in ("VDD", "VSS") else None for p in seen[cell].ports]
        if None in nets:
            raise ValueError(f"{name}: port(s) of {cell} not wired: {seen[cell].ports}")
        lines.append(f"X{k} {' '.join(nets)} {cell}")
    lines.append(".ends")
    path = run_dir / "pex_kit" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return Dut.from_netlist(path, name, outputs=outputs)


def kit_peer_dut(peer: str, run_dir: Path) -> Dut:
    """A kit peer: one kit cell or a composite of them, from the kit's own layouts."""
    return kit_composite_dut(peer, run_dir) if peer in KIT_COMPOSITES else kit_extracted_dut(peer, run_dir)


def kit_cdl() -> Path:
    """The kit's standard-cell schematic (CDL): what an extracted kit cell must carry."""
    from ..kit import get_kit
    return get_kit().stdcell / "cdl" / "sg13g2_stdcell.cdl"


def kit_extracted_dut(cell: str, run_dir: Path) -> Dut:
    """A kit cell from its own layout (the kit GDS), extracted with Magic exactly as ERAS cells are,
    so that a datasheet compares layout with layout."""
    from ..signoff.kit_xor import kit_gds
    from ..signoff.pex import extract as pex
    net = pex(kit_gds(), cell, Path(run_dir) / "pex_kit" / cell, kit_cdl())
    return Dut.from_netlist(net, cell)


# --- jobs (top-level functions so the pool can pickle them) -----------------------------------

def _run(job: tuple):
    kind, args = job[0], job[1:]
    if kind == "edge":
        dut, corner, conv, arc, slew, load, run, *first = args
        return bench.simulate_edge(dut, corner, conv, arc.related, arc.output, arc.side_dict, arc.sense,
                                   slew, load, run, *first)
    if kind == "edges":   # several table points of one input -> output pair, a round of runs in one process
        dut, corner, conv, related, output, points, run = args
        return bench.simulate_edges(dut, corner, conv, related, output, points, run)
    if kind == "leak":
        dut, corner, state, run = args
        return bench.simulate_leakage(dut, corner, state, run)
    if kind == "leaks":   # every input state of a cell at a corner, one ngspice run
        dut, corner, states, run = args
        return bench.simulate_leakages(dut, corner, states, run)
    raise ValueError(kind)


def _job(job: tuple) -> tuple:
    """(result, ngspice runs, CPU-seconds of those runs): a pool worker runs one job at a time, so
    the CPU its finished children used over the job is the job's."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = _run(job)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result, getattr(result, "tries", 1), cpu


@dataclass
class Cost:
    """ngspice runs and their CPU-seconds, summed over jobs (``eras char`` prints them)."""
    jobs: int = 0
    runs: int = 0
    cpu: float = 0.0

    def add(self, runs: int, cpu: float, jobs: int = 1) -> None:
        self.jobs += jobs
        self.runs += runs
        self.cpu += cpu


COSTS: dict[tuple[str, str, str], Cost] = {}   # (cell, corner, kind) -> Cost, over this process's run_jobs


def _key(job: tuple) -> tuple[str, str, str]:
    """(cell, corner, 'edge'|'leak') of a job, for the cost table (a 'leaks' job counts as 'leak', an
    'edges' job as 'edge')."""
    return job[1].subckt, job[2].name, {"leaks": "leak", "edges": "edge"}.get(job[0], job[0])


def _count(job: tuple) -> int:
    """Table points or leakage states a job stands for."""
    return len(job[3]) if job[0] == "leaks" else len(job[6]) if job[0] == "edges" else 1


def run_grouped(jobs: list[tuple], workers: int, by: str = "arc") -> list:
    """Run ``jobs`` with their edge jobs (``_run``'s "edge", each with its start) as "edges" jobs,
    one for the points of one cell at one corner that share an arc (``by="arc"``) or an input ->
    output pair (``by="pair"``): each round of a group's runs is one ngspice process
    (``bench.simulate_edges``), which reads the models once.  Other jobs run as they are.  A group's
    run folder is beside its first point's: that folder's name with ``_s<i>_l<j>`` made ``_tables``
    (an arc), or ``<input>_<output>_pair``; a group of one point runs as its edge job.  The largest
    groups start first.  Results in order, one a job, as ``run_jobs`` gives them."""
    if by not in ("arc", "pair"):
        raise ValueError(f"run_grouped: by {by!r}, not 'arc' or 'pair'")
    groups: dict[tuple, list[int]] = {}
    for k, job in enumerate(jobs):
        if job[0] == "edge":
            _, dut, corner, _conv, arc = job[:5]
            key = arc if by == "arc" else (arc.related, arc.output)
            groups.setdefault((dut.netlist, corner.name, key), []).append(k)
        else:
            groups[("job", k)] = [k]
    batch = []
    for key, ks in groups.items():
        first = jobs[ks[0]]
        if key[0] == "job" or len(ks) == 1:   # a point alone runs as it is (its own run folder)
            batch.append(first)
            continue
        run, arc = Path(first[7]), first[4]
        points = [bench.EdgePoint(jobs[k][4].side_dict, jobs[k][4].sense, jobs[k][5], jobs[k][6],
                                  jobs[k][8] if len(jobs[k]) > 8 else None) for k in ks]
        folder = (run.parent / (re.sub(r"_s\d+_l\d+$", "", run.name) + "_tables") if by == "arc"
                  else run.parent / f"{arc.related}_{arc.output}_pair")
        batch.append(("edges", first[1], first[2], first[3], arc.related, arc.output, points, folder))
    order = sorted(range(len(batch)), key=lambda b: -_count(batch[b]))
    done = dict(zip(order, run_jobs([batch[b] for b in order], workers)))
    results: list = [None] * len(jobs)
    for b, ks in enumerate(groups.values()):
        if batch[b][0] != "edges":
            results[ks[0]] = done[b]
        else:
            for k, r in zip(ks, done[b]):
                results[k] = r
    return results


def run_jobs(jobs: list[tuple], workers: int) -> list:
    """Run ``jobs`` in a pool of ``workers`` processes (one ngspice run at a time each); results in
    order.  Each job's ngspice runs and CPU-seconds are added to COSTS."""
    bench.ngspice()  # a clear error before any worker starts
    if workers <= 1 or len(jobs) <= 1:
        out = [_job(j) for j in jobs]
    else:
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
            out = list(pool.map(_job, jobs, chunksize=1))
    for job, (_, runs, cpu) in zip(jobs, out):
        COSTS.setdefault(_key(job), Cost()).add(runs, cpu, _count(job))
    return [r for r, _, _ in out]


def cost_report(costs: dict[tuple[str, str, str], Cost] | None = None) -> str:
    """The characterisation's cost: per cell and corner, table points (edge jobs), ngspice runs,
    CPU-seconds in all and per table point; leakage states apart; then the totals."""
    costs = COSTS if costs is None else costs
    rows = ["cost: cell corner | points runs CPU-s CPU-s/point | leakage states CPU-s"]
    tot_e, tot_l = Cost(), Cost()
    for cell, corner in dict.fromkeys((c, k) for c, k, _ in costs):
        e = costs.get((cell, corner, "edge"), Cost())
        lk = costs.get((cell, corner, "leak"), Cost())
        per = f"{e.cpu / e.jobs:.2f}" if e.jobs else "-"
        rows.append(f"cost: {cell} {corner} | {e.jobs} {e.runs} {e.cpu:.1f} {per} | {lk.jobs} {lk.cpu:.1f}")
        for t, x in ((tot_e, e), (tot_l, lk)):
            t.jobs, t.runs, t.cpu = t.jobs + x.jobs, t.runs + x.runs, t.cpu + x.cpu
    per = f"{tot_e.cpu / tot_e.jobs:.2f}" if tot_e.jobs else "-"
    rows.append(f"cost: total | {tot_e.jobs} {tot_e.runs} {tot_e.cpu:.1f} {per} | {tot_l.jobs} {tot_l.cpu:.1f}")
    return "\n".join(rows)


def _tag(state: dict[str, int]) -> str:
    return "_".join(f"{k}{v}" for k, v in state.items()) or "none"


def plan(cell: Slice, dut: Dut, corner: spec.Corner, conv: spec.LibertyConv, run: Path) -> list[tuple]:
    """The job list of one cell at one corner: (kind, ..., key) with the key last for assembly."""
    jobs = []
    base = Path(run) / corner.name / cell.name
    if cell.functions:
        for ai, arc in enumerate(logic.arcs(cell.inputs, cell.functions)):
            for si, s in enumerate(corner.slews):
                for li, ld in enumerate(corner.loads):
                    jobs.append((("edge", dut, corner, conv, arc, s, ld,
                                  base / f"arc{ai}_{arc.related}_{arc.output}_s{si}_l{li}"), (ai, si, li)))
    states = list(logic.states(cell.inputs))
    jobs.append((("leaks", dut, corner, states, base / "leak"), ("leaks", tuple(tuple(st.items()) for st in states))))
    return jobs


def assemble(cell: Slice, corner: spec.Corner, jobs: list[tuple], results: list) -> CellChar:
    cc = CellChar(cell.name, corner.name, cell.area, cell.pins, dict(cell.functions),
                  filler=not cell.functions and getattr(cell, "devices", None) == 0)
    arcs = logic.arcs(cell.inputs, cell.functions) if cell.functions else []
    ns, nl = len(corner.slews), len(corner.loads)
    for arc in arcs:
        cc.arcs.append(ArcChar(arc, {t: [[0.0] * nl for _ in range(ns)] for t in TABLES}))
    caps: dict[str, dict[str, list[float]]] = {}
    ref = spec.REF
    for (_job, key), r in zip(jobs, results):
        if key[0] == "leaks":
            for st, pw in zip(key[1], r):
                state = dict(st)
                cc.leakage.append((logic.when_string(state) if state else None, pw))
            continue
        ai, si, li = key
        t = cc.arcs[ai].tables
        t["cell_rise"][si][li] = r.delay["rise"]
        t["cell_fall"][si][li] = r.delay["fall"]
        t["rise_transition"][si][li] = r.transition["rise"]
        t["fall_transition"][si][li] = r.transition["fall"]
        t["rise_power"][si][li] = r.energy["rise"]
        t["fall_power"][si][li] = r.energy["fall"]
        if (si, li) == ref:
            rel = cc.arcs[ai].arc.related
            c = caps.setdefault(rel, {"rise": [], "fall": []})
            c["rise"].append(r.in_cap["rise"])
            c["fall"].append(r.in_cap["fall"])
    for pin, c in caps.items():  # several arcs from one input (several outputs or states): the largest
        cc.caps[pin] = {"rise": max(c["rise"]), "fall": max(c["fall"])}
    return cc


def raw(cells: dict[str, CellChar]) -> dict:
    """The characterisation's own numbers before the Liberty writer formats them, by cell: each arc's
    (related, output, when) and tables, the pin capacitances, the leakage states.  ``write_raw`` puts
    them beside a run so a test can compare every written number with them."""
    return {n: {"arcs": [{"related": a.arc.related, "output": a.arc.output, "when": a.arc.when,
                          "sense": a.arc.sense, "tables": a.tables} for a in cc.arcs],
                "caps": cc.caps, "leakage": [[w, v] for w, v in cc.leakage],
                "cell_leakage_power": cc.cell_leakage}
            for n, cc in cells.items()}


def write_raw(run_dir: Path, lib_name: str, cells: dict[str, CellChar]) -> Path:
    """<run_dir>/raw/<lib_name>.json: ``raw`` of one corner's cells (JSON, full precision)."""
    import json
    path = Path(run_dir) / "raw" / f"{lib_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(raw(cells), indent=1))
    return path


def require_tools() -> None:
    """Magic (extraction) and ngspice (simulation) on PATH, else one error naming the missing one."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic not found on PATH (needed to extract the layouts)")
    bench.ngspice()


def characterise(names: list, corner_names: list[str] | None, workers: int, run_dir: Path,
                 extra: list[tuple] | None = None) -> tuple[dict[str, dict[str, CellChar]], list]:
    """Characterise cells ``names`` at ``corner_names`` (default: every spec corner).

    Returns ({corner: {cell: CellChar}}, results of ``extra`` jobs run in the same pool)."""
    corners = spec.corners()
    conv = spec.liberty()
    check_units(conv)
    for c in corner_names or []:
        if c not in corners:
            raise KeyError(f"unknown corner '{c}' (spec corners: {', '.join(corners)})")
    use = [corners[c] for c in (corner_names or corners)]
    run_dir = Path(run_dir).resolve()
    require_tools()
    cells = [registry.get(n) if isinstance(n, str) else n for n in names]  # names or cell-like objects
    duts = {c.name: extract(c, run_dir) for c in cells}
    jobs, spans = [], []
    for corner in use:
        for c in cells:
            p = plan(c, duts[c.name], corner, conv, run_dir)
            spans.append((corner, c, len(jobs), len(jobs) + len(p)))
            jobs += p
    extra = extra or []
    results = run_in_two_passes(jobs, list(extra), workers)
    out: dict[str, dict[str, CellChar]] = {}
    for corner, c, a, b in spans:
        out.setdefault(corner.name, {})[c.name] = assemble(c, corner, jobs[a:b], results[a:b])
    return out, results[len(jobs):]


def run_in_two_passes(jobs: list[tuple], extra: list[tuple], workers: int) -> list:
    """Run ``plan`` jobs and ``extra`` jobs; returns their results in that order.

    First pass: each arc's point at the reference index (``spec.REF``, the middle of the tables),
    every leakage state and the extra jobs.  Second pass: the arc's other points, each simulating
    the window of one doubling more than its first point needed (``bench.simulate_edge``'s
    ``start``): one ngspice run answers for that window and every shorter one, so most points take
    one run (a slow cell at a low voltage took two to five before)."""
    first = [k for k, (j, key) in enumerate(jobs) if j[0] != "edge" or key[1:] == spec.REF]
    results: list = [None] * len(jobs)
    done = run_grouped([jobs[k][0] for k in first] + extra, workers, by="pair")
    for k, r in zip(first, done):
        results[k] = r
    start = {}   # (netlist, corner, arc) -> doublings of the arc's first point, plus one
    for k in first:
        job = jobs[k][0]
        if job[0] == "edge":
            _, dut, corner, _conv, arc = job[:5]
            start[(dut.netlist, corner.name, arc)] = results[k].doublings + 1
    second = [k for k in range(len(jobs)) if results[k] is None]
    more = []
    for k in second:
        job = jobs[k][0]
        _, dut, corner, _conv, arc = job[:5]
        more.append((*job[:8], start[(dut.netlist, corner.name, arc)]))
    for k, r in zip(second, run_grouped(more, workers)):
        results[k] = r
    return results + done[len(first):]


def default_jobs() -> int:
    """The cores this process may use (taskset and cgroups included), not the machine's count."""
    return len(os.sched_getaffinity(0)) or 1
