"""``eras drc NAME... --run-dir DIR``: the kit's DRC, then the cut counts the kit's DRC cannot see
(every contact column and via landing holds the cuts its primitive promised)."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor

from . import conformance, targets
from .drc import run_drc


def add_arguments(p):
    targets.add_arguments(p, "build/drc", cdl=False)
    p.add_argument("--mp", type=int, default=1, help="worker processes for run_drc.py")
    p.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1, metavar="N",
                   help="targets checked at once, one run_drc.py each (default: the cores this process may use)")


def run(args) -> int:
    names = targets.names(args.names, overrides=args.gds is not None)
    built = [targets.prepare(n, args.run_dir / n, gds=args.gds) for n in names]   # one at a time: gdstk

    def one(nt):
        n, t = nt
        return run_drc(t.gds, n, args.run_dir / n / "run", mp=args.mp)

    with ThreadPoolExecutor(max(1, args.jobs)) as pool:   # each run is a process of its own
        results = list(pool.map(one, zip(names, built)))
    bad = 0
    for n, t, r in zip(names, built, results):
        print(f"DRC {n}: {r}")
        cuts = conformance.check(t.gds, n, conformance.promises_of(n)[1])
        print(f"cuts {n}: " + ("as the primitives promise" if not cuts else "; ".join(cuts)))
        bad += (not r.clean) + bool(cuts)
    return 1 if bad else 0
