"""One folder per tool run: emptied before the tool starts, read back only for what this run wrote.

A verdict that reads a log or a netlist left by an earlier run in the same folder can pass a run
that never happened (a rerun with the schematic deleted read the old match line).  So every DRC,
LVS and extraction run starts with ``fresh`` and looks for its outputs with ``written``: files
stamped at or after the run's own start mark.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

START = ".eras_run_start"


def _guard(run_dir: Path) -> None:
    """Refuse to empty a folder that holds more than one run: the working folder, HOME, a repository."""
    here = Path.cwd().resolve()
    for keep in (here, Path.home().resolve(), Path(__file__).resolve().parents[2]):
        if run_dir == keep or run_dir in keep.parents:
            raise ValueError(f"run folder {run_dir} would empty {keep}: give each run a folder of its own")
    if (run_dir / ".git").exists():
        raise ValueError(f"run folder {run_dir} is a repository: give each run a folder of its own")


def fresh(run_dir: Path, *inputs: Path) -> Path:
    """Empty (or create) ``run_dir`` and stamp the run's start in it; returns its absolute path.

    ``inputs`` (the GDS, the schematic) must exist and lie outside the folder, which is emptied."""
    run_dir = Path(run_dir).resolve()
    for p in inputs:
        p = Path(p).resolve()
        if not p.is_file():
            raise FileNotFoundError(f"input missing: {p}")
        if run_dir in p.parents:
            raise ValueError(f"input {p} lies inside the run folder {run_dir}, which every run empties")
    _guard(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / START).write_text(f"pid {os.getpid()}\n")
    return run_dir


def written(run_dir: Path, pattern: str) -> list[Path]:
    """Files of ``run_dir`` matching ``pattern`` written by this run (not older than its start mark)."""
    run_dir = Path(run_dir)
    mark = run_dir / START
    if not mark.is_file():
        raise RuntimeError(f"{run_dir}: no start mark; the run folder was not prepared by rundir.fresh")
    t0 = mark.stat().st_mtime_ns
    return sorted(f for f in run_dir.glob(pattern) if f.is_file() and f.stat().st_mtime_ns >= t0)
