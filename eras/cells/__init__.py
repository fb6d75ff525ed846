"""The cell registry: name -> factory."""
from __future__ import annotations

from .base import Slice
from .inv import eras_inv_1
from .tap import eras_tap

CELLS = {f.__name__: f for f in (eras_inv_1, eras_tap)}


def get(name: str) -> Slice:
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}' (known: {', '.join(sorted(CELLS))})")
    return CELLS[name]()
