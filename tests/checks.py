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


def verb(*argv) -> tuple[int, str]:
    """``eras VERB ...`` in this process: (exit code, what it printed on stdout and stderr)."""
    import contextlib
    import io

    from eras.cli import main
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        rc = main([str(a) for a in argv])
    return rc, out.getvalue()


def pex(name: str, work: Path, gds: Path | None = None, tag: str = "run") -> Path:
    """Magic extraction of ``name`` built from source (or of ``gds``), checked against its schematic."""
    from eras.signoff.pex import extract
    t = targets.prepare(name, work / "pex" / name)
    return extract(gds or t.gds, name, work / "pex" / name / tag, t.cdl)
