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
from . import rundir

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


# The kit's MOS devices as a netlist names them: KLayout writes M lines, Magic X lines with the
# device as the subcircuit name.
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)


def _params(tok: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}


def _mult(value: str | None) -> int:
    try:
        return max(1, round(float(value))) if value is not None else 1
    except ValueError:
        return 1


def read_subckts(cir: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """``{name: (ports, [instance tokens...])}`` of a SPICE/CDL file, continuation lines joined."""
    subs: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    lines: list[str] = []
    for raw in Path(cir).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].upper()
        if key == ".SUBCKT" and len(tok) > 1:
            cur = tok[1]
            subs[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif key.startswith(".ENDS"):
            cur = None
        elif cur is not None and not key.startswith("."):
            subs[cur][1].append(tok)
    return subs


def count_devices(cir: Path, top: str | None = None, fingers: bool = False) -> int:
    """Transistors in a (hierarchical) SPICE netlist, flattened through its X instances.

    ``fingers``: count gate fingers (``m`` x ``ng``/``nf`` of each device line), the way Magic
    extracts a multi-finger device (one device a finger); otherwise one per device line, the way
    the kit's LVS reports them."""
    subs = read_subckts(cir)
    memo: dict[str, int] = {}

    def count(name: str) -> int:
        if name not in memo:
            n = 0
            for tok in subs.get(name, ([], []))[1]:
                names = [t for t in tok[1:] if "=" not in t]
                kind = tok[0][0].upper()
                cell = names[-1] if names else ""
                if kind == "M" or (kind == "X" and cell not in subs and MOS.fullmatch(cell)):
                    p = _params(tok)
                    n += _mult(p.get("m")) * _mult(p.get("ng", p.get("nf"))) if fingers else 1
                elif kind == "X" and cell in subs:
                    n += count(cell) * (_mult(_params(tok).get("m")) if fingers else 1)
            memo[name] = n
        return memo[name]

    if top is None:  # the subcircuit that nobody instantiates
        used = {t for _, body in subs.values() for tok in body for t in tok[1:]}
        tops = [s for s in subs if s not in used]
        top = tops[0] if tops else next(iter(subs), "")
    return count(top)


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, expected: int) -> LvsResult:
    """Run the kit deck in an emptied ``run_dir``; the verdict reads only this run's log and
    extracted netlist."""
    # the deck runs in run_dir: every path it is given must be absolute
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    run_dir = rundir.fresh(run_dir, gds, cdl)
    if top not in read_subckts(cdl):
        raise ValueError(f"schematic {cdl} has no .SUBCKT {top}")
    cmd = [sys.executable, str(get_kit().lvs_script), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = run_dir / "eras_lvs.log"
    log.write_text(proc.stdout + proc.stderr)
    text = proc.stdout + proc.stderr
    for f in rundir.written(run_dir, "*.log"):
        if f != log:
            text += f.read_text(errors="replace")
    match = MATCH in text and "Netlists don't match" not in text
    cirs = rundir.written(run_dir, "*_extracted.cir")
    devices = count_devices(cirs[0], top) if cirs else 0
    return LvsResult(match, devices, expected, log)
