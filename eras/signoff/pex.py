"""Parasitic extraction with Magic (the kit's magicrc): a SPICE subcircuit with wiring capacitance.

Magic extracts whatever the layout holds without complaint: a cell whose NWell is missing comes
out with VDD and VSS gone and one device short.  So an extraction is accepted only when its
netlist carries every port of the schematic and the schematic's number of transistors (gate
fingers: Magic extracts a finger as a device, so a CDL line counts ``m`` x ``ng``).
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from ..kit import get_kit
from . import rundir
from .lvs import count_devices, read_subckts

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


def against_schematic(net: Path, top: str, schematic: Path) -> list[str]:
    """What the extracted ``net`` lacks against ``.SUBCKT top`` of ``schematic``: ports, transistors."""
    want = read_subckts(schematic)
    if top not in want:
        return [f"schematic {schematic} has no .SUBCKT {top}"]
    got = {k.lower(): v for k, v in read_subckts(net).items()}
    if top.lower() not in got:
        return [f"extracted netlist {net} has no .subckt {top}"]
    ports = {p.upper() for p in got[top.lower()][0]}
    bad = [f"port {p} of the schematic missing from the extracted netlist (open or shorted to another)"
           for p in want[top][0] if p.upper() not in ports]
    n_want, n_got = count_devices(schematic, top, fingers=True), count_devices(net, top, fingers=True)
    if n_got != n_want:
        bad.append(f"{n_got} transistors extracted, the schematic has {n_want}")
    return bad


def extract(gds: Path, top: str, run_dir: Path, schematic: Path) -> Path:
    """Extract ``top`` from ``gds`` in an emptied ``run_dir``; returns ``run_dir/<top>.pex.spice``
    (devices + coupling/ground caps) once it carries every port and transistor of ``schematic``."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic not found on PATH (needed for parasitic extraction)")
    gds, schematic = Path(gds).resolve(), Path(schematic).resolve()
    run_dir = rundir.fresh(run_dir, gds, schematic)
    out = run_dir / f"{top}.pex.spice"
    tcl = run_dir / "extract.tcl"
    tcl.write_text(SCRIPT.format(gds=gds, top=top, run=run_dir, out=out))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(get_kit().root.parent))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(get_kit().magicrc), str(tcl)],
                          capture_output=True, text=True, cwd=run_dir, env=env, stdin=subprocess.DEVNULL)
    (run_dir / "magic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or out not in rundir.written(run_dir, out.name):
        raise RuntimeError(f"magic extraction of {top} failed (log {run_dir / 'magic.log'})")
    bad = against_schematic(out, top, schematic)
    if bad:
        raise RuntimeError(f"magic extraction of {top} does not carry its schematic {schematic.name}: "
                           f"{'; '.join(bad)} (netlist {out})")
    return out
