"""Parasitic extraction with Magic (the kit's magicrc): a SPICE subcircuit with wiring capacitance."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from ..kit import get_kit

SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract path {run}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p {run} -o {out}
quit -noprompt
"""


def extract(gds: Path, top: str, run_dir: Path) -> Path:
    """Extract ``top`` from ``gds``; returns ``run_dir/<top>.pex.spice`` (devices + coupling/ground caps)."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic not found on PATH (needed for parasitic extraction)")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}.pex.spice"
    tcl = run_dir / "extract.tcl"
    tcl.write_text(SCRIPT.format(gds=Path(gds).resolve(), top=top, run=run_dir, out=out))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(get_kit().root.parent))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(get_kit().magicrc), str(tcl)],
                          capture_output=True, text=True, cwd=run_dir, env=env, stdin=subprocess.DEVNULL)
    (run_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.is_file():
        raise RuntimeError(f"magic extraction of {top} failed (log {run_dir / 'magic.log'})")
    return out
