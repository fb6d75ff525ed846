"""One ngspice process a core across every process of a run (the bench's own; it shares no code with
eras).  ``ERAS_NGSPICE_SLOTS`` names a folder that every process of the run sees (the tests set it);
a run holds one of its slot files, one a core this process may use, for as long as ngspice runs.
Without the variable nothing is held: the caller's pool size is the only limit."""
from __future__ import annotations

import fcntl
import os
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def slot():
    folder = os.environ.get("ERAS_NGSPICE_SLOTS")
    if not folder:
        yield
        return
    Path(folder).mkdir(parents=True, exist_ok=True)
    n = len(os.sched_getaffinity(0)) or 1
    files = [open(Path(folder) / f"slot{i}", "a") for i in range(n)]
    held = None
    try:
        for f in files:   # a free slot if there is one
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                held = f
                break
            except BlockingIOError:
                continue
        if held is None:  # else wait for one
            held = files[os.getpid() % n]
            fcntl.flock(held, fcntl.LOCK_EX)
        yield
    finally:
        if held is not None:
            fcntl.flock(held, fcntl.LOCK_UN)
        for f in files:
            f.close()
