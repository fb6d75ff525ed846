"""The shared checks every test calls: build, DRC, LVS on a target, each returning its result."""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from eras import kit
from eras.signoff import targets
from eras.signoff.drc import DrcResult, run_drc, run_drc_batch
from eras.signoff.lvs import LvsResult, read_subckts, run_lvs


def drc(name: str, work: Path, gds: Path | None = None) -> DrcResult:
    """Kit DRC on ``name`` built from source (or on ``gds``, a damaged copy)."""
    t = targets.prepare(name, work / "drc" / name) if gds is None else None
    run = work / "drc" / name / ("run" if gds is None else f"run_{gds.stem}")
    return run_drc(gds or t.gds, name, run)


def drc_all() -> dict[str, DrcResult]:
    """Kit DRC of every cell and abutment array built from source, in one run of the kit deck over
    all of them (``run_drc_batch``: each marker counted for the layout it lies in), once a
    ``make test`` (tests/session_cache.py): the deck's start-up, most of a small cell's DRC time,
    is paid once instead of once a layout."""
    import session_cache
    from eras import arrays, cells

    def compute(folder: Path) -> dict[str, DrcResult]:
        items = []
        for n in [*cells.CELLS, *arrays.ARRAYS]:
            t = targets.prepare(n, folder / "built" / n)
            items.append((n, t.gds, n))
        return run_drc_batch(items, folder / "run")
    return session_cache.once("drc_batch", compute)


def lvs(name: str, work: Path, gds: Path | None = None, cdl: Path | None = None,
        tag: str = "run") -> LvsResult:
    """Kit LVS on ``name`` built from source; ``gds``/``cdl`` substitute damaged copies."""
    t = targets.prepare(name, work / "lvs" / name)
    return run_lvs(gds or t.gds, cdl or t.cdl, name, work / "lvs" / name / tag, t.devices)


def verb(*argv) -> tuple[int, str]:
    """``eras VERB ...`` in this process: (exit code, what it printed on stdout and stderr)."""
    import contextlib
    import io

    from eras.cli import main
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        rc = main([str(a) for a in argv])
    return rc, out.getvalue()


def pex(name: str, work: Path, gds: Path | None = None, tag: str = "run") -> Path:
    """Magic extraction of ``name`` built from source (or of ``gds``), checked against its schematic."""
    from eras.signoff.pex import extract
    t = targets.prepare(name, work / "pex" / name)
    return extract(gds or t.gds, name, work / "pex" / name / tag, t.cdl)


# --- abutment arrays, read back from the GDS (not from the generator's rows) ---------------------

@dataclass(frozen=True)
class Placed:
    """One slice of an array as the GDS places it: its placement boundary in the array (database
    units), its orientation in its row (MY: mirrored about its own y axis) and whether it is
    mirrored about its x axis (MX, the shared-rail rows)."""
    cell: str
    orient: str
    flip_y: bool
    box: tuple[int, int, int, int]
    dbu: float

    @property
    def centre(self) -> tuple[float, float]:
        """Centre of the placement boundary, um."""
        return (self.box[0] + self.box[2]) / 2 * self.dbu, (self.box[1] + self.box[3]) / 2 * self.dbu

    @property
    def width(self) -> float:
        return (self.box[2] - self.box[0]) * self.dbu


def array_rows(gds: Path, top: str) -> list[list[list[Placed]]]:
    """The top cell's slices grouped into rows (by the y-span of their placement boundary, bottom
    row first) and each row into runs of abutting slices, left to right: a gap or an overlap
    between two slices ends a run, so only slices that touch count as neighbours."""
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*kit.layers()["prBoundary.boundary"])
    rows: dict[tuple[int, int], list[Placed]] = {}
    for inst in ly.cell(top).each_inst():
        t = inst.dcplx_trans
        b = inst.cell.bbox_per_layer(li).transformed(inst.trans)
        if b.empty():
            raise ValueError(f"{top}: instance of {inst.cell.name} has no placement boundary")
        flip_x = t.trans(kdb.DPoint(1, 0)).x < t.trans(kdb.DPoint(0, 0)).x
        flip_y = t.trans(kdb.DPoint(0, 1)).y < t.trans(kdb.DPoint(0, 0)).y
        p = Placed(inst.cell.name, "MY" if flip_x else "R0", flip_y, (b.left, b.bottom, b.right, b.top), ly.dbu)
        rows.setdefault((b.bottom, b.top), []).append(p)
    out = []
    for key in sorted(rows):
        runs: list[list[Placed]] = []
        for p in sorted(rows[key], key=lambda p: p.box[0]):
            if runs and runs[-1][-1].box[2] == p.box[0]:
                runs[-1].append(p)
            else:
                runs.append([p])
        out.append(runs)
    return out


def pair_problems(gds: Path, top: str, names: list[str]) -> list[str]:
    """What an array that sets every slice of ``names`` beside every other lacks: each ordered pair
    of (cell, R0 | MY) nodes, a node beside itself included, as left/right neighbours that abut in
    a row; and rows alternately unmirrored and MX (sharing their rails), every slice of a row alike."""
    rows = array_rows(gds, top)
    nodes = [(n, o) for n in names for o in ("R0", "MY")]
    seen = {((a.cell, a.orient), (b.cell, b.orient)) for row in rows for run in row for a, b in zip(run, run[1:])}
    bad = [f"{a[0]} {a[1]} is never left of {b[0]} {b[1]}" for a in nodes for b in nodes if (a, b) not in seen]
    for j, row in enumerate(rows):
        flips = {p.flip_y for run in row for p in run}
        if flips != {j % 2 == 1}:
            bad.append(f"row {j}: slices {'MX' if j % 2 else 'unmirrored'} expected, found MX = {sorted(flips)}")
    return bad


def vddv_problems(gds: Path, top: str, cdl: Path) -> list[str]:
    """The VDDV nets of an array against its GDS: every run of abutting gated slices in a row (a slice
    is gated when its cell carries a VDDV label on Metal3) has one VDDV net of its own in the composed
    CDL and exactly one top-cell Metal3 label of that name over the run; an ungated slice is on no
    VDDV net.  CDL instance X<row>_<slot> is the slot-th slice of the row, counted left to right."""
    ly = kdb.Layout()
    ly.read(str(gds))
    text = ly.find_layer(*kit.layers()["Metal3.text"])

    def labels(cell) -> list[tuple[str, int, int]]:
        if text is None:
            return []
        return [(s.text.string, s.text.x, s.text.y) for s in cell.shapes(text).each() if s.is_text()]
    gated = {c.name for c in ly.each_cell() if any(t == "VDDV" for t, _, _ in labels(c))}
    top_labels = labels(ly.cell(top))
    subs = read_subckts(cdl)
    insts = {tok[0]: tok for tok in subs[top][1]}
    bad, used = [], set()

    def vddv_of(j: int, i: int, p: Placed) -> str | None:
        tok = insts.get(f"X{j}_{i}")
        if tok is None or tok[-1] != p.cell:
            bad.append(f"row {j} slice {i} is {p.cell}, the CDL has {tok and tok[-1]}")
            return None
        nets = dict(zip(subs[p.cell][0], tok[1:-1]))
        return nets.get("VDDV") or next((n for n in tok[1:-1] if n.startswith("VDDV")), None)

    for j, row in enumerate(array_rows(gds, top)):
        i = 0
        for run in row:
            for is_gated, group in itertools.groupby(run, key=lambda p: p.cell in gated):
                group = list(group)
                nets = [vddv_of(j, i + k, p) for k, p in enumerate(group)]
                if not is_gated:
                    bad += [f"X{j}_{i + k} ({p.cell}, ungated) is on {n}" for k, (p, n) in enumerate(zip(group, nets)) if n]
                elif len(set(nets)) != 1 or None in nets:
                    bad.append(f"row {j}: gated slices {i}..{i + len(group) - 1} are on VDDV nets {nets}, not one")
                else:
                    net = nets[0]
                    if net in used:
                        bad.append(f"row {j}: {net} also serves another run of gated slices")
                    used.add(net)
                    x0, y0, x1, y1 = group[0].box[0], group[0].box[1], group[-1].box[2], group[0].box[3]
                    on = [t for t, x, y in top_labels if t == net and x0 <= x <= x1 and y0 <= y <= y1]
                    if len(on) != 1:
                        bad.append(f"row {j}: {len(on)} top-cell labels {net} over gated slices {i}..{i + len(group) - 1}, not one")
                i += len(group)
    extra = sorted({t for t, _, _ in top_labels if t.startswith("VDDV")} - used)
    if extra:
        bad.append(f"top-cell VDDV labels over no run of gated slices: {extra}")
    return bad


# --- the stated DC test of a cell without devices (fill), instead of LVS -------------------------

def fill_dc(name: str, work: Path, gds: Path | None = None, tag: str = "run") -> list[str]:
    """A cell with no devices holds VDD and VSS apart.  Stated test, on the Magic extraction of
    ``name`` built from source (or of ``gds``):

    1. the extraction carries VDD and VSS as two ports (eras.signoff.pex refuses it otherwise: a
       short merges the two nets and one port name is lost);
    2. it holds no element but capacitance (no device, no resistor: nothing conducts at DC);
    3. at every corner of the signoff spec, ngspice's operating point with VDD at the corner's
       voltage and VSS at 0 draws at most char_checks.TAP_MAX_SUPPLY_A from VDD, in either direction.
    """
    from char_checks import TAP_MAX_SUPPLY_A
    from eras.char import bench
    from eras.char import spec as cspec
    try:
        net = pex(name, work, gds=gds, tag=tag)
    except RuntimeError as e:
        return [f"{name}: {e}"]
    _, body = read_subckts(net)[name]
    bad = [f"{name}: {tok[0]} ({' '.join(tok[1:])}) in the extraction conducts at DC"
           for tok in body if not tok[0].upper().startswith("C")]
    dut = bench.Dut.from_netlist(net, name)
    for corner, c in cspec.corners().items():
        i = bench.simulate_leakage(dut, c, {}, work / "dc" / name / tag / corner) * 1e-12 / c.vdd
        if abs(i) > TAP_MAX_SUPPLY_A:
            bad.append(f"{name} {corner}: VDD draws {i:.3g} A at {c.vdd:g} V (limit {TAP_MAX_SUPPLY_A:g} A)")
    return bad


# --- static output levels of a logic cell (the full adder's sizing rule) --------------------------

def dc_levels(name: str, corner: str, work: Path, netlist: Path | None = None) -> list[str]:
    """Every output of ``name``'s Magic extraction (or of ``netlist``), at every input state, sits
    within 1 % of VDD of the rail its function gives (``char_checks.at_rail``; ngspice operating
    point at ``corner``)."""
    from char_checks import at_rail
    from eras import cells
    from eras.char import bench, logic
    from eras.char import spec as cspec
    c, cn = cells.get(name), cspec.corners()[corner]
    net = netlist or pex(name, work, tag="dc_levels")
    dut = bench.Dut.from_netlist(net, name, tuple(p.name for p in c.pins if p.use in ("power", "nwell")),
                                 tuple(p.name for p in c.pins if p.use == "ground"))
    bad = []
    for st in logic.states(c.inputs):
        src = "".join(f"VS_{p} {dut.node(p)} 0 {cn.vdd * v:g}\n" for p, v in st.items())
        lets = "\n".join(f"let v_{o.lower()} = v({dut.node(o)})\nprint v_{o.lower()}" for o in c.outputs)
        deck = bench.header(cn, dut, f"dc levels {name} {st}") + src + bench.control(f"op\n{lets}")
        tag = "".join(map(str, st.values()))
        r = bench.run_deck(deck, Path(work) / "dc_levels" / name / corner / Path(net).stem / tag)
        for o, fn in c.functions.items():
            want = logic.evaluate(logic.parse(fn), st)
            got = r[f"v_{o.lower()}"]
            if not at_rail(got, cn.vdd, want):
                bad.append(f"{name} {corner} {logic.when_string(st)}: {o} = {got:.4g} V, rail {cn.vdd * want:g} V")
    return bad
