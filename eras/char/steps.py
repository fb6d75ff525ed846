"""``python -m eras.char.steps``: the characteriser's time-step rule against a fine-step reference.

The rule (``bench``: window / STEPS_PER_WINDOW, the input ramp as RAMP_VERTICES segments, a run again
where an output transition spans fewer than MIN_TRANSITION_STEPS steps) is adopted only while every
figure it gives stays within the regeneration gate (``gates.liberty_regen_rel``, or
``liberty_regen_abs_ns`` for a delay or a transition) of a fine-step reference: at most window / 2000
and at most a fiftieth of the input ramp, over the whole window, the ramp a plain two-point segment.
Pin capacitance is compared where the Liberty takes it (``spec.REF``).

The points, at every corner of the spec: every table point of eras_inv_1 and eras_inv_4; six table
points ((0,0), (0,3), (1,1), (2,2), (3,0), (3,3)) of the first three arcs of eras_fa28_1 and of three
arcs of the macro eras_blk (a0 -> s1, in0 -> out0, ci -> co, each at its first side state); all
extracted from source.  It prints
each point that is past the gate, the largest deviation per cell, corner and quantity, and the
ngspice CPU-seconds of both rules; it exits 1 when a figure is past the gate.
"""
from __future__ import annotations

import argparse
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bench, engine, logic, spec

POINTS = ((0, 0), (0, 3), (1, 1), (2, 2), (3, 0), (3, 3))
CELLS = {"eras_inv_1": (None, "all"), "eras_inv_4": (None, "all"), "eras_fa28_1": (3, POINTS)}   # arcs, points
MACRO_PAIRS = (("a0", "s1"), ("in0", "out0"), ("ci", "co"))
REF_STEPS_PER_WINDOW = 2000
REF_RAMP_STEPS = 50


def _reference_deck(original):
    """``bench.edge_deck`` at the reference steps: a plain ramp, max step min(window / 2000, ramp / 50)."""
    def deck(dut, corner, conv, related, output, side, sense, slew_ns, load_pf, settles, max_step=None, prefix=""):
        ramp = slew_ns * 1e-9 / ((conv.slew_upper_pct - conv.slew_lower_pct) / 100.0)
        fine = min((ramp + settles[-1]) / REF_STEPS_PER_WINDOW, ramp / REF_RAMP_STEPS)
        return original(dut, corner, conv, related, output, side, sense, slew_ns, load_pf, settles,
                        fine if max_step is None else min(max_step, fine), prefix)
    return deck


def _job(job: tuple) -> tuple:
    rule, dut, corner, conv, arc, si, li, run = job
    if rule == "reference":
        bench.RAMP_VERTICES = 1
        bench.edge_deck = _reference_deck(bench.edge_deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    r = bench.simulate_edge(dut, corner, conv, arc.related, arc.output, arc.side_dict, arc.sense,
                            corner.slews[si], corner.loads[li], run)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def arcs_of(run_dir: Path) -> list[tuple[str, object, logic.Arc, object]]:
    from .. import cells
    from ..macro import MACROS
    from .macro import MacroCell, pairs
    out = []
    for name, (first, points) in CELLS.items():
        c = cells.get(name)
        dut = engine.extract(c, run_dir)
        for a in logic.arcs(c.inputs, c.functions)[:first]:
            out.append((name, dut, a, points))
    m = MacroCell.of(MACROS["eras_blk"]())
    dut = engine.extract(m, run_dir)
    plan = pairs(m.inputs, m.functions)
    for k in MACRO_PAIRS:
        out.append(("eras_blk", dut, plan[k][0], POINTS))
    return out


def past_gate(value: float, ref: float, quantity: str, gates: dict) -> float:
    """How far ``value`` is from ``ref`` in units of the gate (more than 1: past it)."""
    allowed = gates["liberty_regen_rel"] * abs(ref)
    if quantity in ("delay", "transition"):
        allowed = max(allowed, gates["liberty_regen_abs_ns"])
    return abs(value - ref) / allowed if allowed > 0 else float("inf")


def _one_point(point: list[str], run_dir: Path, corners: dict, conv) -> int:
    from .. import cells
    name, cname, si, li = point[0], point[1], int(point[2]), int(point[3])
    if cname not in corners:
        raise SystemExit(f"unknown corner {cname} (spec corners: {', '.join(corners)})")
    c = cells.get(name)   # an unknown cell: KeyError naming the known ones
    if not c.functions:
        raise SystemExit(f"{name} has no arc")
    corner = corners[cname]
    if not (0 <= si < len(corner.slews) and 0 <= li < len(corner.loads)):
        raise SystemExit(f"no table point ({si},{li}) at {cname}")
    dut = engine.extract(c, run_dir / "pex")
    a = logic.arcs(c.inputs, c.functions)[0]
    jobs = [(rule, dut, corner, conv, a, si, li, run_dir / rule / name / cname / f"s{si}_l{li}")
            for rule in ("rule", "reference")]
    with ProcessPoolExecutor(max_workers=2, max_tasks_per_child=1) as pool:
        out = list(pool.map(_job, jobs))
    for (rule, *_), (r, cpu) in zip(jobs, out):
        print(f"{name} {a.related}->{a.output} {cname} ({si},{li}) {rule}: delay {r.delay} ns, transition "
              f"{r.transition} ns, energy {r.energy} pJ, in_cap {r.in_cap} pF, {cpu:.2f} CPU-s")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m eras.char.steps", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--run-dir", type=Path, required=True, help="scratch folder (extraction, one folder a run)")
    p.add_argument("--jobs", type=int, default=engine.default_jobs(), help="worker processes, one ngspice run each")
    p.add_argument("--point", nargs=4, metavar=("CELL", "CORNER", "SLEW_INDEX", "LOAD_INDEX"),
                   help="instead of the set: one table point of a cell's first arc, at both rules")
    args = p.parse_args(argv)
    run_dir = args.run_dir.resolve()
    corners, conv, gates = spec.corners(), spec.liberty(), spec.gates()
    if args.point:
        return _one_point(args.point, run_dir, corners, conv)
    arcs = arcs_of(run_dir / "pex")
    jobs, keys = [], []
    for rule in ("rule", "reference"):
        for ai, (name, dut, a, points) in enumerate(arcs):
            for c in corners.values():
                every = [(i, j) for i in range(len(c.slews)) for j in range(len(c.loads))]
                for si, li in (every if points == "all" else points):
                    jobs.append((rule, dut, c, conv, a, si, li, run_dir / rule / f"{ai}_{name}" / c.name / f"s{si}_l{li}"))
                    keys.append((rule, name, f"{a.related}->{a.output} {logic.when_string(a.side_dict)}", c.name, si, li))
    # every job in a fresh worker process: a reference job patches ``bench`` in its own process only
    with ProcessPoolExecutor(max_workers=max(1, args.jobs), max_tasks_per_child=1) as pool:
        results = dict(zip(keys, pool.map(_job, jobs, chunksize=1)))
    cpu = {rule: sum(c for k, (_, c) in results.items() if k[0] == rule) for rule in ("rule", "reference")}
    worst: dict[tuple, tuple[float, tuple]] = {}
    past = []
    for k, (r, _) in results.items():
        if k[0] != "rule":
            continue
        ref = results[("reference",) + k[1:]][0]
        for q in ("delay", "transition", "energy", "in_cap"):
            if q == "in_cap" and (k[4], k[5]) != spec.REF:
                continue
            for e, x in getattr(r, q).items():
                d = past_gate(x, getattr(ref, q)[e], q, gates)
                g = (k[1], k[3], q)
                if d > worst.get(g, (-1.0, None))[0]:
                    worst[g] = (d, k[2:] + (e, x, getattr(ref, q)[e]))
                if d > 1:
                    past.append(f"past the gate: {k[1:]} {q} {e}: {x:.6g} against {getattr(ref, q)[e]:.6g}")
    print(f"points: {len(keys) // 2} (each at the rule and at the reference)")
    print("largest deviation, in units of the gate (1 % or 0.5 ps): cell corner quantity | deviation | at")
    for g in sorted(worst):
        d, at = worst[g]
        print(f"  {g[0]} {g[1]} {g[2]} | {d:.2f} | {at}")
    print(f"ngspice CPU-s: rule {cpu['rule']:.1f}, reference {cpu['reference']:.1f}")
    for line in past:
        print(line)
    print(f"{len(past)} figure(s) past the gate")
    return 1 if past else 0


if __name__ == "__main__":
    sys.exit(main())
