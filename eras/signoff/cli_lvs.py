"""``eras lvs NAME... --run-dir DIR``"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor

from . import targets
from .lvs import run_lvs


def add_arguments(p):
    targets.add_arguments(p, "build/lvs", cdl=True)
    p.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1, metavar="N",
                   help="targets checked at once, one run_lvs.py each (default: the cores this process may use)")


def run(args) -> int:
    names = targets.names(args.names, overrides=bool(args.gds or args.cdl), devices_only=True)
    built = [targets.prepare(n, args.run_dir / n, gds=args.gds, cdl=args.cdl) for n in names]   # one at a time

    def one(nt):
        n, t = nt
        return run_lvs(t.gds, t.cdl, n, args.run_dir / n / "run", t.devices)

    with ThreadPoolExecutor(max(1, args.jobs)) as pool:   # each run is a process of its own
        results = list(pool.map(one, zip(names, built)))
    bad = 0
    for n, r in zip(names, results):
        print(f"LVS {n}: {r}")
        bad += not r.ok
    return 1 if bad else 0
