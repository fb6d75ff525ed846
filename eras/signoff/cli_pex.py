"""``eras pex NAME... --run-dir DIR``: Magic extraction with parasitic capacitance."""
from __future__ import annotations

from pathlib import Path

from . import targets
from .pex import extract


def add_arguments(p):
    p.add_argument("names", nargs="+", metavar="NAME", help="cell, array or macro ('all' = every cell)")
    p.add_argument("--run-dir", type=Path, default=Path("build/pex"),
                   help="DIR/NAME/ holds the built GDS; DIR/NAME/run/ is emptied and holds the extraction")
    targets.add_override_arguments(p, cdl=True)


def run(args) -> int:
    for n in targets.names(args.names, overrides=bool(args.gds or args.cdl)):
        t = targets.prepare(n, args.run_dir / n, gds=args.gds, cdl=args.cdl)
        print(extract(t.gds, n, args.run_dir / n / "run", t.cdl))
    return 0
