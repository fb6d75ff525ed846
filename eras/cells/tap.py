"""Tap slice ``eras_tap``: rails and well/substrate ties only."""
from __future__ import annotations

from .base import Pin, Slice


def eras_tap() -> Slice:
    """Two-site tap slice: the canvas's ptap and ntap rows under VSS and VDD, no logic."""
    return Slice("eras_tap", 0.96,
                 pins=(Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground")))
