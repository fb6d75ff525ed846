"""Shapes with nets, the kit spacing between them, and a bucket index for neighbour queries."""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from ..kit import drc
from ..layout import Rect

ROUTE_LAYERS = ("Metal2", "Via2", "Metal3")
_SPACE = {"Metal2": "M2.b", "Metal3": "M3.b", "Via2": "V2.b"}
_WIDE = {"Metal2": ("M2.e", "M2.e_w"), "Metal3": ("M3.e", "M3.e_w")}


@dataclass(frozen=True)
class Shape:
    layer: str          # Metal2 | Via2 | Metal3
    rect: Rect
    net: str | None     # None: a shape whose net is unknown (foreign to every net)
    origin: str = ""    # what drew it (for messages): 'route', 'pin', 'obstacle', ...


def gap(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles; 0 when they touch or overlap."""
    dx = max(0.0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0.0, a.y0 - b.y1, b.y0 - a.y1)
    return math.hypot(dx, dy)


def touches(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x1 + 1e-9 and b.x0 <= a.x1 + 1e-9 and a.y0 <= b.y1 + 1e-9 and b.y0 <= a.y1 + 1e-9


def overlaps(a: Rect, b: Rect) -> bool:
    """Positive-area overlap (touching edges do not count)."""
    return a.x0 < b.x1 - 1e-9 and b.x0 < a.x1 - 1e-9 and a.y0 < b.y1 - 1e-9 and b.y0 < a.y1 - 1e-9


@lru_cache(maxsize=None)
def space(layer: str) -> float:
    return drc(_SPACE[layer])


@lru_cache(maxsize=None)
def width_rule(layer: str) -> float:
    return drc({"Metal2": "M2.a", "Metal3": "M3.a", "Via2": "V2.a"}[layer])


def required_space(layer: str, a: Rect, b: Rect) -> float:
    """Least spacing between ``a`` and ``b`` on ``layer``: the plain rule, or the wide-metal rule
    (M2.e/M3.e) when either shape is wider than its threshold (parallel run ignored: stricter)."""
    s = space(layer)
    if layer in _WIDE:
        rule, thresh = _WIDE[layer]
        w = drc(thresh)
        if min(a.x1 - a.x0, a.y1 - a.y0) > w + 1e-9 or min(b.x1 - b.x0, b.y1 - b.y0) > w + 1e-9:
            s = max(s, drc(rule))
    return s


class ShapeIndex:
    """Shapes bucketed on a coarse grid per layer."""

    def __init__(self, bucket: float = 2.0):
        self.bucket = bucket
        self._b: dict[tuple[str, int, int], list[Shape]] = {}
        self.shapes: list[Shape] = []

    def _keys(self, layer: str, r: Rect, halo: float = 0.0):
        b = self.bucket
        for i in range(math.floor((r.x0 - halo) / b), math.floor((r.x1 + halo) / b) + 1):
            for j in range(math.floor((r.y0 - halo) / b), math.floor((r.y1 + halo) / b) + 1):
                yield (layer, i, j)

    def add(self, s: Shape) -> None:
        self.shapes.append(s)
        for k in self._keys(s.layer, s.rect):
            self._b.setdefault(k, []).append(s)

    def near(self, layer: str, r: Rect, halo: float) -> list[Shape]:
        seen, out = set(), []
        for k in self._keys(layer, r, halo):
            for s in self._b.get(k, ()):
                if id(s) not in seen and gap(s.rect, r) < halo:
                    seen.add(id(s))
                    out.append(s)
        return out

    def conflicts(self, s: Shape, halo_extra: float = 0.3) -> list[tuple[Shape, str]]:
        """Shapes of another (or unknown) net that short ``s`` or sit closer than the kit spacing."""
        out = []
        for o in self.near(s.layer, s.rect, space(s.layer) + halo_extra):
            if o.net is not None and o.net == s.net:
                continue
            d = gap(o.rect, s.rect)
            if touches(o.rect, s.rect):
                out.append((o, "short"))
            elif d < required_space(s.layer, o.rect, s.rect) - 1e-9:
                out.append((o, f"spacing {d:.3f} < {required_space(s.layer, o.rect, s.rect)}"))
        return out
