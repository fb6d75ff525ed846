"""``eras block --run-dir DIR [--jobs N]``: the OpenROAD block around the macro, and its sign-off.

The block ``eras_block`` (flow/src/eras_block.v) is sg13g2_stdcell flops driving the inputs of
the hard macro ``eras_blk_inv`` and sampling its outputs.  This verb

1. builds the macro GDS from source into ``DIR/macro`` (``eras.build``); the macro's LEF and CDL
   are the committed views (macros/eras_blk_inv/), its Liberty per flow corner is the committed
   one (macros/eras_blk_inv/ or lib/), reduced to the macro cell in ``DIR/macro``;
2. runs OpenROAD-flow-scripts (``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``) in
   ``DIR/orfs`` with HOME inside the run folder, ``OMP_WAIT_POLICY=passive`` and
   ``NUM_CORES=--jobs``; the flow's final report runs flow/sta.tcl (STA per corner);
3. signs off a *copy* of ``6_final.gds`` (``DIR/signoff``): the kit DRC (run_drc.py,
   --no_density) and the kit LVS (run_lvs.py, deep) against the flow's ``6_final.cdl`` + the
   kit's sg13g2_stdcell.cdl + the macro's CDL, passing only on the match line and the expected
   number of devices.

Nothing from $FLOW_HOME is copied into the repository; what the run needs lives in DIR.
The make environment of the run comes from ``flow_env`` (the one corner -> macro Liberty map).

``check_sdc`` compares flow/constraint.sdc with spec/signoff.yaml as OpenSTA holds it: the block
synthesised by yosys and linked on the kit and macro Liberty, the SDC read with every OpenSTA
command traced, and the design's constraints written back by ``write_sdc``.
``check_flow_settings`` compares flow/config.mk as make evaluates it (ORFS's own Makefile, the
run's environment) with the spec; ``check_flow_liberty_reads`` what a run read per corner.
Used by tests/test_62_signoff_spec.py and tests/test_60_block.py.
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
DESIGN = "eras_block"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "openroad", "yosys", "klayout")


# --------------------------------------------------------------------------------------------
# spec
# --------------------------------------------------------------------------------------------
def load_spec(path: Path = SPEC) -> dict:
    spec = yaml.safe_load(Path(path).read_text())
    if not isinstance(spec, dict) or "flow" not in spec:
        raise ValueError(f"{path}: no 'flow' key")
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


def flow_env(spec: dict, views: MacroViews, run_dir: Path, jobs: int, home: Path) -> dict[str, str]:
    """The environment ``make`` gets: for the flow (``run_flow``) and for evaluating flow/config.mk
    (``flow_make_vars``), so both see the same macro views and DESIGN_DIR."""
    run_dir = Path(run_dir).resolve()
    env = dict(os.environ)
    env.update({
        "PDK": PLATFORM, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
        "FLOW_HOME": str(home), "HOME": str(run_dir / "home"), "OMP_WAIT_POLICY": "passive",
        "NUM_CORES": str(jobs), "WORK_HOME": str(run_dir / "orfs"),
        # yosys-abc hangs with a long TMPDIR on these machines; keep it short
        "TMPDIR": "/tmp",
        # what ORFS derives from DESIGN_CONFIG=flow/config.mk; given so a copy of the config
        # elsewhere is evaluated against the same flow folder
        "DESIGN_DIR": str(FLOW_DIR),
        "ERAS_MACRO_GDS": str(views.gds), "ERAS_MACRO_LEF": str(views.lef), "ERAS_MACRO_CDL": str(views.cdl),
    })
    env.update(macro_lib_vars(spec, views.libs))
    env.pop("MAKEFLAGS", None)   # never a parent make's jobserver or flags
    env.pop("MFLAGS", None)
    return env


def run_flow(spec: dict, views: MacroViews, run_dir: Path, jobs: int, home: Path) -> FlowRun:
    run_dir = Path(run_dir).resolve()
    env = flow_env(spec, views, run_dir, jobs, home)
    work = Path(env["WORK_HOME"])
    if work.exists():          # every run starts from source: no stale ORFS results
        shutil.rmtree(work)
    work.mkdir(parents=True)
    Path(env["HOME"]).mkdir(parents=True, exist_ok=True)
    res = work / "results" / PLATFORM / DESIGN / "base"
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}"]
    log = run_dir / "flow.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        for target in ([], [str(res / "6_final.cdl")]):
            p = subprocess.run(make + target, cwd=work, env=env, stdout=fh, stderr=subprocess.STDOUT)
            if p.returncode != 0:
                tail = "".join(log.read_text(errors="replace").splitlines(True)[-5:]).strip().replace("\n", " | ")
                raise RuntimeError(f"OpenROAD flow failed (exit {p.returncode}), log {log}: {tail[-300:]}")
    secs = time.monotonic() - t0
    fr = FlowRun(work, res, work / "reports" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base", secs)
    for f in (fr.gds, fr.cdl):
        if not f.is_file():
            raise RuntimeError(f"OpenROAD flow finished without {f}")
    return fr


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


# --------------------------------------------------------------------------------------------
# sign-off
# --------------------------------------------------------------------------------------------
def compose_lvs_cdl(flow_cdl: Path, macro_cdl: Path, dst: Path) -> Path:
    """The flow's netlist + the kit's sg13g2_stdcell.cdl + the macro's CDL, in one file."""
    from .kit import get_kit
    kit_cdl = get_kit().stdcell / "cdl" / "sg13g2_stdcell.cdl"
    if not kit_cdl.is_file():
        raise FileNotFoundError(f"kit standard-cell CDL missing: {kit_cdl}")
    parts = [f"* {DESIGN}: flow netlist + kit sg13g2_stdcell.cdl + macro CDL (eras.block)\n"]
    for p in (flow_cdl, kit_cdl, macro_cdl):
        parts.append(f"\n* ---- {p.name}\n" + Path(p).read_text(errors="replace"))
    dst.write_text("".join(parts) + "\n")
    return dst


@dataclass
class Signoff:
    gds: Path
    cdl: Path
    drc: object
    lvs: object

    @property
    def ok(self) -> bool:
        return bool(self.drc.clean and self.lvs.ok)


def signoff(flow: FlowRun, views: MacroViews, out: Path, jobs: int, drc: bool = True) -> Signoff:
    from .signoff.drc import run_drc
    from .signoff.lvs import count_devices, run_lvs
    out = Path(out).resolve()
    if out.exists():           # the deck wrappers read every report in their run folders
        shutil.rmtree(out)
    out.mkdir(parents=True)
    gds = out / f"{DESIGN}.gds"
    shutil.copyfile(flow.gds, gds)          # never sign off (or damage) the flow's own file
    cdl = compose_lvs_cdl(flow.cdl, views.cdl, out / f"{DESIGN}.cdl")
    expected = count_devices(cdl, DESIGN)
    if expected == 0:
        raise RuntimeError(f"{cdl}: the block schematic has no devices")
    lvs = run_lvs(gds, cdl, DESIGN, out / "lvs", expected)
    d = run_drc(gds, DESIGN, out / "drc", mp=max(1, jobs)) if drc else None
    return Signoff(gds, cdl, d, lvs)


# --------------------------------------------------------------------------------------------
# the whole run
# --------------------------------------------------------------------------------------------
@dataclass
class BlockResult:
    run_dir: Path
    views: MacroViews
    flow: FlowRun
    sta: dict
    floorplan: dict
    signoff: Signoff | None
    seconds: dict = field(default_factory=dict)

    def summary(self) -> dict:
        s = {"run_dir": str(self.run_dir), "flow_seconds": round(self.flow.seconds, 1),
             "seconds": {k: round(v, 1) for k, v in self.seconds.items()},
             "macro_liberty": self.views.lib_sources, "floorplan": self.floorplan, "sta": self.sta}
        if self.signoff is not None:
            so = self.signoff
            s["drc"] = {"clean": so.drc.clean, "violations": so.drc.violations, "log": str(so.drc.log)}
            s["lvs"] = {"match": so.lvs.match, "devices": so.lvs.devices, "expected": so.lvs.expected,
                        "log": str(so.lvs.log)}
        return s


def run_block(run_dir: Path, jobs: int = 3, do_signoff: bool = True, home: str | None = None) -> BlockResult:
    run_dir = Path(run_dir).resolve()
    fh = flow_home(home)
    check_tools()
    os.environ["PDK"] = PLATFORM     # never the inherited value
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    spec = load_spec()
    secs = {}
    t = time.monotonic()
    views = prepare_macro(spec, run_dir / "macro")
    secs["macro"] = time.monotonic() - t
    flow = run_flow(spec, views, run_dir, jobs, fh)
    secs["flow"] = flow.seconds
    sta = read_sta(flow)
    fp = die_core(flow)
    so = None
    if do_signoff:
        t = time.monotonic()
        so = signoff(flow, views, run_dir / "signoff", jobs)
        secs["signoff"] = time.monotonic() - t
    res = BlockResult(run_dir, views, flow, sta, fp, so, secs)
    (run_dir / "summary.json").write_text(json.dumps(res.summary(), indent=2, default=str) + "\n")
    return res


# --------------------------------------------------------------------------------------------
# the flow's constraints against the spec, as OpenSTA holds them
# --------------------------------------------------------------------------------------------
SDC_FILE = FLOW_DIR / "constraint.sdc"
VERILOG = FLOW_DIR / "src" / "eras_block.v"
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


def sdc_libraries(spec: dict) -> list[Path]:
    """The Liberty OpenSTA reads to check the SDC: the kit's sg13g2_stdcell Liberty of the report
    corner (from $PDK_ROOT) and the macro's committed Liberty of the same corner."""
    from .kit import get_kit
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


def read_sdc_sta(sdc: Path, spec: dict, run: Path, netlist: Path | None = None,
                 libs: list[Path] | None = None) -> SdcReading:
    """Link ``netlist`` (default: ``synth_netlist``) on ``libs`` (default: ``sdc_libraries``) in
    OpenSTA, read ``sdc`` with every OpenSTA command traced, and write the design's SDC back."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    sdc = Path(sdc).resolve()
    if not sdc.is_file():
        raise FileNotFoundError(f"SDC file missing: {sdc}")
    libs = libs if libs is not None else sdc_libraries(spec)
    netlist = netlist if netlist is not None else synth_netlist(spec, run / "synth")
    out = run / "written.sdc"
    # Tcl's own commands are those of a fresh interpreter; every other global command is
    # OpenSTA's and is traced, so a constraint runs visibly even if write_sdc leaves it out.
    script = "\n".join([
        *(f"read_liberty {_tcl_brace(l)}" for l in libs),
        f"read_verilog {_tcl_brace(netlist)}",
        f"link_design {spec['flow']['design']}",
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


def check_sdc_reading(r: SdcReading, spec: dict, name: str = "SDC", post_cts: bool = False) -> list[str]:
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
    if got["design"] != spec["flow"]["design"]:
        bad.append(f"{name}: current_design {got['design']} != spec flow.design {spec['flow']['design']}")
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
              post_cts: bool = False) -> list[str]:
    """Differences between SDC file ``sdc``, read by OpenSTA on the linked block, and
    spec/signoff.yaml; [] = equal (``check_sdc_reading``)."""
    r = read_sdc_sta(sdc, spec, run, netlist, libs)
    return check_sdc_reading(r, spec, Path(sdc).name, post_cts)


# --------------------------------------------------------------------------------------------
# the flow's settings against the spec, as make evaluates them
# --------------------------------------------------------------------------------------------
# file variables that must name the repository's flow files (relative to flow/)
FLOW_FILES = {"SDC_FILE": "constraint.sdc", "VERILOG_FILES": "src/eras_block.v",
              "LAYER_PARASITICS_FILE": "setRC.tcl", "POST_FINAL_REPORT_TCL": "sta.tcl",
              "MACRO_PLACEMENT_TCL": "macro_place.tcl", "TAPCELL_TCL": "tapcell.tcl", "PDN_TCL": "pdn.tcl"}
_SETTING_VARS = ("DESIGN_NAME", "PLATFORM", "PLATFORM_DIR", "ERAS_MACRO", "ERAS_MACRO_INSTANCE",
                 "ERAS_REPORT_CORNER", "DIE_AREA", "CORE_AREA", "ERAS_MACRO_LOCATION", "ERAS_MACRO_HALO",
                 "PLACE_DENSITY", "OR_SEED", "FILL_CELLS", "CORNERS", "ERAS_CORNER_RC", "ERAS_RC_SCALE",
                 "LIB_FILES", "ADDITIONAL_LIBS", "ADDITIONAL_LEFS", "ADDITIONAL_GDS", *FLOW_FILES)


def lib_files_var(corner: str) -> str:
    """The variable ORFS's read_liberty.tcl reads for ``corner`` (``<CORNER>_LIB_FILES``)."""
    return f"{corner.upper()}_LIB_FILES"


def corner_liberty(spec: dict, platform_dir: Path, macro_libs: dict[str, Path]) -> dict[str, list[Path]]:
    """Flow corner -> the Liberty files the flow must read at it: the kit's sg13g2_stdcell
    Liberty of that corner (as the platform ships it) and the macro's Liberty of that corner."""
    fl = spec["flow"]
    return {c: [Path(platform_dir) / "lib" / f"{fl['stdcell_lib'][c]}.lib", Path(macro_libs[c])]
            for c in fl["corners"]}


def _lib_label(path: str | Path, expected: dict[str, list[Path]]) -> str:
    """'kit <corner>', 'macro <corner>' or the path itself: what a Liberty path is."""
    p = Path(path).resolve()
    for c, (kit, macro) in expected.items():
        if p == kit.resolve():
            return f"kit {c}"
        if p == macro.resolve():
            return f"macro {c}"
    return str(path)


def _check_lib_list(label: str, got: list[str], want: list[Path], expected: dict[str, list[Path]]) -> list[str]:
    """``got`` holds exactly the files of ``want`` (order free), else one line naming each file."""
    if sorted(str(Path(g).resolve()) for g in got) == sorted(str(w.resolve()) for w in want):
        return []
    return [f"{label} reads [{', '.join(_lib_label(g, expected) for g in got)}], the spec wants "
            f"[{', '.join(_lib_label(w, expected) for w in want)}]"]


_PRINT_MK = """# written by eras.block: print variables as OpenROAD-flow-scripts' Makefile expands them
.PHONY: eras-print-vars
eras-print-vars:
\t@:$(foreach v,{names},$(info ERAS_VAR $(v)=$($(v))))
"""


def flow_make_vars(config: Path, names: list[str], env: dict[str, str], home: Path, run: Path) -> dict[str, str]:
    """``names`` as make expands them for ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config`` with
    ``env`` (``flow_env``): the design config, the platform's config.mk and ORFS's defaults in the
    flow's own order.  Nothing is built (a phony target that only prints)."""
    run = Path(run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    mk = run / "eras_print_vars.mk"
    mk.write_text(_PRINT_MK.replace("{names}", " ".join(names)))
    cmd = ["make", "--no-print-directory", "-f", str(Path(home) / "Makefile"), "-f", str(mk),
           f"DESIGN_CONFIG={Path(config).resolve()}", "eras-print-vars"]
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


def check_flow_settings(config: Path, spec: dict, run: Path, home: str | Path | None = None) -> list[str]:
    """Differences between flow/config.mk as make evaluates it (``flow_make_vars``, with the
    environment ``eras block`` gives the flow and the macro's committed Liberty) and
    spec/signoff.yaml (`flow`, `corners`, `rc`): names, floorplan, seed, fill; the flow files it
    uses (the SDC is flow/constraint.sdc); per flow corner the Liberty list the flow reads
    (exactly the kit's and the macro's Liberty of that corner), synthesis at the report corner,
    and the RC set of each corner with its scale."""
    fh = flow_home(str(home) if home else None)
    run = Path(run).resolve()
    fl, corners, rc = spec["flow"], spec["corners"], spec["rc"]
    views = committed_macro_views(spec, run / "macro" / f"{fl['macro']}.gds")
    names = list(_SETTING_VARS) + [lib_files_var(c) for c in fl["corners"]]
    try:
        v = flow_make_vars(config, names, flow_env(spec, views, run, 1, fh), fh, run)
    except RuntimeError as e:
        return [str(e)]
    bad = []

    def nums(name):
        try:
            return [float(x) for x in v.get(name, "").split()]
        except ValueError:
            return None

    for name, key in (("DESIGN_NAME", "design"), ("PLATFORM", "platform"), ("ERAS_MACRO", "macro"),
                      ("ERAS_MACRO_INSTANCE", "macro_instance"), ("ERAS_REPORT_CORNER", "report_corner")):
        if v.get(name) != str(fl[key]):
            bad.append(f"{name} {v.get(name)!r} != spec flow.{key} {fl[key]!r}")
    for name, key in (("DIE_AREA", "die_area"), ("CORE_AREA", "core_area"),
                      ("ERAS_MACRO_LOCATION", "macro_location"), ("ERAS_MACRO_HALO", "macro_halo")):
        got = nums(name)
        want = [float(x) for x in fl[key]]
        if got is None or len(got) != len(want) or any(not _close(a, b) for a, b in zip(got, want)):
            bad.append(f"{name} {v.get(name)!r} != spec flow.{key} {fl[key]}")
    for name, key in (("PLACE_DENSITY", "place_density"), ("OR_SEED", "seed")):
        got = nums(name)
        if not got or len(got) != 1 or not _close(got[0], fl[key]):
            bad.append(f"{name} {v.get(name)!r} != spec flow.{key} {fl[key]}")
    if v.get("FILL_CELLS", "").split() != list(fl["fill_cells"]):
        bad.append(f"FILL_CELLS {v.get('FILL_CELLS')!r} != spec flow.fill_cells {fl['fill_cells']}")
    # the flow files: the SDC, RTL and scripts of this repository's flow/
    for name, rel in FLOW_FILES.items():
        got = v.get(name, "").split()
        if [str(Path(g).resolve()) for g in got] != [str((FLOW_DIR / rel).resolve())]:
            bad.append(f"{name} {v.get(name)!r} is not flow/{rel}")
    for name, want in (("ADDITIONAL_LEFS", views.lef), ("ADDITIONAL_GDS", views.gds)):
        if [str(Path(g).resolve()) for g in v.get(name, "").split()] != [str(Path(want).resolve())]:
            bad.append(f"{name} {v.get(name)!r} is not the macro's {Path(want).name}")
    # corners: names, the Liberty the flow reads per corner, corner -> RC set -> scale
    flow_corners = v.get("CORNERS", "").split()
    if flow_corners != list(fl["corners"]):
        bad.append(f"CORNERS {flow_corners} != spec flow.corners {fl['corners']}")
    if fl["report_corner"] not in fl["corners"]:
        bad.append(f"spec flow.report_corner {fl['report_corner']} is not a flow corner")
        return bad
    platform_dir = fh / "platforms" / PLATFORM
    if Path(v.get("PLATFORM_DIR", "")).resolve() != platform_dir.resolve():
        bad.append(f"PLATFORM_DIR {v.get('PLATFORM_DIR')!r} is not {platform_dir}")
    expected = corner_liberty(spec, platform_dir, views.libs)
    for c in fl["corners"]:
        if c not in corners:
            bad.append(f"flow corner {c} is not a spec corner")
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


def check_flow_liberty_reads(logs: Path, spec: dict, macro_libs: dict[str, Path],
                             home: str | Path | None = None) -> list[str]:
    """What a flow run read per corner (``flow_liberty_reads``) against the spec: every OpenROAD
    stage exactly the kit's and the macro's Liberty of each flow corner, synthesis those of the
    report corner; the synthesis and final-report logs must be among them."""
    fh = flow_home(str(home) if home else None)
    fl = spec["flow"]
    expected = corner_liberty(spec, fh / "platforms" / PLATFORM, macro_libs)
    reads = flow_liberty_reads(logs)
    bad = []
    for need in ("1_1_yosys_canonicalize.log", "6_report.log"):
        if need not in reads:
            bad.append(f"{need}: no Liberty read logged in {logs}")
    for log, per_corner in reads.items():
        want = {"": expected[fl["report_corner"]]} if "" in per_corner else expected
        for c in sorted(set(per_corner) - set(want)):
            bad.append(f"{log}: reads Liberty at corner {c!r}, which is not a flow corner")
        for c, files in want.items():
            bad += _check_lib_list(f"{log}: corner {c or fl['report_corner'] + ' (synthesis)'}",
                                   per_corner.get(c, []), files, expected)
    return bad


# --------------------------------------------------------------------------------------------
# CLI
# --------------------------------------------------------------------------------------------
def add_arguments(p):
    p.add_argument("--run-dir", required=True, type=Path, help="run folder (created; everything the run writes)")
    p.add_argument("--jobs", type=int, default=3, help="NUM_CORES for the flow and --mp for the DRC (default 3)")
    p.add_argument("--flow-home", default=None, help="OpenROAD-flow-scripts flow folder (default $FLOW_HOME)")
    p.add_argument("--no-signoff", action="store_true", help="stop after the flow and its STA")


def _fmt(x) -> str:
    return f"{x:+.3f}" if isinstance(x, float) else str(x)


def run(args) -> int:
    r = run_block(args.run_dir, jobs=args.jobs, do_signoff=not args.no_signoff, home=args.flow_home)
    s = r.summary()
    fp = r.floorplan
    print(f"eras block: {DESIGN} around {r.views.name}, flow {r.flow.seconds:.0f} s, run {r.run_dir}")
    if "die_um" in fp:
        x0, y0, x1, y1 = fp["die_um"]
        print(f"  die {x1 - x0:g} x {y1 - y0:g} um; core (rows) {fp.get('core_rows_um')}; macro at {fp.get('macro_at_um')}")
    for c, d in r.sta.items():
        print(f"  STA {c} (RC {d.get('rc')} x{d.get('scale')}): setup WS {_fmt(d['setup_ws'])} ns TNS "
              f"{_fmt(d['setup_tns'])}, hold WS {_fmt(d['hold_ws'])} ns TNS {_fmt(d['hold_tns'])}, "
              f"macro path WS {d.get('macro_path_ws')}, slew/cap/fanout violations "
              f"{d['max_slew_viol']}/{d['max_cap_viol']}/{d['max_fanout_viol']}")
    print(f"  STA report {r.flow.reports / 'eras_sta.rpt'}")
    if r.signoff is None:
        return 0
    print(f"  DRC (kit, --no_density) on a copy of 6_final.gds: {r.signoff.drc}")
    print(f"  LVS (kit, deep) against 6_final.cdl + sg13g2_stdcell.cdl + macro CDL: {r.signoff.lvs}")
    print(f"  summary {r.run_dir / 'summary.json'}")
    return 0 if r.signoff.ok and s else 1
