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
``check_sdc`` and ``check_flow_settings`` compare flow/constraint.sdc and flow/config.mk with
spec/signoff.yaml (used by tests/test_62_signoff_spec.py).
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


def prepare_macro(spec: dict, out: Path) -> MacroViews:
    from . import build
    fl = spec["flow"]
    name = fl["macro"]
    out.mkdir(parents=True, exist_ok=True)
    gds = build.build(name, out)
    lef = REPO / "macros" / name / f"{name}.lef"
    cdl = REPO / "macros" / name / f"{name}.cdl"
    for p in (lef, cdl):
        if not p.is_file():
            raise FileNotFoundError(f"committed macro view missing: {p}")
    libs, sources = {}, {}
    for corner in fl["corners"]:
        dst = out / f"{name}__{corner}.lib"
        src = macro_liberty_source(name, corner)
        if src is None:  # never time the block around an uncharacterised macro
            raise FileNotFoundError(f"no committed Liberty of {name} at {corner} in macros/{name}/ or lib/ "
                                    f"(run: eras char {name})")
        extract_macro_liberty(src, name, dst)
        sources[corner] = str(src.relative_to(REPO))
        libs[corner] = dst
    return MacroViews(name, gds, lef, cdl, libs, sources)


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


def run_flow(spec: dict, views: MacroViews, run_dir: Path, jobs: int, home: Path) -> FlowRun:
    run_dir = Path(run_dir).resolve()
    work = run_dir / "orfs"
    if work.exists():          # every run starts from source: no stale ORFS results
        shutil.rmtree(work)
    work.mkdir(parents=True)
    fhome = run_dir / "home"
    fhome.mkdir(parents=True, exist_ok=True)
    fl = spec["flow"]
    env = dict(os.environ)
    env.update({
        "PDK": PLATFORM, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
        "FLOW_HOME": str(home), "HOME": str(fhome), "OMP_WAIT_POLICY": "passive",
        "NUM_CORES": str(jobs), "WORK_HOME": str(work),
        # yosys-abc hangs with a long TMPDIR on these machines; keep it short
        "TMPDIR": "/tmp",
        "ERAS_MACRO_GDS": str(views.gds), "ERAS_MACRO_LEF": str(views.lef), "ERAS_MACRO_CDL": str(views.cdl),
    })
    env["ERAS_MACRO_LIB_TYP"] = str(views.libs[fl["corners"][0]])
    env["ERAS_MACRO_LIB_SLOW"] = str(views.libs[fl["corners"][1]])
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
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
# the flow's settings against the spec
# --------------------------------------------------------------------------------------------
_NUM = r"(-?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


_ARG_OPTS = {"-clock", "-reference_pin", "-name", "-period", "-waveform", "-corner", "-scenes"}


def _first_value(args: list[str]) -> str | None:
    """The first positional argument of an SDC command (options and their arguments skipped)."""
    skip = False
    for a in args:
        if skip:
            skip = False
        elif a in _ARG_OPTS:
            skip = True
        elif not a.startswith("-") or re.fullmatch(_NUM, a):
            return a
    return None


def parse_sdc(text: str) -> dict:
    """The constraint values of flow/constraint.sdc (ns, pF), keyed like spec/signoff.yaml."""
    lines = [l.split("#", 1)[0].strip() for l in text.splitlines()]
    lines = [l for l in lines if l]
    tclvars: dict[str, str] = {}
    for l in lines:
        m = re.match(r"^set\s+(\w+)\s+(.*)$", l)
        if m:
            tclvars[m.group(1)] = m.group(2).strip()

    def resolve(tok: str) -> str:
        while tok.startswith("$") and tok[1:] in tclvars:
            tok = tclvars[tok[1:]]
        return tok

    def val(tok: str | None) -> float | None:
        try:
            return float(resolve(tok)) if tok is not None else None
        except ValueError:
            return None

    out: dict = {"derates": {}}
    for key in ("input_delay_ns", "output_delay_ns", "input_transition_ns", "output_load_pf",
                "max_transition_ns", "max_capacitance_pf", "max_fanout"):
        out[key] = []
    cmds = {"set_input_delay": "input_delay_ns", "set_output_delay": "output_delay_ns",
            "set_input_transition": "input_transition_ns", "set_load": "output_load_pf",
            "set_max_transition": "max_transition_ns", "set_max_capacitance": "max_capacitance_pf",
            "set_max_fanout": "max_fanout"}
    for l in lines:
        tok = l.split()
        cmd, args = tok[0], tok[1:]
        if cmd == "create_clock":
            if "-period" in args:
                out["clock_period_ns"] = val(args[args.index("-period") + 1])
            rest = " ".join(resolve(a) for a in args)
            m = re.search(r"get_ports\s+\{?(\w+)\}?", rest)
            out["clock_port"] = m.group(1) if m else None
        elif cmd in cmds:
            out[cmds[cmd]].append(val(_first_value(args)))
        elif cmd == "set_timing_derate":
            kind = "late" if "-late" in args else "early" if "-early" in args else None
            v = val(_first_value(args))
            if kind:
                out["derates"].setdefault(kind, []).append(v)
    return out


def _close(a, b, tol: float = 1e-9) -> bool:
    if a is None or b is None:
        return False
    return abs(float(a) - float(b)) <= tol * max(1.0, abs(float(b)))


def check_sdc(text: str, spec: dict) -> list[str]:
    """Differences between an SDC and spec/signoff.yaml (`sdc`, `derates`, `limits`); [] = equal."""
    got = parse_sdc(text)
    s, d, lim = spec["sdc"], spec["derates"], spec["limits"]
    bad = []
    if got.get("clock_port") != s["clock_port"]:
        bad.append(f"clock port {got.get('clock_port')} != spec {s['clock_port']}")
    if "clock_period_ns" not in got or not _close(got["clock_period_ns"], s["clock_period_ns"]):
        bad.append(f"clock period {got.get('clock_period_ns')} != spec {s['clock_period_ns']}")
    for key in ("input_delay_ns", "output_delay_ns", "input_transition_ns", "output_load_pf"):
        vals = got[key]
        if not vals or any(not _close(v, s[key]) for v in vals):
            bad.append(f"{key} {vals} != spec {s[key]}")
    for kind in ("late", "early"):
        vals = got["derates"].get(kind, [])
        if not vals or any(not _close(v, d[kind]) for v in vals):
            bad.append(f"derate {kind} {vals} != spec {d[kind]}")
    for key in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
        vals = got[key]
        if len(vals) != 1 or not _close(vals[0], lim[key]):
            bad.append(f"{key} {vals} != spec {lim[key]}")
    return bad


def parse_make_vars(text: str) -> dict[str, str]:
    """``[export] NAME [:?+]= value`` lines of a make file (last assignment wins; += appends)."""
    out: dict[str, str] = {}
    joined = re.sub(r"\\\n", " ", text)
    for line in joined.splitlines():
        line = line.split("#", 1)[0].rstrip()
        m = re.match(r"^\s*(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*([:?+]?=)\s*(.*)$", line)
        if not m:
            continue
        name, op, value = m.group(1), m.group(2), " ".join(m.group(3).split())
        if op == "+=" and name in out:
            out[name] = f"{out[name]} {value}".strip()
        elif op == "?=" and name in out:
            continue
        else:
            out[name] = value
    return out


def _corner_tag(lib_name: str) -> tuple[float, float] | None:
    """(V, degC) from a kit Liberty name such as sg13g2_stdcell_slow_1p08V_125C."""
    m = re.search(r"_(\d+)p(\d+)V_(m?\d+)C", lib_name)
    if not m:
        return None
    t = m.group(3)
    return float(f"{m.group(1)}.{m.group(2)}"), -float(t[1:]) if t.startswith("m") else float(t)


def check_flow_settings(config_text: str, spec: dict) -> list[str]:
    """Differences between flow/config.mk and spec/signoff.yaml (`flow`, `corners`, `rc`)."""
    v = parse_make_vars(config_text)
    fl, corners, rc = spec["flow"], spec["corners"], spec["rc"]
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
    # corners: names, kit Liberty per corner (voltage and temperature), corner -> RC set -> scale
    flow_corners = v.get("CORNERS", "").split()
    if flow_corners != list(fl["corners"]):
        bad.append(f"CORNERS {flow_corners} != spec flow.corners {fl['corners']}")
    if fl["report_corner"] not in fl["corners"]:
        bad.append(f"spec flow.report_corner {fl['report_corner']} is not a flow corner")
    pairs = v.get("ERAS_CORNER_RC", "").split()
    corner_rc = dict(zip(pairs[::2], pairs[1::2])) if len(pairs) % 2 == 0 else {}
    sc = v.get("ERAS_RC_SCALE", "").split()
    rc_scale = dict(zip(sc[::2], sc[1::2])) if len(sc) % 2 == 0 else {}
    if sorted(corner_rc) != sorted(fl["corners"]):
        bad.append(f"ERAS_CORNER_RC corners {sorted(corner_rc)} != flow corners {fl['corners']}")
    for c in fl["corners"]:
        if c not in corners:
            bad.append(f"flow corner {c} is not a spec corner")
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
        libs = v.get(f"{c.upper()}_LIB_FILES", "").split()
        kit = [l for l in libs if "sg13g2_stdcell" in l]
        if len(kit) != 1:
            bad.append(f"corner {c}: {c.upper()}_LIB_FILES has {len(kit)} kit std-cell Liberty files")
            continue
        tag = _corner_tag(Path(kit[0]).stem)
        if tag is None or not _close(tag[0], corners[c]["vdd"]) or not _close(tag[1], corners[c]["temp"]):
            bad.append(f"corner {c}: kit Liberty {Path(kit[0]).name} is not at "
                       f"{corners[c]['vdd']} V / {corners[c]['temp']} C")
        if Path(kit[0]).stem != fl["stdcell_lib"][c]:
            bad.append(f"corner {c}: kit Liberty {Path(kit[0]).stem} != spec flow.stdcell_lib {fl['stdcell_lib'][c]}")
    for name in ("ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS",
                 "ADDITIONAL_LIBS", "MACRO_PLACEMENT_TCL", "TAPCELL_TCL", "PDN_TCL", "SDC_FILE",
                 "LAYER_PARASITICS_FILE", "POST_FINAL_REPORT_TCL"):
        if not v.get(name):
            bad.append(f"{name} is not set")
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
