"""Routed macros: rows of slices tiled by our code, joined by our router (eras.route).

``MACROS[name]()`` returns a ``Macro`` with ``.layout()``, ``.write_cdl(path)`` (composed from the
cell CDLs by code, never extracted), ``.write_verilog(path)`` (structural, the same instance table),
``.devices`` (transistors, for LVS), ``.write_lef(path)`` (CLASS BLOCK) and ``.pins`` ((name,
direction) pairs).

Floorplan of a macro (bottom row first, odd rows mirrored so neighbouring rows share a rail):

* the rows sit inside the placement boundary (189/4) with the margin their own geometry needs
  (NWell overhang in x, half a rail in y), so nothing of the macro lies outside its LEF SIZE;
* VDD and VSS each get a full-height Metal2 strap on a column of the row's tap slice, joined to
  every rail of its net by a Via1 array, and a Metal3 strap on one track of every row, joined to
  the Metal2 strap by a Via2 (``POWER_TRACKS``); the straps are the macro's power pins;
* signal pins are Metal2 stubs on the bottom (bottom row) or top (top row) edge, routed to the
  slices' Metal2 pins by the router; every top-level net carries a label on <metal>.text.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from . import cells
from .cells.base import REPO, pin_order
from .kit import drc, layers, rules
from .layout import Layout, Rect
from .route import Grid, Router, RouteError, Shape
from .route.router import check_layout
from .template import Canvas

MACROS_DIR = REPO / "macros"
POWER_TRACKS = {"VSS": 0, "VDD": 9}  # Metal3 track (per row, in the row's own frame) of each strap
POWER_COLUMNS = {"VDD": 0, "VSS": 2}  # Metal2 column (from the macro's first column) of each strap


@dataclass
class Inst:
    name: str          # X<row>_<slot>, as eras.arrays names instances
    cell: str
    conns: dict        # cell pin -> net (VDD/VSS implied)


@dataclass
class IO:
    net: str
    direction: str     # input | output
    inst: str          # the instance whose pin the macro pin is routed to
    pin: str
    side: str          # bottom | top


@dataclass
class Macro:
    name: str
    rows: list[list[Inst]]
    io: list[IO]
    canvas: Canvas = field(default_factory=Canvas)

    # --- the schematic -----------------------------------------------------------------------
    @property
    def insts(self) -> list[Inst]:
        return [i for r in self.rows for i in r]

    @property
    def pins(self) -> list[tuple[str, str]]:
        return [(p.net, p.direction) for p in self.io] + [("VDD", "inout"), ("VSS", "inout")]

    @property
    def devices(self) -> int:
        return sum(cells.get(i.cell).devices for i in self.insts)

    @property
    def inputs(self) -> list[str]:
        return [p.net for p in self.io if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p.net for p in self.io if p.direction == "output"]

    @cached_property
    def functions(self) -> dict[str, str]:
        """Each output as a Liberty function of the macro inputs, composed from the cell functions
        through the instance table (so a wiring change shows up in the macro's timing arcs)."""
        from .char import logic
        drivers = {}
        for i in self.insts:
            for out, fn in cells.get(i.cell).functions.items():
                drivers[i.conns[out]] = (logic.parse(fn), i.conns)

        def value(net: str, state: dict[str, int], seen=()) -> int:
            if net in state:
                return state[net]
            if net not in drivers or net in seen:
                raise ValueError(f"{self.name}: net {net} has no driver (or a loop)")
            tree, conns = drivers[net]
            pins = {p: value(n, state, seen + (net,)) for p, n in conns.items() if n != net}
            return logic.evaluate(tree, pins)

        funcs = {}
        for o in self.outputs:
            table = {tuple(st.items()): value(o, st) for st in logic.states(self.inputs)}
            support = [i for i in self.inputs
                       if any(v != table[tuple({**dict(k), i: 1 - dict(k)[i]}.items())] for k, v in table.items())]
            terms = []
            for st in logic.states(support):
                full = {i: st.get(i, 0) for i in self.inputs}
                if table[tuple(full.items())]:
                    terms.append(logic.when_string(st) if st else "1")
            funcs[o] = "|".join(f"({t})" if "&" in t and len(terms) > 1 else t for t in terms) or "0"
        return funcs

    @property
    def area(self) -> float:
        return round(self.width * self.height, 4)

    def internal_nets(self) -> dict[str, list[tuple[str, str]]]:
        """Every signal net -> the (instance, pin) pairs on it."""
        nets: dict[str, list[tuple[str, str]]] = {}
        for i in self.insts:
            for p, n in i.conns.items():
                nets.setdefault(n, []).append((i.name, p))
        return nets

    def write_cdl(self, path) -> Path:
        """Top subcircuit over the cell subcircuits: pins by name, nets from the instance table."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        used = sorted({i.cell for i in self.insts})
        parts = [f"* {self.name}: composed by eras.macro from the cell CDLs (not extracted)\n"]
        for c in used:
            parts.append(cells.get(c).cdl.read_text())
        ports = [n for n, _ in self.pins]
        info = " ".join(f"{n}:{ {'input': 'I', 'output': 'O'}.get(d, 'B')}" for n, d in self.pins)
        lines = [f".SUBCKT {self.name} {' '.join(ports)}", f"*.PININFO {info}"]
        for i in self.insts:
            c = cells.get(i.cell)
            order = pin_order(c.cdl, i.cell)
            nets = []
            for p in order:
                if p in ("VDD", "VSS"):
                    nets.append(p)
                elif p in i.conns:
                    nets.append(i.conns[p])
                else:
                    raise ValueError(f"{self.name}: {i.name}.{p} ({i.cell}) is not connected")
            lines.append(f"{i.name} {' '.join(nets)} {i.cell}")
        lines.append(".ENDS")
        parts.append("\n".join(lines) + "\n")
        path.write_text("\n".join(parts))
        return path

    def _verilog_conns(self, inst: Inst) -> tuple[list[str], list[str]]:
        """(power, signal) named connections of one instance, in its CDL pin order (as
        ``write_cdl`` walks them): VDD/VSS to the macro's own rails, the rest by the instance table."""
        power, signal = [], []
        for p in pin_order(cells.get(inst.cell).cdl, inst.cell):
            if p in ("VDD", "VSS"):
                power.append(f".{p}({p})")
            elif p in inst.conns:
                signal.append(f".{p}({inst.conns[p]})")
            else:
                raise ValueError(f"{self.name}: {inst.name}.{p} ({inst.cell}) is not connected")
        return power, signal

    @staticmethod
    def _port_lines(power: list[str], signal: list[str], indent: str) -> list[str]:
        """A comma-separated list with the power entries under `ifdef USE_POWER_PINS, so the list
        is well formed with and without the define."""
        lines = []
        if power:
            lines.append("`ifdef USE_POWER_PINS")
            lines += [f"{indent}{e}{'' if k == len(power) - 1 and not signal else ','}"
                      for k, e in enumerate(power)]
            lines.append("`endif")
        lines += [f"{indent}{e}{'' if k == len(signal) - 1 else ','}" for k, e in enumerate(signal)]
        return lines

    def write_verilog(self, path) -> Path:
        """Structural netlist of the cell instances (the cells' own modules, cells/<cell>/<cell>.v):
        the same instance table as ``write_cdl``; power ports and connections under
        `ifdef USE_POWER_PINS, as in the cell models."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        ports = [n for n, _ in self.pins]
        power = [f"inout {n}" for n, d in self.pins if n in ("VDD", "VSS")]
        signal = [f"{d} {n}" for n, d in self.pins if n not in ("VDD", "VSS")]
        lines = [f"// {self.name}: structural netlist of its slices.  Written by eras/macro.py"
                 " ('python -m eras.macro'); do not edit.",
                 "`timescale 1ns/1ps",
                 f"module {self.name} ("]
        lines += self._port_lines(power, signal, "    ")
        lines.append(");")
        wires = sorted(n for n in self.internal_nets() if n not in ports)
        lines += [f"  wire {n};" for n in wires]
        for i in self.insts:
            pw, sig = self._verilog_conns(i)
            lines.append(f"  {i.cell} {i.name} (")
            lines += self._port_lines(pw, sig, "    ")
            lines.append("  );")
        lines.append("endmodule")
        path.write_text("\n".join(lines) + "\n")
        return path

    # --- the floorplan -----------------------------------------------------------------------
    @cached_property
    def _cells(self):
        return {n: cells.get(n) for n in {i.cell for i in self.insts}}

    @cached_property
    def _lays(self):
        return {n: c.layout() for n, c in self._cells.items()}

    @property
    def row_width(self) -> float:
        ws = {round(sum(self._cells[i.cell].width for i in r), 6) for r in self.rows}
        if len(ws) != 1:
            raise ValueError(f"{self.name}: rows differ in width {sorted(ws)}")
        return ws.pop()

    @cached_property
    def margin(self) -> tuple[float, float]:
        """(x, y) offset of the rows inside the boundary: the farthest any slice geometry reaches
        past its own boundary (NWell in x, rails in y), so the macro encloses all of it."""
        mx = my = 0.0
        for n, lay in self._lays.items():
            (x0, y0), (x1, y1) = lay.cell.bounding_box()
            w, h = self._cells[n].width, self.canvas.height
            mx = max(mx, -x0, x1 - w)
            my = max(my, -y0, y1 - h)
        return rules().snap_up(mx), rules().snap_up(my)

    @property
    def width(self) -> float:
        return round(self.row_width + 2 * self.margin[0], 6)

    @property
    def height(self) -> float:
        return round(len(self.rows) * self.canvas.height + 2 * self.margin[1], 6)

    def _place(self, lay: Layout):
        """Place the slices; returns {inst: (x, y, mirror)}."""
        mx, my = self.margin
        h = self.canvas.height
        where = {}
        for j, row in enumerate(self.rows):
            mirror = j % 2 == 1
            y = my + ((j + 1) * h if mirror else j * h)
            x = mx
            for inst in row:
                lay.place(self._lays[inst.cell], x, y, mirror_y=mirror)
                where[inst.name] = (x, y, mirror)
                x += self._cells[inst.cell].width
        return where

    @staticmethod
    def _xform(r: Rect, at) -> Rect:
        x, y, mirror = at
        s = rules().snap
        if mirror:
            return Rect(s(x + r.x0), s(y - r.y1), s(x + r.x1), s(y - r.y0))
        return Rect(s(x + r.x0), s(y + r.y0), s(x + r.x1), s(y + r.y1))

    def _inst_pin(self, inst: Inst, pin: str, where) -> tuple[str, Rect]:
        shapes = [(m, r) for m, r in self._lays[inst.cell].pins.get(pin, []) if m == "Metal2"]
        if not shapes:
            raise ValueError(f"{self.name}: {inst.cell} has no Metal2 pin {pin}")
        m, r = shapes[0]
        return m, self._xform(r, where[inst.name])

    def _cell_obstacles(self, where) -> list[Shape]:
        """Every Metal2/Via2/Metal3 shape of the placed slices, with its net where known (a pin
        shape, or a shape inside one), else unknown (None)."""
        out = []
        by_name = {i.name: i for i in self.insts}
        for name, at in where.items():
            inst = by_name[name]
            lay = self._lays[inst.cell]
            pins = [(inst.conns.get(p, p if p in ("VDD", "VSS") else None), m, r)
                    for p, shapes in lay.pins.items() for m, r in shapes]
            for layer in ("Metal2", "Via2", "Metal3"):
                ln, dt = layers()[f"{layer}.drawing"]
                for poly in lay.cell.get_polygons(depth=None, layer=ln, datatype=dt):
                    (x0, y0), (x1, y1) = poly.bounding_box()
                    r = Rect(x0, y0, x1, y1)
                    net = None
                    for n, m, pr in pins:
                        if m == layer and pr.x0 - 1e-9 <= r.x0 and r.x1 <= pr.x1 + 1e-9 \
                                and pr.y0 - 1e-9 <= r.y0 and r.y1 <= pr.y1 + 1e-9:
                            net = n
                    out.append(Shape(layer, self._xform(r, at), net, f"{name}/{inst.cell}"))
        return out

    # --- power -------------------------------------------------------------------------------
    def _power(self, lay: Layout) -> list[Shape]:
        """Metal2 straps (Via1 arrays onto the rails) and Metal3 straps (Via2 onto the Metal2 strap)."""
        c, (mx, my) = self.canvas, self.margin
        h, H, W = c.height, self.height, self.width
        s = rules().snap
        site = c.site_width
        # Strap width: as wide as a column allows with minimum-width wires on both neighbours.
        w = 2 * (site - drc("M2.a") / 2 - drc("M2.b"))
        if w > drc("M2.e_w"):
            w = 2 * (site - drc("M2.a") / 2 - drc("M2.e"))
        w = math.floor(w / (2 * rules().grid) + 1e-9) * 2 * rules().grid
        shapes = []
        rails = {"VSS": [my + k * h for k in range(0, len(self.rows) + 1, 2)],
                 "VDD": [my + k * h for k in range(1, len(self.rows) + 1, 2)]}
        a, b, e = drc("V1.a"), drc("V1.b"), drc("V1.c1")
        for net in ("VDD", "VSS"):
            x = s(mx + c.column_x(POWER_COLUMNS[net]))
            strap = lay.pin("Metal2", net, x - w / 2, 0, x + w / 2, H)
            shapes.append(Shape("Metal2", strap, net, "strap"))
            # Via1 array on every rail of the net: as many cuts as the rail height holds.
            n = max(1, int(math.floor((2 * c.rail_half - 2 * e + b) / (a + b) + 1e-9)))
            nx_ = max(1, int(math.floor((w - 2 * e + b) / (a + b) + 1e-9)))
            for yr in rails[net]:
                for ix in range(nx_):
                    cx = x - (nx_ - 1) * (a + b) / 2 + ix * (a + b)
                    for iy in range(n):
                        cy = yr - (n - 1) * (a + b) / 2 + iy * (a + b)
                        lay.rect("Via1.drawing", cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)
                # The array joins the strap to the rail (Metal1 of the slices, rail_half about yr).
                lay.promise("Via1", strap.intersect(Rect(strap.x0, yr - c.rail_half, strap.x1, yr + c.rail_half)),
                            nx_ * n, f"{net} strap Via1 array (rail y={yr:g})")
            # Metal3 strap on the net's track of every row, full width, Via2 onto the Metal2 strap.
            from . import devices
            for j in range(len(self.rows)):
                t = c.track_y(POWER_TRACKS[net])
                y = s(my + ((j + 1) * h - t if j % 2 == 1 else j * h + t))
                m3 = lay.pin("Metal3", net, 0, y - drc("M3.a") / 2, W, y + drc("M3.a") / 2)
                shapes.append(Shape("Metal3", m3, net, "strap"))
                m2p, m3p = devices.via2(lay, x, y)
                v = drc("V2.a") / 2
                shapes += [Shape("Metal2", m2p, net, "strap"), Shape("Metal3", m3p, net, "strap"),
                           Shape("Via2", Rect(s(x - v), s(y - v), s(x + v), s(y + v)), net, "strap")]
        return shapes

    # --- the layout --------------------------------------------------------------------------
    def pin_length(self) -> float:
        """Length of a Metal2 edge pin: the kit's minimum Metal2 area at minimum width."""
        return rules().snap_up(drc("M2.d") / drc("M2.a"))

    def router(self, lay: Layout | None = None) -> tuple[Router, dict]:
        """Place slices and straps into ``lay`` and route every net; returns the router and the
        edge-pin terminals {net: (x, side)}."""
        lay = lay if lay is not None else Layout(self.name)
        where = self._place(lay)
        power = self._power(lay)
        mx, my = self.margin
        ncols = round(self.row_width / self.canvas.site_width)
        grid = Grid.for_rows(self.canvas, mx, my, ncols, [j % 2 == 1 for j in range(len(self.rows))],
                             0.0, self.height)
        rt = Router(grid, self._cell_obstacles(where) + power)
        by_name = {i.name: i for i in self.insts}
        nets = []
        for net, members in self.internal_nets().items():
            if net in {p.net for p in self.io}:
                continue
            terms = [rt.pin(f"{i}.{p}", *self._inst_pin(by_name[i], p, where)) for i, p in members]
            nets.append((net, terms))
        edges = {}
        for p in self.io:
            inst = by_name[p.inst]
            m, r = self._inst_pin(inst, p.pin, where)
            edges[p.net] = (r.cx, p.side)
            terms = [rt.edge(f"{self.name}.{p.net} ({p.side} edge)", r.cx, p.side)]
            for i, q in self.internal_nets()[p.net]:
                terms.append(rt.pin(f"{i}.{q}", *self._inst_pin(by_name[i], q, where)))
            nets.append((p.net, terms))
        rt.route_all(nets)
        return rt, edges

    def layout(self) -> Layout:
        lay = Layout(self.name)
        rt, edges = self.router(lay)
        rt.draw(lay)
        L, hw = self.pin_length(), drc("M2.a") / 2
        for p in self.io:
            x, side = edges[p.net]
            y0, y1 = (0.0, L) if side == "bottom" else (self.height - L, self.height)
            run = [s.rect for s in rt.routes[p.net].shapes if s.layer == "Metal2"
                   and s.rect.x0 <= x - hw + 1e-9 and s.rect.x1 >= x + hw - 1e-9
                   and s.rect.y0 <= y0 + 1e-9 and s.rect.y1 >= y1 - 1e-9]
            if not run:
                raise RouteError(f"net {p.net}: route does not cover its edge pin {x},{y0}..{y1}")
            pr = lay.pin("Metal2", p.net, x - hw, y0, x + hw, y1)
            rt.add_obstacle("Metal2", pr, p.net, "edge pin")
        problems = check_layout(rt, lay)
        if problems:
            raise RouteError(f"{self.name}: drawn geometry fails the short check: " + "; ".join(problems[:5]))
        lay.rect("prBoundary.boundary", 0, 0, self.width, self.height)
        return lay

    def write_lef(self, path) -> Path:
        from .views.lef import write_block_lef
        lay = self.layout()
        uses = {"VDD": "power", "VSS": "ground"}
        pins = [(n, d, uses.get(n, "signal"), lay.pins.get(n, [])) for n, d in self.pins]
        return write_block_lef(self.name, lay, self.width, self.height, pins, path)

    def write_views(self, folder: Path | None = None) -> list[Path]:
        d = Path(folder) if folder else MACROS_DIR / self.name
        return [self.write_lef(d / f"{self.name}.lef"), self.write_cdl(d / f"{self.name}.cdl"),
                self.write_verilog(d / f"{self.name}.v")]


def eras_blk_inv() -> Macro:
    """Two bit rows (row 1 mirrored onto the shared VDD rail), each: tap, inverter, inverter.
    Row r: in<r> -> X<r>_1 (A -> Y = mid<r>) -> X<r>_2 (A -> Y) -> out<r>."""
    rows, io = [], []
    for r in range(2):
        rows.append([Inst(f"X{r}_0", "eras_tap", {}),
                     Inst(f"X{r}_1", "eras_inv_1", {"A": f"in{r}", "Y": f"mid{r}"}),
                     Inst(f"X{r}_2", "eras_inv_1", {"A": f"mid{r}", "Y": f"out{r}"})])
        side = "bottom" if r == 0 else "top"
        io.append(IO(f"in{r}", "input", f"X{r}_1", "A", side))
        io.append(IO(f"out{r}", "output", f"X{r}_2", "Y", side))
    io.sort(key=lambda p: (p.direction != "input", p.net))
    return Macro("eras_blk_inv", rows, io)


MACROS = {"eras_blk_inv": eras_blk_inv}


def main(argv: list[str] | None = None) -> int:
    """``python -m eras.macro [NAME...] [--out DIR]``: write macros/<name>/<name>.lef, .cdl and .v."""
    import argparse
    p = argparse.ArgumentParser(prog="python -m eras.macro", description=main.__doc__)
    p.add_argument("names", nargs="*", default=sorted(MACROS), metavar="NAME")
    p.add_argument("--out", type=Path, default=MACROS_DIR, help="folder of <name>/ views")
    a = p.parse_args(argv)
    for n in a.names:
        for f in MACROS[n]().write_views(a.out / n):
            print(f)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
