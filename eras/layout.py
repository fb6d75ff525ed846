"""A thin drawing surface over gdstk: rectangles and labels by the kit's layer names, on grid."""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from . import kit


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2


class Layout:
    """One gdstk cell plus the pins it exports; coordinates in um, snapped to the kit grid."""

    def __init__(self, name: str):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.pins: dict[str, list[tuple[str, Rect]]] = {}
        self.refs: list[tuple["Layout", float, float, bool]] = []

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        r = kit.rules()
        x0, x1 = sorted((r.snap(x0), r.snap(x1)))
        y0, y1 = sorted((r.snap(y0), r.snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle ({x0},{y0})-({x1},{y1})")
        ln, dt = kit.layers()[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
        return Rect(x0, y0, x1, y1)

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        ln, dt = kit.layers()[layer]
        self.cell.add(gdstk.Label(text, (kit.rules().snap(x), kit.rules().snap(y)), layer=ln, texttype=dt))

    def pin(self, metal: str, net: str, x0: float, y0: float, x1: float, y1: float) -> Rect:
        """A pin: drawn metal, the pin shape on <metal>.pin and the net name as text on <metal>.text.

        The kit's LVS reads pin names only from the .text purpose (datatype 25).
        """
        r = self.rect(f"{metal}.drawing", x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.text", net, r.cx, r.cy)
        self.pins.setdefault(net, []).append((metal, r))
        return r

    def place(self, child: "Layout", x: float, y: float, mirror_y: bool = False) -> None:
        """Instance ``child`` with its origin at (x, y); ``mirror_y`` flips it about its own x axis (MX)."""
        self.refs.append((child, x, y, mirror_y))
        self.cell.add(gdstk.Reference(child.cell, (x, y), x_reflection=mirror_y))

    def library(self) -> gdstk.Library:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell, *self.cell.dependencies(True))
        return lib

    def write(self, path) -> None:
        self.library().write_gds(str(path))
