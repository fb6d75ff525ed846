"""One computation a test session, shared by every pytest-xdist worker.

`make test` runs the tests on several workers (pytest-xdist).  A heavy result that many tests read
(the characterisation from source, an independent-bench run) is computed once: by the first worker
that asks for it, in a folder every worker of the run sees, under a file lock; the others wait on
the lock and read the pickled result instead of computing it again.  Without xdist the folder is the
session's own temporary folder and the lock is never contended.
"""
from __future__ import annotations

import fcntl
import json
import os
import pickle
import resource
import time
from pathlib import Path
from typing import Callable

_mem: dict = {}
_root: Path | None = None


def set_root(basetemp: Path) -> None:
    """The run's shared folder: ``ERAS_TEST_SHARED`` when set (`make test` sets it, emptied, for all its
    stages), else the parent of a worker's basetemp under xdist, else basetemp.  Every ngspice run of
    the run's processes holds one of the folder's slots (``ERAS_NGSPICE_SLOTS``), one a core."""
    global _root
    basetemp = Path(basetemp)
    given = os.environ.get("ERAS_TEST_SHARED")
    _root = Path(given) if given else (basetemp.parent if os.environ.get("PYTEST_XDIST_WORKER") else basetemp) / "shared"
    _root.mkdir(parents=True, exist_ok=True)
    os.environ["ERAS_NGSPICE_SLOTS"] = str(_root / "ngspice-slots")


def once(key: str, compute: Callable[[Path], object]):
    """``compute(folder)``, run once a session over every worker; ``folder`` is the key's own shared
    folder.  A compute that raises leaves no result, so the next caller computes (and fails) again."""
    if key in _mem:
        return _mem[key]
    if _root is None:
        raise RuntimeError("session_cache.set_root was not called (tests/conftest.py does it)")
    folder = _root / key
    done = _root / f"{key}.pkl"
    with open(_root / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if done.is_file():
                result = pickle.loads(done.read_bytes())
            else:
                folder.mkdir(parents=True, exist_ok=True)
                t0, r0, c0 = time.time(), resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
                result = compute(folder)
                r1, c1 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
                cpu = sum(getattr(b, f) - getattr(a, f) for a, b in ((r0, r1), (c0, c1)) for f in ("ru_utime", "ru_stime"))
                record(key, cpu, time.time() - t0)
                tmp = done.with_suffix(".part")
                tmp.write_bytes(pickle.dumps(result))
                tmp.replace(done)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    _mem[key] = result
    return result


def record(key: str, cpu: float, wall: float) -> None:
    """Add one computation's CPU-seconds (its process and the children it waited for: pools, ngspice,
    KLayout) and wall seconds to the run's cost list, ``costs.jsonl`` in the shared folder."""
    if _root is None:
        return
    with open(_root / "costs.jsonl", "a") as f:
        f.write(json.dumps({"key": key, "cpu_s": round(cpu, 1), "wall_s": round(wall, 1)}) + "\n")


def costs() -> list[dict]:
    """The recorded computations of this run, in the order they ended."""
    path = None if _root is None else _root / "costs.jsonl"
    if path is None or not path.is_file():
        return []
    return [json.loads(ln) for ln in path.read_text().splitlines() if ln.strip()]


def measured(key: str, compute: Callable[[], object]):
    """``compute()`` (not shared, not cached), its CPU-seconds and wall seconds recorded under ``key``."""
    t0, r0, c0 = time.time(), resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    result = compute()
    r1, c1 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    record(key, sum(getattr(b, f) - getattr(a, f) for a, b in ((r0, r1), (c0, c1)) for f in ("ru_utime", "ru_stime")),
           time.time() - t0)
    return result
