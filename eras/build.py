"""``eras build NAME... --out DIR``: write DIR/NAME.gds for any cell, array or macro."""
from __future__ import annotations

from pathlib import Path

from . import cells


def layout_of(name: str):
    """Layout object of a cell, an array or a macro, by name."""
    if name in cells.CELLS:
        return cells.get(name).layout()
    from . import arrays
    if name in arrays.ARRAYS:
        return arrays.ARRAYS[name]()
    try:
        from . import macro
    except ImportError:  # no macro module in this tree yet
        macro = None
    if macro is not None and name in macro.MACROS:
        return macro.MACROS[name]().layout()
    raise KeyError(f"unknown cell, array or macro '{name}'")


def build(name: str, out: Path) -> Path:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.gds"
    layout_of(name).write(path)
    return path


def add_arguments(p):
    p.add_argument("names", nargs="+", metavar="NAME", help="cell, array or macro name ('all' for every cell)")
    p.add_argument("--out", required=True, type=Path, help="output folder")


def run(args) -> int:
    names = []
    for n in args.names:
        names.extend(cells.CELLS if n == "all" else [n])
    for n in names:
        print(build(n, args.out))
    return 0
