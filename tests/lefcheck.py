"""An independent LEF-against-GDS pin check for the LEF tests.

The LEF is parsed as text; the GDS is read with klayout.db (not through eras.layout), and a GDS pin
is a shape on <metal>.pin (datatype 2) of the top cell carrying a text on <metal>.text (datatype 25)
inside it.  Coordinates are compared as integers in database units, so one grid step is a miss.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from eras import kit

METALS = ("Metal1", "Metal2", "Metal3")


def parse_lef(text: str) -> dict:
    """{macro: {'size': (w, h), 'class': str, 'pins': {pin: {(layer, (x0, y0, x1, y1)) in nm}}}}."""
    macros: dict = {}
    cur = pin = layer = None
    in_obs = False
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.replace(";", " ; ").split()
        key = tok[0]
        if key == "MACRO":
            cur = macros.setdefault(tok[1], {"size": None, "class": None, "pins": {}})
        elif cur is None:
            continue
        elif key == "SIZE":
            cur["size"] = (float(tok[1]), float(tok[3]))
        elif key == "CLASS":
            cur["class"] = tok[1]
        elif key == "PIN":
            pin = tok[1]
            cur["pins"].setdefault(pin, set())
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "LAYER":
            layer = tok[1]
        elif key == "RECT" and pin is not None and not in_obs:
            x0, y0, x1, y1 = (round(float(v) * 1000) for v in tok[1:5])
            cur["pins"][pin].add((layer, (x0, y0, x1, y1)))
        elif key == "END":
            if len(tok) > 1 and tok[1] == pin:
                pin = None
            elif len(tok) == 1 and in_obs:
                in_obs = False
            elif len(tok) > 1 and tok[1] in macros:
                cur = None
    return macros


def gds_pins(gds: Path, top: str) -> dict[str, set]:
    """{pin name: {(metal, (x0, y0, x1, y1)) in nm}} of labelled pin shapes in the top cell."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    scale = ly.dbu * 1000  # dbu -> nm
    out: dict[str, set] = {}
    for metal in METALS:
        pl, pd = kit.layers()[f"{metal}.pin"]
        tl, td = kit.layers()[f"{metal}.text"]
        pin_idx, txt_idx = ly.find_layer(pl, pd), ly.find_layer(tl, td)
        if pin_idx is None:
            continue
        texts = []
        if txt_idx is not None:
            for s in cell.shapes(txt_idx).each():
                if s.is_text():
                    t = s.text
                    texts.append((t.string, t.x, t.y))
        for s in cell.shapes(pin_idx).each():
            b = s.bbox()
            if not (s.is_box() or (s.is_polygon() and s.polygon.is_box())):
                raise ValueError(f"{gds}: non-rectangular {metal} pin shape {b}")
            names = {n for n, x, y in texts if b.left <= x <= b.right and b.bottom <= y <= b.top}
            for n in names:
                out.setdefault(n, set()).add(
                    (metal, tuple(round(v * scale) for v in (b.left, b.bottom, b.right, b.top))))
    return out


def pin_problems(lef_pins: dict[str, set], gds: dict[str, set]) -> list[str]:
    """Every LEF pin rectangle must be a labelled GDS pin shape of that name, and the reverse."""
    bad = []
    for name in sorted(set(lef_pins) | set(gds)):
        a, b = lef_pins.get(name, set()), gds.get(name, set())
        for s in sorted(a - b):
            bad.append(f"{name}: LEF {s} is not a GDS pin shape")
        for s in sorted(b - a):
            bad.append(f"{name}: GDS pin shape {s} missing from the LEF")
    return bad


def moved(text: str, macro: str, pin: str, dx: float, dy: float) -> str:
    """Copy of LEF ``text`` with the first RECT of ``pin`` in ``macro`` shifted by (dx, dy)."""
    lines = text.splitlines(keepends=True)
    in_macro = in_pin = False
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[:2] == ["MACRO", macro]:
            in_macro = True
        elif in_macro and tok[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and tok and tok[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in tok[1:5])
            ind = line[: len(line) - len(line.lstrip())]
            f = lambda v: f"{v:.3f}".rstrip("0").rstrip(".")
            lines[i] = f"{ind}RECT {f(x0 + dx)} {f(y0 + dy)} {f(x1 + dx)} {f(y1 + dy)} ;\n"
            return "".join(lines)
    raise ValueError(f"no RECT for {macro}/{pin}")


def check_files(lef: Path | str, gds: Path, top: str) -> list[str]:
    text = Path(lef).read_text() if isinstance(lef, Path) else lef
    macros = parse_lef(text)
    if top not in macros:
        return [f"no MACRO {top} in the LEF"]
    return pin_problems(macros[top]["pins"], gds_pins(gds, top))
