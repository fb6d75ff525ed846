"""Independent re-simulation gate for the committed Liberty (spec: "one arc a cell re-simulates within
5 % or 2 ps of its table, whichever is larger"; every entry type compared with an independent
simulation).

Shares NO code with eras/char: the decks in this folder are hand-written; this runner only writes a
small point.inc per run, calls ngspice through subprocess, parses its ``name = value`` output and
reads the Liberty with its own small parser.  It never imports eras.

Definitions re-implemented here from the Liberty header's text (not from its code):
  delay 50-50 % and slew 20-80 % (thresholds read from the Liberty under test), input a linear ramp
  whose 20-80 % time is the table's input transition; pin capacitance = input charge over the edge /
  VDD at table index (1,1); internal energy = VDD*(Q_VDD+Q_VSS)/2 - 0.5*VDD*C_load*|dV_out| - the
  static energy (DC currents from the leakage runs, switched at the output's 50 % crossing);
  leakage = power delivered by VDD and by inputs held at VDD, per input state; cell_leakage_power =
  the mean over the states.

Usage: python bench/resim.py --netlist eras_inv_1=X.spice --netlist eras_tap=Y.spice --lib lib \\
           --spec spec/signoff.yaml --run-dir DIR [--jobs N]
       python bench/resim.py --macro eras_blk_inv=M.spice --lib macros/eras_blk_inv \\
           --spec spec/signoff.yaml --run-dir DIR [--jobs N]

Hard macros (MACROS, VIEWS): each arc is re-simulated on one row of the extracted macro with the
other row's input tied to VSS and its output open inside the bench wrapper (edge.sp); leakage with
every input state set (leak_2in.sp).
"""
from __future__ import annotations

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Hand-written description of what each cell's bench is: the deck, and the wrapper's ports by name.
CELLS = {
    "eras_inv_1": {"edge": "edge.sp", "leak": "leak_1in.sp", "input": "A", "output": "Y",
                   "wrapper": ("in", "out", "vdd", "vss"), "pins": {"in": "A", "out": "Y", "vdd": "VDD", "vss": "VSS"}},
    "eras_tap": {"leak": "leak_0in.sp", "wrapper": ("vdd", "vss"), "pins": {"vdd": "VDD", "vss": "VSS"}},
    # the kit cells the datasheets stand beside (their schematic netlists), for the datasheet figures
    "sg13g2_inv_1": {"edge": "edge.sp", "leak": "leak_1in.sp", "input": "A", "output": "Y",
                     "wrapper": ("in", "out", "vdd", "vss"), "pins": {"in": "A", "out": "Y", "vdd": "VDD", "vss": "VSS"}},
    "sg13g2_decap_4": {"leak": "leak_0in.sp", "wrapper": ("vdd", "vss"), "pins": {"vdd": "VDD", "vss": "VSS"}},
}
# Hard macros: hand-written bench views of a macro (what is driven, what is tied, which deck), with
# the macro's subcircuit name under "subckt".  An arc view runs the one-input deck (edge.sp) on one
# row: the other row's input is tied to VSS and its output left open inside the wrapper ("tie":
# macro port -> wrapper-internal node); "held" states those tied inputs for the Liberty "when".
# The leakage view sets both inputs (leak_2in.sp), outputs open.
_TIE_ROW1 = {"in1": "vss", "out1": "open_out1"}
_TIE_ROW0 = {"in0": "vss", "out0": "open_out0"}
VIEWS = {
    "eras_blk_inv:in0": {"subckt": "eras_blk_inv", "edge": "edge.sp", "input": "in0", "output": "out0",
                         "wrapper": ("in", "out", "vdd", "vss"),
                         "pins": {"in": "in0", "out": "out0", "vdd": "VDD", "vss": "VSS"},
                         "tie": _TIE_ROW1, "held": {"in1": 0}},
    "eras_blk_inv:in1": {"subckt": "eras_blk_inv", "edge": "edge.sp", "input": "in1", "output": "out1",
                         "wrapper": ("in", "out", "vdd", "vss"),
                         "pins": {"in": "in1", "out": "out1", "vdd": "VDD", "vss": "VSS"},
                         "tie": _TIE_ROW0, "held": {"in0": 0}},
    "eras_blk_inv:leak": {"subckt": "eras_blk_inv", "leak": "leak_2in.sp", "inputs": ("in0", "in1"),
                          "wrapper": ("in0", "in1", "vdd", "vss"),
                          "pins": {"in0": "in0", "in1": "in1", "vdd": "VDD", "vss": "VSS"},
                          "tie": {"out0": "open_out0", "out1": "open_out1"}},
}
MACROS = {  # macro -> its Liberty file name, its leakage view and its arc views
    "eras_blk_inv": {"lib": "eras_blk_inv_{corner}.lib", "leak": "eras_blk_inv:leak",
                     "arcs": ("eras_blk_inv:in0", "eras_blk_inv:in1")},
}


def _desc(name: str) -> dict:
    return CELLS[name] if name in CELLS else VIEWS[name]


POINTS = ((1, 1), (0, 0), (0, 3), (3, 0))   # (slew index, load index) re-simulated per corner
CAP_POINT = (1, 1)                  # where the Liberty header says pin capacitance is measured
SETTLED = 0.001                     # output within 0.1 % of VDD at each window's end
MAX_DOUBLINGS = 8
TIME = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^\s*([A-Za-z_][\w()#]*)\s*=\s*({_NUM})", re.M)


# --- Liberty (own parser) ---------------------------------------------------------------------

def parse_liberty(text: str) -> dict:
    """Nested dicts: {'type', 'args', 'attrs' {name: [values...]}, 'groups' [...]}."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    toks = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def body(node):
        nonlocal pos
        while pos < len(toks) and toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                node["attrs"].setdefault(name, []).append(toks[pos + 1].strip('"'))
                pos += 2
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
                continue
            assert toks[pos] == "(", f"Liberty: unexpected {toks[pos]!r} after {name!r}"
            pos += 1
            args = []
            while toks[pos] != ")":
                if toks[pos] != ",":
                    args.append(toks[pos].strip('"'))
                pos += 1
            pos += 1
            if pos < len(toks) and toks[pos] == "{":
                pos += 1
                sub = {"type": name, "args": args, "attrs": {}, "groups": []}
                body(sub)
                pos += 1  # '}'
                node["groups"].append(sub)
            else:
                node["attrs"].setdefault(name, []).append(args)
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1

    root = {"type": "root", "args": [], "attrs": {}, "groups": []}
    body(root)
    return root["groups"][0]


def groups(node, kind, name=None):
    return [g for g in node["groups"] if g["type"] == kind and (name is None or (g["args"] or [""])[0] == name)]


def attr(node, name):
    v = node["attrs"].get(name)
    return None if v is None else v[0]


def nums(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    rows = [nums(r) for r in g["attrs"]["values"][0]]
    return nums(g["attrs"]["index_1"][0][0]), nums(g["attrs"]["index_2"][0][0]), rows


def when_true(when: str, state: dict) -> bool:
    """A product of literals ('A', '!A', 'A&!B') under ``state``."""
    for lit in when.replace(" ", "").split("&"):
        neg = lit.startswith("!")
        if state[lit.lstrip("!")] != (0 if neg else 1):
            return False
    return True


# --- running ngspice ---------------------------------------------------------------------------

def run_ngspice(deck: str, point: str, run: Path, kit: Path) -> dict:
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / deck, run / deck)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "point.inc").write_text(point)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), HOME=str(run), OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", deck], cwd=run, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (run / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed in {run}")
    return {k.lower(): float(v) for k, v in _LINE.findall(p.stdout)}


def point_inc(kit: Path, corner: dict, netlist: Path, cell: str, params: dict) -> str:
    c = _desc(cell)
    subckt = c.get("subckt", cell)
    sub = Path(netlist).read_text()
    m = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s+(.*)$", sub, re.M | re.I)
    ports = m.group(1).split()
    by_pin = {v.upper(): k for k, v in c["pins"].items()}
    by_pin.update({k.upper(): v for k, v in c.get("tie", {}).items()})  # ports tied/left open inside
    conn = " ".join(by_pin[p.upper()] for p in ports)
    return "\n".join([
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {corner['model']}",
        f".temp {corner['temp']}",
        f".include {Path(netlist).resolve()}",
        f".subckt dut {' '.join(c['wrapper'])}",
        f"Xcell {conn} {subckt}",
        ".ends",
        ".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()), ""])


# --- simulation ----------------------------------------------------------------------------------

def _leak(kit, corner, netlist, cell, state, run):
    vdd = corner["vdd"]
    c = _desc(cell)
    params = {"vdd": vdd}
    if "input" in c:
        params["vin"] = vdd * state[c["input"]]
    r = run_ngspice(c["leak"], point_inc(kit, corner, netlist, cell, params), run, kit)
    return r


def _edge(kit, corner, netlist, cell, thr, slew, load, run, static):
    """One table point; returns output-direction keyed delays, transitions, energies, input caps."""
    vdd = corner["vdd"]
    tr = slew * 1e-9 / ((thr["hi"] - thr["lo"]) / 100.0)   # Liberty time unit: ns (checked)
    tw = 10 * tr + load * 1e-12 * vdd / 200e-6   # a first guess (C*V/I at 1.2 V drive); doubled until settled
    for _ in range(MAX_DOUBLINGS):
        params = {"vdd": vdd, "tr": tr, "cl": load * 1e-12, "tw": tw, "vmid": vdd * thr["mid"] / 100,
                  "vlo": vdd * thr["lo"] / 100, "vhi": vdd * thr["hi"] / 100}
        r = run_ngspice(_desc(cell)["edge"], point_inc(kit, corner, netlist, cell, params), run, kit)
        keys = ("dly1", "dly2", "slw1", "slw2", "vout0", "vout1", "vout2", "tmid1", "tmid2")
        if all(k in r for k in keys):
            rail1 = vdd if r["vout1"] > vdd / 2 else 0.0
            rail0 = vdd if r["vout0"] > vdd / 2 else 0.0
            if abs(r["vout1"] - rail1) <= SETTLED * vdd and abs(r["vout2"] - rail0) <= SETTLED * vdd:
                break
        tw *= 2
    else:
        raise RuntimeError(f"{cell} slew {slew} load {load}: output did not settle ({run})")
    out = {"sense": "negative_unate" if r["vout1"] < r["vout0"] else "positive_unate"}
    for k, t0, t1, st0, st1 in ((1, tr, tr + tw, 0, 1), (2, tr + tw, tr + 2 * tw, 1, 0)):
        odir = "rise" if (r[f"vout{k}"] > r[f"vout{k - 1}"]) else "fall"
        idir = "rise" if k == 1 else "fall"
        out[f"delay_{odir}"] = r[f"dly{k}"] * 1e9
        out[f"slew_{odir}"] = abs(r[f"slw{k}"]) * 1e9
        tm = r[f"tmid{k}"]

        def q(src):  # charge delivered by VDD / input, or sunk by VSS, less the static part
            sign = 1 if src == "vss" else -1
            before, after = static[st0][src] * sign, static[st1][src] * sign
            return sign * r[f"q{src[1:] if src != 'vin' else 'in'}{k}"] - before * (tm - t0) - after * (t1 - tm)

        e = vdd * (q("vdd") + q("vss")) / 2 - 0.5 * vdd * load * 1e-12 * abs(r[f"vout{k}"] - r[f"vout{k - 1}"])
        out[f"energy_{odir}"] = e * 1e12
        qi = q("vin")
        out[f"cap_{idir}"] = (qi if idir == "rise" else -qi) / vdd * 1e12
    return out


def _edge_entries(ent: dict, si: int, li: int, o: dict) -> None:
    """Liberty entries of one simulated table point (and the pin capacitances at CAP_POINT)."""
    ent[("cell_rise", si, li)] = ("delay", o["delay_rise"])
    ent[("cell_fall", si, li)] = ("delay", o["delay_fall"])
    ent[("rise_transition", si, li)] = ("transition", o["slew_rise"])
    ent[("fall_transition", si, li)] = ("transition", o["slew_fall"])
    ent[("rise_power", si, li)] = ("internal_power", o["energy_rise"])
    ent[("fall_power", si, li)] = ("internal_power", o["energy_fall"])
    ent[("timing_sense", si, li)] = ("text", o["sense"])
    if (si, li) == CAP_POINT:
        ent["rise_capacitance"] = ("capacitance", o["cap_rise"])
        ent["fall_capacitance"] = ("capacitance", o["cap_fall"])
        ent["capacitance"] = ("capacitance", (o["cap_rise"] + o["cap_fall"]) / 2)


def simulate(netlists: dict, corners: dict, lib_dir: Path, kit: Path, run_dir: Path, jobs: int = 3,
             points=POINTS) -> dict:
    """Re-simulate every cell in ``netlists`` at every corner (``{name: {model, vdd, temp}}``).

    Returns {corner: {cell: {entry: (kind, value)}}} with entries named as in ``lookup``."""
    run_dir = Path(run_dir).resolve()
    kit = Path(kit)
    res = {}
    for cname, corner in corners.items():
        thr, slews, loads = _conventions(Path(lib_dir) / f"eras_{cname}.lib")
        res[cname] = {}
        for cell, net in netlists.items():
            c = CELLS[cell]
            states = [{c["input"]: 0}, {c["input"]: 1}] if "input" in c else [{}]
            base = run_dir / cname / cell
            with ThreadPoolExecutor(jobs) as ex:
                leaks = list(ex.map(lambda s: _leak(kit, corner, net, cell, s, base / f"leak{len(s) and list(s.values())[0]}"),
                                    states))
            vdd = corner["vdd"]
            ent = {"nom_voltage": ("other", vdd)}
            pw = []
            for st, r in zip(states, leaks):
                p = -r["i(vdd)"] * vdd + sum(-r["i(vin)"] * vdd * v for v in st.values())
                pw.append(p * 1e12)
                if st:
                    ent[("leakage", tuple(st.items()))] = ("leakage", p * 1e12)
            ent["cell_leakage_power"] = ("leakage", sum(pw) / len(pw))
            if "edge" in c:
                static = {st[c["input"]]: {"vdd": r["i(vdd)"], "vss": r["i(vss)"], "vin": r["i(vin)"]}
                          for st, r in zip(states, leaks)}
                pts = list(points)
                with ThreadPoolExecutor(jobs) as ex:
                    outs = list(ex.map(lambda p: _edge(kit, corner, net, cell, thr, slews[p[0]], loads[p[1]],
                                                       base / f"edge_s{p[0]}_l{p[1]}", static), pts))
                for (si, li), o in zip(pts, outs):
                    _edge_entries(ent, si, li, o)
            res[cname][cell] = ent
    return res


# --- hard macros ---------------------------------------------------------------------------------

def _conventions(lib_path: Path) -> tuple[dict, list, list]:
    """Thresholds (percent) and table axes of a Liberty under test; refuses units the bench does not read."""
    lib = parse_liberty(Path(lib_path).read_text())
    for unit, want in (("time_unit", "1ns"), ("leakage_power_unit", "1pW")):
        if attr(lib, unit) != want:
            raise RuntimeError(f"{Path(lib_path).name}: {unit} {attr(lib, unit)} (the bench reads {want})")
    thr = {"mid": float(attr(lib, "input_threshold_pct_rise")),
           "lo": float(attr(lib, "slew_lower_threshold_pct_rise")),
           "hi": float(attr(lib, "slew_upper_threshold_pct_rise"))}
    tmpl = groups(lib, "lu_table_template")[0]
    return thr, nums(tmpl["attrs"]["index_1"][0][0]), nums(tmpl["attrs"]["index_2"][0][0])


def _leak_macro(kit, corner, netlist, view, state, run):
    """DC currents of the macro's leakage view with its inputs at ``state``; power (pW) as for cells:
    delivered by VDD and by every input held at VDD."""
    vdd = corner["vdd"]
    params = {"vdd": vdd, **{f"v{p}": vdd * state[p] for p in VIEWS[view]["inputs"]}}
    r = run_ngspice(VIEWS[view]["leak"], point_inc(kit, corner, netlist, view, params), run, kit)
    p = -r["i(vdd)"] * vdd + sum(-r[f"i(v{p})"] * vdd * v for p, v in state.items())
    return r, p * 1e12


def simulate_macro(name: str, netlist: Path, corners: dict, lib_dir: Path, kit: Path, run_dir: Path,
                   jobs: int = 3, points: dict | None = None) -> dict:
    """Re-simulate hard macro ``name`` (MACROS) from its extracted netlist at every corner.

    ``points``: {arc view: ((slew index, load index), ...)} (default POINTS for every arc view).
    Every run (all corners) goes into one pool of ``jobs`` workers: the leakage states first (their
    DC currents are the arcs' static currents), then the edges.  Returns {corner: {view: {entry:
    (kind, value)}}}, the shape ``check`` compares with {corner: macro Liberty text}."""
    m = MACROS[name]
    run_dir = Path(run_dir).resolve()
    kit = Path(kit)
    lview = m["leak"]
    ins = VIEWS[lview]["inputs"]
    states = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    conv = {c: _conventions(Path(lib_dir) / m["lib"].format(corner=c)) for c in corners}
    pts = {v: POINTS for v in m["arcs"]} if points is None else {v: tuple(p) for v, p in points.items()}
    lk = [(c, st) for c in corners for st in states]
    with ThreadPoolExecutor(jobs) as ex:
        leaks = list(ex.map(lambda a: _leak_macro(kit, corners[a[0]], netlist, lview, a[1],
                                                  run_dir / a[0] / name / ("leak_" + "".join(map(str, a[1].values())))),
                            lk))
    leak = {(c, tuple(st.items())): r for (c, st), r in zip(lk, leaks)}
    res = {c: {} for c in corners}
    for c, corner in corners.items():
        pw = [leak[(c, tuple(st.items()))][1] for st in states]
        ent = {"nom_voltage": ("other", corner["vdd"])}
        for st, p in zip(states, pw):
            ent[("leakage", tuple(st.items()))] = ("leakage", p)
        ent["cell_leakage_power"] = ("leakage", sum(pw) / len(pw))
        res[c][lview] = ent

    def static(c, view):
        v = VIEWS[view]
        out = {}
        for x in (0, 1):
            st = {**{p: 0 for p in ins}, **v["held"], v["input"]: x}
            r = leak[(c, tuple((p, st[p]) for p in ins))][0]
            out[x] = {"vdd": r["i(vdd)"], "vss": r["i(vss)"], "vin": r[f"i(v{v['input']})"]}
        return out

    ed = [(c, v, p) for c in corners for v in pts for p in pts[v]]
    with ThreadPoolExecutor(jobs) as ex:
        outs = list(ex.map(lambda a: _edge(kit, corners[a[0]], netlist, a[1], conv[a[0]][0],
                                           conv[a[0]][1][a[2][0]], conv[a[0]][2][a[2][1]],
                                           run_dir / a[0] / name / f"edge_{VIEWS[a[1]]['input']}_s{a[2][0]}_l{a[2][1]}",
                                           static(a[0], a[1])), ed))
    for (c, view, (si, li)), o in zip(ed, outs):
        _edge_entries(res[c].setdefault(view, {}), si, li, o)
    return res


# --- comparison ----------------------------------------------------------------------------------

def lookup(lib: dict, cell: str, entry):
    """The Liberty's value of a bench entry (None if the Liberty lacks it)."""
    c = _desc(cell)
    cg = groups(lib, "cell", c.get("subckt", cell))
    if len(cg) != 1:
        return None
    cg = cg[0]
    if entry == "nom_voltage":
        return float(attr(lib, "nom_voltage"))
    if entry == "cell_leakage_power":
        v = attr(cg, "cell_leakage_power")
        return None if v is None else float(v)
    if isinstance(entry, tuple) and entry[0] == "leakage":
        state = dict(entry[1])
        hits = [g for g in groups(cg, "leakage_power") if attr(g, "when") and when_true(attr(g, "when"), state)]
        return float(attr(hits[0], "value")) if len(hits) == 1 else None
    if entry in ("rise_capacitance", "fall_capacitance", "capacitance"):
        pg = groups(cg, "pin", c["input"])
        v = attr(pg[0], entry) if pg else None
        return None if v is None else float(v)
    kind, si, li = entry
    pg = groups(cg, "pin", c["output"])
    if not pg:
        return None
    if kind in TIME or kind == "timing_sense":
        tg = [g for g in groups(pg[0], "timing") if attr(g, "related_pin") == c["input"]]
        if len(tg) != 1:
            return None
        if kind == "timing_sense":
            return attr(tg[0], "timing_sense")
        t = groups(tg[0], kind)
    else:
        ig = [g for g in groups(pg[0], "internal_power") if attr(g, "related_pin") == c["input"]]
        if len(ig) != 1:
            return None
        t = groups(ig[0], kind)
    if len(t) != 1:
        return None
    return table(t[0])[2][si][li]


def check(sim: dict, lib_texts: dict, rel: float, abs_ns: float) -> list[dict]:
    """Rows {corner, cell, entry, kind, lib, sim, limit, ok}: |lib - sim| <= max(rel*|sim|, abs_ns)
    for delays and transitions, rel*|sim| for the other numbers; text entries equal."""
    rows = []
    for cname, cells in sim.items():
        lib = parse_liberty(lib_texts[cname])
        for cell, ents in cells.items():
            for entry, (kind, value) in ents.items():
                got = lookup(lib, cell, entry)
                if kind == "text":
                    ok, lim = got == value, 0.0
                else:
                    lim = max(rel * abs(value), abs_ns) if kind in ("delay", "transition") else rel * abs(value)
                    ok = got is not None and abs(got - value) <= lim
                rows.append(dict(corner=cname, cell=cell, entry=entry, kind=kind, lib=got, sim=value, limit=lim, ok=ok))
    return rows


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    p.add_argument("--macro", action="append", default=[], metavar="MACRO=PATH",
                   help="a hard macro (MACROS) and its extracted netlist; its Liberty: --lib/<file of MACROS>")
    p.add_argument("--lib", type=Path, required=True)
    p.add_argument("--spec", type=Path, required=True)
    p.add_argument("--run-dir", type=Path, required=True)
    p.add_argument("--jobs", type=int, default=3)
    a = p.parse_args(argv)
    if not a.netlist and not a.macro:
        p.error("give --netlist and/or --macro")
    import yaml  # only the command line reads the spec; the test passes the values in
    s = yaml.safe_load(a.spec.read_text())
    corners = {k: {"model": v["model"], "vdd": float(v["vdd"]), "temp": float(v["temp"])} for k, v in s["corners"].items()}
    nets = dict(x.split("=", 1) for x in a.netlist)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    rel, abs_ns = float(s["gates"]["resim_rel"]), float(s["gates"]["resim_abs_ns"])
    rows = []
    if nets:
        sim = simulate(nets, corners, a.lib, kit, a.run_dir, a.jobs)
        texts = {c: (a.lib / f"eras_{c}.lib").read_text() for c in corners}
        rows += check(sim, texts, rel, abs_ns)
    for name, net in (x.split("=", 1) for x in a.macro):
        sim = simulate_macro(name, Path(net), corners, a.lib, kit, a.run_dir / name, a.jobs)
        texts = {c: (a.lib / MACROS[name]["lib"].format(corner=c)).read_text() for c in corners}
        rows += check(sim, texts, rel, abs_ns)
    for r in rows:
        print(json.dumps({k: (str(v) if k == "entry" else v) for k, v in r.items()}))
    bad = [r for r in rows if not r["ok"]]
    print(f"{len(rows) - len(bad)}/{len(rows)} entries agree", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
