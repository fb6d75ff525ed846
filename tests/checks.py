"""The shared checks every test calls: build, DRC, LVS on a target, each returning its result."""
from __future__ import annotations

from pathlib import Path

from eras.signoff import targets
from eras.signoff.drc import DrcResult, run_drc
from eras.signoff.lvs import LvsResult, run_lvs


def drc(name: str, work: Path, gds: Path | None = None) -> DrcResult:
    """Kit DRC on ``name`` built from source (or on ``gds``, a damaged copy)."""
    t = targets.prepare(name, work / "drc" / name) if gds is None else None
    run = work / "drc" / name / ("run" if gds is None else f"run_{gds.stem}")
    return run_drc(gds or t.gds, name, run)


def lvs(name: str, work: Path, gds: Path | None = None, cdl: Path | None = None,
        tag: str = "run") -> LvsResult:
    """Kit LVS on ``name`` built from source; ``gds``/``cdl`` substitute damaged copies."""
    t = targets.prepare(name, work / "lvs" / name)
    return run_lvs(gds or t.gds, cdl or t.cdl, name, work / "lvs" / name / tag, t.devices)
