"""A slice: one object owns its schematic (the committed CDL) and its layout (named steps)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..layout import Layout
from ..template import Canvas

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "cells"


def pin_order(cdl: Path, name: str) -> list[str]:
    """Pins of ``.SUBCKT name`` in a CDL, in their written order."""
    for line in Path(cdl).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].upper() == ".SUBCKT" and tok[1] == name:
            return tok[2:]
    raise ValueError(f"{cdl}: no .SUBCKT {name}")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input | output | inout
    use: str = "signal"  # signal | power | ground | nwell (the NWell bias supply of a gated slice)


def power_pins(canvas: Canvas) -> tuple[Pin, ...]:
    """Supply pins of a slice on ``canvas``.  Ungated: VDD (power), VSS (ground).  Gated: VDDV is the
    primary power (the PMOS sources), VDD only biases the NWell and ntaps (always on)."""
    if canvas.gated:
        return (Pin("VDDV", "inout", "power"), Pin("VDD", "inout", "nwell"), Pin("VSS", "inout", "ground"))
    return (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))


@dataclass
class Slice:
    """Base of every ERAS slice.  Subclasses set the pins, function and ``steps``."""

    name: str
    width: float
    canvas: Canvas = field(default_factory=Canvas)
    pins: tuple[Pin, ...] = ()
    functions: dict[str, str] = field(default_factory=dict)  # output -> Liberty function
    devices: int = 0  # transistors in the schematic (checked against LVS extraction)
    steps: tuple[str, ...] = ()

    @property
    def cdl(self) -> Path:
        """The schematic, written apart from the layout and never derived from it."""
        return CELLS_DIR / self.name / f"{self.name}.cdl"

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "output"]

    @property
    def columns(self) -> int:
        """Number of sites (Metal2 pin columns) across the slice."""
        return round(self.width / self.canvas.site_width)

    @property
    def area(self) -> float:
        return round(self.width * self.canvas.height, 4)

    def layout(self) -> Layout:
        lay = Layout(self.name)
        self.canvas.frame(lay, self.width)
        for step in self.steps:
            getattr(self, step)(lay)
        return lay
