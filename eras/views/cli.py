"""``eras views NAME...|all``: write each cell's LEF and Verilog into cells/<name>/ and the library LEF.

LEF comes from the layout (eras.views.lef); Verilog's specify delays come from the committed
Liberty (eras.views.verilog), so run ``eras char`` first when timing changed.
"""
from __future__ import annotations

from pathlib import Path

from .. import cells
from ..cells.base import CELLS_DIR, REPO


def add_arguments(p):
    p.add_argument("names", nargs="+", metavar="NAME", help="cell names ('all' = every cell)")
    p.add_argument("--out", type=Path, default=CELLS_DIR, help="folder of cells/<name>/ views")
    p.add_argument("--lib", type=Path, default=REPO / "lib", help="folder of the library LEF and Liberty")


def run(args) -> int:
    from .lef import write_cell_lef, write_library_lef
    from .verilog import write_verilog
    names = list(cells.CELLS) if args.names == ["all"] else args.names
    for n in names:
        c = cells.get(n)
        d = args.out / n
        d.mkdir(parents=True, exist_ok=True)
        print(write_cell_lef(c, d / f"{n}.lef"))
        print(write_verilog(c, args.lib, d / f"{n}.v"))
    print(write_library_lef([cells.get(n) for n in cells.CELLS], args.lib / "eras.lef"))
    return 0
