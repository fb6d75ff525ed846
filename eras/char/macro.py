"""Liberty of a hard macro (eras.macro): the same engine on the Magic-extracted macro layout.

One library per corner, ``macros/<name>/<name>_<corner>.lib``, holding the macro alone.  The
output pins carry no ``function`` (so synthesis cannot map logic onto the macro); the arcs and
their senses come from the macro's composed function (``Macro.functions``).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..cells.base import Pin
from ..layout import Layout
from . import engine, liberty


@dataclass
class MacroCell:
    """The macro seen as a cell by the characteriser."""
    name: str
    pins: tuple
    functions: dict
    inputs: list
    outputs: list
    area: float
    _macro: object

    def layout(self) -> Layout:
        return self._macro.layout()

    def write_cdl(self, path: Path) -> Path:
        """The macro's schematic (composed from the cell CDLs), which its extraction must carry."""
        return self._macro.write_cdl(path)

    @classmethod
    def of(cls, m) -> "MacroCell":
        use = {"VDD": "power", "VSS": "ground"}
        pins = tuple(Pin(n, d, use.get(n, "signal")) for n, d in m.pins)
        return cls(m.name, pins, dict(m.functions), list(m.inputs), list(m.outputs), m.area, m)


def lib_dir(name: str) -> Path:
    from ..macro import MACROS_DIR
    return MACROS_DIR / name


def write_macro_liberty(names: list[str], corners: list[str], jobs: int, run_dir: Path,
                        out: Path | None = None) -> list[Path]:
    from ..macro import MACROS
    objs = [MacroCell.of(MACROS[n]()) for n in names]
    res, _ = engine.characterise(objs, corners, jobs, run_dir)
    paths = []
    for c in corners:
        for o in objs:
            d = Path(out) / o.name if out else lib_dir(o.name)
            paths.append(liberty.write(d, c, {o.name: res[c][o.name]}, prefix=o.name,
                                       order=[o.name], functions=False))
    return paths
