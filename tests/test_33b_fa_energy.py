"""(33b) eras_fa28_1 against the kit composite: functional floor and energy per addition on a 4-bit
ripple chain (cells/eras_fa28_1/energy.json and energy.svg, written by ``python -m eras.char.ripple``).

The committed report regenerates within 1 % at a subset of supplies; an independent bench
(bench/ripple.py, decks written apart from eras, no eras code) agrees within 5 % at 1.2 V and at each adder's
minimum-energy supply and confirms the tt floor of both adders (pass at the floor, fail one grid step
below); planted faults in the report (an energy doubled, the drivers' energy left out, the maximum
given as the minimum, a floor one step too low) are caught.

About 2 minutes on 8 cores (each simulation round a few long ngspice runs, one process each).
"""
from __future__ import annotations

import copy
import json
import os
import sys
from pathlib import Path

import pytest

import char_checks as cc
import session_cache

REPORT = cc.REPO / "cells" / "eras_fa28_1" / "energy.json"
FIGURE = cc.REPO / "cells" / "eras_fa28_1" / "energy.svg"
REGEN_REL = 0.01
ERAS, KIT = "eras_fa28_1", "kit_fa_composite"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_and2_1", "sg13g2_xor2_1", "sg13g2_a21o_1")


def report() -> dict:
    return json.loads(REPORT.read_text())


def jobs() -> int:
    return cc.jobs()


def regen_points(rep: dict) -> list[tuple[str, float]]:
    """Where the characteriser is re-run: 1.2 V for the cell, and each adder's minimum."""
    return [(ERAS, 1.2), (ERAS, rep["minimum"][ERAS]["vdd"]), (KIT, rep["minimum"][KIT]["vdd"])]


def bench_points(rep: dict) -> list[tuple[str, float]]:
    """Where the independent bench re-simulates: 1.2 V and the minimum of each adder."""
    return [(n, v) for n in (ERAS, KIT) for v in (1.2, rep["minimum"][n]["vdd"])]


def regenerated(work: Path) -> dict[tuple[str, float], dict]:
    """The characteriser's energy points at ``regen_points``, from source (once per session)."""
    def energies(run: Path) -> dict:
        from eras.char import ripple
        cir = ripple.prepare(run)
        want: dict[str, list[float]] = {}
        for n, v in regen_points(report()):
            want.setdefault(n, []).append(v)
        pts = ripple.energies(cir, want, run, jobs())
        return {(n, p["vdd"]): p for n in pts for p in pts[n]}
    return session_cache.once("ripple_regen", energies)


def bench_module():
    sys.path.insert(0, str(cc.REPO / "bench"))
    try:
        import ripple as bench_ripple
    finally:
        sys.path.pop(0)
    return bench_ripple


def bench_nets(work: Path) -> dict[str, str]:
    """Netlists for the bench, extracted with eras.signoff.pex (not eras.char)."""
    nets = {ERAS: str(cc.extracted(ERAS, work))}
    nets.update({c: str(cc.kit_extracted(c, work)) for c in KIT_CELLS})
    return nets


def kit() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def bench_rows(work: Path) -> list[dict]:
    bench = bench_module()

    def check(run: Path) -> list[dict]:
        rep = report()
        return bench.check(rep, cc.spec(), bench_nets(work), kit(), run, bench_points(rep),
                           [(ERAS, "tt"), (KIT, "tt")], jobs())
    return session_cache.once("ripple_bench", check)


def test_report_complete():
    rep = report()
    for k in ("definitions", "constants", "floors", "energy", "table", "minimum", "ratio_at_minimum",
              "target_met", "vector_check", "corners"):
        assert k in rep, k
    c = rep["constants"]
    assert c["vectors"] == 50 and c["vectors_check"] == 100 and isinstance(c["seed"], int)
    for n in (ERAS, KIT):
        for key in ("tt", "ss"):
            f = rep["floors"][n][key]
            assert f["floor_V"] is not None and abs(f["first_fail_V"] - (f["floor_V"] - c["floor_grid_V"][1])) < 1e-6
            assert all(t["pass"] for t in f["tests"][:-1]) and not f["tests"][-1]["pass"]
        vs = [p["vdd"] for p in rep["energy"][n]]
        assert max(vs) == 1.2 and min(vs) == rep["floors"][n]["tt"]["floor_V"]
        assert all(p.get("errors") == 0 for p in rep["energy"][n]), f"{n}: a supply where an addition was wrong"
    assert rep["corners"]["tt"]["model"] == "mos_tt" and rep["corners"]["ss"]["model"] == "mos_ss"
    size = FIGURE.stat().st_size
    text = FIGURE.read_text()
    assert size < 100_000 and text.count("<polyline") == 2 and text.count("minimum ") == 2


def test_report_states_the_code_it_came_from():
    """Definitions and constants in the report are the characteriser's; the figure is drawn from the
    report (a constant changed without regenerating the report is caught here)."""
    from eras.char import ripple
    rep = report()
    assert rep["definitions"] == ripple.DEFINITIONS
    assert rep["constants"] == json.loads(json.dumps(ripple.constants()))
    assert FIGURE.read_text() == ripple.svg(rep)


def test_hundred_vectors_within_five_percent():
    for n, chk in report()["vector_check"].items():
        assert abs(chk["relative_difference"]) <= 0.05, (n, chk)


@pytest.mark.parametrize("i", range(3))
def test_report_regenerates(i, work):
    rep = report()
    n, v = regen_points(rep)[i]
    got = regenerated(work)[(n, v)]
    want = next(p for p in rep["energy"][n] if p["vdd"] == v)
    for k in ("energy_per_addition_J", "critical_delay_s", "period_s", "driver_J"):
        assert abs(got[k] - want[k]) <= REGEN_REL * abs(want[k]), (n, v, k, got[k], want[k])
    assert got["errors"] == want["errors"] == 0


def test_independent_bench_agrees(work):
    rows = bench_rows(work)
    energy = [r for r in rows if r["check"] == "energy_per_addition_J"]
    assert len(energy) == 4
    assert [r for r in rows if not r["ok"]] == []


def test_floor_tt_confirmed(work):
    rows = [r for r in bench_rows(work) if r["check"].startswith("floor_tt")]
    assert {(r["adder"], r["check"]) for r in rows} == {(a, c) for a in (ERAS, KIT)
                                                         for c in ("floor_tt_passes", "floor_tt_below_fails")}
    assert all(r["ok"] for r in rows)


@pytest.mark.parametrize("fault", ["energy_doubled", "driver_left_out", "energy_halved"])
def test_planted_energy_fault_caught(fault, work):
    """The bench's own numbers against a report with one energy changed: the 5 % gate fails."""
    b = bench_module()
    rep = report()
    for r in (r for r in bench_rows(work) if r["check"] == "energy_per_addition_J"):
        p = b.point_of(rep, r["adder"], r["vdd"])
        wrong = {"energy_doubled": 2 * p["energy_per_addition_J"], "energy_halved": 0.5 * p["energy_per_addition_J"],
                 "driver_left_out": p["adder_J"]}[fault]
        assert not b.row("energy_per_addition_J", r["adder"], r["vdd"], wrong, r["bench"])["ok"], (fault, r)


def test_maximum_as_minimum_caught():
    b = bench_module()
    rep = copy.deepcopy(report())
    worst = max(rep["energy"][ERAS], key=lambda p: p["energy_per_addition_J"])
    rep["minimum"][ERAS] = {"vdd": worst["vdd"], "energy_per_addition_J": worst["energy_per_addition_J"],
                            "period_s": worst["period_s"]}
    assert ("minimum", ERAS) in {(r["check"], r["adder"]) for r in b.report_rows(rep, cc.spec()) if not r["ok"]}
    assert all(r["ok"] for r in b.report_rows(report(), cc.spec()))


def test_floor_one_step_low_caught(work):
    """A report claiming the tt floor of eras_fa28_1 one grid step lower fails the bench."""
    b = bench_module()
    rep = copy.deepcopy(report())
    f = rep["floors"][ERAS]["tt"]
    step = rep["constants"]["floor_grid_V"][1]
    low = round(f["first_fail_V"], 4)
    f["floor_V"], f["first_fail_V"] = low, round(low - step, 4)
    f["tests"].append({"vdd": f["first_fail_V"], "pass": False, "period_s": f["tests"][-1]["period_s"]})
    corners = {k: {"model": c["model"], "temp": float(c["temp_C"])} for k, c in rep["corners"].items()}
    rows = b.floor_rows(ERAS, "tt", rep, corners, bench_nets(work), kit(), Path(work) / "ripple_bench_low")
    assert not next(r for r in rows if r["check"] == "floor_tt_passes")["ok"]
