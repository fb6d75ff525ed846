"""The kit's DRC (run_drc.py, full deck, --no_density) on one GDS."""
from __future__ import annotations

import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from ..kit import get_kit
from . import rundir


@dataclass
class DrcResult:
    clean: bool
    violations: dict[str, int]
    log: Path

    def __str__(self) -> str:
        return "clean" if self.clean else f"violations {self.violations} (log {self.log})"


def _count(lyrdb: Path) -> dict[str, int]:
    root = ET.parse(lyrdb).getroot()
    counts: dict[str, int] = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip("'\"")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def run_drc(gds: Path, top: str, run_dir: Path, mp: int = 1, threads: int = 1) -> DrcResult:
    """Run the kit deck in an emptied ``run_dir``; clean only if it exits 0 and writes a report in
    this run that has no item.  ``threads``: KLayout threads of the deck (run_drc.py's
    --density_thr, which defaults to every core: on a large array that crashed or hung KLayout's
    threaded workers, one thread did not)."""
    gds = Path(gds).resolve()
    run_dir = rundir.fresh(run_dir, gds)  # the deck runs in run_dir; nothing of an earlier run is read
    cmd = [sys.executable, str(get_kit().drc_script), f"--path={gds}", f"--topcell={top}",
           "--no_density", f"--run_dir={run_dir}", f"--mp={mp}", f"--density_thr={threads}"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = run_dir / "eras_drc.log"
    log.write_text(proc.stdout + proc.stderr)
    dbs = rundir.written(run_dir, "*.lyrdb")
    if not dbs:
        return DrcResult(False, {"no report written": 1}, log)
    counts: dict[str, int] = {}
    for db in dbs:
        for k, v in _count(db).items():
            counts[k] = counts.get(k, 0) + v
    m = re.search(r"Violated rules are : \{([^}]*)\}", proc.stdout + proc.stderr)
    if m and m.group(1).strip() and not counts:
        counts["reported by log"] = 1
    if proc.returncode != 0 and not counts:
        counts[f"run_drc.py exit {proc.returncode}"] = 1
    return DrcResult(proc.returncode == 0 and not counts, counts, log)


BATCH_TOP = "eras_drc_batch"
BATCH_GAP_UM = 20.0   # between placed layouts: past every rule's reach, so no marker joins two of them


def batch_gds(items: list[tuple[str, Path, str]], out: Path) -> dict[str, tuple[str, set[str], tuple]]:
    """One GDS for ``items`` ((label, GDS, its top cell)): a top cell BATCH_TOP with each layout's
    cell tree copied in (a cell renamed where its name is taken) and placed in a row, BATCH_GAP_UM
    apart.  Returns {label: (its top cell in the batch, every cell of its tree, its placed box in um
    (x0, y0, x1, y1))}, for attributing markers."""
    import klayout.db as kdb
    names = [n for n, _, _ in items]
    if len(set(names)) != len(names):
        raise ValueError(f"DRC batch: a label given twice in {names}")
    batch = kdb.Layout()
    batch.dbu = 0.001
    top = batch.create_cell(BATCH_TOP)
    placed: dict[str, tuple[str, set[str], tuple]] = {}
    x = 0.0
    for name, gds, top_name in items:
        src = kdb.Layout()
        src.read(str(gds))
        if src.cell(top_name) is None:
            raise ValueError(f"DRC batch: no cell {top_name} in {gds}")
        if abs(src.dbu - batch.dbu) > 1e-12:
            raise ValueError(f"DRC batch: {gds} has dbu {src.dbu}, not {batch.dbu}")
        cell = batch.create_cell(name)
        cell.copy_tree(src.cell(top_name))
        box = cell.dbbox()
        if box.empty():
            raise ValueError(f"DRC batch: {name} in {gds} is empty")
        dx, dy = x - box.left, -box.bottom
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(dx, dy)))
        tree = {batch.cell(i).name for i in cell.called_cells()} | {cell.name}
        placed[name] = (cell.name, tree, (x, 0.0, x + box.width(), box.height()))
        x += box.width() + BATCH_GAP_UM
    batch.write(str(out))
    return placed


def _marker_points(item: ET.Element) -> list[tuple[float, float]]:
    text = " ".join(v.text or "" for v in item.iter("value"))
    return [(float(a), float(b)) for a, b in re.findall(r"(-?\d+(?:\.\d*)?(?:e-?\d+)?),(-?\d+(?:\.\d*)?(?:e-?\d+)?)", text)]


def run_drc_batch(items: list[tuple[str, Path, str]], run_dir: Path, mp: int = 1,
                  threads: int = 1) -> dict[str, DrcResult]:
    """The kit deck once over several layouts (``batch_gds``): {label: DrcResult}, each marker counted
    for the layout whose cell tree holds the marker's cell, or, for a marker on the batch's top cell,
    whose placed box holds all its points.  A marker that is neither (or a run that did not finish)
    counts against every layout.  The deck starts once, where a run a layout starts it each time."""
    run_dir = Path(run_dir).resolve()
    for _, gds, _ in items:
        if not Path(gds).is_file():
            raise FileNotFoundError(f"input missing: {gds}")
    work = run_dir.parent / f"{run_dir.name}.input"
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{BATCH_TOP}.gds"
    placed = batch_gds(items, gds)
    whole = run_drc(gds, BATCH_TOP, run_dir, mp, threads)
    counts: dict[str, dict[str, int]] = {n: {} for n in placed}
    stray: dict[str, int] = {}
    dbs = rundir.written(run_dir, "*.lyrdb")
    owner_of_cell = {c: n for n, (_, tree, _) in placed.items() for c in tree}
    for db in dbs:
        for item in ET.parse(db).getroot().iter("item"):
            cat = (item.findtext("category") or "").strip("'\"")
            cell = (item.findtext("cell") or "").strip("'\"")
            owner = owner_of_cell.get(cell)
            if owner is None and cell == BATCH_TOP:
                pts = _marker_points(item)
                inside = [n for n, (_, _, (x0, y0, x1, y1)) in placed.items()
                          if pts and all(x0 - 1e-6 <= px <= x1 + 1e-6 and y0 - 1e-6 <= py <= y1 + 1e-6 for px, py in pts)]
                owner = inside[0] if len(inside) == 1 else None
            if owner is None:
                stray[f"{cat} (marker not in one layout)"] = stray.get(f"{cat} (marker not in one layout)", 0) + 1
            else:
                counts[owner][cat] = counts[owner].get(cat, 0) + 1
    # the run's own verdict items that no report holds (no report, an exit code, a log line)
    unreported = {k: v for k, v in whole.violations.items()
                  if k in ("no report written", "reported by log") or k.startswith("run_drc.py exit")}
    if not whole.clean and not any(counts.values()) and not stray and not unreported:
        unreported = {"batch run not clean, no marker attributed": 1}
    out = {}
    for n in placed:
        v = {**counts[n], **stray, **unreported}
        out[n] = DrcResult(not v, v, whole.log)
    return out
