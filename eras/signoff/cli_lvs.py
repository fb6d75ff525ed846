"""``eras lvs NAME... --run-dir DIR``"""
from __future__ import annotations

from pathlib import Path

from . import targets
from .lvs import run_lvs


def add_arguments(p):
    p.add_argument("names", nargs="+", metavar="NAME", help="cell, array or macro ('all' = every cell)")
    p.add_argument("--run-dir", type=Path, default=Path("build/lvs"),
                   help="DIR/NAME/ holds the built GDS; DIR/NAME/run/ is emptied and holds the deck's run")
    targets.add_override_arguments(p, cdl=True)


def run(args) -> int:
    bad = 0
    for n in targets.names(args.names, overrides=bool(args.gds or args.cdl)):
        t = targets.prepare(n, args.run_dir / n, gds=args.gds, cdl=args.cdl)
        r = run_lvs(t.gds, t.cdl, n, args.run_dir / n / "run", t.devices)
        print(f"LVS {n}: {r}")
        bad += not r.ok
    return 1 if bad else 0
