"""The kit's LVS (run_lvs.py, deep mode).

The runner exits 0 even when the netlists differ, and an empty extraction can
match an empty schematic, so a pass needs the log's match line *and* the
expected number of devices in the extracted netlist.
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..kit import get_kit

MATCH = "Congratulations! Netlists match."


@dataclass
class LvsResult:
    match: bool
    devices: int
    expected: int
    log: Path

    @property
    def ok(self) -> bool:
        return self.match and self.devices == self.expected

    def __str__(self) -> str:
        return (f"{'match' if self.match else 'MISMATCH'}, {self.devices} devices extracted "
                f"(expected {self.expected}), log {self.log}")


def count_devices(cir: Path, top: str | None = None) -> int:
    """Transistors in a (hierarchical) SPICE netlist, flattened through its X instances."""
    subs: dict[str, list[str]] = {}
    cur = None
    lines = []
    for raw in cir.read_text().splitlines():  # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        key = tok[0].upper()
        if key == ".SUBCKT":
            cur = tok[1]
            subs[cur] = []
        elif key.startswith(".ENDS"):
            cur = None
        elif cur is not None:
            subs[cur].append(line)
    memo: dict[str, int] = {}

    def count(name: str) -> int:
        if name not in memo:
            n = 0
            for line in subs.get(name, []):
                tok = line.split()
                if tok[0][0] in "Mm":
                    n += 1
                elif tok[0][0] in "Xx":
                    cell = [t for t in tok[1:] if "=" not in t][-1]
                    n += count(cell) if cell in subs else 0
            memo[name] = n
        return memo[name]

    if top is None:  # the subcircuit that nobody instantiates
        used = {t for body in subs.values() for l in body for t in l.split()[1:]}
        tops = [s for s in subs if s not in used]
        top = tops[0] if tops else next(iter(subs), "")
    return count(top)


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, expected: int) -> LvsResult:
    # the deck runs in run_dir: every path it is given must be absolute
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(get_kit().lvs_script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = run_dir / "eras_lvs.log"
    log.write_text(proc.stdout + proc.stderr)
    text = proc.stdout + proc.stderr
    for f in run_dir.glob("*.log"):
        if f != log:
            text += f.read_text(errors="replace")
    match = MATCH in text and "Netlists don't match" not in text
    cirs = sorted(run_dir.glob("*_extracted.cir"))
    devices = count_devices(cirs[0], top) if cirs else 0
    return LvsResult(match, devices, expected, log)
