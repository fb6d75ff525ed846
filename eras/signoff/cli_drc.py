"""``eras drc NAME... --run-dir DIR``"""
from __future__ import annotations

from pathlib import Path

from . import targets
from .drc import run_drc


def add_arguments(p):
    p.add_argument("names", nargs="+", metavar="NAME", help="cell, array or macro ('all' = every cell)")
    p.add_argument("--run-dir", type=Path, default=Path("build/drc"))
    p.add_argument("--mp", type=int, default=1, help="worker processes for run_drc.py")


def run(args) -> int:
    bad = 0
    for n in targets.names(args.names):
        t = targets.prepare(n, args.run_dir / n)
        r = run_drc(t.gds, n, args.run_dir / n / "run", mp=args.mp)
        print(f"DRC {n}: {r}")
        bad += not r.clean
    return 1 if bad else 0
