"""``eras char NAME...|all``: characterise cells with ngspice on their Magic-extracted layouts and
write one Liberty per corner (lib/eras_<corner>.lib), then each cell's Verilog (its specify delays
come from that Liberty) and datasheet (cells/<name>/<name>.v, cells/<name>/datasheet.md).

Every corner, table axis, threshold and limit comes from spec/signoff.yaml.  Runs go one ngspice
process per table point (one thread each) in a pool of --jobs workers, each run in its own folder
under --run-dir.  Cells not named keep their blocks in an existing Liberty file.
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

from .. import cells
from ..cells.base import CELLS_DIR, REPO
from . import engine, liberty, spec


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.formatter_class = argparse.RawDescriptionHelpFormatter
    p.description = __doc__
    p.epilog = ("examples:\n"
                "  eras char all --jobs 8 --run-dir build/char\n"
                "  eras char eras_inv_1 --corner tt_1p20V_25C --jobs 3 --run-dir /tmp/c --out /tmp/lib\n"
                f"corners (spec/signoff.yaml): {', '.join(spec.corners())}")
    p.add_argument("names", nargs="+", metavar="NAME",
                   help="cell or macro names, or 'all' for every cell and macro")
    p.add_argument("--corner", action="append", metavar="C", default=None,
                   help="characterise only this spec corner (repeatable; default: every corner)")
    p.add_argument("--jobs", type=int, default=engine.default_jobs(), metavar="N",
                   help="parallel ngspice runs, one thread each (default: the cores this process may use)")
    p.add_argument("--run-dir", type=Path, required=True, metavar="DIR",
                   help="scratch folder for GDS, extraction and one folder per ngspice run")
    p.add_argument("--out", type=Path, default=REPO / "lib", metavar="DIR",
                   help="folder of the Liberty files eras_<corner>.lib (default: lib/)")
    p.add_argument("--cells-dir", type=Path, default=CELLS_DIR, metavar="DIR",
                   help="where cells/<name>/datasheet.md is written (default: cells/)")
    p.add_argument("--macro-out", type=Path, default=None, metavar="DIR",
                   help="folder of <macro>/<macro>_<corner>.lib for macros (default: macros/)")
    p.add_argument("--no-datasheet", action="store_true",
                   help="write Liberty only (datasheets need every corner and the kit reference runs)")


def report_cost(run_dir: Path) -> None:
    """Print the characterisation's cost per cell and corner, and keep it as <run_dir>/cost.txt."""
    text = engine.cost_report()
    print(text)
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    (Path(run_dir) / "cost.txt").write_text(text + "\n")


def run(args) -> int:
    from ..macro import MACROS
    engine.COSTS.clear()   # the cost table printed is this run's alone, in a process that ran others before
    names = list(cells.CELLS) + list(MACROS) if args.names == ["all"] else list(dict.fromkeys(args.names))
    macros = [n for n in names if n in MACROS and n not in cells.CELLS]
    names = [n for n in names if n not in macros]
    for n in names:
        cells.get(n)  # unknown name -> KeyError with the known names
    engine.require_tools()  # before any work: the macro's extraction would fail first, unnamed
    if macros:
        from .macro import write_macro_liberty
        for p in write_macro_liberty(macros, args.corner or list(spec.corners()), args.jobs,
                                     Path(args.run_dir) / "macros", args.macro_out):
            print(p)
    if not names:
        report_cost(args.run_dir)
        return 0
    corners = args.corner or list(spec.corners())
    want_ds = not args.no_datasheet and set(corners) == set(spec.corners())
    extra, keys = [], []
    if want_ds:
        from ..views import datasheet
        extra, keys = datasheet.kit_jobs(names, corners, args.run_dir)
    t0 = time.time()
    res, extra_res = engine.characterise(names, corners, args.jobs, args.run_dir, extra)
    for c in corners:
        print(liberty.write(args.out, c, res[c]))
        engine.write_raw(args.run_dir, liberty.lib_name(c), res[c])
    from ..views.verilog import verilog_corner, write_verilog
    if verilog_corner() in corners:  # specify delays come from this Liberty: keep them in step
        for n in names:
            print(write_verilog(cells.get(n), args.out, Path(args.cells_dir) / n / f"{n}.v"))
    if want_ds:
        kit = datasheet.collect(keys, extra_res)
        for n in names:
            print(datasheet.write_datasheet(cells.get(n), args.out, kit.get(n, {}),
                                            Path(args.cells_dir) / n / "datasheet.md"))
    elif not args.no_datasheet:
        print("datasheets skipped: they need every corner (run without --corner)")
    report_cost(args.run_dir)
    print(f"characterised {len(names)} cell(s) at {len(corners)} corner(s) in {time.time() - t0:.1f} s "
          f"with {args.jobs} job(s)")
    return 0
