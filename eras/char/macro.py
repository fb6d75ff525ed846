"""Liberty of a hard macro (eras.macro): the same engine on the Magic-extracted macro layout.

One library per corner, ``macros/<name>/<name>_<corner>.lib``, holding the macro alone.  The
output pins carry no ``function`` (so synthesis cannot map logic onto the macro); the arcs and
their senses come from the macro's composed function (``Macro.functions``).

Arcs: one timing (and internal_power) group per (input, output) pair the function links, never
conditional, characterised at its dominant side state.  A cell writes one arc per side state under
which the input toggles the output (``logic.arcs``, a ``when`` each); a 2-bit ripple with five adder
inputs has 98 of them, each a 4 x 4 table at three corners (4704 runs), too many for CI.  Here a
corner takes 98 screening runs and 15 runs per chosen state of each of the 15 pairs.  Per corner:

1. screening: every one of those conditional arcs is simulated once, at the reference point of the
   tables (``spec.REF``, where pin capacitance is measured too);
2. per pair, the dominant side state is one whose output rise and fall delays both lie within the
   spec's re-simulation gate (``gates.resim_rel`` / ``resim_abs_ns``, the accuracy every Liberty
   entry is held to) of the largest rise and the largest fall over the pair's states (``choose``);
   where no state does, the rise tables come from the state with the slowest rise and the fall
   tables from the one with the slowest fall: no state of a pair is slower than its table by more
   than the gate at the reference point;
3. the pair's tables are simulated at that state (or those two) at every point (the screening run
   is the reference point's);
4. the arc's ``timing_sense`` is the function's over all side states: ``non_unate`` for a pair that
   toggles the output both ways (every input of an adder's sum), so STA takes each table for both
   input edges and no sense is hidden; rise tables are output-rise delays.

At a corner after the first the states chosen at the first corner are kept while they are within the
gate there (one set of bench views serves every corner).  Pin capacitance: the largest over every
screening run of the input, rise and fall apart (the engine's rule for several arcs from one
input: the largest).  Leakage: every input state, as for cells.

Supplies: VDD and VDDV are both primary power (both on the bench supply); each signal pin's
``related_power_pin`` is the supply of the slices it reaches (``Macro.power_of``: VDDV for the
adders' pins, VDD for the inverters').
"""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from pathlib import Path

from ..cells.base import Pin
from ..layout import Layout
from . import engine, liberty, logic, spec


@dataclass
class MacroCell:
    """The macro seen as a cell by the characteriser."""
    name: str
    pins: tuple
    functions: dict
    inputs: list
    outputs: list
    area: float
    _macro: object

    def layout(self) -> Layout:
        return self._macro.layout()

    def write_cdl(self, path: Path) -> Path:
        """The macro's schematic (composed from the cell CDLs), which its extraction must carry."""
        return self._macro.write_cdl(path)

    @classmethod
    def of(cls, m) -> "MacroCell":
        from ..macro import POWER_USE   # VDD and VDDV both primary power (both on the bench supply)
        pins = tuple(Pin(n, d, POWER_USE.get(n, "signal")) for n, d in m.pins)
        return cls(m.name, pins, dict(m.functions), list(m.inputs), list(m.outputs), m.area, m)


def lib_dir(name: str) -> Path:
    from ..macro import MACROS_DIR
    return MACROS_DIR / name


# --- the arc plan ----------------------------------------------------------------------------------

def pairs(inputs: list[str], functions: dict[str, str]) -> dict[tuple[str, str], list[logic.Arc]]:
    """(input, output) -> the conditional arcs (one per side state) that ``logic.arcs`` gives it."""
    out: dict[tuple[str, str], list[logic.Arc]] = {}
    for a in logic.arcs(inputs, functions):
        out.setdefault((a.related, a.output), []).append(a)
    return out


def pair_sense(arcs: list[logic.Arc]) -> str:
    """The pair's timing_sense: its arcs' one sense, or non_unate when they toggle both ways."""
    senses = {a.sense for a in arcs}
    return senses.pop() if len(senses) == 1 else "non_unate"


def within_gate(value: float, worst: float, gates: dict) -> bool:
    """``value`` is no more than the re-simulation gate below ``worst`` (5 % or 2 ps)."""
    return worst - value <= max(gates["resim_rel"] * abs(worst), gates["resim_abs_ns"]) + 1e-12


@dataclass(frozen=True)
class Choice:
    """The side states one pair is characterised at: ``rise`` gives its output-rise tables (delay,
    transition, energy), ``fall`` its output-fall tables; one state when a single one dominates."""
    rise: logic.Arc
    fall: logic.Arc

    @property
    def arcs(self) -> list[logic.Arc]:
        return [self.rise] if self.rise.side == self.fall.side else [self.rise, self.fall]


def choose(screen: list[tuple[logic.Arc, object]], gates: dict, prefer: Choice | None = None) -> Choice:
    """The side state(s) of one pair (module docstring, step 2) from its screening runs at the
    reference point.  ``prefer`` (the first corner's choice) is kept where its states are within the
    gate on the edges they stand for."""
    rmax = max(r.delay["rise"] for _, r in screen)
    fmax = max(r.delay["fall"] for _, r in screen)
    by_side = {a.side: (a, r) for a, r in screen}
    rise_ok = {a.side for a, r in screen if within_gate(r.delay["rise"], rmax, gates)}
    fall_ok = {a.side for a, r in screen if within_gate(r.delay["fall"], fmax, gates)}
    both = rise_ok & fall_ok
    if prefer is not None and prefer.rise.side in rise_ok and prefer.fall.side in fall_ok:
        return Choice(by_side[prefer.rise.side][0], by_side[prefer.fall.side][0])
    if both:
        a = max((by_side[s] for s in both), key=lambda ar: (min(ar[1].delay["rise"] / rmax, ar[1].delay["fall"] / fmax),
                                                         ar[1].delay["rise"] + ar[1].delay["fall"]))[0]
        return Choice(a, a)
    return Choice(max(screen, key=lambda ar: ar[1].delay["rise"])[0], max(screen, key=lambda ar: ar[1].delay["fall"])[0])


# --- the runs --------------------------------------------------------------------------------------

def _edge_job(dut, corner: spec.Corner, conv, arc: logic.Arc, si: int, li: int, run: Path, start: int = 0) -> tuple:
    """An engine edge job; ``start``: the window doublings to simulate first (``bench.simulate_edge``:
    a neighbouring run's doublings plus one, so one run answers for the point)."""
    return ("edge", dut, corner, conv, arc, corner.slews[si], corner.loads[li],
            run / corner.name / f"{arc.related}_{arc.output}_{engine._tag(arc.side_dict)}_s{si}_l{li}", start)


def characterise(cell: MacroCell, corner_names: list[str], workers: int, run_dir: Path
                 ) -> tuple[dict[str, engine.CellChar], dict[str, dict]]:
    """{corner: CellChar} of the macro, and {corner: {(input, output): Choice}}."""
    corners, conv, gates = spec.corners(), spec.liberty(), spec.gates()
    engine.check_units(conv)
    run_dir = Path(run_dir).resolve()
    use = [corners[c] for c in corner_names]
    dut = engine.extract(cell, run_dir)
    plan = pairs(cell.inputs, cell.functions)
    si, li = spec.REF
    # round 0: one screening run a corner (an arc of the pair with the most side states), whose window
    # doublings plus one every other screening run there simulates (bench.simulate_edge: one run
    # answers for that window and every shorter one)
    probe_arc = max(plan.values(), key=len)[0]
    probes = engine.run_jobs([_edge_job(dut, c, conv, probe_arc, si, li, run_dir / "probe") for c in use], workers)
    start = {c.name: r.doublings + 1 for c, r in zip(use, probes)}
    # round 1: screening at the reference point and leakage, every corner, one pool
    jobs = [_edge_job(dut, c, conv, a, si, li, run_dir / "screen", start[c.name])
            for c in use for p in plan.values() for a in p]
    leak = [("leaks", dut, c, list(logic.states(cell.inputs)), run_dir / "leak" / c.name) for c in use]
    results = engine.run_grouped(jobs + leak, workers, by="pair")   # a pair's side states in one process
    screened = iter(results[:len(jobs)])
    screen = {c.name: {k: [(a, next(screened)) for a in arcs] for k, arcs in plan.items()} for c in use}
    leaks = iter(results[len(jobs):])   # one list of every state's leakage a corner
    # the side state(s) of each pair, the first corner's kept where they hold
    chosen: dict[str, dict[tuple[str, str], Choice]] = {}
    first: dict | None = None
    for c in use:
        chosen[c.name] = {k: choose(screen[c.name][k], gates, first[k] if first else None) for k in plan}
        first = first or chosen[c.name]
    # round 2: every other table point at the chosen states, each simulating one doubling more than
    # the state's screening run needed
    table_jobs, keys = [], []
    for c in use:
        for k in plan:
            ref = {a.side: r for a, r in screen[c.name][k]}
            for a in chosen[c.name][k].arcs:
                for i in range(len(c.slews)):
                    for j in range(len(c.loads)):
                        if (i, j) != (si, li):
                            table_jobs.append(_edge_job(dut, c, conv, a, i, j, run_dir / "tables",
                                                        ref[a.side].doublings + 1))
                            keys.append((c.name, k, a.side, i, j))
    tables = dict(zip(keys, engine.run_grouped(table_jobs, workers)))   # a state's points in one process
    out = {}
    for c in use:
        cc = engine.CellChar(cell.name, c.name, cell.area, cell.pins, dict(cell.functions))
        for k, arcs in plan.items():
            ch = chosen[c.name][k]
            ref = {a.side: r for a, r in screen[c.name][k]}
            point = {(a.side, i, j): tables.get((c.name, k, a.side, i, j), ref[a.side])
                     for a in ch.arcs for i in range(len(c.slews)) for j in range(len(c.loads))}
            at = {t: (ch.rise if t in RISE_TABLES else ch.fall).side for t in engine.TABLES}
            arc = replace(ch.rise, sense=pair_sense(arcs), when=None)
            cc.arcs.append(engine.ArcChar(arc, {t: [[_entry(point[(at[t], i, j)], t) for j in range(len(c.loads))]
                                                    for i in range(len(c.slews))] for t in engine.TABLES}))
        for pin in cell.inputs:
            runs = [r for k, arcs in screen[c.name].items() if k[0] == pin for _, r in arcs]
            cc.caps[pin] = {e: max(r.in_cap[e] for r in runs) for e in ("rise", "fall")}
        for st, pw in zip(logic.states(cell.inputs), next(leaks)):
            cc.leakage.append((logic.when_string(st), pw))
        out[c.name] = cc
    return out, chosen


RISE_TABLES = ("cell_rise", "rise_transition", "rise_power")   # output-rise tables: from Choice.rise


def _entry(r, table: str) -> float:
    """One table entry of a simulated point (keys are output directions)."""
    kind, edge = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
                  "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall"),
                  "rise_power": ("energy", "rise"), "fall_power": ("energy", "fall")}[table]
    return getattr(r, kind)[edge]


def related_power(path: Path, supplies: dict[str, str]) -> Path:
    """Rewrite ``related_power_pin`` of each signal pin in a written macro Liberty to its supply
    (``supplies``: pin -> VDD | VDDV); the writer names the first power pin for every pin."""
    text = Path(path).read_text()
    for pin, supply in supplies.items():
        pat = re.compile(rf'(    pin \({re.escape(pin)}\) \{{\n(?:      [^\n]*\n)*?      related_power_pin : )"[^"]*";')
        text, n = pat.subn(rf'\1"{supply}";', text, count=1)
        if n != 1:
            raise ValueError(f"{path}: no related_power_pin in pin {pin}")
    Path(path).write_text(text)
    return Path(path)


def write_macro_liberty(names: list[str], corners: list[str], jobs: int, run_dir: Path,
                        out: Path | None = None) -> list[Path]:
    from ..macro import MACROS
    paths = []
    for n in names:
        m = MACROS[n]()
        o = MacroCell.of(m)
        supplies = {p: m.power_of(p) for p in o.inputs + o.outputs}
        res, chosen = characterise(o, corners, jobs, Path(run_dir) / n)
        for c in corners:
            for (rel, y), ch in chosen[c].items():
                at = [f"{e} at {logic.when_string(dict(a.side)) or 'no side input'}"
                      for e, a in (("rise and fall", ch.rise),) if len(ch.arcs) == 1] or \
                     [f"{e} at {logic.when_string(dict(a.side))}" for e, a in (("rise", ch.rise), ("fall", ch.fall))]
                print(f"{n} {c}: {rel} -> {y}: {'; '.join(at)}")
            d = Path(out) / o.name if out else lib_dir(o.name)
            lib = liberty.write(d, c, {o.name: res[c]}, prefix=o.name, order=[o.name], functions=False)
            engine.write_raw(Path(run_dir) / n, liberty.lib_name(c, o.name), {o.name: res[c]})
            paths.append(related_power(lib, supplies))
    return paths
