"""tests/session_cache.py: a shared result is computed once however many workers ask for it at once,
every worker reads the same result, and a compute that fails leaves nothing behind."""
from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

import session_cache



def _ask(root: Path, key: str, log: Path, fail: bool = False):
    """One worker's call (a process of its own, nothing cached in memory yet)."""
    session_cache._root, session_cache._mem = Path(root), {}

    def compute(folder: Path):
        with open(log, "a") as f:
            f.write(f"{folder.name}\n")
        time.sleep(0.5)   # keep the compute open while the other workers ask (without the lock they compute too)
        if fail:
            raise RuntimeError("compute failed")
        return {"folder": str(folder), "value": 42}
    return session_cache.once(key, compute)


def test_computed_once_for_every_worker(tmp_path):
    log = tmp_path / "computed.txt"
    with ProcessPoolExecutor(4) as pool:
        got = list(pool.map(_ask, [tmp_path] * 8, ["k"] * 8, [log] * 8))
    assert log.read_text().splitlines() == ["k"]
    assert got == [{"folder": str(tmp_path / "k"), "value": 42}] * 8


def test_failed_compute_leaves_no_result(tmp_path):
    log = tmp_path / "computed.txt"
    with ProcessPoolExecutor(1) as pool:
        with pytest.raises(RuntimeError, match="compute failed"):
            pool.submit(_ask, tmp_path, "k", log, True).result()
        assert pool.submit(_ask, tmp_path, "k", log).result()["value"] == 42
    assert log.read_text().splitlines() == ["k", "k"]


# --- one ngspice process a core across every worker (eras.char.bench.ngspice_slot, bench/slots.py) --

def _hold(folder: str | None, log: str, which: str):
    """Take a slot (as an ngspice run does), note the start and end, hold it a moment; ``folder``
    None: no slot folder at all."""
    import os
    import sys
    if folder is None:
        os.environ.pop("ERAS_NGSPICE_SLOTS", None)
    else:
        os.environ["ERAS_NGSPICE_SLOTS"] = folder
    if which == "eras":
        from eras.char.bench import ngspice_slot as slot
    else:
        sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
        from slots import slot
    with slot():
        with open(log, "a") as f:
            f.write(f"start {time.time()}\n")
        time.sleep(0.3)
        with open(log, "a") as f:
            f.write(f"end {time.time()}\n")


def _most_at_once(log: Path) -> int:
    ev = sorted((float(t), 1 if k == "start" else -1) for k, t in (ln.split() for ln in log.read_text().splitlines()))
    most = now = 0
    for _, d in sorted(ev, key=lambda e: (e[0], e[1])):
        now += d
        most = max(most, now)
    return most


@pytest.mark.parametrize("which", ["eras", "bench"])
def test_no_more_ngspice_at_once_than_cores(which, tmp_path):
    """Twelve holders from pools of six (two workers' pools together) on one slot folder: never more
    at once than this process may use cores."""
    import os
    cores = len(os.sched_getaffinity(0))
    log = tmp_path / "log.txt"
    with ProcessPoolExecutor(6) as a, ProcessPoolExecutor(6) as b:
        futs = [p.submit(_hold, str(tmp_path / "slots"), str(log), which) for p in (a, b) for _ in range(6)]
        for f in futs:
            f.result()
    assert len(log.read_text().splitlines()) == 24
    assert _most_at_once(log) <= cores


def test_without_slots_nothing_is_held(tmp_path):
    """Negative control: with no slot folder the six run as the pool allows (more than one at once)."""
    log = tmp_path / "log.txt"
    with ProcessPoolExecutor(6) as pool:
        list(pool.map(_hold, [None] * 6, [str(log)] * 6, ["eras"] * 6))
    assert _most_at_once(log) > 1
