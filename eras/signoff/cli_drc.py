"""``eras drc NAME... --run-dir DIR``: the kit's DRC, then the cut counts the kit's DRC cannot see
(every contact column and via landing holds the cuts its primitive promised)."""
from __future__ import annotations


from . import conformance, targets
from .drc import run_drc


def add_arguments(p):
    targets.add_arguments(p, "build/drc", cdl=False)
    p.add_argument("--mp", type=int, default=1, help="worker processes for run_drc.py")


def run(args) -> int:
    bad = 0
    for n in targets.names(args.names, overrides=args.gds is not None):
        t = targets.prepare(n, args.run_dir / n, gds=args.gds)
        r = run_drc(t.gds, n, args.run_dir / n / "run", mp=args.mp)
        print(f"DRC {n}: {r}")
        cuts = conformance.check(t.gds, n, conformance.promises_of(n)[1])
        print(f"cuts {n}: " + ("as the primitives promise" if not cuts else "; ".join(cuts)))
        bad += (not r.clean) + bool(cuts)
    return 1 if bad else 0
