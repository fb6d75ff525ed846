"""ngspice decks for characterisation, one self-contained deck per run, and the parsing of results.

A deck holds one table point, or several points of one input -> output pair (``simulate_edges``:
one ngspice process reads the models once, a third of a macro run and two thirds of an inverter's,
and each point's transient starts from its own operating point).  Every deck: ``pre_osdi <kit>/psp103.osdi`` and ``set num_threads=1`` in ``.control``, an absolute
``.lib <kit>/libs.tech/ngspice/models/cornerMOSlv.lib <section>``, ``.temp``, the DUT's netlist by
absolute ``.include``.  Each run has its own folder (deck, log) and runs with HOME set to that folder,
so no stray ``~/.spiceinit`` is read.  The time step is a fixed fraction of the edge window (whose
length is a slew/delay scale); a window that is too short is doubled a bounded number of times.
"""
from __future__ import annotations

import fcntl
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import get_kit
from .spec import Corner, LibertyConv

# The time step of an edge window (ngspice's largest step): window / STEPS_PER_WINDOW.  The input ramp is
# written as RAMP_VERTICES straight segments, each vertex a breakpoint where ngspice places a time point
# and cuts its next step, so the ramp is resolved however short it is against the window.  An output
# transition (20-80 %) that spans fewer than MIN_TRANSITION_STEPS largest steps is run again with its
# step a FINE_TRANSITION_STEPS-th of that transition (a fast cell at a large load: a long window and a
# short edge).  Against a fine-step reference (window / 2000, and at least 50 steps over the input ramp),
# on 144 table points of eras_inv_1, eras_inv_4, eras_fa28_1 and the macro eras_blk at the three
# corners (`python -m eras.char.steps`, docs/ci-profile.md): every delay, transition and internal
# energy, and every pin capacitance at the point it is taken, within 1 % (or 0.5 ps); ngspice
# CPU-seconds about a quarter below the rule before (window / 500, but at least 20 steps over the input
# ramp, which held the whole window at up to window / 2000 where the ramp is short).
STEPS_PER_WINDOW = 500
RAMP_VERTICES = 8
MIN_TRANSITION_STEPS = 10
FINE_TRANSITION_STEPS = 20
SETTLE_TRIES = 7              # a window is doubled at most SETTLE_TRIES - 1 times
FIRST_DOUBLINGS = 2           # the doublings a point simulates when no neighbouring point says more
SETTLED_FRAC = 0.005          # output within 0.5 % of VDD of its rail at the end of a window
FIRST_SETTLE_SLEWS = 20       # first settle time guess: this many times the corner's smallest slew

_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_#]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


class SimError(RuntimeError):
    pass


@contextmanager
def ngspice_slot():
    """Hold one of the run's ngspice slots while ngspice runs: ``ERAS_NGSPICE_SLOTS`` names a folder
    every process of a run sees (the tests set it, so several pytest workers' pools together start no
    more ngspice processes than this process may use cores); unset, the pool size is the only limit."""
    folder = os.environ.get("ERAS_NGSPICE_SLOTS")
    if not folder:
        yield
        return
    Path(folder).mkdir(parents=True, exist_ok=True)
    n = len(os.sched_getaffinity(0)) or 1
    files = [open(Path(folder) / f"slot{i}", "a") for i in range(n)]
    held = None
    try:
        for f in files:   # a free slot if there is one, else wait for one
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                held = f
                break
            except BlockingIOError:
                continue
        if held is None:
            held = files[os.getpid() % n]
            fcntl.flock(held, fcntl.LOCK_EX)
        yield
    finally:
        if held is not None:
            fcntl.flock(held, fcntl.LOCK_UN)
        for f in files:
            f.close()


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice not found on PATH (needed for characterisation)")
    return exe


@dataclass(frozen=True)
class Dut:
    """A subcircuit to simulate: netlist file, subcircuit name, ports in subcircuit order, and which
    ports sit on the bench's supply ``vdd`` and which on its ground ``vss``.  A gated cell's primary
    power (VDDV, its PMOS sources) and its NWell bias (VDD) both go on ``vdd``: the NWell is biased,
    and the supply source's current is that of both pins together."""
    netlist: str
    subckt: str
    ports: tuple[str, ...]
    power: tuple[str, ...] = ("VDD",)
    ground: tuple[str, ...] = ("VSS",)
    outputs: tuple[str, ...] = ()   # every output: an edge window lasts until all have settled

    @classmethod
    def from_netlist(cls, path: Path, subckt: str, power=("VDD",), ground=("VSS",), outputs=()) -> "Dut":
        """``power``/``ground``: one port name or several (every power and NWell pin of a cell);
        ``outputs``: the output ports (default: only the arc's own output is waited for)."""
        text = Path(path).read_text()
        m = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$", text, re.M | re.I)
        if not m:
            raise SimError(f"no .subckt {subckt} in {path}")
        ports = tuple(p for p in m.group(1).split() if "=" not in p)
        power = (power,) if isinstance(power, str) else tuple(power)
        ground = (ground,) if isinstance(ground, str) else tuple(ground)
        missing = [s for s in power + ground if s.upper() not in {p.upper() for p in ports}]
        if missing:
            raise SimError(f"{path}: .subckt {subckt} has no port {', '.join(missing)} for the bench supplies")
        unknown = [o for o in outputs if o.upper() not in {p.upper() for p in ports}]
        if unknown:
            raise SimError(f"{path}: .subckt {subckt} has no output port {', '.join(unknown)}")
        return cls(str(Path(path).resolve()), subckt, ports, power, ground, tuple(outputs))

    def node(self, port: str) -> str:
        if port.upper() in {s.upper() for s in self.power}:
            return "vdd"
        if port.upper() in {s.upper() for s in self.ground}:
            return "vss"
        return f"n_{port.lower()}"

    def instance(self) -> str:
        return f"XDUT {' '.join(self.node(p) for p in self.ports)} {self.subckt}"


def header(corner: Corner, dut: Dut, title: str) -> str:
    kit = get_kit()
    lib = kit.ngspice_models / "cornerMOSlv.lib"
    return (f"* {title}\n"
            f".lib {lib} {corner.model}\n"
            f".include {dut.netlist}\n"
            f".temp {corner.temp:g}\n"
            f".option rshunt=0\n"
            f"VVDD vdd 0 {corner.vdd:g}\n"
            f"VVSS vss 0 0\n"
            f"{dut.instance()}\n")


def control(body: str) -> str:
    osdi = get_kit().osdi / "psp103.osdi"
    return f".control\npre_osdi {osdi}\nset num_threads=1\n{body}\n.endc\n.end\n"


def run_deck(deck: str, run: Path, name: str = "deck.sp") -> dict[str, float]:
    """Write ``deck`` into ``run``, run ngspice in batch mode there, return every ``name = value``."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / name).write_text(deck)
    env = dict(os.environ, HOME=str(run), OMP_NUM_THREADS="1", PDK="ihp-sg13g2",
               PDK_ROOT=str(get_kit().root.parent))
    with ngspice_slot():
        proc = subprocess.run([ngspice(), "-b", name], cwd=run, env=env, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (run / (Path(name).stem + ".log")).write_text(log)
    if proc.returncode != 0:
        raise SimError(f"ngspice failed (exit {proc.returncode}) in {run}; see {Path(name).stem}.log")
    return {k.lower(): float(v) for k, v in _MEAS.findall(proc.stdout)}


def _t(x: float) -> str:
    return f"{x:.6e}"


@dataclass
class EdgeResult:
    """Both edges of one table point; keys 'rise'/'fall' are OUTPUT directions."""
    delay: dict[str, float] = field(default_factory=dict)       # ns
    transition: dict[str, float] = field(default_factory=dict)  # ns
    energy: dict[str, float] = field(default_factory=dict)      # pJ, internal
    in_cap: dict[str, float] = field(default_factory=dict)      # pF, keyed by INPUT direction
    window: float = 0.0                                          # s, per edge
    tries: int = 0                                               # ngspice runs it took
    doublings: int = 0                                           # of the first settle guess, to the window


def edge_deck(dut: Dut, corner: Corner, conv: LibertyConv, related: str, output: str, side: dict[str, int],
              sense: str, slew_ns: float, load_pf: float, settles: list[float],
              max_step: float | None = None, prefix: str = "") -> tuple[str, dict]:
    """The deck of one table point simulated with the longest of the candidate windows ``settles``
    (settle times, s; the window is one input ramp plus a settle time): the input rises at t1 and falls
    at t2 = t1 + that window; every quantity of an edge is measured over each candidate window from its
    edge (``...{edge}_{j}``: [t1, t1 + w_j] and [t2, t2 + w_j]), so one run answers for each of them.
    ``prefix`` goes before the name of every measure (``edges_deck``: several points in one deck);
    ``info`` holds the deck's parts for that: its ``dc`` and ``tran`` command lines and the ``alter``
    commands that set this point's input ramp, side inputs and load on another point's deck."""
    v = corner.vdd
    ramp = slew_ns * 1e-9 / ((conv.slew_upper_pct - conv.slew_lower_pct) / 100.0)
    ws = [ramp + s for s in settles]
    w = ws[-1]
    t1 = ramp
    t2 = t1 + w
    tstop = t2 + 1.01 * w   # past the last measurement: a find at the run's very end can fall out of its interval
    tstep = w / STEPS_PER_WINDOW if max_step is None else max_step
    lines = [header(corner, dut, f"edge {dut.subckt} {related}->{output} slew {slew_ns} ns load {load_pf} pF")]
    alters = []
    for p in dut.ports:
        n = dut.node(p)
        if n in ("vdd", "vss"):
            continue
        if p == related:   # the ramps as RAMP_VERTICES collinear segments (breakpoints: module comment)
            up = " ".join(f"{_t(t1 + ramp * k / RAMP_VERTICES)} {v * k / RAMP_VERTICES:g}" for k in range(RAMP_VERTICES + 1))
            down = " ".join(f"{_t(t2 + ramp * k / RAMP_VERTICES)} {v * (RAMP_VERTICES - k) / RAMP_VERTICES:g}"
                            for k in range(RAMP_VERTICES + 1))
            lines.append(f"VIN {n} 0 PWL(0 0 {up} {down})\n")
            alters.append(f"alter @vin[pwl] = [ 0 0 {up} {down} ]")
        elif p in side:
            lines.append(f"VS_{p} {n} 0 {v * side[p]:g}\n")
            alters.append(f"alter vs_{p.lower()} = {v * side[p]:g}")
    lines.append(f"CLOAD {dut.node(output)} 0 {load_pf * 1e-12:.6e}\n")
    alters.append(f"alter cload = {load_pf * 1e-12:.6e}")
    others = tuple(o for o in dut.outputs if o != output)   # unloaded, watched until settled
    vin, vout = f"v({dut.node(related)})", f"v({dut.node(output)})"
    vm = v * conv.delay_pct / 100
    vlo, vhi = v * conv.slew_lower_pct / 100, v * conv.slew_upper_pct / 100
    o1, o2 = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")
    # static currents of both input states (DC sweep of the related input), then the transient
    dc = [f"dc VIN 0 {v:g} {v:g}"]
    m = prefix
    for src in ("vvdd", "vvss", "vin"):
        dc.append(f"meas dc {m}i{src}lo find i({src}) at=0")
        dc.append(f"meas dc {m}i{src}hi find i({src}) at={v:g}")
    body = [f"tran {_t(tstep)} {_t(tstop)} 0 {_t(tstep)}"]
    for k, (idir, odir, ta) in enumerate((("rise", o1, t1), ("fall", o2, t2)), 1):
        body.append(f"meas tran {m}d{k} trig {vin} val={vm:g} {idir}=1 targ {vout} val={vm:g} {odir}=1")
        body.append(f"meas tran {m}tc{k} when {vout}={vm:g} {odir}=1")
        a, b = (vlo, vhi) if odir == "rise" else (vhi, vlo)
        body.append(f"meas tran {m}s{k} trig {vout} val={a:g} {odir}=1 targ {vout} val={b:g} {odir}=1")
        body.append(f"meas tran {m}vbeg{k} find {vout} at={_t(ta)}")
        for j, wj in enumerate(ws):
            tb = ta + wj
            for src in ("vvdd", "vvss", "vin"):
                body.append(f"meas tran {m}q{src}{k}_{j} integ i({src}) from={_t(ta)} to={_t(tb)}")
            body.append(f"meas tran {m}vend{k}_{j} find {vout} at={_t(tb)}")
            for o in others:
                body.append(f"meas tran {m}vend{k}_{j}_{o.lower()} find v({dut.node(o)}) at={_t(tb)}")
    info = dict(t1=t1, t2=t2, tstop=tstop, ws=ws, o1=o1, o2=o2, others=others, tstep=tstep,
                dc=dc, tran=body, alters=alters, prefix=prefix, side=dict(side))
    return "".join(lines) + control("\n".join(dc + body)), info


def edges_deck(decks: list[tuple[str, dict]]) -> tuple[str, list[str]]:
    """One deck for several points of one input -> output pair (``edge_deck`` each, with a prefix of
    its own): the first point's netlist and DC sweep, then each
    point's transient, with its input ramp, side inputs and load altered before it; a DC sweep again
    before the first point of each other side state (the static currents depend on the state, not on
    the ramp or the load).  Returns the deck and, per point, the prefix of the DC measures it takes.
    One ngspice process reads the models once; each transient starts from its own operating point,
    so a point's transient measures are those of the point's own deck."""
    first, info0 = decks[0]
    netlist = first[:first.index(".control\n")]
    body, dc_of, seen = [], [], {}
    for k, (_deck, info) in enumerate(decks):
        if k:
            body += info["alters"]
        key = tuple(sorted(info["side"].items()))
        if key not in seen:
            seen[key] = info["prefix"]
            body += info["dc"]
        dc_of.append(seen[key])
        body += info["tran"]
    return netlist + control("\n".join(body)), dc_of


class _Search:
    """The window search of one table point (``simulate_edge``) as the runs it asks for: ``want`` is
    (K, max step) of its next run, ``take`` reads that run's measures, ``done`` holds (j, measures,
    deck info) once the point needs no more runs."""

    def __init__(self, corner: Corner, load_pf: float, start: int | None, where: str):
        self.v = corner.vdd
        # the first guess grows with the load: fewer doublings at the large loads
        self.first_settle = FIRST_SETTLE_SLEWS * min(corner.slews) * 1e-9 * (load_pf / min(corner.loads)) ** 0.5
        self.top = SETTLE_TRIES - 1
        self.K = min(max(FIRST_DOUBLINGS if start is None else start, 0), self.top)
        self.max_step: float | None = None
        self.tried: set[int] = set()
        self.runs = 0
        self.where = where
        self.done: tuple | None = None

    def settles(self) -> list[float]:
        return [self.first_settle * 2 ** j for j in range(self.K + 1)]

    def settled(self, r: dict, info: dict) -> int | None:
        """The fewest doublings j <= K after which the run's outputs are all at their rails, or None."""
        v = self.v
        need = [f"{m}{k}" for m in ("d", "s", "tc", "vbeg") for k in (1, 2)]
        need += [f"i{s}{x}" for s in ("vvdd", "vvss", "vin") for x in ("lo", "hi")]
        if not all(m in r for m in need):
            return None
        end1 = 0.0 if info["o1"] == "fall" else v
        end2 = 0.0 if info["o2"] == "fall" else v

        def at_rail(x: float) -> bool:
            return min(abs(x), abs(x - v)) <= SETTLED_FRAC * v

        for j in range(self.K + 1):
            keys = [f"{m}{k}_{j}" for m in ("vend", "qvvdd", "qvvss", "qvin") for k in (1, 2)]
            if not all(m in r for m in keys):
                continue
            ok = abs(r[f"vend1_{j}"] - end1) <= SETTLED_FRAC * v and abs(r[f"vend2_{j}"] - end2) <= SETTLED_FRAC * v
            # every other output at a rail too: an edge that ripples on (the adder's sum after its carry,
            # the macro's s1 after s0) draws its energy until then, and that is the edge's energy
            ok = ok and all(f"vend{k}_{j}_{o.lower()}" in r and at_rail(r[f"vend{k}_{j}_{o.lower()}"])
                            for o in info["others"] for k in (1, 2))
            if ok:
                return j
        return None

    def take(self, r: dict, info: dict, run: Path) -> None:
        self.runs += 1
        j = self.settled(r, info)
        if self.max_step is not None:   # the finer run of a short output edge: the last
            if j is None:
                raise SimError(f"{self.where}: the run at a step of a {FINE_TRANSITION_STEPS}th of its output "
                               f"transition did not settle where the run before did (run {run})")
            self.done = (j, r, info)
            return
        self.tried.add(self.K)
        if j is None:
            if self.K >= self.top:
                raise SimError(f"{self.where} did not settle within {self.top} window doublings (run {run})")
            self.K = min(self.K + 2, self.top)
        elif self.K - j > 1 and j + 1 not in self.tried:
            self.K = j + 1
        else:
            # an output edge spanning too few steps: the same window again at a step fine for that edge
            edge = min(r["s1"], r["s2"])
            if edge < MIN_TRANSITION_STEPS * info["tstep"]:
                self.K, self.max_step = j, edge / FINE_TRANSITION_STEPS
            else:
                self.done = (j, r, info)


class EdgeResults(list):
    """``simulate_edges``' results, one EdgeResult a point, and the ngspice runs they took together
    (``tries``, as an EdgeResult's)."""
    tries: int = 0


def simulate_edge(dut: Dut, corner: Corner, conv: LibertyConv, related: str, output: str, side: dict[str, int],
                  sense: str, slew_ns: float, load_pf: float, run: Path, start: int | None = None) -> EdgeResult:
    """One table point: the related input rises then falls; delays, transitions, internal energies and
    input charge of both edges.

    The edge window: one input ramp plus the first settle guess doubled the fewest times j (at most
    SETTLE_TRIES - 1) for the output, and every other output of the cell (``Dut.outputs``), to be
    within SETTLED_FRAC of its rail at the window's end after both edges.  One run answers for every
    j up to the K it simulates (``edge_deck``: the falling edge starts K's window after the rising
    one, and each edge is measured over each candidate window from its own start), so a point costs
    one run when K is right: at least j, at most j + 1 (the time step is a fraction of K's window, so
    K stays within one doubling of j and the step within a factor two of j's).  ``start``: the K to
    simulate first (a neighbouring point's j + 1; default FIRST_DOUBLINGS); a K that leaves every
    window unsettled is raised by two, a K more than one above the j it found is run again at j + 1,
    and a point whose output transition spans fewer than MIN_TRANSITION_STEPS steps is run again at
    the j it found with a finer step (module comment).  The window matters beyond the delay: a slow internal node (the adder's m3, charged through a
    device at a threshold drop) keeps drawing charge after the output has settled, so an internal
    energy moves with the window by up to a few percent; the window is always the fewest doublings.

    Internal energy of an edge window [ta, tb]: VDD * (Q_VDD + Q_VSS) / 2 - 0.5 * VDD * C_load * |dV_out|
    (the switching energy, 0.5 C VDD^2 once settled; using the measured swing keeps a residual tail out)
    - the static energy (the DC currents of the state before the output's 50 % crossing, then of the
    state after it).  Input capacitance: the input source's charge over the window less its static part,
    divided by VDD.  Each run has its folder ``run/w<K>`` (``w<K>_fine`` for the finer step)."""
    return simulate_edges(dut, corner, conv, related, output, [EdgePoint(side, sense, slew_ns, load_pf, start)], run)[0]


@dataclass(frozen=True)
class EdgePoint:
    """One table point of an input -> output pair: the side inputs' levels, the arc's sense, the
    input slew (ns) and output load (pF), and the window doublings to simulate first (``simulate_edge``)."""
    side: dict
    sense: str
    slew_ns: float
    load_pf: float
    start: int | None = None


def simulate_edges(dut: Dut, corner: Corner, conv: LibertyConv, related: str, output: str,
                   points: list[EdgePoint], run: Path) -> EdgeResults:
    """Several table points of one input -> output pair, each searched as ``simulate_edge`` searches
    one, with the runs of a round in one ngspice process (``edges_deck``): round k runs the next run
    every unfinished point asks for, in folder ``run/round<k>`` (one point alone: ``run/w<K>`` or
    ``run/w<K>_fine``, as ``simulate_edge``).  Each point's transient measures are those of its own
    deck, so a point's result does not hang on the others.  A round whose process fails is run
    again one deck a point (``run/round<k>/p<n>``), so a failing point names its own run."""
    run = Path(run)
    searches = [_Search(corner, p.load_pf, p.start,
                        f"{dut.subckt} {related}->{output} at slew {p.slew_ns} ns, load {p.load_pf} pF")
                for p in points]
    out = EdgeResults()

    def deck(n: int, prefix: str) -> tuple[str, dict]:
        p = points[n]
        return edge_deck(dut, corner, conv, related, output, p.side, p.sense, p.slew_ns, p.load_pf,
                         searches[n].settles(), searches[n].max_step, prefix)

    rnd = 0
    while True:
        todo = [n for n, s in enumerate(searches) if s.done is None]
        if not todo:
            break
        if len(points) == 1:
            s = searches[0]
            folder = run / (f"w{s.K}" if s.max_step is None else f"w{s.K}_fine")
            decks = {0: deck(0, "")}
            results = {0: run_deck(decks[0][0], folder)}
            out.tries += 1
        else:
            folder = run / f"round{rnd}"
            decks = {n: deck(n, f"p{n}_") for n in todo}
            text, dc_of = edges_deck([decks[n] for n in todo])
            try:
                r = run_deck(text, folder)
                out.tries += 1
                results = {}
                for n, dcp in zip(todo, dc_of):
                    mine = {k[len(f"p{n}_"):]: x for k, x in r.items() if k.startswith(f"p{n}_")}
                    dc = {k[len(dcp):]: x for k, x in r.items() if k.startswith(dcp)}
                    results[n] = {**mine, **{k: x for k, x in dc.items() if k.startswith("i")}}
            except SimError:
                results = {}
                for n in todo:
                    decks[n] = deck(n, "")
                    results[n] = run_deck(decks[n][0], folder / f"p{n}")
                    out.tries += 1
        for n in todo:
            searches[n].take(results[n], decks[n][1], folder)
        rnd += 1
    for s, p in zip(searches, points):
        j, r, info = s.done
        out.append(_edge_result(r, info, j, s.runs, corner, p.load_pf))
    return out


def _edge_result(r: dict, info: dict, j: int, runs: int, corner: Corner, load_pf: float) -> EdgeResult:
    """A table point's figures from its last run's measures (``simulate_edge``'s definitions)."""
    v = corner.vdd
    res = EdgeResult(window=info["ws"][j], tries=runs, doublings=j)
    cl = load_pf * 1e-12

    def static(src: str, state: str) -> float:
        """Static current delivered by ``src`` (VDD, inputs) or sunk by it (VSS) in input state lo/hi."""
        i = r[f"i{src}{state}"]
        return i if src == "vvss" else -i

    for k, odir, idir, ta, before, after in ((1, info["o1"], "rise", info["t1"], "lo", "hi"),
                                             (2, info["o2"], "fall", info["t2"], "hi", "lo")):
        tb = ta + info["ws"][j]
        res.delay[odir] = r[f"d{k}"] * 1e9
        res.transition[odir] = r[f"s{k}"] * 1e9
        tc = r[f"tc{k}"]

        def charge(src: str) -> float:
            q = r[f"q{src}{k}_{j}"] if src == "vvss" else -r[f"q{src}{k}_{j}"]
            return q - static(src, before) * (tc - ta) - static(src, after) * (tb - tc)

        swing = abs(r[f"vend{k}_{j}"] - r[f"vbeg{k}"])
        e = v * (charge("vvdd") + charge("vvss")) / 2 - 0.5 * v * cl * swing
        res.energy[odir] = e * 1e12
        qin = charge("vin")
        res.in_cap[idir] = (qin if idir == "rise" else -qin) / v * 1e12
    return res


def leakage_deck(dut: Dut, corner: Corner, states: list[dict[str, int]]) -> str:
    """One deck for every input state of ``states`` (each the same inputs): the operating point of
    the first, then for each next state its input sources altered and the operating point again
    (one ngspice process reads the models once); ``l<k>_<source>`` is source's current in state k."""
    if not states or any(set(st) != set(states[0]) for st in states):
        raise ValueError(f"leakage states of {dut.subckt}: none, or not all of the same inputs: {states}")
    first = states[0]
    lines = [header(corner, dut, f"leakage {dut.subckt} {len(states)} input state(s)")]
    for p in dut.ports:
        n = dut.node(p)
        if p in first:
            lines.append(f"VS_{p} {n} 0 {corner.vdd * first[p]:g}\n")
    body = []
    for k, st in enumerate(states):
        if k:
            body += [f"alter vs_{p.lower()} = {corner.vdd * x:g}" for p, x in st.items()]
        body.append("op")
        srcs = ["vvdd"] + [f"vs_{p.lower()}" for p in st]
        body += [f"let l{k}_{src} = {src}#branch" for src in srcs]
        body.append("print " + " ".join(f"l{k}_{src}" for src in srcs))
    return "".join(lines) + control("\n".join(body))


def simulate_leakages(dut: Dut, corner: Corner, states: list[dict[str, int]], run: Path) -> list[float]:
    """Leakage power (pW) of each input state in one ngspice run (``leakage_deck``): the power
    delivered by every source at the state's DC operating point, i.e. VDD * I(VDD) (every power and
    NWell pin of the cell) plus, for each input held at VDD, VDD * I(input) (gate leakage)."""
    r = run_deck(leakage_deck(dut, corner, states), run)
    out = []
    for k, st in enumerate(states):
        keys = [f"l{k}_vvdd"] + [f"l{k}_vs_{p.lower()}" for p in st]
        if any(key not in r for key in keys):
            raise SimError(f"no operating point for {dut.subckt} {st} (run {run})")
        p = -r[f"l{k}_vvdd"] * corner.vdd
        for pin, val in st.items():
            p += -r[f"l{k}_vs_{pin.lower()}"] * corner.vdd * val
        out.append(p * 1e12)
    return out


def simulate_leakage(dut: Dut, corner: Corner, state: dict[str, int], run: Path) -> float:
    """Leakage power (pW) of one input state (``simulate_leakages``)."""
    return simulate_leakages(dut, corner, [state], run)[0]


def vectors_deck(dut: Dut, corner: Corner, conv: LibertyConv, inputs: list[str], outputs: list[str],
                 vectors: list[dict[str, int]], period: float, slew_ns: float, load_pf: float) -> tuple[str, list[float]]:
    """Apply ``vectors`` (one per ``period`` s, ramps of the given 20-80 % slew), sample each output at
    the end of every period."""
    v = corner.vdd
    ramp = slew_ns * 1e-9 / ((conv.slew_upper_pct - conv.slew_lower_pct) / 100.0)
    lines = [header(corner, dut, f"vectors {dut.subckt}")]
    for p in inputs:
        pts = [f"0 {v * vectors[0][p]:g}"]
        for k in range(1, len(vectors)):
            t = k * period
            pts.append(f"{_t(t)} {v * vectors[k - 1][p]:g} {_t(t + ramp)} {v * vectors[k][p]:g}")
        lines.append(f"VS_{p} {dut.node(p)} 0 PWL({' '.join(pts)})\n")
    for o in outputs:
        lines.append(f"CLOAD_{o} {dut.node(o)} 0 {load_pf * 1e-12:.6e}\n")
    samples = [(k + 1) * period - period * 0.02 for k in range(len(vectors))]
    tstop = len(vectors) * period
    body = [f"tran {_t(period / 400)} {_t(tstop)} 0 {_t(period / 400)}"]
    for k, t in enumerate(samples):
        for o in outputs:
            body.append(f"meas tran s{k}_{o.lower()} find v({dut.node(o)}) at={_t(t)}")
    return "".join(lines) + control("\n".join(body)), samples


def simulate_vectors(dut: Dut, corner: Corner, conv: LibertyConv, inputs: list[str], outputs: list[str],
                     vectors: list[dict[str, int]], period: float, slew_ns: float, load_pf: float,
                     run: Path) -> list[dict[str, float]]:
    deck, samples = vectors_deck(dut, corner, conv, inputs, outputs, vectors, period, slew_ns, load_pf)
    r = run_deck(deck, run)
    out = []
    for k in range(len(samples)):
        row = {}
        for o in outputs:
            key = f"s{k}_{o.lower()}"
            if key not in r:
                raise SimError(f"no sample {key} in {run}")
            row[o] = r[key]
        out.append(row)
    return out
