"""``eras block --run-dir DIR [--design NAME|all] [--jobs N]``: the OpenROAD blocks, and their sign-off.

Two blocks, each run by OpenROAD-flow-scripts from its own design config (``Design``):

- ``eras_block`` (flow/config.mk, flow/src/eras_block.v): sg13g2_stdcell flops driving the inputs
  of the hard macro ``eras_blk`` (two inverter rows and a 2-bit ripple adder) and sampling its outputs;
- ``eras_rows`` (flow/rows/config.mk, flow/src/eras_rows.v): a structural netlist of every ERAS
  row cell (eras.cells.CELLS), placed in rows of SITE eras_slice and routed; only ERAS views in
  the core, the gated cells' VDDV a supply net and block port of its own.

For each named design this verb, in ``DIR/<design>``,

1. builds from source what the flow merges: the macro GDS into ``macro/`` (its LEF and CDL are the
   committed views in macros/eras_blk/, its Liberty per flow corner the committed one, reduced
   to the macro cell there), or each row cell's GDS into ``cells/`` (LEF and Liberty: the committed
   lib/eras.lef and lib/eras_<corner>.lib; CDL: cells/<name>/<name>.cdl);
2. runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<config> <Design.make_vars>`` in ``orfs/``
   with HOME inside the run folder, ``OMP_WAIT_POLICY=passive`` and ``NUM_CORES=--jobs``; the
   flow's final report runs flow/sta.tcl (STA per corner) and ``write_cdl`` gives 6_final.cdl;
3. signs off a *copy* of ``6_final.gds`` (``signoff/``): the kit DRC (run_drc.py, --no_density)
   and the kit LVS (run_lvs.py, deep) against 6_final.cdl + the masters' CDL (the kit's
   sg13g2_stdcell.cdl and the macro's; or the row cells'), passing only on the match line and
   the expected number of devices.

Nothing from $FLOW_HOME is copied into the repository; what a run needs lives in its folder.
The make environment of a run comes from ``flow_env`` / ``rows_env`` (one ``design_env``).

``check_sdc`` compares a block's SDC with spec/signoff.yaml as OpenSTA holds it: the design linked
(eras_block synthesised by yosys on the kit and macro Liberty; eras_rows as written, on the ERAS
Liberty), the SDC read with every OpenSTA command traced, and the design's constraints written
back by ``write_sdc``.  ``check_flow_settings`` / ``check_rows_flow_settings`` compare a design
config as make evaluates it (ORFS's own Makefile, the run's environment and command line) with
the spec; ``check_flow_liberty_reads`` / ``check_rows_liberty_reads`` what a run read per corner.
Used by tests/test_62_signoff_spec.py, tests/test_60_block.py and tests/test_61_rows_block.py.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
FLOW_DIR = REPO / "flow"
SPEC = REPO / "spec" / "signoff.yaml"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "openroad", "yosys", "klayout")
# the ERAS library the rows block reads: eras.lef and eras_<corner>.lib (committed views)
LIB_DIR = REPO / "lib"


@dataclass(frozen=True)
class Design:
    """One OpenROAD block of this repository."""
    name: str                     # DESIGN_NAME: the top cell
    config: Path                  # its ORFS design config (DESIGN_DIR is the config's folder)
    spec_key: str                 # its section of spec/signoff.yaml
    files: tuple                  # (make variable, repository file it must name), checked
    # Given on make's command line: platform settings that the platform's config.mk assigns with
    # '=' after reading the design config, so the design config cannot set them.
    make_vars: tuple = ()

    @property
    def design_dir(self) -> Path:
        return self.config.parent

    def make_command(self, home: Path, *targets: str) -> list[str]:
        return (["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={self.config}"]
                + [f"{k}={v}" for k, v in self.make_vars] + list(targets))


BLOCK = Design("eras_block", FLOW_DIR / "config.mk", "flow", (
    ("SDC_FILE", "flow/constraint.sdc"), ("VERILOG_FILES", "flow/src/eras_block.v"),
    ("LAYER_PARASITICS_FILE", "flow/setRC.tcl"), ("POST_FINAL_REPORT_TCL", "flow/sta.tcl"),
    ("MACRO_PLACEMENT_TCL", "flow/macro_place.tcl"), ("TAPCELL_TCL", "flow/tapcell.tcl"),
    ("PDN_TCL", "flow/pdn.tcl")))
ROWS = Design("eras_rows", FLOW_DIR / "rows" / "config.mk", "rows_flow", (
    ("SDC_FILE", "flow/rows/constraint.sdc"), ("VERILOG_FILES", "flow/src/eras_rows.v"),
    ("SYNTH_NETLIST_FILES", "flow/src/eras_rows.v"), ("LAYER_PARASITICS_FILE", "flow/setRC.tcl"),
    ("POST_FINAL_REPORT_TCL", "flow/sta.tcl"), ("PRE_FLOORPLAN_TCL", "flow/rows/keep.tcl"),
    ("POST_FLOORPLAN_TCL", "flow/rows/ripple.tcl"), ("MAKE_TRACKS", "flow/rows/make_tracks.tcl"),
    ("PDN_TCL", "flow/rows/pdn.tcl")),
    make_vars=(("PLACE_SITE", "eras_slice"), ("TIEHI_CELL_AND_PORT", "eras_tiehi Y"),
               ("TIELO_CELL_AND_PORT", "eras_tielo Y")))
DESIGNS = {d.name: d for d in (BLOCK, ROWS)}
DESIGN = BLOCK.name


# --------------------------------------------------------------------------------------------
# spec
# --------------------------------------------------------------------------------------------
def load_spec(path: Path = SPEC) -> dict:
    spec = yaml.safe_load(Path(path).read_text())
    for d in DESIGNS.values():
        if not isinstance(spec, dict) or d.spec_key not in spec:
            raise ValueError(f"{path}: no '{d.spec_key}' key (design {d.name})")
    return spec


# --------------------------------------------------------------------------------------------
# environment checks
# --------------------------------------------------------------------------------------------
def flow_home(explicit: str | None = None) -> Path:
    home = explicit or os.environ.get("FLOW_HOME")
    if not home:
        raise RuntimeError("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder, e.g. /opt/orfs/flow)")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise RuntimeError(f"FLOW_HOME={home} has no Makefile: not an OpenROAD-flow-scripts flow folder")
    if not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise RuntimeError(f"FLOW_HOME={home} has no platform {PLATFORM}")
    return home


def check_tools() -> None:
    for t in TOOLS:
        if shutil.which(t) is None:
            raise RuntimeError(f"'{t}' not found on PATH (the block flow needs {', '.join(TOOLS)})")


# --------------------------------------------------------------------------------------------
# the macro's views
# --------------------------------------------------------------------------------------------
def _liberty_groups(text: str, kind: str):
    """Yield (name, start, end) of each top-level-in-library ``kind (name) { ... }`` group."""
    for m in re.finditer(rf"\b{kind}\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)\s*\{{", text):
        depth, i = 1, m.end()
        while depth and i < len(text):
            c = text[i]
            if c == "{":
                depth += 1
            elif c == "}":
                depth -= 1
            i += 1
        yield m.group(1), m.start(), i


def macro_liberty_source(macro: str, corner: str, repo: Path = REPO) -> Path | None:
    """The committed Liberty that holds cell ``macro`` at ``corner``, or None."""
    cands = sorted((repo / "macros" / macro).glob(f"*{corner}*.lib")) + sorted((repo / "lib").glob(f"*{corner}*.lib"))
    for c in cands:
        text = c.read_text(errors="replace")
        if any(n == macro for n, _, _ in _liberty_groups(text, "cell")):
            return c
    return None


def extract_macro_liberty(src: Path, macro: str, dst: Path) -> Path:
    """Write ``dst``: the library header of ``src`` with only cell ``macro``, marked dont_use
    (the flow must never map logic onto the macro; it is instantiated by name)."""
    text = src.read_text(errors="replace")
    cells = list(_liberty_groups(text, "cell"))
    mine = [c for c in cells if c[0] == macro]
    if not mine:
        raise ValueError(f"{src}: no cell {macro}")
    head = text[:cells[0][1]]
    _, s, e = mine[0]
    body = text[s:e]
    body = re.sub(r"\{", "{\n    dont_use : true;", body, count=1)
    lib_name = re.search(r"\blibrary\s*\(\s*\"?([A-Za-z0-9_]+)", head)
    if lib_name:
        head = head.replace(lib_name.group(0), lib_name.group(0).replace(lib_name.group(1), f"{lib_name.group(1)}_{macro}"), 1)
    dst.write_text(f"/* {macro} from {src.name}, extracted by eras.block */\n{head}{body}\n}}\n")
    return dst


@dataclass
class MacroViews:
    name: str
    gds: Path
    lef: Path
    cdl: Path
    libs: dict[str, Path]
    lib_sources: dict[str, str]   # corner -> committed source


def committed_macro_views(spec: dict, gds: Path) -> MacroViews:
    """The macro's committed views: LEF and CDL from macros/<name>/, per flow corner the committed
    Liberty that holds the macro cell.  ``gds`` is only named here (``eras block`` builds it)."""
    fl = spec["flow"]
    name = fl["macro"]
    lef = REPO / "macros" / name / f"{name}.lef"
    cdl = REPO / "macros" / name / f"{name}.cdl"
    for p in (lef, cdl):
        if not p.is_file():
            raise FileNotFoundError(f"committed macro view missing: {p}")
    libs, sources = {}, {}
    for corner in fl["corners"]:
        src = macro_liberty_source(name, corner)
        if src is None:  # never time the block around an uncharacterised macro
            raise FileNotFoundError(f"no committed Liberty of {name} at {corner} in macros/{name}/ or lib/ "
                                    f"(run: eras char {name})")
        libs[corner] = src
        sources[corner] = str(src.relative_to(REPO))
    return MacroViews(name, Path(gds), lef, cdl, libs, sources)


def prepare_macro(spec: dict, out: Path) -> MacroViews:
    """Build the macro GDS from source into ``out`` and reduce its committed Liberty of each flow
    corner to the macro cell there (``extract_macro_liberty``)."""
    from . import build
    name = spec["flow"]["macro"]
    out.mkdir(parents=True, exist_ok=True)
    views = committed_macro_views(spec, build.build(name, out))
    views.libs = {corner: extract_macro_liberty(src, name, out / f"{name}__{corner}.lib")
                  for corner, src in views.libs.items()}
    return views


# --------------------------------------------------------------------------------------------
# the row cells' views
# --------------------------------------------------------------------------------------------
@dataclass
class RowsViews:
    lib_dir: Path               # the library LEF (eras.lef) and Liberty (eras_<corner>.lib)
    libs: dict[str, Path]       # flow corner -> Liberty
    gds: list[Path]             # each cell's GDS, built from source
    cdls: list[Path]            # each cell's CDL

    @property
    def lef(self) -> Path:
        return self.lib_dir / "eras.lef"

    @property
    def lib_sources(self) -> dict[str, str]:
        return {c: str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p) for c, p in self.libs.items()}


def rows_liberty(spec: dict, lib_dir: Path | None = None) -> dict[str, Path]:
    """Flow corner of eras_rows -> the ERAS Liberty of that corner (lib/eras_<corner>.lib)."""
    return {c: Path(lib_dir or LIB_DIR) / f"eras_{c}.lib" for c in spec[ROWS.spec_key]["corners"]}


def committed_rows_views(spec: dict, gds_dir: Path, lib_dir: Path | None = None) -> RowsViews:
    """The views eras_rows reads: the committed library LEF and Liberty in ``lib_dir``, each cell's
    committed CDL, and (only named here: ``prepare_rows`` builds them) each cell's GDS in
    ``gds_dir``; every cell of eras.cells.CELLS."""
    from . import cells
    lib_dir = Path(lib_dir or LIB_DIR)
    views = RowsViews(lib_dir, rows_liberty(spec, lib_dir),
                      [Path(gds_dir) / f"{n}.gds" for n in cells.CELLS],
                      [cells.get(n).cdl for n in cells.CELLS])
    for p in [views.lef, *views.libs.values(), *views.cdls]:
        if not p.is_file():
            raise FileNotFoundError(f"committed view missing: {p} (run: eras views all; eras char all)")
    return views


def prepare_rows(spec: dict, out: Path) -> RowsViews:
    """Build every row cell's GDS from source into ``out``; the other views are the committed ones."""
    from . import build
    views = committed_rows_views(spec, out)
    for g in views.gds:
        build.build(g.stem, out)
    return views


# --------------------------------------------------------------------------------------------
# the flow
# --------------------------------------------------------------------------------------------
@dataclass
class FlowRun:
    work: Path          # ORFS WORK_HOME
    results: Path
    reports: Path
    logs: Path
    seconds: float

    @property
    def gds(self) -> Path:
        return self.results / "6_final.gds"

    @property
    def cdl(self) -> Path:
        return self.results / "6_final.cdl"


def stdcell_kind(spec: dict, corner: str) -> str:
    """'typ', 'slow' or 'fast': the kind of the kit Liberty of flow corner ``corner`` (spec
    ``flow.stdcell_lib``).  The platform names its per-corner macro lists after it
    (``ADDITIONAL_<KIND>_LIBS``)."""
    name = spec["flow"].get("stdcell_lib", {}).get(corner)
    m = re.fullmatch(r"sg13g2_stdcell_(typ|slow|fast)_\w+", str(name))
    if not m:
        raise ValueError(f"spec flow.stdcell_lib.{corner}: {name!r} is not a kit sg13g2_stdcell Liberty name")
    return m.group(1)


def macro_lib_vars(spec: dict, libs: dict[str, Path]) -> dict[str, str]:
    """``ERAS_MACRO_LIB_<KIND>`` = the macro's Liberty of each flow corner, KIND being the kind of
    that corner's kit Liberty (flow/config.mk hands it on as ``ADDITIONAL_<KIND>_LIBS``).  The one
    place that maps corners to the macro's Liberty for the flow."""
    out: dict[str, str] = {}
    for corner in spec["flow"]["corners"]:
        var = f"ERAS_MACRO_LIB_{stdcell_kind(spec, corner).upper()}"
        if var in out:
            raise ValueError(f"spec flow.stdcell_lib: two flow corners use {var}")
        if corner not in libs:
            raise ValueError(f"no macro Liberty for flow corner {corner}")
        out[var] = str(libs[corner])
    return out


def design_env(design: Design, run_dir: Path, jobs: int, home: Path) -> dict[str, str]:
    """The environment ``make`` gets for ``design``, for its flow (``run_design_flow``) and for
    evaluating its config (``flow_make_vars``), so both see the same views and DESIGN_DIR."""
    run_dir = Path(run_dir).resolve()
    env = dict(os.environ)
    env.update({
        "PDK": PLATFORM, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
        "FLOW_HOME": str(home), "HOME": str(run_dir / "home"), "OMP_WAIT_POLICY": "passive",
        "NUM_CORES": str(jobs), "WORK_HOME": str(run_dir / "orfs"),
        # yosys-abc hangs with a long TMPDIR on these machines; keep it short
        "TMPDIR": "/tmp",
        # what ORFS derives from DESIGN_CONFIG; given so a copy of the config elsewhere is
        # evaluated against the same flow folder
        "DESIGN_DIR": str(design.design_dir),
    })
    env.pop("MAKEFLAGS", None)   # never a parent make's jobserver or flags
    env.pop("MFLAGS", None)
    return env


def flow_env(spec: dict, views: MacroViews, run_dir: Path, jobs: int, home: Path) -> dict[str, str]:
    """``design_env`` of eras_block with the macro's views."""
    env = design_env(BLOCK, run_dir, jobs, home)
    env.update({"ERAS_MACRO_GDS": str(views.gds), "ERAS_MACRO_LEF": str(views.lef),
                "ERAS_MACRO_CDL": str(views.cdl)})
    env.update(macro_lib_vars(spec, views.libs))
    return env


def rows_env(views: RowsViews, run_dir: Path, jobs: int, home: Path) -> dict[str, str]:
    """``design_env`` of eras_rows with the ERAS library folder and the cells' GDS."""
    env = design_env(ROWS, run_dir, jobs, home)
    env.update({"ERAS_LIB_DIR": str(views.lib_dir), "ERAS_CELLS_GDS": " ".join(str(g) for g in views.gds)})
    return env


def run_design_flow(design: Design, env: dict[str, str], home: Path) -> FlowRun:
    """The whole flow of ``design`` in ``env``'s WORK_HOME (emptied first), then its CDL."""
    work = Path(env["WORK_HOME"])
    run_dir = work.parent
    if work.exists():          # every run starts from source: no stale ORFS results
        shutil.rmtree(work)
    work.mkdir(parents=True)
    Path(env["HOME"]).mkdir(parents=True, exist_ok=True)
    res = work / "results" / PLATFORM / design.name / "base"
    log = run_dir / "flow.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        for targets in ((), (str(res / "6_final.cdl"),)):
            p = subprocess.run(design.make_command(home, *targets), cwd=work, env=env, stdout=fh,
                               stderr=subprocess.STDOUT)
            if p.returncode != 0:
                tail = "".join(log.read_text(errors="replace").splitlines(True)[-5:]).strip().replace("\n", " | ")
                raise RuntimeError(f"OpenROAD flow of {design.name} failed (exit {p.returncode}), log {log}: "
                                   f"{tail[-300:]}")
    secs = time.monotonic() - t0
    fr = FlowRun(work, res, work / "reports" / PLATFORM / design.name / "base",
                 work / "logs" / PLATFORM / design.name / "base", secs)
    for f in (fr.gds, fr.cdl):
        if not f.is_file():
            raise RuntimeError(f"OpenROAD flow finished without {f}")
    return fr


def run_flow(spec: dict, views: MacroViews, run_dir: Path, jobs: int, home: Path) -> FlowRun:
    return run_design_flow(BLOCK, flow_env(spec, views, run_dir, jobs, home), home)


def read_sta(flow: FlowRun) -> dict[str, dict]:
    """Corner -> figures from flow/sta.tcl's ERAS_STA lines (ns; counts)."""
    rpt = flow.reports / "eras_sta.rpt"
    if not rpt.is_file():
        raise RuntimeError(f"no STA report {rpt} (flow/sta.tcl did not run)")
    out = {}
    for line in rpt.read_text().splitlines():
        if line.startswith("ERAS_STA "):
            tok = line.split()[1:]
            d = dict(zip(tok[::2], tok[1::2]))
            c = d.pop("corner")
            for k, v in d.items():
                try:
                    d[k] = int(v) if k.endswith("_viol") else float(v)
                except ValueError:
                    pass
            out[c] = d
    if not out:
        raise RuntimeError(f"{rpt}: no ERAS_STA line")
    return out


def die_core(flow: FlowRun) -> dict:
    """Die and core sizes (um) from the flow's final DEF and floorplan report."""
    out = {}
    text = (flow.results / "6_final.def").read_text(errors="replace")
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    m = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if m:
        x0, y0, x1, y1 = (int(v) / units for v in m.groups())
        out["die_um"] = [x0, y0, x1, y1]
    m = re.search(r"- u_macro (\S+) \+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\S+)", text)
    if m:
        out["macro_at_um"] = [int(m.group(2)) / units, int(m.group(3)) / units, m.group(4)]
    rows = re.findall(r"^ROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+)", text, re.M)
    if rows:
        xs0 = min(int(r[0]) for r in rows) / units
        ys0 = min(int(r[1]) for r in rows) / units
        xs1 = max((int(r[0]) + int(r[2]) * int(r[4])) for r in rows) / units
        ys = sorted({int(r[1]) for r in rows})
        step = min((b - a for a, b in zip(ys, ys[1:])), default=0)
        out["core_rows_um"] = [xs0, ys0, xs1, (ys[-1] + step) / units]
    return out


def route_result(flow: FlowRun) -> dict:
    """TritonRoute's verdict from the routing log: the violations after the last iteration and
    the standard-cell pins it found no access to."""
    log = flow.logs / "5_2_route.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    viol = re.findall(r"Number of violations = (\d+)", text)
    noap = re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", text)
    if not viol or "Complete detail routing" not in text:
        raise RuntimeError(f"{log}: no finished detailed route")
    return {"violations": int(viol[-1]), "pins_without_access": int(noap[-1]) if noap else None}


# --------------------------------------------------------------------------------------------
# what the rows block holds: its netlist, its routed components, its supplies
# --------------------------------------------------------------------------------------------
def netlist_instances(verilog: Path) -> dict[str, str]:
    """Instance -> cell of a structural Verilog netlist written one instance a line
    (``cell name (...);``), as flow/src/eras_rows.v is."""
    text = re.sub(r"//[^\n]*", "", Path(verilog).read_text())
    return {m.group(2): m.group(1)
            for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.M)
            if m.group(1) not in ("module", "input", "output", "inout", "wire", "reg", "assign")}


@dataclass
class Component:
    name: str
    cell: str
    x: float              # um
    y: float
    orient: str           # N, S, FN, FS (DEF)
    status: str           # PLACED, FIXED, ...
    filler: bool          # added by the flow's filler placement (SOURCE DIST)


def def_components(def_path: Path) -> list[Component]:
    text = Path(def_path).read_text(errors="replace")
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    out = []
    for m in re.finditer(r"^\s*- (\S+) (\S+)((?: \+ SOURCE \S+)?) \+ (\w+) \( (-?\d+) (-?\d+) \) (\w+)",
                         body.group(1) if body else "", re.M):
        out.append(Component(m.group(1), m.group(2), int(m.group(5)) / units, int(m.group(6)) / units,
                             m.group(7), m.group(4), "DIST" in m.group(3)))
    return out


def def_wires(def_path: Path, layer: str) -> list[tuple[str, tuple[float, float, float, float]]]:
    """(net, rectangle in um) of every straight wire segment on ``layer`` in a DEF, special nets
    (their own width) and routed nets (the layer's minimum width from the technology LEF)."""
    text = Path(def_path).read_text(errors="replace")
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    from .kit import get_kit
    tech = (get_kit().stdcell / "lef" / "sg13g2_tech.lef").read_text()
    m = re.search(rf"^LAYER {layer}\b.*?^\s*WIDTH\s+([\d.]+)\s*;", tech, re.M | re.S)
    default_w = float(m.group(1)) * units
    out = []
    for section, special in (("SPECIALNETS", True), ("NETS", False)):
        body = re.search(rf"^{section} \d+ ;(.*?)^END {section}", text, re.M | re.S)
        for net in re.split(r"^\s*- ", body.group(1) if body else "", flags=re.M)[1:]:
            name = net.split()[0]
            for seg in re.finditer(rf"(?:ROUTED|NEW) {layer} (?:(\d+) )?(?:\+ SHAPE \w+ )?"
                                   r"\( (-?\d+) (-?\d+)(?: -?\d+)? \) \( (\*|-?\d+) (\*|-?\d+)(?: -?\d+)? \)", net):
                w = float(seg.group(1)) if special and seg.group(1) else default_w
                x0, y0 = int(seg.group(2)), int(seg.group(3))
                x1 = x0 if seg.group(4) == "*" else int(seg.group(4))
                y1 = y0 if seg.group(5) == "*" else int(seg.group(5))
                h = w / 2
                out.append((name, (round((min(x0, x1) - h) / units, 4), round((min(y0, y1) - h) / units, 4),
                                   round((max(x0, x1) + h) / units, 4), round((max(y0, y1) + h) / units, 4))))
    return out


def lef_pin_rects(lef: Path, layer: str, macro: str | None = None) -> dict[str, list[tuple[float, ...]]]:
    """Pin -> its RECTs on ``layer`` (um, in the macro), of MACRO ``macro`` (default: the first)."""
    out, cur, pin, lay = {}, None, None, None
    for line in Path(lef).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "MACRO":
            if cur is not None and (macro is None or cur == macro):
                break
            cur = tok[1]
        elif cur is None or (macro is not None and cur != macro):
            continue
        elif tok[0] == "PIN":
            pin = tok[1]
        elif tok[0] == "END" and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif tok[0] == "LAYER":
            lay = tok[1]
        elif tok[0] == "RECT" and pin and lay == layer:
            out.setdefault(pin, []).append(tuple(float(v) for v in tok[1:5]))
    return out


def placed_rect(comp: Component, size: tuple[float, float], r: tuple[float, ...]) -> tuple[float, ...]:
    """Rectangle ``r`` of a master of ``size`` as it lies in the block where ``comp`` placed it."""
    w, h = size
    x0, y0, x1, y1 = r
    if comp.orient in ("FN", "S"):       # mirrored about the y axis
        x0, x1 = w - x1, w - x0
    if comp.orient in ("FS", "S"):       # mirrored about the x axis
        y0, y1 = h - y1, h - y0
    if comp.orient not in ("N", "FN", "FS", "S"):
        raise ValueError(f"{comp.name}: orientation {comp.orient} is not a row orientation")
    return (comp.x + x0, comp.y + y0, comp.x + x1, comp.y + y1)


def lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    """MACRO or SITE -> (width, height) in um, from a LEF file."""
    out, cur = {}, None
    for line in Path(lef).read_text().splitlines():
        tok = line.split()
        if tok[:1] == ["MACRO"] or (tok[:1] == ["SITE"] and len(tok) == 2):   # not a macro's "SITE s ;"
            cur = tok[1]
        elif tok[:1] == ["SIZE"] and cur:
            out[cur] = (float(tok[1]), float(tok[3]))
    return out


def utilisation(flow: FlowRun, lef: Path) -> float:
    """Area of the placed netlist cells (not the flow's fillers) over the area of the rows."""
    text = (flow.results / "6_final.def").read_text(errors="replace")
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    sizes = lef_sizes(lef)
    rows = re.findall(r"^ROW \S+ (\S+) -?\d+ -?\d+ \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M)
    row_area = sum(int(n) * int(step) / units * sizes[site][1] for site, n, step in rows)
    cells = sum(sizes[c.cell][0] * sizes[c.cell][1] for c in def_components(flow.results / "6_final.def")
                if not c.filler)
    return cells / row_area


def check_rows_cells(netlist: dict[str, str], routed: list[Component], cells: list[str]) -> list[str]:
    """Every cell of ``cells`` instantiated in the netlist (a cell with an output more than once)
    and every netlist instance placed in the routed block as the same cell."""
    from .cells import get
    bad = []
    uses = {c: sum(1 for v in netlist.values() if v == c) for c in cells}
    for c in cells:
        need = 2 if get(c).outputs else 1
        if uses[c] < need:
            bad.append(f"netlist: {c} instantiated {uses[c]} time(s), {need} wanted")
    placed = {r.name: r for r in routed}
    for inst, cell in netlist.items():
        r = placed.get(inst)
        if r is None:
            bad.append(f"routed block: no instance {inst} ({cell})")
        elif r.cell != cell or r.status not in ("PLACED", "FIXED"):
            bad.append(f"routed block: {inst} is {r.cell} {r.status}, not a placed {cell}")
    for c in sorted(set(netlist.values()) - set(cells)):
        bad.append(f"netlist: {c} is not an ERAS row cell")
    return bad


SUPPLIES = ("VDD", "VSS", "VDDV")


def supply_problems(flow_cdl: Path, cell_cdls: list[Path], top: str) -> list[str]:
    """The written netlist's supplies: the block has VDD, VSS and VDDV as ports of their own, and
    every supply pin of every instance sits on the net of its name (a gated cell's VDDV on VDDV,
    its VDD on VDD; no other pin on VDDV)."""
    from .signoff.lvs import read_subckts
    masters = {}
    for c in cell_cdls:
        masters.update({n: ports for n, (ports, _) in read_subckts(c).items()})
    subs = read_subckts(flow_cdl)
    if top not in subs:
        return [f"{flow_cdl}: no .SUBCKT {top}"]
    ports, body = subs[top]
    bad = [f"{top}: no port {s}" for s in SUPPLIES if s not in ports]
    gated = 0
    for tok in body:
        names = [x for x in tok[1:] if "=" not in x]
        cell, nets = names[-1], names[:-1]
        if cell not in masters:
            bad.append(f"{tok[0]}: {cell} is not an ERAS cell")
            continue
        if len(nets) != len(masters[cell]):
            bad.append(f"{tok[0]}: {len(nets)} nets for the {len(masters[cell])} pins of {cell}")
            continue
        pins = dict(zip(masters[cell], nets))
        gated += "VDDV" in pins
        for pin, net in pins.items():
            if (pin in SUPPLIES or net in SUPPLIES) and pin != net:
                bad.append(f"{tok[0]} ({cell}): pin {pin} on net {net}")
    if not gated:
        bad.append(f"{top}: no instance with a VDDV pin")
    return bad


# --------------------------------------------------------------------------------------------
# sign-off
# --------------------------------------------------------------------------------------------
def compose_cdl(top: str, parts: list[Path], dst: Path) -> Path:
    """The flow's netlist and the masters' CDL files (``parts``), in one file for LVS."""
    text = [f"* {top}: {' + '.join(Path(p).name for p in parts)} (eras.block)\n"]
    for p in parts:
        if not Path(p).is_file():
            raise FileNotFoundError(f"CDL missing: {p}")
        text.append(f"\n* ---- {Path(p).name}\n" + Path(p).read_text(errors="replace"))
    dst.write_text("".join(text) + "\n")
    return dst


def block_cdls(flow: FlowRun, views: MacroViews) -> list[Path]:
    """eras_block's LVS schematic: the flow's netlist + the kit's sg13g2_stdcell.cdl + the macro's CDL."""
    from .kit import get_kit
    kit_cdl = get_kit().stdcell / "cdl" / "sg13g2_stdcell.cdl"
    if not kit_cdl.is_file():
        raise FileNotFoundError(f"kit standard-cell CDL missing: {kit_cdl}")
    return [flow.cdl, kit_cdl, views.cdl]


@dataclass
class Signoff:
    gds: Path
    cdl: Path
    drc: object
    lvs: object

    @property
    def ok(self) -> bool:
        return bool(self.drc.clean and self.lvs.ok)


def signoff_merged(flow: FlowRun, top: str, cdls: list[Path], out: Path, jobs: int, drc: bool = True) -> Signoff:
    """Kit LVS (deep; the match line and the schematic's device count) and kit DRC of a copy of
    the flow's merged GDS, the schematic being ``cdls`` in one file."""
    from .signoff.drc import run_drc
    from .signoff.lvs import count_devices, run_lvs
    out = Path(out).resolve()
    if out.exists():           # the deck wrappers read every report in their run folders
        shutil.rmtree(out)
    out.mkdir(parents=True)
    gds = out / f"{top}.gds"
    shutil.copyfile(flow.gds, gds)          # never sign off (or damage) the flow's own file
    cdl = compose_cdl(top, cdls, out / f"{top}.cdl")
    expected = count_devices(cdl, top)
    if expected == 0:
        raise RuntimeError(f"{cdl}: the block schematic has no devices")
    lvs = run_lvs(gds, cdl, top, out / "lvs", expected)
    # one process for the whole deck (run_drc.py --mp=1): with --mp above 1 the runner starts one
    # KLayout a rule table, each reading the layout again, and a block this size took 217 CPU-s
    # that way where one process took 56 (eras_block's merged GDS, the same verdict)
    d = run_drc(gds, top, out / "drc", mp=1) if drc else None
    return Signoff(gds, cdl, d, lvs)


def lvs_with_bars(so: Signoff, top: str, bars: list[tuple[str, tuple[float, ...]]], out: Path):
    """Kit LVS of a copy of the signed-off GDS with ``bars`` ((metal, (x0, y0, x1, y1)) in um)
    drawn into the top cell, against the same schematic and device count (a damaged copy)."""
    import gdstk
    from .kit import layers
    from .signoff.lvs import run_lvs
    lib = gdstk.read_gds(str(so.gds))
    cell = next(c for c in lib.top_level() if c.name == top)
    for metal, (x0, y0, x1, y1) in bars:
        ln, dt = layers()[f"{metal}.drawing"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{top}.gds"
    lib.write_gds(str(gds))
    return run_lvs(gds, so.cdl, top, out / "lvs", so.lvs.expected)


def signoff(flow: FlowRun, views: MacroViews, out: Path, jobs: int, drc: bool = True) -> Signoff:
    return signoff_merged(flow, BLOCK.name, block_cdls(flow, views), out, jobs, drc)


# --------------------------------------------------------------------------------------------
# the whole run
# --------------------------------------------------------------------------------------------
@dataclass
class BlockResult:
    design: str
    run_dir: Path
    views: MacroViews | RowsViews
    flow: FlowRun
    sta: dict
    floorplan: dict
    signoff: Signoff | None
    seconds: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)     # route, and for eras_rows utilisation and cells

    def summary(self) -> dict:
        s = {"design": self.design, "run_dir": str(self.run_dir), "flow_seconds": round(self.flow.seconds, 1),
             "seconds": {k: round(v, 1) for k, v in self.seconds.items()},
             "liberty": self.views.lib_sources, "floorplan": self.floorplan, "sta": self.sta, **self.figures}
        if self.signoff is not None:
            so = self.signoff
            if so.drc is not None:
                s["drc"] = {"clean": so.drc.clean, "violations": so.drc.violations, "log": str(so.drc.log)}
            s["lvs"] = {"match": so.lvs.match, "devices": so.lvs.devices, "expected": so.lvs.expected,
                        "log": str(so.lvs.log)}
        return s


def _start(home: str | None) -> tuple[Path, dict]:
    fh = flow_home(home)
    check_tools()
    os.environ["PDK"] = PLATFORM     # never the inherited value
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    return fh, load_spec()


def _finish(design: Design, run_dir: Path, views, flow: FlowRun, cdls: list[Path], jobs: int,
            do_signoff: bool, secs: dict, figures: dict) -> BlockResult:
    """STA figures, floorplan, the merged GDS's sign-off and DIR/summary.json of a finished flow."""
    secs["flow"] = flow.seconds
    sta = read_sta(flow)
    fp = die_core(flow)
    figures = {"route": route_result(flow), **figures}
    so = None
    if do_signoff:
        t = time.monotonic()
        so = signoff_merged(flow, design.name, cdls, run_dir / "signoff", jobs)
        secs["signoff"] = time.monotonic() - t
    res = BlockResult(design.name, run_dir, views, flow, sta, fp, so, secs, figures)
    (run_dir / "summary.json").write_text(json.dumps(res.summary(), indent=2, default=str) + "\n")
    return res


def run_block(run_dir: Path, jobs: int = 3, do_signoff: bool = True, home: str | None = None) -> BlockResult:
    """eras_block in ``run_dir``: the macro GDS from source, the flow, STA and sign-off."""
    run_dir = Path(run_dir).resolve()
    fh, spec = _start(home)
    t = time.monotonic()
    views = prepare_macro(spec, run_dir / "macro")
    secs = {"macro": time.monotonic() - t}
    flow = run_flow(spec, views, run_dir, jobs, fh)
    return _finish(BLOCK, run_dir, views, flow, block_cdls(flow, views), jobs, do_signoff, secs, {})


def run_rows(run_dir: Path, jobs: int = 3, do_signoff: bool = True, home: str | None = None) -> BlockResult:
    """eras_rows in ``run_dir``: every row cell's GDS from source, the flow, STA and sign-off
    against the flow's netlist + the cells' CDL."""
    from . import cells
    run_dir = Path(run_dir).resolve()
    fh, spec = _start(home)
    t = time.monotonic()
    views = prepare_rows(spec, run_dir / "cells")
    secs = {"cells": time.monotonic() - t}
    flow = run_design_flow(ROWS, rows_env(views, run_dir, jobs, fh), fh)
    comps = def_components(flow.results / "6_final.def")
    figures = {"utilisation": round(utilisation(flow, views.lef), 4),
               "instances": {"netlist": sum(not c.filler for c in comps), "fillers": sum(c.filler for c in comps)},
               "cells": {c: sum(1 for x in comps if x.cell == c) for c in cells.CELLS}}
    return _finish(ROWS, run_dir, views, flow, [flow.cdl, *views.cdls], jobs, do_signoff, secs, figures)


RUNNERS = {BLOCK.name: run_block, ROWS.name: run_rows}


# --------------------------------------------------------------------------------------------
# the flow's constraints against the spec, as OpenSTA holds them
# --------------------------------------------------------------------------------------------
SDC_FILE = REPO / dict(BLOCK.files)["SDC_FILE"]
VERILOG = REPO / dict(BLOCK.files)["VERILOG_FILES"]
ROWS_SDC_FILE = REPO / dict(ROWS.files)["SDC_FILE"]
ROWS_VERILOG = REPO / dict(ROWS.files)["VERILOG_FILES"]
# OpenSTA keeps constraint values as single-precision floats (about 6e-8 relative); two ulps.
STA_REL_TOL = 2.5e-7
# the SDC commands whose values the spec lists (spec `sdc`, `derates`, `limits`)
SPEC_SDC_COMMANDS = ("current_design", "create_clock", "set_input_delay", "set_output_delay",
                     "set_input_transition", "set_load", "set_timing_derate", "set_max_transition",
                     "set_max_capacitance", "set_max_fanout")
# what the flow adds after clock-tree synthesis (the SDC it writes then, e.g. 6_final.sdc)
POST_CTS_COMMANDS = ("set_propagated_clock",)
_EDGES = tuple((rf, mm) for rf in ("rise", "fall") for mm in ("min", "max"))
_DERATE_KINDS = tuple((t, cd, rf) for t in ("cell_delay", "net_delay") for cd in ("clock", "data")
                      for rf in ("rise", "fall"))


def sdc_libraries(spec: dict, section: str = "flow") -> list[Path]:
    """The Liberty OpenSTA reads to check a block's SDC, at the block's report corner: for
    eras_block the kit's sg13g2_stdcell Liberty (from $PDK_ROOT) and the macro's committed
    Liberty; for eras_rows the ERAS Liberty (lib/)."""
    from .kit import get_kit
    if section == ROWS.spec_key:
        lib = rows_liberty(spec)[spec[section]["report_corner"]]
        if not lib.is_file():
            raise FileNotFoundError(f"ERAS Liberty missing: {lib} (run: eras char all)")
        return [lib]
    fl = spec["flow"]
    corner = fl["report_corner"]
    kit = get_kit().stdcell / "lib" / f"{fl['stdcell_lib'][corner]}.lib"
    if not kit.is_file():
        raise FileNotFoundError(f"kit standard-cell Liberty missing: {kit}")
    macro = macro_liberty_source(fl["macro"], corner)
    if macro is None:
        raise FileNotFoundError(f"no committed Liberty of {fl['macro']} at {corner} (run: eras char {fl['macro']})")
    return [kit, macro]


def _run_tool(cmd: list[str], cwd: Path, what: str) -> str:
    """Run ``cmd`` in ``cwd``; its output, or a one-line RuntimeError naming ``what``."""
    if shutil.which(cmd[0]) is None:
        raise RuntimeError(f"'{cmd[0]}' not found on PATH (needed to {what})")
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    if p.returncode != 0:
        last = [l for l in out.splitlines() if l.strip()][-1:] or [""]
        raise RuntimeError(f"{cmd[0]} failed to {what} (exit {p.returncode}): {last[0][:200]}")
    return out


def synth_netlist(spec: dict, run: Path) -> Path:
    """``run/eras_block.v``: flow/src/eras_block.v as gates, because OpenSTA reads no always block.
    yosys reads it with read_verilog (the flow's front end), maps flops and logic onto the kit
    Liberty of ``sdc_libraries`` and keeps the macro a black box from its Liberty, so ports and
    instance names are the RTL's."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    kit, macro = sdc_libraries(spec)
    out = run / f"{spec['flow']['design']}.v"
    (run / "synth.ys").write_text("\n".join([
        f"read_liberty -lib {kit}", f"read_liberty -lib {macro}", f"read_verilog {VERILOG}",
        f"synth -top {spec['flow']['design']} -flatten", f"dfflibmap -liberty {kit}", f"abc -liberty {kit}",
        "opt_clean -purge", f"write_verilog -noattr -noexpr {out}"]) + "\n")
    _run_tool(["yosys", "-q", "-s", str(run / "synth.ys")], run, f"synthesise {VERILOG.name} for OpenSTA")
    if not out.is_file():
        raise RuntimeError(f"yosys wrote no netlist {out}")
    return out


@dataclass
class SdcReading:
    """What OpenSTA made of an SDC on the linked design."""
    inputs: list[str]          # the design's input ports
    outputs: list[str]
    units: dict[str, str]      # quantity -> OpenSTA's command unit ('time': '1ns')
    commands: list[str]        # OpenSTA commands the SDC ran, in order (every call, traced)
    canonical: str             # write_sdc of the design: every constraint, collections resolved
    problems: list[str]        # warnings and errors while reading


def _tcl_brace(s: str | Path) -> str:
    s = str(s)
    if any(c in s for c in "{}\\"):
        raise ValueError(f"path not usable in a Tcl script: {s}")
    return "{" + s + "}"


def sdc_netlist(spec: dict, run: Path, section: str = "flow") -> Path:
    """The netlist OpenSTA links to check a block's SDC: eras_block synthesised (``synth_netlist``),
    eras_rows as written (structural)."""
    return ROWS_VERILOG if section == ROWS.spec_key else synth_netlist(spec, Path(run) / "synth")


def read_sdc_sta(sdc: Path, spec: dict, run: Path, netlist: Path | None = None,
                 libs: list[Path] | None = None, section: str = "flow") -> SdcReading:
    """Link ``netlist`` (default: ``sdc_netlist``) on ``libs`` (default: ``sdc_libraries``) in
    OpenSTA as the design of spec section ``section``, read ``sdc`` with every OpenSTA command
    traced, and write the design's SDC back."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    sdc = Path(sdc).resolve()
    if not sdc.is_file():
        raise FileNotFoundError(f"SDC file missing: {sdc}")
    libs = libs if libs is not None else sdc_libraries(spec, section)
    netlist = netlist if netlist is not None else sdc_netlist(spec, run, section)
    out = run / "written.sdc"
    # Tcl's own commands are those of a fresh interpreter; every other global command is
    # OpenSTA's and is traced, so a constraint runs visibly even if write_sdc leaves it out.
    script = "\n".join([
        *(f"read_liberty {_tcl_brace(l)}" for l in libs),
        f"read_verilog {_tcl_brace(netlist)}",
        f"link_design {spec[section]['design']}",
        "report_units",
        'foreach p [all_inputs] { puts "ERAS_PORT in [get_full_name $p]" }',
        'foreach p [all_outputs] { puts "ERAS_PORT out [get_full_name $p]" }',
        "set eras_plain [interp create]",
        "set eras_builtin [$eras_plain eval {info commands}]",
        "interp delete $eras_plain",
        'proc eras_ran { name args } { puts "ERAS_RAN $name" }',
        "foreach c [info commands] {",
        "  if { [lsearch -exact $eras_builtin $c] < 0 && $c ni {eras_ran read_sdc write_sdc} } {",
        "    trace add execution $c enter [list eras_ran $c]",
        "  }",
        "}",
        'puts "ERAS_BEGIN"',
        f"if {{ [catch {{ read_sdc {_tcl_brace(sdc)} }} msg] }} {{",
        '  puts "ERAS_ERROR [string map {"\\n" " "} $msg]"',
        "}",
        'puts "ERAS_END"',
        f"write_sdc -no_timestamp -digits 12 {_tcl_brace(out)}",
    ]) + "\n"
    (run / "read_sdc.tcl").write_text(script)
    log = _run_tool(["sta", "-no_init", "-no_splash", "-exit", str(run / "read_sdc.tcl")], run,
                    f"read {sdc.name}")
    (run / "read_sdc.log").write_text(log)
    inputs, outputs, commands, problems, units = [], [], [], [], {}
    phase = "link"
    for line in log.splitlines():
        tok = line.split()
        if line in ("ERAS_BEGIN", "ERAS_END"):
            phase = line
        elif line.startswith("ERAS_PORT "):
            (inputs if tok[1] == "in" else outputs).append(tok[2])
        elif line.startswith("ERAS_RAN ") and phase == "ERAS_BEGIN":
            commands.append(tok[1])
        elif line.startswith("ERAS_ERROR "):
            problems.append(f"{sdc.name}: OpenSTA error: {line[11:].strip()}")
        elif re.match(r"\s*(Warning|Error)\b", line):
            where = f"{sdc.name}: OpenSTA" if phase == "ERAS_BEGIN" else "OpenSTA (before the SDC)"
            problems.append(f"{where}: {line.strip()}")
        elif len(tok) == 2 and phase == "link" and re.fullmatch(r"[0-9.e+-]*[A-Za-z]+", tok[1]):
            units[tok[0]] = tok[1]
    if phase != "ERAS_END" or not out.is_file():
        problems.append(f"{sdc.name}: OpenSTA did not finish reading it (log {run / 'read_sdc.log'})")
    return SdcReading(inputs, outputs, units, commands, out.read_text() if out.is_file() else "", problems)


def _tcl_words(line: str) -> list[str]:
    """Split one Tcl command into words; braces, brackets and quotes kept whole."""
    words, i, n = [], 0, len(line)
    while i < n:
        if line[i].isspace():
            i += 1
            continue
        start, depth, quoted = i, 0, False
        while i < n and (depth or quoted or not line[i].isspace()):
            c = line[i]
            if c == "\\":
                i += 1
            elif c == '"' and not depth:
                quoted = not quoted
            elif c in "[{" and not quoted:
                depth += 1
            elif c in "]}" and not quoted:
                depth -= 1
            i += 1
        words.append(line[start:i])
    return words


def _objects(word: str) -> tuple[str, list[str]] | None:
    """``[get_ports {a b}]`` -> ('get_ports', ['a', 'b']); ``[current_design]`` ->
    ('current_design', []); ``[list [..] [..]]`` joins its parts; None if not an object list."""
    m = re.fullmatch(r"\[\s*(\w+)\s*(.*?)\s*\]", word, re.S)
    if not m:
        return None
    kind, arg = m.group(1), m.group(2)
    if kind == "list":
        parts = [_objects(w) for w in _tcl_words(arg)]
        if not parts or any(p is None for p in parts) or len({p[0] for p in parts}) != 1:
            return None
        return parts[0][0], [n for p in parts for n in p[1]]
    if arg.startswith("{") and arg.endswith("}"):
        arg = arg[1:-1]
    return kind, arg.split()


def _number(word: str) -> float | None:
    try:
        return float(word)
    except ValueError:
        return None


def _split_args(words: list[str], with_value: tuple[str, ...] = ()) -> tuple[set[str], dict, list[float], list]:
    """Flags, flag values, numbers and object lists of one canonical SDC command."""
    flags, opts, nums, objs = set(), {}, [], []
    it = iter(words)
    for w in it:
        if w in with_value:
            opts[w] = next(it, "")
        elif w.startswith("-") and _number(w) is None:
            flags.add(w)
        elif w.startswith("["):
            objs.append(_objects(w))
        elif _number(w) is not None:
            nums.append(float(w))
        else:
            objs.append(None)
    return flags, opts, nums, objs


def _sides(flags: set[str], a: str, b: str) -> tuple[str, ...]:
    """The sides a command names (``-rise``/``-fall``, ``-min``/``-max``); both when neither."""
    got = tuple(s for s in (a, b) if f"-{s}" in flags)
    return got or (a, b)


def _per_edge(table: dict, ports: list[str], flags: set[str], entry: tuple) -> None:
    """Record ``entry`` for each port and each (rise|fall, min|max) edge the command's flags name."""
    for port in ports:
        for rf in _sides(flags, "rise", "fall"):
            for mm in _sides(flags, "min", "max"):
                table.setdefault(port, {}).setdefault((rf, mm), []).append(entry)


def sdc_constraints(canonical: str, post_cts: bool = False) -> dict:
    """The constraints of OpenSTA's ``write_sdc`` output (ns, pF), per port and edge.

    Returns ``design``, ``clocks`` (name -> period, ports, other options), ``input_delay`` and
    ``output_delay`` (port -> (rise|fall, min|max) -> [(value, clock, other flags)]),
    ``input_transition`` and ``load`` (port -> edge -> [(value, other flags)]), ``derates``
    ((early|late, type, clock|data, rise|fall) -> [value]), ``limits`` (key -> [value]),
    ``propagated`` (clock names) and ``extra``: every command or option the spec does not list."""
    lines = re.sub(r"\\\n", " ", canonical).splitlines()
    got: dict = {"design": None, "clocks": {}, "input_delay": {}, "output_delay": {}, "input_transition": {},
                 "load": {}, "derates": {}, "limits": {}, "propagated": [], "extra": []}
    limit_key = {"set_max_transition": "max_transition_ns", "set_max_capacitance": "max_capacitance_pf",
                 "set_max_fanout": "max_fanout"}
    allowed = set(SPEC_SDC_COMMANDS) | (set(POST_CTS_COMMANDS) if post_cts else set())

    def extra(line: str, why: str) -> None:
        got["extra"].append(f"{why}: {' '.join(line.split())[:160]}")

    for line in lines:
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = _tcl_words(line)
        cmd, args = words[0], words[1:]
        if cmd not in allowed:
            extra(line, "a constraint the spec does not list")
            continue
        if cmd == "current_design":
            got["design"] = args[0] if len(args) == 1 else " ".join(args)
            continue
        if cmd == "create_clock":
            flags, opts, nums, objs = _split_args(args, ("-name", "-period", "-waveform", "-comment"))
            name = opts.get("-name", "")
            ports = [n for o in objs if o and o[0] == "get_ports" for n in o[1]]
            if flags or nums or set(opts) - {"-name", "-period"} or len(objs) != 1 or not ports:
                extra(line, "a clock option or source the spec does not list")
            if name in got["clocks"]:
                extra(line, f"clock {name} defined twice")
            got["clocks"][name] = {"period": _number(opts.get("-period", "")), "ports": ports}
            continue
        if cmd == "set_propagated_clock":
            flags, opts, nums, objs = _split_args(args)
            if flags or nums or len(objs) != 1 or not objs[0] or objs[0][0] != "get_clocks":
                extra(line, "a propagated clock on something other than a clock")
                continue
            got["propagated"] += objs[0][1]
            continue
        flags, opts, nums, objs = _split_args(args, ("-clock", "-reference_pin"))
        if cmd in ("set_input_delay", "set_output_delay"):
            clock = _objects(opts.get("-clock", ""))
            clock = clock[1][0] if clock and clock[0] == "get_clocks" and len(clock[1]) == 1 else opts.get("-clock")
            other = tuple(sorted((flags - {"-rise", "-fall", "-min", "-max", "-add_delay"}) | set(opts) - {"-clock"}))
            if len(nums) != 1 or len(objs) != 1 or not objs[0] or objs[0][0] != "get_ports":
                extra(line, f"{cmd} on something other than ports")
                continue
            _per_edge(got["input_delay" if cmd == "set_input_delay" else "output_delay"], objs[0][1], flags,
                      (nums[0], clock, other))
        elif cmd in ("set_input_transition", "set_load"):
            other = tuple(sorted(flags - {"-rise", "-fall", "-min", "-max", "-pin_load"}) + sorted(opts))
            if cmd == "set_input_transition" and "-pin_load" in flags:
                other += ("-pin_load",)
            if len(nums) != 1 or len(objs) != 1 or not objs[0] or objs[0][0] != "get_ports":
                extra(line, f"{cmd} on something other than ports")
                continue
            _per_edge(got["input_transition" if cmd == "set_input_transition" else "load"], objs[0][1], flags,
                      (nums[0], other))
        elif cmd == "set_timing_derate":
            known = {"-cell_delay", "-net_delay", "-early", "-late", "-clock", "-data", "-rise", "-fall"}
            els = [s for s in ("early", "late") if f"-{s}" in flags]
            if objs or opts or len(nums) != 1 or len(els) != 1 or flags - known:
                extra(line, "a derate the spec does not list (per object, cell_check or other option)")
                continue
            types = tuple(t for t in ("cell_delay", "net_delay") if f"-{t}" in flags) or ("cell_delay", "net_delay")
            for t in types:
                for cd in _sides(flags, "clock", "data"):
                    for rf in _sides(flags, "rise", "fall"):
                        got["derates"].setdefault((els[0], t, cd, rf), []).append(nums[0])
        elif cmd in limit_key:
            if flags or opts or len(nums) != 1 or objs != [("current_design", [])]:
                extra(line, "a limit the spec does not list (on an object or with an option)")
                continue
            got["limits"].setdefault(limit_key[cmd], []).append(nums[0])
    return got


def _same(a: float | None, b: float, rel: float = STA_REL_TOL) -> bool:
    return a is not None and abs(float(a) - float(b)) <= rel * max(abs(float(b)), 1e-12)


def _check_per_port(what: str, table: dict, ports: list[str], want: float, clock: str | None = None) -> list[str]:
    """Every port of ``ports`` has exactly one ``what`` on each edge, equal to ``want`` (and,
    for delays, relative to the rising edge of ``clock``); no other port has one."""
    bad = []
    for port in ports:
        edges = table.get(port, {})
        missing = [f"{rf}/{mm}" for rf, mm in _EDGES if not edges.get((rf, mm))]
        if len(missing) == len(_EDGES):
            bad.append(f"port {port}: no {what}")
            continue
        if missing:
            bad.append(f"port {port}: {what} missing on {', '.join(missing)}")
        for (rf, mm), entries in sorted(edges.items()):
            if len(entries) > 1:
                bad.append(f"port {port}: {len(entries)} {what}s on {rf}/{mm} (the spec has one)")
            for e in entries:
                value, rest = e[0], e[1:]
                if clock is not None and rest[0] != clock:
                    bad.append(f"port {port}: {what} {rf}/{mm} relative to clock {rest[0]}, not {clock}")
                if rest[-1]:
                    bad.append(f"port {port}: {what} {rf}/{mm} with {' '.join(rest[-1])} (not in the spec)")
                if not _same(value, want):
                    bad.append(f"port {port}: {what} {rf}/{mm} {value:.9g} != spec {want:.9g}")
    for port in sorted(set(table) - set(ports)):
        bad.append(f"port {port}: has a {what}, which the spec does not give it")
    return bad


def check_sdc_reading(r: SdcReading, spec: dict, name: str = "SDC", post_cts: bool = False,
                      section: str = "flow") -> list[str]:
    """Differences between what OpenSTA read (``read_sdc_sta``) and spec/signoff.yaml (`sdc`,
    `derates`, `limits`): one clock on the spec's port with its period, input delay on every
    non-clock input and output delay on every output (every edge, relative to that clock), input
    transition on every input, load on every output, the two derates on every cell and net delay,
    the three design limits, and nothing else (``post_cts``: also the propagated clock)."""
    s, d, lim = spec["sdc"], spec["derates"], spec["limits"]
    bad = list(r.problems)
    for q, unit in (("time", "1ns"), ("capacitance", "1pF")):
        if r.units.get(q) != unit:
            bad.append(f"OpenSTA's {q} unit is {r.units.get(q)}, the spec's values are in {unit}")
    allowed = set(SPEC_SDC_COMMANDS) | (set(POST_CTS_COMMANDS) if post_cts else set())
    for cmd in dict.fromkeys(r.commands):
        if cmd not in allowed and not cmd.startswith(("get_", "all_")):  # get_*/all_* only query
            bad.append(f"{name}: runs {cmd}, a constraint the spec does not list")
    got = sdc_constraints(r.canonical, post_cts)
    bad += [f"{name}: {e}" for e in got["extra"]]
    if got["design"] != spec[section]["design"]:
        bad.append(f"{name}: current_design {got['design']} != spec {section}.design {spec[section]['design']}")
    if not r.inputs or not r.outputs:
        bad.append(f"the linked design has inputs {r.inputs} and outputs {r.outputs}")
    clocks = got["clocks"]
    on_port = [n for n, c in clocks.items() if c["ports"] == [s["clock_port"]]]
    if s["clock_port"] not in r.inputs:
        bad.append(f"spec clock port {s['clock_port']} is not an input of the design {r.inputs}")
    if len(clocks) != 1 or len(on_port) != 1:
        bad.append(f"{name}: clocks {[(n, c['ports']) for n, c in clocks.items()]}; the spec has one, on "
                   f"port {s['clock_port']}")
    clock = on_port[0] if on_port else f"(none on port {s['clock_port']})"
    if on_port and not _same(clocks[clock]["period"], s["clock_period_ns"]):
        bad.append(f"{name}: clock {clock} period {clocks[clock]['period']} != spec {s['clock_period_ns']}")
    if any(c != clock for c in got["propagated"]):
        bad.append(f"{name}: propagated clocks {got['propagated']} other than {clock}")
    data_inputs = [p for p in r.inputs if p != s["clock_port"]]
    bad += [f"{name}: {e}" for e in _check_per_port("input delay", got["input_delay"], data_inputs,
                                                     s["input_delay_ns"], clock)]
    bad += [f"{name}: {e}" for e in _check_per_port("output delay", got["output_delay"], r.outputs,
                                                     s["output_delay_ns"], clock)]
    bad += [f"{name}: {e}" for e in _check_per_port("input transition", got["input_transition"], r.inputs,
                                                     s["input_transition_ns"])]
    bad += [f"{name}: {e}" for e in _check_per_port("load", got["load"], r.outputs, s["output_load_pf"])]
    for el in ("early", "late"):
        wrong = []
        for t, cd, rf in _DERATE_KINDS:
            vals = got["derates"].get((el, t, cd, rf), [])
            if len(vals) != 1 or not _same(vals[0], d[el]):
                wrong.append(f"{t}/{cd}/{rf} {vals}")
        if wrong:
            bad.append(f"{name}: derate {el} != spec {d[el]} on {len(wrong)} of {len(_DERATE_KINDS)} delay kinds: "
                       f"{'; '.join(wrong[:3])}{' ...' if len(wrong) > 3 else ''}")
    for key in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
        vals = got["limits"].get(key, [])
        if len(vals) != 1 or not _same(vals[0], lim[key]):
            bad.append(f"{name}: design {key} {vals} != spec {lim[key]}")
    return bad


def check_sdc(sdc: Path, spec: dict, run: Path, netlist: Path | None = None, libs: list[Path] | None = None,
              post_cts: bool = False, section: str = "flow") -> list[str]:
    """Differences between SDC file ``sdc``, read by OpenSTA on the linked block of spec section
    ``section``, and spec/signoff.yaml; [] = equal (``check_sdc_reading``)."""
    r = read_sdc_sta(sdc, spec, run, netlist, libs, section)
    return check_sdc_reading(r, spec, Path(sdc).name, post_cts, section)


# --------------------------------------------------------------------------------------------
# the flow's settings against the spec, as make evaluates them
# --------------------------------------------------------------------------------------------
_COMMON_VARS = ("DESIGN_NAME", "PLATFORM", "PLATFORM_DIR", "ERAS_REPORT_CORNER", "DIE_AREA", "CORE_AREA",
                "PLACE_DENSITY", "OR_SEED", "FILL_CELLS", "CORNERS", "ERAS_CORNER_RC", "ERAS_RC_SCALE",
                "LIB_FILES", "ADDITIONAL_LIBS", "ADDITIONAL_LEFS", "ADDITIONAL_GDS")
_SETTING_VARS = _COMMON_VARS + ("ERAS_MACRO", "ERAS_MACRO_INSTANCE", "ERAS_MACRO_LOCATION", "ERAS_MACRO_HALO")
_ROWS_SETTING_VARS = _COMMON_VARS + ("PLACE_SITE", "DONT_USE_CELLS", "TIEHI_CELL_AND_PORT",
                                     "TIELO_CELL_AND_PORT", "SC_LEF", "GDS_FILES", "CDL_FILE")


def lib_files_var(corner: str) -> str:
    """The variable ORFS's read_liberty.tcl reads for ``corner`` (``<CORNER>_LIB_FILES``)."""
    return f"{corner.upper()}_LIB_FILES"


def corner_liberty(spec: dict, platform_dir: Path, macro_libs: dict[str, Path]) -> dict[str, list[Path]]:
    """Flow corner -> the Liberty files the flow must read at it: the kit's sg13g2_stdcell
    Liberty of that corner (as the platform ships it) and the macro's Liberty of that corner."""
    fl = spec["flow"]
    return {c: [Path(platform_dir) / "lib" / f"{fl['stdcell_lib'][c]}.lib", Path(macro_libs[c])]
            for c in fl["corners"]}


def _lib_label(path: str | Path, expected: dict[str, list[Path]], kinds: tuple = ("kit", "macro")) -> str:
    """'<kind> <corner>' ('kit', 'macro'; 'eras' for the rows) or the path itself: what a
    Liberty path is; ``expected[c]`` lists the files of corner c in the order of ``kinds``."""
    p = Path(path).resolve()
    for c, files in expected.items():
        for kind, f in zip(kinds, files):
            if p == f.resolve():
                return f"{kind} {c}"
    return str(path)


def _check_lib_list(label: str, got: list[str], want: list[Path], expected: dict[str, list[Path]],
                    kinds: tuple = ("kit", "macro")) -> list[str]:
    """``got`` holds exactly the files of ``want`` (order free), else one line naming each file."""
    if sorted(str(Path(g).resolve()) for g in got) == sorted(str(w.resolve()) for w in want):
        return []
    return [f"{label} reads [{', '.join(_lib_label(g, expected, kinds) for g in got)}], the spec wants "
            f"[{', '.join(_lib_label(w, expected, kinds) for w in want)}]"]


_PRINT_MK = """# written by eras.block: print variables as OpenROAD-flow-scripts' Makefile expands them
.PHONY: eras-print-vars
eras-print-vars:
\t@:$(foreach v,{names},$(info ERAS_VAR $(v)=$($(v))))
"""


def flow_make_vars(config: Path, names: list[str], env: dict[str, str], home: Path, run: Path,
                   make_vars: tuple = ()) -> dict[str, str]:
    """``names`` as make expands them for ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config
    <make_vars>`` with ``env`` (``flow_env``, ``rows_env``): the design config, the platform's
    config.mk and ORFS's defaults in the flow's own order.  Nothing is built (a phony target that
    only prints)."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    mk = run / "eras_print_vars.mk"
    mk.write_text(_PRINT_MK.replace("{names}", " ".join(names)))
    cmd = ["make", "--no-print-directory", "-f", str(Path(home) / "Makefile"), "-f", str(mk),
           f"DESIGN_CONFIG={Path(config).resolve()}", *(f"{k}={v}" for k, v in make_vars), "eras-print-vars"]
    p = subprocess.run(cmd, cwd=run, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        last = [l for l in (p.stderr + p.stdout).splitlines() if l.strip()][-1:] or [""]
        raise RuntimeError(f"make could not evaluate {config} (exit {p.returncode}): {last[0][:200]}")
    out = {}
    for line in p.stdout.splitlines():
        if line.startswith("ERAS_VAR "):
            k, _, v = line[len("ERAS_VAR "):].partition("=")
            out[k] = " ".join(v.split())
    return out


def _corner_tag(lib_name: str) -> tuple[float, float] | None:
    """(V, degC) from a kit Liberty name such as sg13g2_stdcell_slow_1p08V_125C."""
    m = re.search(r"_(\d+)p(\d+)V_(m?\d+)C", lib_name)
    if not m:
        return None
    t = m.group(3)
    return float(f"{m.group(1)}.{m.group(2)}"), -float(t[1:]) if t.startswith("m") else float(t)


def _close(a, b, tol: float = 1e-9) -> bool:
    if a is None or b is None:
        return False
    return abs(float(a) - float(b)) <= tol * max(1.0, abs(float(b)))


def _same_files(got: str, want: list[Path]) -> bool:
    return [str(Path(g).resolve()) for g in got.split()] == [str(Path(w).resolve()) for w in want]


def _check_common_settings(v: dict[str, str], spec: dict, design: Design, home: Path,
                           strings: tuple = ()) -> list[str]:
    """What both blocks' configs must give as the spec (section ``design.spec_key``) says: the
    names in ``strings`` (make variable, spec key), floorplan, density, seed, fill cells, the
    flow files of ``design.files``, the platform folder, the flow corners and each corner's RC
    set and scale."""
    key = design.spec_key
    fl, corners, rc = spec[key], spec["corners"], spec["rc"]
    bad = []

    def nums(name):
        try:
            return [float(x) for x in v.get(name, "").split()]
        except ValueError:
            return None

    for name, k in (("DESIGN_NAME", "design"), ("PLATFORM", "platform"), ("ERAS_REPORT_CORNER", "report_corner"),
                    *strings):
        if v.get(name) != str(fl[k]):
            bad.append(f"{name} {v.get(name)!r} != spec {key}.{k} {fl[k]!r}")
    for name, k in (("DIE_AREA", "die_area"), ("CORE_AREA", "core_area"), ("PLACE_DENSITY", "place_density"),
                    ("OR_SEED", "seed")):
        got = nums(name)
        want = [float(x) for x in (fl[k] if isinstance(fl[k], list) else [fl[k]])]
        if got is None or len(got) != len(want) or any(not _close(a, b) for a, b in zip(got, want)):
            bad.append(f"{name} {v.get(name)!r} != spec {key}.{k} {fl[k]}")
    if v.get("FILL_CELLS", "").split() != list(fl["fill_cells"]):
        bad.append(f"FILL_CELLS {v.get('FILL_CELLS')!r} != spec {key}.fill_cells {fl['fill_cells']}")
    # the flow files: the SDC, netlist and scripts of this repository's flow/
    for name, rel in design.files:
        if not _same_files(v.get(name, ""), [REPO / rel]):
            bad.append(f"{name} {v.get(name)!r} is not {rel}")
    platform_dir = Path(home) / "platforms" / PLATFORM
    if Path(v.get("PLATFORM_DIR", "")).resolve() != platform_dir.resolve():
        bad.append(f"PLATFORM_DIR {v.get('PLATFORM_DIR')!r} is not {platform_dir}")
    # corners: names, corner -> RC set -> scale
    flow_corners = v.get("CORNERS", "").split()
    if flow_corners != list(fl["corners"]):
        bad.append(f"CORNERS {flow_corners} != spec {key}.corners {fl['corners']}")
    if fl["report_corner"] not in fl["corners"]:
        bad.append(f"spec {key}.report_corner {fl['report_corner']} is not a flow corner")
    for c in fl["corners"]:
        if c not in corners:
            bad.append(f"flow corner {c} is not a spec corner")
    pairs = v.get("ERAS_CORNER_RC", "").split()
    corner_rc = dict(zip(pairs[::2], pairs[1::2])) if len(pairs) % 2 == 0 else {}
    sc = v.get("ERAS_RC_SCALE", "").split()
    rc_scale = dict(zip(sc[::2], sc[1::2])) if len(sc) % 2 == 0 else {}
    if sorted(pairs[::2]) != sorted(fl["corners"]) or len(pairs) % 2:
        bad.append(f"ERAS_CORNER_RC {v.get('ERAS_CORNER_RC')!r}: not one RC set per flow corner {fl['corners']}")
    for c in fl["corners"]:
        if c not in corners:
            continue
        want_rc = corners[c]["rc"]
        if corner_rc.get(c) != want_rc:
            bad.append(f"corner {c}: RC set {corner_rc.get(c)} != spec {want_rc}")
        want_scale = rc[want_rc]["scale"]
        got_scale = rc_scale.get(want_rc)
        try:
            ok = got_scale is not None and _close(float(got_scale), want_scale)
        except ValueError:
            ok = False
        if not ok:
            bad.append(f"RC set {want_rc}: scale {got_scale} != spec {want_scale}")
    return bad


def check_flow_settings(config: Path, spec: dict, run: Path, home: str | Path | None = None) -> list[str]:
    """Differences between flow/config.mk as make evaluates it (``flow_make_vars``, with the
    environment ``eras block`` gives the flow and the macro's committed Liberty) and
    spec/signoff.yaml (`flow`, `corners`, `rc`): names, floorplan, seed, fill; the flow files it
    uses (the SDC is flow/constraint.sdc); per flow corner the Liberty list the flow reads
    (exactly the kit's and the macro's Liberty of that corner), synthesis at the report corner,
    and the RC set of each corner with its scale."""
    fh = flow_home(str(home) if home else None)
    run = Path(run).resolve()
    fl, corners = spec["flow"], spec["corners"]
    views = committed_macro_views(spec, run / "macro" / f"{fl['macro']}.gds")
    names = list(_SETTING_VARS) + [name for name, _ in BLOCK.files] + [lib_files_var(c) for c in fl["corners"]]
    try:
        v = flow_make_vars(config, names, flow_env(spec, views, run, 1, fh), fh, run, BLOCK.make_vars)
    except RuntimeError as e:
        return [str(e)]
    bad = _check_common_settings(v, spec, BLOCK, fh, (("ERAS_MACRO", "macro"),
                                                      ("ERAS_MACRO_INSTANCE", "macro_instance")))
    for name in ("ERAS_MACRO_LOCATION", "ERAS_MACRO_HALO"):
        k = name[len("ERAS_"):].lower()
        try:
            got = [float(x) for x in v.get(name, "").split()]
        except ValueError:
            got = None
        want = [float(x) for x in fl[k]]
        if got is None or len(got) != len(want) or any(not _close(a, b) for a, b in zip(got, want)):
            bad.append(f"{name} {v.get(name)!r} != spec flow.{k} {fl[k]}")
    for name, want in (("ADDITIONAL_LEFS", views.lef), ("ADDITIONAL_GDS", views.gds)):
        if not _same_files(v.get(name, ""), [want]):
            bad.append(f"{name} {v.get(name)!r} is not the macro's {Path(want).name}")
    if fl["report_corner"] not in fl["corners"]:
        return bad
    # the Liberty the flow reads per corner
    expected = corner_liberty(spec, fh / "platforms" / PLATFORM, views.libs)
    for c in fl["corners"]:
        if c not in corners:
            continue
        kit = expected[c][0]
        if not kit.is_file():
            bad.append(f"corner {c}: the platform has no kit Liberty {kit}")
        tag = _corner_tag(kit.stem)
        if tag is None or not _close(tag[0], corners[c]["vdd"]) or not _close(tag[1], corners[c]["temp"]):
            bad.append(f"corner {c}: spec flow.stdcell_lib {kit.stem} is not at "
                       f"{corners[c]['vdd']} V / {corners[c]['temp']} C")
        # read_liberty.tcl reads <CORNER>_LIB_FILES at every OpenROAD stage and the final STA
        bad += _check_lib_list(f"corner {c}: {lib_files_var(c)}", v.get(lib_files_var(c), "").split(),
                               expected[c], expected)
    # synthesis (and the no-corner fallback) reads LIB_FILES; slang's black boxes ADDITIONAL_LIBS
    report = fl["report_corner"]
    bad += _check_lib_list(f"synthesis ({report}): LIB_FILES", v.get("LIB_FILES", "").split(),
                           expected[report], expected)
    bad += _check_lib_list(f"synthesis ({report}): ADDITIONAL_LIBS", v.get("ADDITIONAL_LIBS", "").split(),
                           expected[report][1:], expected)
    return bad


def check_rows_flow_settings(config: Path, spec: dict, run: Path, home: str | Path | None = None) -> list[str]:
    """Differences between flow/rows/config.mk as make evaluates it (``flow_make_vars``, with the
    environment and command line ``eras block`` gives the eras_rows flow) and spec/signoff.yaml
    (`rows_flow`, `corners`, `rc`): names, site, floorplan, seed, fill, the flow files; only ERAS
    views in the core: the library LEF (no other cell LEF), at each corner exactly the ERAS
    Liberty of that corner (lib/eras_<corner>.lib), every cell's GDS and CDL and nothing else;
    the gated cells never used by the resizer, the ERAS buffers usable, the ERAS ties; the RC set
    of each corner with its scale."""
    from . import cells
    fh = flow_home(str(home) if home else None)
    run = Path(run).resolve()
    fl, corners = spec["rows_flow"], spec["corners"]
    views = committed_rows_views(spec, run / "cells")
    names = (list(_ROWS_SETTING_VARS) + [name for name, _ in ROWS.files]
             + [lib_files_var(c) for c in fl["corners"]])
    try:
        v = flow_make_vars(config, names, rows_env(views, run, 1, fh), fh, run, ROWS.make_vars)
    except RuntimeError as e:
        return [str(e)]
    bad = _check_common_settings(v, spec, ROWS, fh, (("PLACE_SITE", "place_site"),))
    for name, k in (("TIEHI_CELL_AND_PORT", "tie_high"), ("TIELO_CELL_AND_PORT", "tie_low")):
        if v.get(name, "").split() != list(fl[k]):
            bad.append(f"{name} {v.get(name)!r} != spec rows_flow.{k} {fl[k]}")
    dont_use = v.get("DONT_USE_CELLS", "").split()
    for c in fl["dont_use"]:
        if c not in dont_use:
            bad.append(f"DONT_USE_CELLS {v.get('DONT_USE_CELLS')!r} lacks {c} (spec rows_flow.dont_use)")
    for c in fl["buffers"]:
        if c in dont_use:
            bad.append(f"DONT_USE_CELLS {v.get('DONT_USE_CELLS')!r} holds {c}, a buffer of the resizer "
                       f"(spec rows_flow.buffers)")
    # only ERAS views: library LEF, GDS, CDL
    if not _same_files(v.get("SC_LEF", ""), [views.lef]):
        bad.append(f"SC_LEF {v.get('SC_LEF')!r} is not the ERAS library LEF {views.lef}")
    for name in ("ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_LIBS"):
        if v.get(name, ""):
            bad.append(f"{name} {v.get(name)!r}: the rows read only ERAS views")
    if not _same_files(v.get("GDS_FILES", ""), views.gds):
        bad.append(f"GDS_FILES {v.get('GDS_FILES')!r} is not each cell's GDS ({', '.join(cells.CELLS)})")
    if sorted(str(Path(g).resolve()) for g in v.get("CDL_FILE", "").split()) != \
            sorted(str(p.resolve()) for p in views.cdls):
        bad.append(f"CDL_FILE {v.get('CDL_FILE')!r} is not each cell's CDL ({', '.join(cells.CELLS)})")
    # the Liberty each corner reads (read_liberty.tcl: <CORNER>_LIB_FILES at every stage)
    expected = {c: [p] for c, p in views.libs.items()}
    for c in fl["corners"]:
        bad += _check_lib_list(f"corner {c}: {lib_files_var(c)}", v.get(lib_files_var(c), "").split(),
                               expected[c], expected, ("eras",))
    if fl["report_corner"] in expected:
        bad += _check_lib_list("LIB_FILES (the no-corner fallback)", v.get("LIB_FILES", "").split(),
                               expected[fl["report_corner"]], expected, ("eras",))
    return bad


def flow_liberty_reads(logs: Path) -> dict[str, dict[str, list[str]]]:
    """Stage log -> corner -> the Liberty files that stage read, from a flow run's log folder:
    OpenROAD stages log ``read_liberty -corner C FILE``; yosys logs ``Executing Liberty frontend:
    FILE`` and its ``abc``/``dfflibmap`` commands with ``-liberty FILE`` (corner '', each once)."""
    out: dict[str, dict[str, list[str]]] = {}
    for log in sorted(Path(logs).glob("*.log")):
        text = log.read_text(errors="replace")
        reads: dict[str, list[str]] = {}
        for c, f in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", text, re.M):
            reads.setdefault(c, []).append(f)
        synth = re.findall(r"^\d+\. Executing Liberty frontend: (\S+)\s*$", text, re.M)
        for cmd in re.findall(r"^(?:abc|dfflibmap) .*$", text, re.M):   # the mapping commands' own -liberty
            synth += re.findall(r"-liberty (\S+)", cmd)
        for f in dict.fromkeys(synth):
            reads.setdefault("", []).append(f)
        if reads:
            out[log.name] = reads
    return out


def _check_reads(reads: dict, expected: dict[str, list[Path]], synthesis: list[Path] | None,
                 report: str, kinds: tuple) -> list[str]:
    """Each stage log of ``reads`` read exactly ``expected[c]`` at every flow corner c; a
    synthesis log (corner '') exactly ``synthesis`` (None: no synthesis may read Liberty)."""
    bad = []
    for log, per_corner in reads.items():
        if "" in per_corner and synthesis is None:
            bad.append(f"{log}: synthesis reads Liberty ({', '.join(per_corner[''])}); the netlist is structural")
            continue
        want = {"": synthesis} if "" in per_corner else expected
        for c in sorted(set(per_corner) - set(want)):
            bad.append(f"{log}: reads Liberty at corner {c!r}, which is not a flow corner")
        for c, files in want.items():
            bad += _check_lib_list(f"{log}: corner {c or report + ' (synthesis)'}", per_corner.get(c, []), files,
                                   expected, kinds)
    return bad


def check_flow_liberty_reads(logs: Path, spec: dict, macro_libs: dict[str, Path],
                             home: str | Path | None = None) -> list[str]:
    """What a flow run read per corner (``flow_liberty_reads``) against the spec: every OpenROAD
    stage exactly the kit's and the macro's Liberty of each flow corner, synthesis those of the
    report corner; the synthesis and final-report logs must be among them."""
    fh = flow_home(str(home) if home else None)
    fl = spec["flow"]
    expected = corner_liberty(spec, fh / "platforms" / PLATFORM, macro_libs)
    reads = flow_liberty_reads(logs)
    bad = [f"{need}: no Liberty read logged in {logs}" for need in ("1_1_yosys_canonicalize.log", "6_report.log")
           if need not in reads]
    return bad + _check_reads(reads, expected, expected[fl["report_corner"]], fl["report_corner"], ("kit", "macro"))


def check_rows_liberty_reads(logs: Path, spec: dict, libs: dict[str, Path]) -> list[str]:
    """What an eras_rows run read per corner against the spec: every OpenROAD stage exactly the
    ERAS Liberty of each flow corner (``libs``, lib/eras_<corner>.lib) and nothing else; no
    synthesis (the netlist is taken as written: its copy is logged); the final report among them."""
    fl = spec["rows_flow"]
    expected = {c: [Path(libs[c])] for c in fl["corners"]}
    reads = flow_liberty_reads(logs)
    bad = [] if "6_report.log" in reads else [f"6_report.log: no Liberty read logged in {logs}"]
    synth = Path(logs) / "1_2_yosys.log"
    netlist = REPO / dict(ROWS.files)["SYNTH_NETLIST_FILES"]
    if not synth.is_file() or not re.search(rf"^exec cp -p {re.escape(str(netlist))} ",
                                            synth.read_text(errors="replace"), re.M):
        bad.append(f"{synth}: the structural netlist {netlist.name} was not taken as written")
    return bad + _check_reads(reads, expected, None, fl["report_corner"], ("eras",))


# --------------------------------------------------------------------------------------------
# CLI
# --------------------------------------------------------------------------------------------
def add_arguments(p):
    p.add_argument("--run-dir", required=True, type=Path,
                   help="run folder (created; each design runs in DIR/<design>)")
    p.add_argument("--design", choices=[*DESIGNS, "all"], default="all",
                   help="the block to run (default: all of them, one after the other)")
    p.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1,
                   help="NUM_CORES for the flow (default: the cores this process may use); the DRC runs the kit deck in one process")
    p.add_argument("--flow-home", default=None, help="OpenROAD-flow-scripts flow folder (default $FLOW_HOME)")
    p.add_argument("--no-signoff", action="store_true", help="stop after the flow and its STA")


def _fmt(x) -> str:
    return f"{x:+.3f}" if isinstance(x, float) else str(x)


def _report(r: BlockResult) -> bool:
    """Print one block's figures; True if its sign-off (when run) passed and the route is clean."""
    fp, fig = r.floorplan, r.figures
    what = f"around {r.views.name}" if isinstance(r.views, MacroViews) else "of every row cell"
    print(f"eras block: {r.design} {what}, flow {r.flow.seconds:.0f} s, run {r.run_dir}")
    if "die_um" in fp:
        x0, y0, x1, y1 = fp["die_um"]
        at = f"; macro at {fp['macro_at_um']}" if "macro_at_um" in fp else ""
        print(f"  die {x1 - x0:g} x {y1 - y0:g} um; core (rows) {fp.get('core_rows_um')}{at}")
    if "instances" in fig:
        print(f"  {fig['instances']['netlist']} netlist instances + {fig['instances']['fillers']} fillers, "
              f"utilisation {fig['utilisation']:.1%}; per cell {fig['cells']}")
    route = fig["route"]
    print(f"  TritonRoute: {route['violations']} violations, {route['pins_without_access']} pins without access")
    for c, d in r.sta.items():
        macro = f"macro path WS {d.get('macro_path_ws')}, " if isinstance(r.views, MacroViews) else ""
        print(f"  STA {c} (RC {d.get('rc')} x{d.get('scale')}): setup WS {_fmt(d['setup_ws'])} ns TNS "
              f"{_fmt(d['setup_tns'])}, hold WS {_fmt(d['hold_ws'])} ns TNS {_fmt(d['hold_tns'])}, "
              f"{macro}slew/cap/fanout violations {d['max_slew_viol']}/{d['max_cap_viol']}/{d['max_fanout_viol']}")
    print(f"  STA report {r.flow.reports / 'eras_sta.rpt'}")
    ok = route["violations"] == 0
    if r.signoff is not None:
        print(f"  DRC (kit, --no_density) on a copy of 6_final.gds: {r.signoff.drc}")
        print(f"  LVS (kit, deep) against {r.signoff.cdl.name}: {r.signoff.lvs}")
        ok = ok and r.signoff.ok
    print(f"  summary {r.run_dir / 'summary.json'}")
    return ok


def run(args) -> int:
    names = list(DESIGNS) if args.design == "all" else [args.design]
    ok = True
    for name in names:
        r = RUNNERS[name](Path(args.run_dir) / name, jobs=args.jobs, do_signoff=not args.no_signoff,
                          home=args.flow_home)
        ok = _report(r) and ok
    return 0 if ok else 1
