"""``eras pex NAME... --run-dir DIR``: Magic extraction with parasitic capacitance."""
from __future__ import annotations


from . import targets
from .pex import extract


def add_arguments(p):
    targets.add_arguments(p, "build/pex", cdl=True)


def run(args) -> int:
    for n in targets.names(args.names, overrides=bool(args.gds or args.cdl)):
        t = targets.prepare(n, args.run_dir / n, gds=args.gds, cdl=args.cdl)
        print(extract(t.gds, n, args.run_dir / n / "run", t.cdl))
    return 0
