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


def count_devices(cir: Path) -> int:
    n = 0
    for line in cir.read_text().splitlines():
        if re.match(r"^\s*M", line, re.I):
            n += 1
    return n


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, expected: int) -> LvsResult:
    run_dir = Path(run_dir)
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
    devices = count_devices(cirs[0]) if cirs else 0
    return LvsResult(match, devices, expected, log)
