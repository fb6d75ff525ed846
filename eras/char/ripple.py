"""Energy per addition of a 4-bit ripple-carry adder against supply, and the functional floor of a
one-bit adder: ``eras_fa28_1`` (the 28-transistor mirror full adder) beside the kit composite.

The method follows Giacomotto and Oklobdzija, "Logic style comparison for ultra low power
applications": a ripple-carry chain of the full adder under test, driven by inverters, a fixed-seed
sequence of random vectors applied one per clock period, the energy drawn from every supply over the
sequence divided by the number of vectors (so leakage over the whole period is counted), the period
scaled with the supply from the measured critical path.

Adders (both from their layouts, extracted with Magic):
  eras_fa28_1    the ERAS cell; its VDDV (PMOS sources) and VDD (NWell) both on the adder supply;
  kit_fa_composite  what Yosys 0.69 maps ``{co,s} = a+b+ci`` onto with the kit Liberty:
                 and2_1 (A, CI -> g), xor2_1 (A, CI -> p), a21o_1 (B, p, g -> CO), xor2_1 (B, p -> S).

Definitions (also written into the report, DEFINITIONS):
  functional floor  the lowest supply, stepping down from FLOOR_TOP in FLOOR_STEP, at which the
                    one-bit adder passes the 24-transition test (ideal input ramps, LOAD_F on S and
                    CO); every supply above it passed.  A supply passes when, at some period
                    P0(V) * 2^j with j <= MAX_DOUBLINGS, every output at the end of every vector is
                    >= HI_FRAC * V for a 1 and <= LO_FRAC * V for a 0.  It fails when all those
                    periods fail, or earlier once a doubling moved no sample by more than
                    SETTLED_FRAC * V (settled and wrong).
  critical delay    on the 4-bit chain (drivers included): bits 1-3 held at propagate, every single-
                    input transition of bit 0 that toggles its carry (12 of the 24) applied, so that
                    each ripples to S3 and CO3; the longest time from a stimulus edge
                    (50 % of the PWL ramp) to the last 50 % crossing of any of S0-S3, CO3.  The
                    simulated period starts at P0(V) and is doubled until every output is correct at
                    the end of every vector and the delay is at most half the period.
  clock period      PERIOD_FACTOR x critical delay.
  energy/addition   (energy from the adder supply + energy from the drivers' supply) over VECTORS
                    random vectors, one per clock period, / VECTORS.  The PWL sources' own energy (into
                    the driver gates, alike for both adders) is reported apart, not counted.
"""
from __future__ import annotations

import argparse
import bisect
import json
import math
import random
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ..cells.base import CELLS_DIR
from ..kit import get_kit
from . import bench, engine, logic, spec
from .bench import Dut

# --- the constants of the experiment (one place) ---------------------------------------------------
BITS = 4
VECTORS = 50                  # random additions per energy run (the paper's count)
VECTORS_CHECK = 100           # the longer run, made once per adder at its minimum-energy supply
SEED = 2007                   # random.Random(SEED): the vector sequence
LOAD_F = 3e-15                # on S0-S3 and CO3: about one kit inv_1 input (its Liberty: 2.9 fF)
PERIOD_FACTOR = 1.5           # clock period = PERIOD_FACTOR x critical delay
RAMP_DIV = 100                # a stimulus edge (0-100 %) lasts 1/RAMP_DIV of the simulated period
STEPS = 100                   # time steps per period of an energy or floor run (energy: 100, 200, 400
                              # steps within 0.8 %)
DELAY_STEPS = 200             # time steps per period of a critical-delay run (100 steps read the delay
                              # 3 % long at 0.24 V; 200 and 400 agree within 0.5 %)
HI_FRAC, LO_FRAC = 0.9, 0.1   # a 1 is >= 90 % of the supply, a 0 <= 10 %
MAX_DOUBLINGS = 10            # a period is doubled at most this many times
SETTLED_FRAC = 0.01           # floor test: a doubling that moves no sample by more than 1 % V has settled
FLOOR_TOP, FLOOR_STEP, FLOOR_BOTTOM = 0.40, 0.01, 0.05   # V: the floor search grid (down to BOTTOM)
SUPPLIES_HIGH = (1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5)  # V, energy supplies above FLOOR_TOP
ENERGY_STEP = 0.01            # V, energy supplies from FLOOR_TOP down to the floor (the floor included)
# P0(V): the first period tried (s), about 3-4x the 4-bit chains' critical delay at tt (measured once);
# log-linear between the points, the last slope beyond them.  Doubling corrects a short guess and a
# long one only coarsens the time step; a function of the supply alone, it keeps the result at one
# supply independent of every other supply.
FIRST_PERIOD = ((0.10, 1.5e-3), (0.20, 1.6e-4), (0.30, 1.6e-5), (0.40, 1.6e-6), (0.60, 8e-8), (0.80, 2e-8),
                (1.20, 6e-9))
CORNERS = {"tt": "tt_1p20V_25C", "ss": "ss_1p08V_125C"}   # model section and temperature from the spec
ENERGY_CORNER = "tt"
ERAS, KIT = "eras_fa28_1", "kit_fa_composite"
ADDERS = (ERAS, KIT)
DRIVER = "sg13g2_inv_1"
REPORT = CELLS_DIR / ERAS / "energy.json"
FIGURE = CELLS_DIR / ERAS / "energy.svg"
# The composite, as Yosys maps the addition onto the kit Liberty: (cell, {cell pin: adder net}),
# the datasheet's kit peer (eras.char.engine.KIT_COMPOSITES).
COMPOSITE = engine.KIT_COMPOSITES[KIT].insts
INPUTS = tuple(f"A{i}" for i in range(BITS)) + tuple(f"B{i}" for i in range(BITS)) + ("CI0",)
OUTPUTS = tuple(f"S{i}" for i in range(BITS)) + (f"CO{BITS - 1}",)

DEFINITIONS = {
    "functional_floor": (f"lowest supply on a {FLOOR_STEP * 1000:g} mV grid from {FLOOR_TOP} V down at which the "
                         "one-bit adder (ideal input ramps, LOAD on S and CO) gives every one of the 24 single-input "
                         f"transitions right: each output at the end of each vector >= {HI_FRAC:g} V(supply) for 1, "
                         f"<= {LO_FRAC:g} V(supply) for 0, at some period P0(V)*2^j, j <= {MAX_DOUBLINGS}; a supply "
                         "fails when no such period passes (or a doubling moved no sample by more than "
                         f"{SETTLED_FRAC:g} V(supply): settled and wrong); every supply above the floor passed"),
    "critical_delay": ("4-bit chain with drivers; bits 1-3 at propagate (A=1,B=0 then A=0,B=1), every single-input "
                       "transition of bit 0 that toggles its carry (12 of the 24, each rippling to S3 and CO3); "
                       "longest time from the stimulus edge (50 % of the PWL ramp at a driver "
                       "input) to the last 50 % crossing of any of S0-S3, CO3; simulated period doubled from P0(V) "
                       "until every output is right at every vector end and the delay is <= half the period"),
    "clock_period": f"{PERIOD_FACTOR:g} x critical delay",
    "energy_per_addition": ("(energy from the adder supply + energy from the drivers' supply) over the random "
                            "vectors, one per clock period, / number of vectors; measured from the first vector "
                            "edge to the end of the last period, so leakage over every period is counted; the PWL "
                            "sources' own energy (into the driver gates, alike for both adders) is reported apart "
                            "(stimulus_J) and not counted"),
    "vectors": (f"random.Random(seed).getrandbits({len(INPUTS)}) per vector, bit k drives input k of "
                f"{','.join(INPUTS)}; the first draw is the initial state (not counted), then one draw per "
                "addition"),
    "drivers": (f"every input (A0-3, B0-3, CI0) by a kit {DRIVER} (its layout, extracted) on its own supply at the "
                "same voltage, whose input is a PWL source (the complement bit) with an edge of period/"
                f"{RAMP_DIV}"),
    "load": (f"{LOAD_F * 1e15:g} fF capacitor on each of S0-S3 and CO3: about one kit inv_1 input (the next "
             "gate or a register), the same for both adders; a capacitor draws nothing from a supply of its own, "
             "its charge comes from the adder's supply and is counted"),
    "chain": "CO of bit i to CI of bit i+1; eras_fa28_1 VDDV and VDD both on the adder supply",
}


class RippleError(RuntimeError):
    pass


# --- the circuits -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Adder:
    """A one-bit full adder as a wrapper subcircuit ``<subckt> A B CI S CO VDD VSS`` over extracted
    cells (``cells``: (subcircuit, netlist) pairs)."""
    name: str
    subckt: str
    cells: tuple[tuple[str, str], ...]
    wrapper: str

    @property
    def includes(self) -> tuple[str, ...]:
        """The netlists to include (each once)."""
        return tuple(sorted({n for _, n in self.cells}))


def instance(name: str, dut: Dut, conn: dict[str, str], vdd: str = "vdd", vss: str = "vss") -> str:
    """An X line for ``dut`` with its ports connected by name: signal ports from ``conn``, power
    ports (every power and NWell pin) to ``vdd``, ground ports to ``vss``."""
    power = {p.upper() for p in dut.power}
    ground = {p.upper() for p in dut.ground}
    nodes = []
    for p in dut.ports:
        if p.upper() in power:
            nodes.append(vdd)
        elif p.upper() in ground:
            nodes.append(vss)
        elif p.upper() in {k.upper() for k in conn}:
            nodes.append(next(v for k, v in conn.items() if k.upper() == p.upper()))
        else:
            raise RippleError(f"{dut.subckt}: port {p} has no connection")
    return f"X{name} {' '.join(nodes)} {dut.subckt}"


def eras_adder(run_dir: Path) -> Adder:
    """eras_fa28_1 built from source and extracted (``engine.extract``), wrapped by port name."""
    from .. import cells
    dut = engine.extract(cells.get(ERAS), run_dir)
    body = instance("fa", dut, {p: p for p in ("A", "B", "CI", "S", "CO")})
    wrapper = f".subckt fa_{ERAS} A B CI S CO vdd vss\n{body}\n.ends\n"
    return Adder(ERAS, f"fa_{ERAS}", ((dut.subckt, dut.netlist),), wrapper)


def composite_adder(run_dir: Path) -> Adder:
    """The kit composite (COMPOSITE), each kit cell from its own layout (``kit_extracted_dut``)."""
    duts = {c: engine.kit_extracted_dut(c, run_dir) for c, _ in COMPOSITE}
    lines = [instance(f"{k}_{c}", duts[c], conn) for k, (c, conn) in enumerate(COMPOSITE)]
    wrapper = f".subckt fa_{KIT} A B CI S CO vdd vss\n" + "\n".join(lines) + "\n.ends\n"
    return Adder(KIT, f"fa_{KIT}", tuple((c, d.netlist) for c, d in duts.items()), wrapper)


@dataclass(frozen=True)
class Circuits:
    """Both adders and the driver, extracted once (workers must not re-extract: a fresh extraction
    empties the folder another worker's deck includes)."""
    adders: dict[str, Adder]
    driver: Dut


def prepare(run_dir: Path) -> Circuits:
    """Extract both adders and the driver into ``run_dir`` once."""
    run_dir = Path(run_dir).resolve()
    return Circuits({ERAS: eras_adder(run_dir), KIT: composite_adder(run_dir)},
                    engine.kit_extracted_dut(DRIVER, run_dir))


def corner(key: str, vdd: float) -> spec.Corner:
    """Model section and temperature of the spec corner CORNERS[key], at supply ``vdd``."""
    return replace(spec.corners()[CORNERS[key]], vdd=round(vdd, 4))


# --- vectors ----------------------------------------------------------------------------------

def random_vectors(count: int, seed: int = SEED) -> list[int]:
    """``count`` additions after an initial state: count + 1 words of len(INPUTS) bits."""
    rng = random.Random(seed)
    return [rng.getrandbits(len(INPUTS)) for _ in range(count + 1)]


def bits(word: int) -> dict[str, int]:
    """Input name -> bit of ``word`` (bit k drives INPUTS[k])."""
    return {p: (word >> k) & 1 for k, p in enumerate(INPUTS)}


def word(values: dict[str, int]) -> int:
    """The word of an input assignment (inputs not named are 0)."""
    return sum(values.get(p, 0) << k for k, p in enumerate(INPUTS))


def expected(w: int) -> dict[str, int]:
    """S0..S3 and CO3 of the addition ``w``."""
    b = bits(w)
    a = sum(b[f"A{i}"] << i for i in range(BITS))
    bb = sum(b[f"B{i}"] << i for i in range(BITS))
    total = a + bb + b["CI0"]
    return {**{f"S{i}": (total >> i) & 1 for i in range(BITS)}, OUTPUTS[-1]: (total >> BITS) & 1}


def ripple_vectors() -> list[int]:
    """Bits 1..3 at propagate (A=1, B=0, then A=0, B=1); under each, every single-input transition of
    bit 0 that toggles its carry (the input whose two partners differ, rising then falling), so each
    one ripples to CO3 and S3."""
    out = []
    for a_hi in (1, 0):
        prop = {**{f"A{i}": a_hi for i in range(1, BITS)}, **{f"B{i}": 1 - a_hi for i in range(1, BITS)}}
        for rel in ("A0", "B0", "CI0"):
            others = [p for p in ("A0", "B0", "CI0") if p != rel]
            for side in ((0, 1), (1, 0)):
                lo = {**prop, **dict(zip(others, side)), rel: 0}
                out += [word(lo), word({**lo, rel: 1}), word(lo)]
    return [w for k, w in enumerate(out) if k == 0 or w != out[k - 1]]


# --- decks ------------------------------------------------------------------------------------

def _t(x: float) -> str:
    """A time for a deck (s)."""
    return f"{x:.6e}"


def pwl(levels: list[int], vdd: float, period: float, ramp: float) -> str:
    """PWL of a bit sequence, one level per period, each change a linear ramp at the period start."""
    pts = [f"0 {vdd * levels[0]:g}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * period
            pts.append(f"{_t(t)} {vdd * levels[k - 1]:g} {_t(t + ramp)} {vdd * levels[k]:g}")
    return "PWL(" + " ".join(pts) + ")"


def head(c: spec.Corner, includes: tuple[str, ...], title: str) -> str:
    """Deck head: title, model section, netlists, temperature."""
    lib = get_kit().ngspice_models / "cornerMOSlv.lib"
    inc = "".join(f".include {n}\n" for n in includes)
    return f"* {title}\n.lib {lib} {c.model}\n{inc}.temp {c.temp:g}\n"


def chain_deck(adder: Adder, drv: Dut, c: spec.Corner, words: list[int], period: float, steps: int = STEPS) -> str:
    """The 4-bit chain: PWL -> driver inverter -> adder inputs; CO(i) -> CI(i+1); LOAD_F on every
    output; the adder and the drivers on supplies of their own (``vadd``, ``vdrv``)."""
    v, ramp = c.vdd, period / RAMP_DIV
    lines = [head(c, adder.includes + (drv.netlist,), f"{BITS}-bit ripple chain of {adder.name}, {c.name}"),
             adder.wrapper,
             f"VADD vadd 0 {v:g}\nVDRV vdrv 0 {v:g}\nVGND vss 0 0\n"]
    for p in INPUTS:  # the driver inverts: its PWL carries the complement bit
        levels = [1 - bits(w)[p] for w in words]
        lines.append(f"VP_{p} p_{p.lower()} 0 {pwl(levels, v, period, ramp)}\n")
        lines.append(instance(f"drv_{p.lower()}", drv, {"A": f"p_{p.lower()}", "Y": p.lower()}, "vdrv") + "\n")
    for i in range(BITS):
        ci = "ci0" if i == 0 else f"c{i}"
        co = OUTPUTS[-1].lower() if i == BITS - 1 else f"c{i + 1}"
        lines.append(f"XFA{i} a{i} b{i} {ci} s{i} {co} vadd vss {adder.subckt}\n")
    for o in OUTPUTS:
        lines.append(f"CL_{o} {o.lower()} 0 {LOAD_F:.4e}\n")
    tstop, step = len(words) * period, period / steps
    stim = " + ".join(f"v(p_{p.lower()})*i(vp_{p})" for p in INPUTS)
    body = [f"tran {_t(step)} {_t(tstop)} 0 {_t(step)}",
            f"meas tran qadd integ i(vadd) from={_t(period)} to={_t(tstop)}",
            f"meas tran qdrv integ i(vdrv) from={_t(period)} to={_t(tstop)}",
            f"let pstim = {stim}",
            f"meas tran estim integ pstim from={_t(period)} to={_t(tstop)}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "wrdata outputs.dat " + " ".join(f"v({o.lower()})" for o in OUTPUTS)]
    return "".join(lines) + bench.control("\n".join(body))


def bit_deck(adder: Adder, c: spec.Corner, vectors: list[dict[str, int]], period: float) -> str:
    """One adder, inputs from ideal PWL sources (edges of period/RAMP_DIV), LOAD_F on S and CO."""
    v, ramp = c.vdd, period / RAMP_DIV
    lines = [head(c, adder.includes, f"one-bit {adder.name}, {c.name}"), adder.wrapper,
             f"VADD vadd 0 {v:g}\nVGND vss 0 0\n"]
    for p in ("A", "B", "CI"):
        lines.append(f"VI_{p} {p.lower()} 0 {pwl([x[p] for x in vectors], v, period, ramp)}\n")
    lines.append(f"XFA a b ci s co vadd vss {adder.subckt}\nCL_S s 0 {LOAD_F:.4e}\nCL_CO co 0 {LOAD_F:.4e}\n")
    step = period / STEPS
    body = [f"tran {_t(step)} {_t(len(vectors) * period)} 0 {_t(step)}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "wrdata outputs.dat v(s) v(co)"]
    return "".join(lines) + bench.control("\n".join(body))


# --- waveforms --------------------------------------------------------------------------------

@dataclass
class Waves:
    """Output waveforms from ``wrdata`` (one time column)."""
    time: list[float]
    v: dict[str, list[float]]

    @classmethod
    def read(cls, path: Path) -> "Waves":
        """Read a wrdata file written with wr_singlescale and wr_vecnames."""
        rows = Path(path).read_text().split("\n")
        names = rows[0].split()
        data = [list(map(float, r.split())) for r in rows[1:] if r.strip()]
        cols = list(zip(*data))
        t = list(cols[0])
        return cls(t, {names[k].lower(): list(cols[k]) for k in range(1, len(names))})

    def at(self, node: str, t: float) -> float:
        """Linear interpolation of ``node`` at ``t``."""
        ts, vs = self.time, self.v[f"v({node.lower()})"]
        k = min(max(bisect.bisect_left(ts, t), 1), len(ts) - 1)
        t0, t1 = ts[k - 1], ts[k]
        return vs[k - 1] + (vs[k] - vs[k - 1]) * ((t - t0) / (t1 - t0) if t1 > t0 else 0.0)

    def last_cross(self, node: str, level: float, t_a: float, t_b: float) -> float | None:
        """The last time in (t_a, t_b] at which ``node`` crosses ``level`` (either way), or None."""
        ts, vs = self.time, self.v[f"v({node.lower()})"]
        lo, hi = bisect.bisect_right(ts, t_a), bisect.bisect_right(ts, t_b)
        for k in range(hi - 1, max(lo, 1) - 1, -1):
            a, b = vs[k - 1] - level, vs[k] - level
            if (a < 0 <= b) or (a >= 0 > b):
                return ts[k - 1] + (ts[k] - ts[k - 1]) * (a / (a - b))
        return None


def sample_time(k: int, period: float, steps: int = STEPS) -> float:
    """End of vector k's period, one time step before the next edge starts."""
    return (k + 1) * period - period / steps


def judge(volts: float, vdd: float) -> int | None:
    """The logic value of a sample: 1, 0, or None between the thresholds."""
    return 1 if volts >= HI_FRAC * vdd else 0 if volts <= LO_FRAC * vdd else None


def first_period(vdd: float) -> float:
    """P0(vdd) in s (FIRST_PERIOD)."""
    pts = FIRST_PERIOD
    k = 1
    while k < len(pts) - 1 and vdd > pts[k][0]:
        k += 1
    (v0, p0), (v1, p1) = pts[k - 1], pts[k]
    return math.exp(math.log(p0) + (math.log(p1) - math.log(p0)) * (vdd - v0) / (v1 - v0))


# --- runs -------------------------------------------------------------------------------------

@dataclass
class ChainRun:
    """One chain simulation: output samples at the end of every vector, what was wrong, the worst
    stimulus-edge-to-last-output-crossing time, and the energy (J) drawn over periods 1..n."""
    period: float
    errors: list[str]
    delay: float | None
    energy: dict[str, float]


def run_chain(adder: Adder, drv: Dut, c: spec.Corner, words: list[int], period: float, run: Path,
              steps: int = STEPS) -> ChainRun:
    """Simulate the chain on ``words`` (one per ``period``) and judge every output at every vector end."""
    r = bench.run_deck(chain_deck(adder, drv, c, words, period, steps), run)
    w = Waves.read(Path(run) / "outputs.dat")
    errors, worst = [], None
    for k, wd in enumerate(words):
        want = expected(wd)
        for o in OUTPUTS:
            got = w.at(o, sample_time(k, period, steps))
            if judge(got, c.vdd) != want[o]:
                errors.append(f"vector {k} ({wd:#05x}): {o} = {got:.4g} V, want {want[o]}")
        if k == 0:
            continue
        last = [w.last_cross(o, c.vdd / 2, k * period, (k + 1) * period) for o in OUTPUTS]
        last = [x for x in last if x is not None]
        if last:  # from the 50 % point of the stimulus ramp
            d = max(last) - (k * period + period / RAMP_DIV / 2)
            worst = d if worst is None or d > worst else worst
    if any(n not in r for n in ("qadd", "qdrv", "estim")):
        raise RippleError(f"missing energy measurements in {run}")
    # ngspice's source current flows into the + node: a supply delivering charge integrates negative
    energy = {"adder": -c.vdd * r["qadd"], "driver": -c.vdd * r["qdrv"], "stimulus": -r["estim"]}
    return ChainRun(period, errors, worst, energy)


def critical_delay(adder: Adder, drv: Dut, c: spec.Corner, run: Path) -> tuple[float, float, int]:
    """(critical delay, period it was measured at, doublings) on ``ripple_vectors``: the first period
    P0(V) * 2^j at which every output is right and the delay is at most half the period."""
    words = ripple_vectors()
    period = first_period(c.vdd)
    for j in range(MAX_DOUBLINGS + 1):
        res = run_chain(adder, drv, c, words, period, Path(run) / f"p{j}", DELAY_STEPS)
        if not res.errors and res.delay is not None and res.delay <= period / 2:
            return res.delay, period, j
        period *= 2
    raise RippleError(f"{adder.name} at {c.vdd} V: no period up to {period / 2:.3g} s gave a right, "
                      f"settled ripple test ({run})")


def energy_run(adder: Adder, drv: Dut, vdd: float, period: float, count: int, run: Path) -> dict:
    """Energy per addition of ``count`` random vectors at ``period`` (tt)."""
    res = run_chain(adder, drv, corner(ENERGY_CORNER, vdd), random_vectors(count), period, run)
    return {"vectors": count, "energy_per_addition_J": (res.energy["adder"] + res.energy["driver"]) / count,
            "adder_J": res.energy["adder"] / count, "driver_J": res.energy["driver"] / count,
            "stimulus_J": res.energy["stimulus"] / count, "errors": len(res.errors),
            "first_errors": res.errors[:3]}


def energy_point(adder: Adder, drv: Dut, vdd: float, run_dir: Path) -> dict:
    """Critical delay, clock period and energy per addition (VECTORS) of ``adder`` at ``vdd``, tt.
    A supply whose ripple test never passes is reported with its reason instead of numbers."""
    run = Path(run_dir) / "energy" / adder.name / f"{vdd:.3f}V"
    c = corner(ENERGY_CORNER, vdd)
    try:
        delay, p_meas, j = critical_delay(adder, drv, c, run / "delay")
    except RippleError as e:
        return {"vdd": c.vdd, "error": str(e)}
    period = PERIOD_FACTOR * delay
    return {"vdd": c.vdd, "critical_delay_s": delay, "delay_period_s": p_meas, "delay_doublings": j,
            "period_s": period, **energy_run(adder, drv, vdd, period, VECTORS, run / "vectors")}


def fa_out(v: dict[str, int]) -> dict[str, int]:
    """S and CO of one full adder."""
    t = v["A"] + v["B"] + v["CI"]
    return {"S": t & 1, "CO": t >> 1}


def bit_test(adder: Adder, key: str, vdd: float, run_dir: Path) -> dict:
    """The floor test of a one-bit adder at one supply (module docstring: functional floor)."""
    c = corner(key, vdd)
    vectors = logic.transition_vectors(["A", "B", "CI"])
    period, prev = first_period(vdd), None
    run = Path(run_dir) / "floor" / adder.name / key / f"{c.vdd:.3f}V"
    for j in range(MAX_DOUBLINGS + 1):
        bench.run_deck(bit_deck(adder, c, vectors, period), run / f"p{j}")
        w = Waves.read(run / f"p{j}" / "outputs.dat")
        got = [(w.at("s", sample_time(k, period)), w.at("co", sample_time(k, period))) for k in range(len(vectors))]
        bad = [(k, o, x) for k, v in enumerate(vectors) for o, x in zip(("S", "CO"), got[k])
               if judge(x, c.vdd) != fa_out(v)[o]]
        result = {"vdd": c.vdd, "pass": not bad, "period_s": period, "doublings": j}
        if not bad:
            return result
        settled = prev is not None and max(abs(a - b) for g, h in zip(got, prev) for a, b in zip(g, h)) \
            <= SETTLED_FRAC * c.vdd
        if settled or j == MAX_DOUBLINGS:
            return {**result, "settled": settled,
                    "failures": [f"vector {k} {vectors[k]}: {o} = {x:.4g} V" for k, o, x in bad[:4]]}
        prev = got
        period *= 2
    raise AssertionError("unreachable")


def floor_grid() -> list[float]:
    """The floor-search supplies, FLOOR_TOP down to FLOOR_BOTTOM in FLOOR_STEP (V)."""
    n = int(round((FLOOR_TOP - FLOOR_BOTTOM) / FLOOR_STEP))
    return [round(FLOOR_TOP - k * FLOOR_STEP, 3) for k in range(n + 1)]


def floor_walk(adder: Adder, key: str, run_dir: Path) -> dict:
    """Step down the floor grid until the first supply that fails: the floor is the one above it."""
    tests = []
    for v in floor_grid():
        tests.append(bit_test(adder, key, v, run_dir))
        if not tests[-1]["pass"]:
            break
    passed = [t["vdd"] for t in tests if t["pass"]]
    failed = [t["vdd"] for t in tests if not t["pass"]]
    return {"floor_V": min(passed) if passed else None, "first_fail_V": failed[0] if failed else None,
            "tests": tests}


def energy_supplies(floor: float) -> list[float]:
    """SUPPLIES_HIGH, then FLOOR_TOP down to the floor in ENERGY_STEP, the floor itself included."""
    out = list(SUPPLIES_HIGH)
    v = FLOOR_TOP
    while v > floor + 1e-9:
        out.append(round(v, 3))
        v -= ENERGY_STEP
    out.append(round(floor, 3))
    return sorted(set(out), reverse=True)


# --- the pool ---------------------------------------------------------------------------------

def _job(job: tuple):
    """One pool job (a top-level function, so that the pool can pickle it)."""
    kind, args = job[0], job[1:]
    if kind == "floor":
        return floor_walk(*args)
    if kind == "energy":
        return energy_point(*args)
    if kind == "check":
        return energy_run(*args)
    raise ValueError(kind)


def run_jobs(jobs: list[tuple], workers: int) -> list:
    """Jobs in a pool of ``workers`` processes, one ngspice each (one thread a run)."""
    bench.ngspice()
    if workers <= 1 or len(jobs) <= 1:
        return [_job(j) for j in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(_job, jobs, chunksize=1))


def floors(cir: Circuits, run_dir: Path, workers: int) -> dict[str, dict[str, dict]]:
    """{adder: {corner key: floor_walk}} for both adders at every corner of CORNERS."""
    keys = [(n, k) for n in ADDERS for k in CORNERS]
    res = run_jobs([("floor", cir.adders[n], k, run_dir) for n, k in keys], workers)
    out: dict[str, dict[str, dict]] = {}
    for (n, k), r in zip(keys, res):
        out.setdefault(n, {})[k] = r
    return out


def energies(cir: Circuits, supplies: dict[str, list[float]], run_dir: Path, workers: int) -> dict[str, list[dict]]:
    """{adder: [energy_point, ...]} at the given supplies of each adder."""
    keys = [(n, v) for n in supplies for v in supplies[n]]
    res = run_jobs([("energy", cir.adders[n], cir.driver, v, run_dir) for n, v in keys], workers)
    out: dict[str, list[dict]] = {n: [] for n in supplies}
    for (n, _), r in zip(keys, res):
        out[n].append(r)
    return out


def minimum(points: list[dict]) -> dict:
    """The point of least energy per addition among the supplies where the chain was right."""
    ok = [p for p in points if "energy_per_addition_J" in p and p["errors"] == 0]
    if not ok:
        raise RippleError("no supply where the chain gave every addition right")
    best = min(ok, key=lambda p: p["energy_per_addition_J"])
    return {"vdd": best["vdd"], "energy_per_addition_J": best["energy_per_addition_J"],
            "period_s": best["period_s"]}


def vector_checks(cir: Circuits, mins: dict[str, dict], run_dir: Path, workers: int) -> dict[str, dict]:
    """VECTORS_CHECK random vectors at each adder's minimum-energy supply and period, beside VECTORS."""
    jobs = [("check", cir.adders[n], cir.driver, m["vdd"], m["period_s"], VECTORS_CHECK,
             Path(run_dir) / "check" / n) for n, m in mins.items()]
    out = {}
    for (n, m), r in zip(mins.items(), run_jobs(jobs, workers)):
        e50, e100 = m["energy_per_addition_J"], r["energy_per_addition_J"]
        out[n] = {"vdd": m["vdd"], f"energy_{VECTORS}_J": e50, f"energy_{VECTORS_CHECK}_J": e100,
                  "relative_difference": (e100 - e50) / e50, "errors": r["errors"]}
    return out


# --- the report -------------------------------------------------------------------------------

def constants() -> dict:
    """The constants of the experiment, for the report."""
    return {"bits": BITS, "vectors": VECTORS, "vectors_check": VECTORS_CHECK, "seed": SEED, "load_F": LOAD_F,
            "period_factor": PERIOD_FACTOR, "ramp_div": RAMP_DIV, "steps_per_period": STEPS,
            "delay_steps_per_period": DELAY_STEPS,
            "hi_frac": HI_FRAC, "lo_frac": LO_FRAC, "max_doublings": MAX_DOUBLINGS, "settled_frac": SETTLED_FRAC,
            "floor_grid_V": [FLOOR_TOP, FLOOR_STEP, FLOOR_BOTTOM], "energy_step_V": ENERGY_STEP,
            "first_period": [list(p) for p in FIRST_PERIOD], "inputs": list(INPUTS), "outputs": list(OUTPUTS)}


def table(energy: dict[str, list[dict]]) -> dict:
    """Supply | energy per addition (fJ) of each adder | ratio, at every supply either adder has."""
    by = {n: {p["vdd"]: p.get("energy_per_addition_J") for p in pts} for n, pts in energy.items()}
    rows = []
    for v in sorted({v for d in by.values() for v in d}, reverse=True):
        e, k = by[ERAS].get(v), by[KIT].get(v)
        rows.append([v, None if e is None else round(e * 1e15, 4), None if k is None else round(k * 1e15, 4),
                     None if e is None or k is None else round(e / k, 4)])
    return {"columns": ["vdd_V", f"{ERAS}_fJ", f"{KIT}_fJ", "ratio"], "rows": rows}


def build_report(fl: dict, energy: dict[str, list[dict]], checks: dict) -> dict:
    """The report (energy.json) from the floors, the energy points and the vector checks."""
    mins = {n: minimum(energy[n]) for n in ADDERS}
    ratio = mins[ERAS]["energy_per_addition_J"] / mins[KIT]["energy_per_addition_J"]
    corners = spec.corners()
    return {
        "cell": ERAS, "peer": KIT, "composite": [[c, conn] for c, conn in COMPOSITE], "driver": DRIVER,
        "corners": {k: {"spec": CORNERS[k], "model": corners[CORNERS[k]].model, "temp_C": corners[CORNERS[k]].temp}
                    for k in CORNERS},
        "energy_corner": ENERGY_CORNER, "constants": constants(), "definitions": DEFINITIONS,
        "floors": fl, "energy": energy, "table": table(energy), "minimum": mins,
        "ratio_at_minimum": ratio, "target_ratio": 0.5, "target_met": ratio <= 0.5,
        "vector_check": checks,
    }


@dataclass(frozen=True)
class Frame:
    """The plot area of the figure: supply (V) on a linear x axis, energy (fJ) on a log y axis from
    10^lo to 10^hi."""
    lo: int
    hi: int
    w: int = 640
    h: int = 420
    left: int = 70
    right: int = 20
    top: int = 40
    bottom: int = 50
    vmax: float = 1.25

    def x(self, v: float) -> float:
        return self.left + (self.w - self.left - self.right) * v / self.vmax

    def y(self, e: float) -> float:
        return self.top + (self.h - self.top - self.bottom) * (self.hi - math.log10(e)) / (self.hi - self.lo)


def _axes(f: Frame, title: str) -> list[str]:
    """Background, title, grid, tick labels and axis names."""
    out = [f'<rect width="{f.w}" height="{f.h}" fill="white"/>',
           f'<text x="{f.w / 2}" y="20" text-anchor="middle" font-size="14">{title}</text>']
    for d in range(f.lo, f.hi + 1):
        for m in (1, 2, 5) if d < f.hi else (1,):
            e = m * 10 ** d
            out.append(f'<line x1="{f.left}" x2="{f.w - f.right}" y1="{f.y(e):.1f}" y2="{f.y(e):.1f}" '
                       'stroke="#dddddd"/>')
            out.append(f'<text x="{f.left - 5}" y="{f.y(e) + 4:.1f}" text-anchor="end">{e:g}</text>')
    for k in range(0, 13):
        v = k / 10
        out.append(f'<line x1="{f.x(v):.1f}" x2="{f.x(v):.1f}" y1="{f.top}" y2="{f.h - f.bottom}" stroke="#eeeeee"/>')
        out.append(f'<text x="{f.x(v):.1f}" y="{f.h - f.bottom + 16}" text-anchor="middle">{v:.1f}</text>')
    mid = (f.top + f.h - f.bottom) / 2
    return out + [f'<rect x="{f.left}" y="{f.top}" width="{f.w - f.left - f.right}" height="{f.h - f.top - f.bottom}" '
                  'fill="none" stroke="black"/>',
                  f'<text x="{(f.left + f.w - f.right) / 2}" y="{f.h - 12}" text-anchor="middle">supply (V)</text>',
                  f'<text x="16" y="{mid}" text-anchor="middle" transform="rotate(-90 16 {mid})">'
                  'energy per addition (fJ)</text>']


def _curve(f: Frame, i: int, name: str, pts: list[tuple[float, float]], least: dict, floor: float) -> list[str]:
    """One adder: its points joined, its minimum ringed, its legend line (the minimum's numbers are
    in the legend: a long label beside the ring would cross a curve)."""
    colour = {ERAS: "#c0392b", KIT: "#2c3e80"}[name]
    line = " ".join(f"{f.x(v):.1f},{f.y(e):.1f}" for v, e in sorted(pts))
    out = [f'<polyline points="{line}" fill="none" stroke="{colour}" stroke-width="1.5"/>']
    out += [f'<circle cx="{f.x(v):.1f}" cy="{f.y(e):.1f}" r="2" fill="{colour}"/>' for v, e in pts]
    e_min = least["energy_per_addition_J"] * 1e15
    mx, my = f.x(least["vdd"]), f.y(e_min)
    return out + [f'<circle cx="{mx:.1f}" cy="{my:.1f}" r="6" fill="none" stroke="{colour}" stroke-width="2"/>',
                  f'<text x="{mx:.1f}" y="{my + (20 if name == ERAS else -10):.1f}" text-anchor="middle" '
                  f'fill="{colour}">min</text>',
                  f'<line x1="{f.left + 15}" x2="{f.left + 35}" y1="{f.top + 16 + 18 * i}" y2="{f.top + 16 + 18 * i}" '
                  f'stroke="{colour}" stroke-width="2"/>',
                  f'<text x="{f.left + 40}" y="{f.top + 20 + 18 * i}">{name}: floor {floor:g} V, minimum '
                  f'{e_min:.3g} fJ at {least["vdd"]:g} V</text>']


def svg(report: dict) -> str:
    """The energy-per-addition curves of both adders (log axis), the minimum-energy points marked."""
    pts = {n: [(p["vdd"], p["energy_per_addition_J"] * 1e15) for p in report["energy"][n]
               if "energy_per_addition_J" in p] for n in ADDERS}
    es = [e for v in pts.values() for _, e in v]
    f = Frame(math.floor(math.log10(min(es))), math.ceil(math.log10(max(es))))
    title = (f"Energy per addition, 4-bit ripple chain with inverter drivers, tt 25 C, "
             f"{report['constants']['vectors']} vectors")
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{f.w}" height="{f.h}" font-family="sans-serif" '
           'font-size="12">'] + _axes(f, title)
    for i, n in enumerate(ADDERS):
        out += _curve(f, i, n, pts[n], report["minimum"][n], report["floors"][n][report["energy_corner"]]["floor_V"])
    return "\n".join(out + ["</svg>"]) + "\n"


def write(report: dict, out_dir: Path) -> tuple[Path, Path]:
    """Write energy.json and energy.svg into ``out_dir``."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    js, fig = out_dir / REPORT.name, out_dir / FIGURE.name
    js.write_text(json.dumps(report, indent=1) + "\n")
    fig.write_text(svg(report))
    return js, fig


def run(run_dir: Path, workers: int) -> dict:
    """The whole experiment: floors (tt, ss) of both adders, then the energy sweep of each adder from
    1.2 V down to its tt floor, then the longer vector run at each minimum."""
    t0 = time.time()
    run_dir = Path(run_dir).resolve()
    cir = prepare(run_dir)
    fl = floors(cir, run_dir, workers)
    for n in ADDERS:
        if fl[n][ENERGY_CORNER]["floor_V"] is None:
            raise RippleError(f"{n} fails the floor test at {FLOOR_TOP} V ({ENERGY_CORNER})")
    supplies = {n: energy_supplies(fl[n][ENERGY_CORNER]["floor_V"]) for n in ADDERS}
    energy = energies(cir, supplies, run_dir, workers)
    mins = {n: minimum(energy[n]) for n in ADDERS}
    checks = vector_checks(cir, mins, run_dir, workers)
    print(f"eras.char.ripple: {time.time() - t0:.0f} s", file=sys.stderr)
    return build_report(fl, energy, checks)


def netlists(cir: Circuits) -> dict[str, str]:
    """{cell: extracted netlist} of every cell the chains use (the cells the wrappers instance)."""
    return {**{c: n for a in cir.adders.values() for c, n in a.cells}, cir.driver.subckt: cir.driver.netlist}


def main(argv: list[str] | None = None) -> int:
    """The command line (see --help)."""
    p = argparse.ArgumentParser(prog="python -m eras.char.ripple", description=__doc__.splitlines()[0],
                                epilog="writes cells/eras_fa28_1/energy.json and energy.svg (see --out)")
    p.add_argument("--run-dir", type=Path, required=True, help="scratch folder (extraction, one folder per run)")
    p.add_argument("--jobs", type=int, default=engine.default_jobs(),
                   help="parallel ngspice processes (default: the cores this process may use)")
    p.add_argument("--out", type=Path, default=REPORT.parent, help="folder of energy.json and energy.svg")
    p.add_argument("--netlists", action="store_true",
                   help="only extract the adders' cells and the driver into --run-dir and print them as the "
                        "independent bench's --netlist arguments (bench/ripple.py)")
    a = p.parse_args(argv)
    if a.netlists:
        print(" ".join(f"--netlist {c}={n}" for c, n in netlists(prepare(a.run_dir)).items()))
        return 0
    rep = run(a.run_dir, a.jobs)
    js, fig = write(rep, a.out)
    m = rep["minimum"]
    fl = rep["floors"]
    print("floors (tt/ss): " + ", ".join(f"{n} {fl[n]['tt']['floor_V']}/{fl[n]['ss']['floor_V']} V" for n in ADDERS))
    print("minimum: " + ", ".join(f"{n} {m[n]['energy_per_addition_J'] * 1e15:.4g} fJ at {m[n]['vdd']} V"
                                  for n in ADDERS))
    print(f"ratio at the minimum {rep['ratio_at_minimum']:.3f} (target <= 0.5: "
          f"{'met' if rep['target_met'] else 'NOT met'}); wrote {js} and {fig}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
