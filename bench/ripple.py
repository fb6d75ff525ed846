"""Independent check of the committed energy report (cells/eras_fa28_1/energy.json): every figure it
gives for a supply is re-simulated and compared within 5 %, and the functional floor is confirmed.

Shares NO code with eras: the decks ripple4.sp (4-bit chain, inverter drivers) and fa1.sp (one adder,
ideal sources) in this folder are written apart from eras; this runner only writes point.inc and stim.inc per
run, calls ngspice through subprocess, and reads the waveforms and measurements it prints.  It never
imports eras.  What it takes from the report are the stated definitions and constants (seed, vector
count, load, period factor, edge fraction, thresholds) and the figures under test.

Re-implemented here from the report's definition strings (not from its code):
  vectors          random.Random(seed).getrandbits(9) per vector, bit k driving input k of
                   A0..A3,B0..B3,CI0; the first draw is the initial state, then one per addition;
  stimulus         each driver's PWL input carries the complement bit, an edge of period/ramp_div at
                   the start of each period;
  energy/addition  VDD x (charge from the adder supply + charge from the driver supply) over periods
                   1..n, / n;
  critical delay   bits 1-3 at propagate, every carry-toggling single-input transition of bit 0 (own
                   ordering), the longest time from the 50 % point of a stimulus edge to the last 50 %
                   crossing of S0-S3, CO3, at the period the report measured it at;
  right            every output at the end of every period >= hi_frac x VDD for 1, <= lo_frac x VDD
                   for 0 (sampled one time step before the next edge);
  floor            the one-bit adder (fa1.sp) gets all 24 single-input transitions right at the floor
                   (at the period the report passed it at) and does not one grid step below (at four
                   times the longest period the report tried there).
The adders are described here (BENCH_ADDERS, written apart from eras), the composite from Yosys's mapping as the
brief states it; the report's own description of the composite must equal it.

Usage: python bench/ripple.py --report cells/eras_fa28_1/energy.json --spec spec/signoff.yaml \\
           --netlist eras_fa28_1=X.spice --netlist sg13g2_inv_1=Y.spice --netlist sg13g2_and2_1=.. \\
           --netlist sg13g2_xor2_1=.. --netlist sg13g2_a21o_1=.. --run-dir DIR [--jobs 3] \\
           [--supply eras_fa28_1=0.3 ...] [--floor eras_fa28_1 ...]
Default supplies: 1.2 V and each adder's minimum-energy supply; default floors: both adders at tt.
Prints one JSON line per compared figure; exit 1 when any disagrees.
"""
from __future__ import annotations

import argparse
import bisect
import json
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from slots import slot

from resim import subckt_ports  # the bench's own netlist reader (this folder; no eras code)

HERE = Path(__file__).resolve().parent
REL = 0.05          # a re-simulated figure agrees within 5 %
STEPS = 200         # time steps per period (the characteriser's choice is its own)
BITS = 4
INPUTS = [f"A{i}" for i in range(BITS)] + [f"B{i}" for i in range(BITS)] + ["CI0"]
OUTPUTS = [f"S{i}" for i in range(BITS)] + ["CO3"]
_SUPPLY = {"VDD": "vdd", "VDDV": "vdd", "VSS": "vss"}
# Each adder, written out here: (kit or ERAS cell, {cell port: node of the wrapper "fa a b ci s co vdd vss"}).
# eras_fa28_1: its primary power VDDV and its NWell VDD both on the supply.  The composite: what
# Yosys 0.69 maps {co,s}=a+b+ci onto with the kit Liberty (and2, xor2, a21o, xor2).
BENCH_ADDERS = {
    "eras_fa28_1": [("eras_fa28_1", {"A": "a", "B": "b", "CI": "ci", "S": "s", "CO": "co", **_SUPPLY})],
    "kit_fa_composite": [("sg13g2_and2_1", {"A": "a", "B": "ci", "X": "g", **_SUPPLY}),
                      ("sg13g2_xor2_1", {"A": "a", "B": "ci", "X": "p", **_SUPPLY}),
                      ("sg13g2_a21o_1", {"A1": "b", "A2": "p", "B1": "g", "X": "co", **_SUPPLY}),
                      ("sg13g2_xor2_1", {"A": "b", "B": "p", "X": "s", **_SUPPLY})],
}
DRIVER = ("sg13g2_inv_1", {"A": "in", "Y": "out", **_SUPPLY})

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*([A-Za-z_][\w()#]*)\s*=\s*({_NUM})", re.M)


# --- netlists and ngspice ------------------------------------------------------------------------

def wrapper(name: str, ports: str, cells: list, nets: dict) -> str:
    """``.subckt name ports`` instancing ``cells`` [(subckt, {port: node})], each connected by port name."""
    lines = [f".subckt {name} {ports}"]
    for k, (cell, conn) in enumerate(cells):
        up = {p.upper(): n for p, n in conn.items()}
        got = subckt_ports(Path(nets[cell]), cell)
        missing = [p for p in got if p.upper() not in up]
        if missing:
            raise RuntimeError(f"{cell}: port(s) {', '.join(missing)} have no node in the bench's description")
        lines.append(f"X{k} {' '.join(up[p.upper()] for p in got)} {cell}")
    return "\n".join(lines + [".ends"])


def point_inc(kit: Path, corner: dict, cells: set, nets: dict, wrappers: list[str], params: dict) -> str:
    """point.inc: model section, temperature, netlists, wrappers and parameters."""
    lib = kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    out = [f".lib {lib} {corner['model']}", f".temp {corner['temp']:g}"]
    out += [f".include {Path(nets[c]).resolve()}" for c in sorted(cells)]
    out += wrappers
    out += [f".param {k}={v:.9g}" for k, v in params.items()]
    return "\n".join(out) + "\n"


def run_ngspice(deck: str, files: dict, run: Path, kit: Path) -> tuple[dict, dict]:
    """Run ``deck`` (from this folder) with ``files`` beside it; (measurements, waveforms)."""
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / deck, run / deck)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    for name, text in files.items():
        (run / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), HOME=str(run), OMP_NUM_THREADS="1")
    with slot():
        p = subprocess.run(["ngspice", "-b", deck], cwd=run, env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    (run / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not (run / "waves.txt").exists():
        raise RuntimeError(f"ngspice failed in {run}")
    meas = {k.lower(): float(v) for k, v in _LINE.findall(p.stdout)}
    return meas, read_waves(run / "waves.txt")


def read_waves(path: Path) -> dict:
    """{'time': [...], 'v(x)': [...]} from a wrdata file with one time column and a header line."""
    lines = Path(path).read_text().splitlines()
    names = [n.lower() for n in lines[0].split()]
    cols = list(zip(*[[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]))
    return {n: list(c) for n, c in zip(names, cols)}


def value_at(w: dict, node: str, t: float) -> float:
    """v(node) at ``t``, by linear interpolation."""
    ts, vs = w["time"], w[f"v({node})"]
    k = min(max(bisect.bisect_left(ts, t), 1), len(ts) - 1)
    f = (t - ts[k - 1]) / (ts[k] - ts[k - 1]) if ts[k] > ts[k - 1] else 0.0
    return vs[k - 1] + f * (vs[k] - vs[k - 1])


def crossings(w: dict, node: str, level: float, t_a: float, t_b: float) -> list[float]:
    """Every time in (t_a, t_b] at which ``node`` passes ``level``, by linear interpolation."""
    ts, vs = w["time"], w[f"v({node})"]
    out = []
    for k in range(max(bisect.bisect_right(ts, t_a), 1), bisect.bisect_right(ts, t_b)):
        a, b = vs[k - 1] - level, vs[k] - level
        if (a < 0) != (b < 0):
            out.append(ts[k - 1] + (ts[k] - ts[k - 1]) * a / (a - b))
    return out


def pwl(levels: list[int], vdd: float, period: float, edge: float) -> str:
    """One level per period; each change a linear edge of ``edge`` s at the period start."""
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [(k * period, levels[k - 1] * vdd), (k * period + edge, levels[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in pts) + ")"


# --- vectors ------------------------------------------------------------------------------------

def random_words(seed: int, count: int) -> list[dict]:
    """The report's vectors: count + 1 draws of 9 bits (the first the initial state)."""
    rng = random.Random(seed)
    out = []
    for _ in range(count + 1):
        x = rng.getrandbits(len(INPUTS))
        out.append({p: (x >> k) & 1 for k, p in enumerate(INPUTS)})
    return out


def sums(v: dict) -> dict:
    """S0..S3 and CO3 of the addition ``v``."""
    a = sum(v[f"A{i}"] * 2 ** i for i in range(BITS))
    b = sum(v[f"B{i}"] * 2 ** i for i in range(BITS))
    t = a + b + v["CI0"]
    return {**{f"S{i}": (t // 2 ** i) % 2 for i in range(BITS)}, "CO3": t // 2 ** BITS}


def ripple_words() -> list[dict]:
    """Bits 1-3 at propagate (both ways); bit 0 walks every carry-toggling single-input transition,
    here as a cycle per propagate pattern: (A0,B0,CI0) = 010 -> 011 -> 001 -> 101 -> 100 -> 110 -> 010
    toggles, in turn, CI0, B0, A0, CI0, B0, A0, each changing the carry, rising and falling."""
    cycle = ["010", "011", "001", "101", "100", "110", "010"]
    out = []
    for a_hi in (0, 1):
        for s in cycle:
            v = {"A0": int(s[0]), "B0": int(s[1]), "CI0": int(s[2])}
            for i in range(1, BITS):
                v[f"A{i}"], v[f"B{i}"] = a_hi, 1 - a_hi
            out.append(v)
    return out


def bit_words() -> list[dict]:
    """All 24 single-input transitions of one adder: from each state, each input at 0 rises and falls."""
    out = []
    for s in range(8):
        st = {"A": s >> 2 & 1, "B": s >> 1 & 1, "CI": s & 1}
        for p in ("A", "B", "CI"):
            if not st[p]:
                out += [dict(st), {**st, p: 1}, dict(st)]
    return [v for k, v in enumerate(out) if k == 0 or v != out[k - 1]]


# --- runs ---------------------------------------------------------------------------------------

def chain(adder: str, corner: dict, vdd: float, period: float, words: list[dict], rep: dict, nets: dict,
          kit: Path, run: Path) -> dict:
    """ripple4.sp on ``words``: energy per addition over periods 1..n, wrong samples, worst delay."""
    c = rep["constants"]
    edge = period / c["ramp_div"]
    cells = {cell for cell, _ in BENCH_ADDERS[adder]} | {DRIVER[0]}
    wraps = [wrapper("fa", "a b ci s co vdd vss", BENCH_ADDERS[adder], nets),
             wrapper("drv", "in out vdd vss", [DRIVER], nets)]
    n = len(words) - 1
    params = {"vdd": vdd, "cl": c["load_F"], "tstep": period / STEPS, "tstop": (n + 1) * period,
              "t0": period, "t1": (n + 1) * period}
    stim = "".join(f"Vp{p.lower()} p{p.lower()} 0 {pwl([1 - v[p] for v in words], vdd, period, edge)}\n"
                   for p in INPUTS)
    meas, w = run_ngspice("ripple4.sp", {"point.inc": point_inc(kit, corner, cells, nets, wraps, params),
                                         "stim.inc": stim}, run, kit)
    wrong, delay = [], 0.0
    for k, v in enumerate(words):
        t_end = (k + 1) * period - period / STEPS
        for o, want in sums(v).items():
            x = value_at(w, o.lower(), t_end)
            if not (x >= c["hi_frac"] * vdd if want else x <= c["lo_frac"] * vdd):
                wrong.append(f"vector {k}: {o} = {x:.4g} V, want {want}")
        if k:
            last = [t for o in OUTPUTS for t in crossings(w, o.lower(), vdd / 2, k * period, (k + 1) * period)]
            if last:
                delay = max(delay, max(last) - (k * period + edge / 2))
    energy = -vdd * (meas["qadd"] + meas["qdrv"]) / n
    return {"energy": energy, "wrong": wrong, "delay": delay}


def one_bit(adder: str, corner: dict, vdd: float, period: float, rep: dict, nets: dict, kit: Path,
            run: Path) -> list[str]:
    """fa1.sp on bit_words(): the samples that are not right (empty: the adder passes)."""
    c, words = rep["constants"], bit_words()
    cells = {cell for cell, _ in BENCH_ADDERS[adder]}
    params = {"vdd": vdd, "cl": c["load_F"], "tstep": period / STEPS, "tstop": len(words) * period}
    stim = "".join(f"V{p.lower()} {p.lower()} 0 {pwl([v[p] for v in words], vdd, period, period / c['ramp_div'])}\n"
                   for p in ("A", "B", "CI"))
    inc = point_inc(kit, corner, cells, nets, [wrapper("fa", "a b ci s co vdd vss", BENCH_ADDERS[adder], nets)],
                    params)
    _, w = run_ngspice("fa1.sp", {"point.inc": inc, "stim.inc": stim}, run, kit)
    bad = []
    for k, v in enumerate(words):
        t = v["A"] + v["B"] + v["CI"]
        for o, want in (("s", t % 2), ("co", t // 2)):
            x = value_at(w, o, (k + 1) * period - period / STEPS)
            if not (x >= c["hi_frac"] * vdd if want else x <= c["lo_frac"] * vdd):
                bad.append(f"vector {k} {v}: {o.upper()} = {x:.4g} V, want {want}")
    return bad


# --- comparisons --------------------------------------------------------------------------------

def row(check: str, adder: str, vdd: float, reported, bench, ok: bool | None = None) -> dict:
    """One compared figure; numbers agree within REL of the bench value unless ``ok`` is given."""
    if ok is None:
        ok = abs(bench - reported) <= REL * abs(bench)
    return {"check": check, "adder": adder, "vdd": vdd, "report": reported, "bench": bench, "ok": bool(ok)}


def point_of(rep: dict, adder: str, vdd: float) -> dict:
    """The report's energy point of ``adder`` at ``vdd``."""
    pts = [p for p in rep["energy"][adder] if abs(p["vdd"] - vdd) < 1e-6]
    if not pts:
        raise KeyError(f"the report has no {adder} point at {vdd} V")
    return pts[0]


def energy_rows(adder: str, vdd: float, rep: dict, corners: dict, nets: dict, kit: Path, run: Path) -> list[dict]:
    """Critical delay (at the report's measuring period), energy per addition (at its clock period)
    and rightness of every addition, against the report's point."""
    p = point_of(rep, adder, vdd)
    tt = corners[rep["energy_corner"]]
    d = chain(adder, tt, vdd, p["delay_period_s"], ripple_words(), rep, nets, kit, run / "delay")
    e = chain(adder, tt, vdd, p["period_s"], random_words(rep["constants"]["seed"], rep["constants"]["vectors"]),
              rep, nets, kit, run / "vectors")
    return [row("critical_delay_s", adder, vdd, p["critical_delay_s"], d["delay"]),
            row("period_s", adder, vdd, p["period_s"], rep["constants"]["period_factor"] * d["delay"]),
            row("energy_per_addition_J", adder, vdd, p["energy_per_addition_J"], e["energy"]),
            row("additions_right", adder, vdd, p["errors"] == 0, not e["wrong"] and not d["wrong"],
                ok=(p["errors"] == 0) == (not e["wrong"]) and not d["wrong"])]


def floor_rows(adder: str, key: str, rep: dict, corners: dict, nets: dict, kit: Path, run: Path) -> list[dict]:
    """The floor passes (at the period the report passed it at); one grid step below fails (at four
    times the longest period the report tried there)."""
    f = rep["floors"][adder][key]
    tests = {round(t["vdd"], 4): t for t in f["tests"]}
    fv, below = f["floor_V"], f["first_fail_V"]
    step = rep["constants"]["floor_grid_V"][1]
    grid_ok = below is not None and abs(below - (fv - step)) < 1e-6
    rows = [row("floor_grid", adder, fv, below, round(fv - step, 4), ok=grid_ok)]
    at = one_bit(adder, corners[key], fv, tests[round(fv, 4)]["period_s"], rep, nets, kit, run / f"{key}_floor")
    rows.append(row(f"floor_{key}_passes", adder, fv, True, not at, ok=not at))
    if below is not None:
        bad = one_bit(adder, corners[key], below, 4 * tests[round(below, 4)]["period_s"], rep, nets, kit,
                      run / f"{key}_below")
        rows.append(row(f"floor_{key}_below_fails", adder, below, True, bool(bad), ok=bool(bad)))
    return rows


def report_rows(rep: dict, spec: dict) -> list[dict]:
    """What needs no simulation: the report's corners are the spec's, its composite is the bench's,
    its minimum is the least energy of the supplies where every addition was right, its ratio is
    the two minima's."""
    rows = []
    for key, c in rep["corners"].items():
        s = spec["corners"][c["spec"]]
        rows.append(row(f"corner_{key}", "-", None, [c["model"], c["temp_C"]], [s["model"], float(s["temp"])],
                        ok=c["model"] == s["model"] and float(c["temp_C"]) == float(s["temp"])))
    pins = ("a", "b", "ci", "s", "co")   # the wrapper's pins, named in upper case in the report
    mine = [[cell, {p: n.upper() if n in pins else n for p, n in conn.items() if p not in _SUPPLY}]
            for cell, conn in BENCH_ADDERS["kit_fa_composite"]]
    theirs = [[cell, {p: n for p, n in conn.items()}] for cell, conn in rep["composite"]]
    rows.append(row("composite", "kit_fa_composite", None, theirs, mine, ok=theirs == mine))
    mins = {}
    for adder, pts in rep["energy"].items():
        ok = [p for p in pts if "energy_per_addition_J" in p and p["errors"] == 0]
        least = min(ok, key=lambda p: p["energy_per_addition_J"])
        m = rep["minimum"][adder]
        mins[adder] = least["energy_per_addition_J"]
        rows.append(row("minimum", adder, m["vdd"], [m["vdd"], m["energy_per_addition_J"]],
                        [least["vdd"], least["energy_per_addition_J"]],
                        ok=m["vdd"] == least["vdd"] and m["energy_per_addition_J"] == least["energy_per_addition_J"]))
    ratio = mins["eras_fa28_1"] / mins["kit_fa_composite"]
    rows.append(row("ratio_at_minimum", "-", None, rep["ratio_at_minimum"], ratio))
    rows.append(row("target_met", "-", None, rep["target_met"], ratio <= rep["target_ratio"],
                    ok=rep["target_met"] == (ratio <= rep["target_ratio"])))
    return rows


def check(rep: dict, spec: dict, nets: dict, kit: Path, run_dir: Path, supplies: list, floors: list,
          jobs: int = 3) -> list[dict]:
    """Every comparison: the report's own consistency, the energy points ``supplies`` [(adder, V)]
    and the floors ``floors`` [(adder, corner key)], simulated ``jobs`` at a time."""
    corners = {k: {"model": spec["corners"][c["spec"]]["model"], "temp": float(spec["corners"][c["spec"]]["temp"])}
               for k, c in rep["corners"].items()}
    tasks = [lambda a=a, v=v: energy_rows(a, v, rep, corners, nets, kit, run_dir / "energy" / a / f"{v:.3f}")
             for a, v in supplies]
    tasks += [lambda a=a, k=k: floor_rows(a, k, rep, corners, nets, kit, run_dir / "floor" / a) for a, k in floors]
    rows = report_rows(rep, spec)
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        for r in ex.map(lambda f: f(), tasks):
            rows += r
    return rows


def main(argv=None) -> int:
    """The command line (module docstring)."""
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--report", type=Path, required=True)
    p.add_argument("--spec", type=Path, required=True)
    p.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH", required=True)
    p.add_argument("--run-dir", type=Path, required=True)
    p.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1,
                   help="ngspice runs at once (default: the cores this process may use)")
    p.add_argument("--supply", action="append", default=[], metavar="ADDER=V")
    p.add_argument("--floor", action="append", default=[], metavar="ADDER[:CORNER]")
    a = p.parse_args(argv)
    import yaml  # only the command line reads files the test passes in
    rep = json.loads(a.report.read_text())
    spec = yaml.safe_load(a.spec.read_text())
    nets = dict(x.split("=", 1) for x in a.netlist)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    supplies = [(x.split("=")[0], float(x.split("=")[1])) for x in a.supply] or \
        [(n, v) for n in BENCH_ADDERS for v in (1.2, rep["minimum"][n]["vdd"])]
    floors = [tuple((x + ":tt").split(":")[:2]) for x in a.floor] or [(n, "tt") for n in BENCH_ADDERS]
    rows = check(rep, spec, nets, kit, a.run_dir.resolve(), supplies, floors, a.jobs)
    for r in rows:
        print(json.dumps(r))
    bad = [r for r in rows if not r["ok"]]
    print(f"{len(rows) - len(bad)}/{len(rows)} figures agree", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
