"""Independent re-simulation gate for the committed Liberty (spec: "one arc a cell re-simulates within
5 % or 2 ps of its table, whichever is larger"; every entry type compared with an independent
simulation).

Shares NO code with eras/char: the decks in this folder are written apart from it; this runner only writes a
small point.inc per run, calls ngspice through subprocess, parses its ``name = value`` output and
reads the Liberty with its own small parser.  It never imports eras.

Definitions re-implemented here from the Liberty header's text (not from its code):
  delay 50-50 % and slew 20-80 % (thresholds read from the Liberty under test), input a linear ramp
  whose 20-80 % time is the table's input transition; pin capacitance = input charge over the edge /
  VDD at table index (1,1); internal energy = VDD*(Q_VDD+Q_VSS)/2 - 0.5*VDD*C_load*|dV_out| - the
  static energy (DC currents from the leakage runs, switched at the output's 50 % crossing);
  leakage = power delivered by VDD and by inputs held at VDD, per input state; cell_leakage_power =
  the mean over the states.

Beside the numbers, each Liberty is read back with the same parser and judged on its own:
  header_problems  units, thresholds, nom_* and operating conditions, voltage_map of every pg_pin
                   (primary power and NWell bias at the corner's VDD), template and table axes, limits
                   against spec/signoff.yaml (values passed in by the caller); every related power,
                   ground and bias pin names a pg_pin of its kind;
  arc_problems     timing_sense, when and sdf_cond of every timing/internal_power group derived from
                   the output's function (own Liberty expression parser: parse_expr, evaluate);
  function_problems  each function against ngspice DC levels of the extracted netlist at every input
                   state (logic_dc.sp);
  unsimulated      which table points, pin capacitances and leakage states a run did not cover.

Usage: python bench/resim.py --netlist eras_inv_1=X.spice --netlist eras_tap=Y.spice --lib lib \\
           --spec spec/signoff.yaml --run-dir DIR [--jobs N] [--corner C ...] [--points sample|all]
       python bench/resim.py --macro eras_blk=M.spice --lib macros/eras_blk \\
           --spec spec/signoff.yaml --run-dir DIR [--jobs N] [--corner C ...] [--points sample|all]
--points all re-simulates every point of every table at each chosen corner (`make resim`: all corners).

The hard macro eras_blk (MACROS, _macro; two inverter rows and a 2-bit ripple of eras_fa28_1): its
Liberty has one timing/internal_power group per input -> output pair, without a when, its tables
characterised at the pair's dominant side state (or one state for the output-rise tables and another
for the output-fall ones).  The bench re-simulates each pair's tables on table views written out here
(_BLK_TABLES: the state, the edges and the corners each view serves): the input driven, the six other
inputs held by their own sources, the four other outputs open and watched until settled
(edge_6side.sp).  Pin capacitance and timing_sense are the bench's own over every side state of every
output an input toggles (its screening at CAP_POINT, as the Liberty defines them: the largest, and
the function's sense over all states); leakage with every input state set (leak_7in.sp).

Cells with several arcs (the full adder eras_fa28_1, _FA_ARCS): one arc view per conditional
timing/internal_power group, the related input driven and the two side inputs held at the group's
`when` state by their own sources, the other output watched until it settles (edge_2side.sp);
leakage with every input state set (leak_3in.sp); each input's pin capacitance the largest over its
arc views.  The full adder's kit peer for its datasheet, kit_fa_composite (COMPOSITES), is the
bench's own wrapper around the four extracted kit cells Yosys maps a full adder onto.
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

from slots import slot

HERE = Path(__file__).resolve().parent

# What each cell's bench is, written out here apart from eras: the deck, and the wrapper's ports by name
# (wrapper node -> cell port, or several ports on one node: a gated cell's VDDV, its primary power,
# and VDD, its NWell bias, both on the bench supply, whose current is then that of both).  "tie":
# cell port -> a node inside the wrapper (a tie cell's output is left open for its leakage).
_INV = {"edge": "edge.sp", "leak": "leak_1in.sp", "input": "A", "output": "Y", "wrapper": ("in", "out", "vdd", "vss"),
        "pins": {"in": "A", "out": "Y", "vdd": "VDD", "vss": "VSS"}}
_BUF = {**_INV, "output": "X", "pins": {"in": "A", "out": "X", "vdd": "VDD", "vss": "VSS"}}
_RAILS = {"leak": "leak_0in.sp", "wrapper": ("vdd", "vss"), "pins": {"vdd": "VDD", "vss": "VSS"}}
_GATED = ("VDDV", "VDD")


def _tie(out: str) -> dict:
    return {**_RAILS, "output": out, "tie": {out: f"open_{out.lower()}"}}


CELLS = {
    "eras_inv_1": _INV, "eras_tap": _RAILS, "eras_inv_2": _INV, "eras_inv_4": _INV,
    "eras_buf_1": _BUF, "eras_buf_2": _BUF, "eras_tiehi": _tie("Y"), "eras_tielo": _tie("Y"),
    "eras_fill_1": _RAILS, "eras_fill_2": _RAILS,
    "eras_ginv_1": {**_INV, "pins": {**_INV["pins"], "vdd": _GATED}},
    "eras_gbuf_1": {**_BUF, "pins": {**_BUF["pins"], "vdd": _GATED}},
    # the kit cells the datasheets stand beside (their own layouts, extracted), for the datasheet figures
    "sg13g2_inv_1": _INV, "sg13g2_inv_2": _INV, "sg13g2_inv_4": _INV, "sg13g2_decap_4": _RAILS,
    "sg13g2_buf_1": _BUF, "sg13g2_buf_2": _BUF, "sg13g2_tiehi": _tie("L_HI"), "sg13g2_tielo": _tie("L_LO"),
    "sg13g2_fill_1": _RAILS, "sg13g2_fill_2": _RAILS,
}
# Bench views that are not cells (the several-arc cells' arc and leakage views, the hard macros' views),
# by name "<subckt>:<label>"; each carries its subcircuit under "subckt".
VIEWS = {}


# Cells with several arcs (the full adder): the Liberty has one timing and one internal_power group per
# (related pin, output, side-input state in which the pin toggles the output), each with a `when`.
# The bench has one arc view per such group, written out below as "REL->OUT when STATE":
# edge_2side.sp drives REL and holds the two side inputs at STATE, each with its own source (tied to
# the bench supply, their gate charge would enter the internal energy: see the deck); the other output
# has no load and is watched: each window lasts until both outputs have settled (_windows).  The
# leakage view sets all three inputs (leak_3in.sp), outputs open.
# Simulated entries of such a cell carry their arc (see _arc_key).
_FA_ARCS = (
    # S = A^B^CI toggles with every input in every state of the other two
    "A->S when !B&!CI", "A->S when !B&CI", "A->S when B&!CI", "A->S when B&CI",
    "B->S when !A&!CI", "B->S when !A&CI", "B->S when A&!CI", "B->S when A&CI",
    "CI->S when !A&!B", "CI->S when !A&B", "CI->S when A&!B", "CI->S when A&B",
    # CO = majority toggles with an input only when the other two differ
    "A->CO when !B&CI", "A->CO when B&!CI", "B->CO when !A&CI", "B->CO when A&!CI",
    "CI->CO when !A&B", "CI->CO when A&!B",
)


def _held(cond: str) -> dict:
    """'!B&CI' -> {'B': 0, 'CI': 1} (a conjunction of literals, as the view labels write it)."""
    return {lit.lstrip("!"): 0 if lit.startswith("!") else 1 for lit in cond.split("&")}


def _arc_cell(subckt: str, inputs: tuple, outputs: tuple, arcs: tuple, vdd) -> dict:
    """The bench description of a cell with several arcs: registers one VIEWS entry per arc label of
    ``arcs`` ("REL->OUT when STATE", named "<subckt>:<label>") and a leakage view "<subckt>:leak";
    ``vdd``: the cell port(s) on the bench supply."""
    outs_open = {o: f"open_{o.lower()}" for o in outputs}
    views = []
    for label in arcs:
        arc, cond = label.split(" when ")
        rel, out = arc.split("->")
        held = _held(cond)
        assert sorted([rel, *held]) == sorted(inputs) and len(held) == 2, label  # each input driven or held
        (other,) = [o for o in outputs if o != out]
        side = dict(zip(("s0", "s1"), held))
        VIEWS[f"{subckt}:{label}"] = {"subckt": subckt, "edge": "edge_2side.sp", "input": rel, "output": out,
                                      "wrapper": ("in", "out", "s0", "s1", "other", "vdd", "vss"),
                                      "pins": {"in": rel, "out": out, **side, "other": other, "vdd": vdd,
                                               "vss": "VSS"},
                                      "held": held}
        views.append(f"{subckt}:{label}")
    wrapper = tuple(f"in{k}" for k in range(len(inputs)))
    VIEWS[f"{subckt}:leak"] = {"subckt": subckt, "leak": f"leak_{len(inputs)}in.sp", "inputs": inputs,
                               "wrapper": (*wrapper, "vdd", "vss"),
                               "pins": {**dict(zip(wrapper, inputs)), "vdd": vdd, "vss": "VSS"},
                               "tie": outs_open}
    return {"subckt": subckt, "inputs": inputs, "views": tuple(views), "leak_view": f"{subckt}:leak"}


# The kit's side of the full adder's datasheet: the kit has no full adder, so its peer is the four
# kit cells Yosys 0.69 maps `assign {co,s} = a+b+ci` onto with the kit Liberty, each extracted from
# the kit's own GDS; composite_netlist wires them into one subcircuit, connecting each part's ports
# by name (Magic's port order is not the CDL's): part port -> composite node; every part port not
# listed (VDD, VSS) goes to the composite port of the same name.
COMPOSITES = {
    "kit_fa_composite": {
        "ports": ("A", "B", "CI", "S", "CO", "VDD", "VSS"),
        "parts": (("sg13g2_and2_1", {"A": "A", "B": "CI", "X": "g"}),
                  ("sg13g2_xor2_1", {"A": "A", "B": "CI", "X": "p"}),
                  ("sg13g2_a21o_1", {"A1": "B", "A2": "p", "B1": "g", "X": "CO"}),
                  ("sg13g2_xor2_1", {"A": "B", "B": "p", "X": "S"})),
    },
}

CELLS["eras_fa28_1"] = _arc_cell("eras_fa28_1", ("A", "B", "CI"), ("S", "CO"), _FA_ARCS, _GATED)
CELLS["kit_fa_composite"] = _arc_cell("kit_fa_composite", ("A", "B", "CI"), ("S", "CO"), _FA_ARCS, "VDD")


# --- hard macros: their descriptions, written out here ----------------------------------------
# eras_blk (eras/macro.py; its views in macros/eras_blk/): two inverter rows (in0 -> out0, in1 -> out1,
# two inverters each) and a 2-bit ripple of eras_fa28_1 (bit 0: a0 b0 ci -> s0 and the carry c1 into
# bit 1; bit 1: a1 b1 c1 -> s1 co), the adders' PMOS sources on the macro's VDDV pin.  Its functions,
# written here from that description (its Liberty states none, so that synthesis cannot map logic onto
# it), give the side states in which each input toggles each output.
_C1 = "(a0&b0|a0&ci|b0&ci)"
_BLK_FUNCTIONS = {"s0": "a0^b0^ci", "s1": f"a1^b1^{_C1}", "co": f"a1&b1|(a1|b1)&{_C1}",
                  "out0": "in0", "out1": "in1"}
# The macro's Liberty has ONE timing and internal_power group per (input, output) pair, without a when,
# whose tables were characterised at one "dominant" side state of the pair (or, where no one state
# dominates both edges, the output-rise tables at one state and the output-fall tables at another),
# chosen by the characteriser's screening; `eras char` prints its choice per corner
# ("eras_blk tt_1p20V_25C: a0 -> s1: rise at ...; fall at ...").  The bench re-simulates each pair's
# tables on the views below, written out from that printout as "IN->OUT [rise|fall] [at STATE]":
# STATE names the inputs of OUT's function other than IN (inputs outside it, another row's, are held at
# 0, as the characteriser holds them); "rise" or "fall": the view stands for that output edge's tables
# alone (cell_, _transition, _power) and is compared on those alone; with the corners it serves.
_HI = ("tt_1p20V_25C", "ss_1p08V_125C")
_LO = ("tt_0p40V_25C",)
_EVERY = _HI + _LO
_BLK_TABLES = (
    ("in0->out0", _EVERY),
    ("in1->out1", _EVERY),
    ("a0->s0 at !b0&ci", _EVERY),
    ("b0->s0 at a0&!ci", _EVERY),
    ("ci->s0 at a0&!b0", _EVERY),
    ("a1->s1 at a0&b0&!b1&ci", _EVERY),
    ("b1->s1 at !a0&a1&!b0&!ci", _EVERY),
    ("a0->co at a1&!b0&!b1&ci", _EVERY),
    ("b0->co at !a0&a1&!b1&ci", _EVERY),
    ("ci->co at a0&a1&!b0&!b1", _EVERY),
    ("a1->co at a0&b0&!b1&ci", _EVERY),
    ("b1->co at a0&!a1&b0&ci", _EVERY),
    # bit 0's inputs into s1: at 1.2 V and 1.08 V no one state is within the gate (5 %) of both the
    # slowest rise and the slowest fall, so a view per edge; at 0.4 V one state is
    ("a0->s1 rise at a1&!b0&!b1&ci", _HI),
    ("a0->s1 fall at !a1&!b0&!b1&ci", _HI),
    ("a0->s1 at a1&b0&!b1&!ci", _LO),
    ("b0->s1 rise at !a0&a1&!b1&ci", _HI),
    ("b0->s1 fall at !a0&!a1&!b1&ci", _HI),
    ("b0->s1 at !a0&a1&!b1&ci", _LO),
    ("ci->s1 rise at a0&a1&!b0&!b1", _HI),
    ("ci->s1 fall at a0&!a1&!b0&!b1", _HI),
    ("ci->s1 at a0&a1&!b0&!b1", _LO),
)
# Beside those tables the Liberty states, per input, the largest pin capacitance over every side state
# of every output the input toggles (rise and fall apart: the characteriser's screening runs at table
# point (1,1)), and, per pair, the function's timing_sense over all its side states (non_unate into
# s0 and s1).  The bench runs the same screening (one "when" view per pair and side state, at
# CAP_POINT) and derives both from its own runs: the view "<macro>:screen" carries them.


def composite_netlist(name: str, parts: dict, out: Path) -> Path:
    """Write ``out``: the extracted netlists of the parts of COMPOSITES[``name``] (``parts``: {kit cell:
    extracted netlist}) included, and ``.subckt <name> <ports>`` instancing each part by port name."""
    c = COMPOSITES[name]
    lines = [f"* {name}: bench-built composite of extracted kit cells (bench/resim.py COMPOSITES)"]
    lines += [f".include {Path(parts[cell]).resolve()}" for cell in dict.fromkeys(p for p, _ in c["parts"])]
    lines.append(f".subckt {name} {' '.join(c['ports'])}")
    for k, (cell, conn) in enumerate(c["parts"]):
        ports = subckt_ports(parts[cell], cell)
        nodes = [conn.get(p.upper(), p.upper()) for p in ports]
        stray = [n for p, n in zip(ports, nodes) if p.upper() not in conn and n not in c["ports"]]
        if stray or set(conn) - {p.upper() for p in ports}:
            raise RuntimeError(f"{parts[cell]}: ports {ports} of {cell} do not fit {name} part {k}")
        lines.append(f"X{k}_{cell} {' '.join(nodes)} {cell}")
    lines += [".ends", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def _desc(name: str) -> dict:
    return CELLS[name] if name in CELLS else VIEWS[name]


def _arc_key(view: str) -> tuple:
    """The arc a view's table entries carry in a several-arc cell: (input, output, held state)."""
    v = VIEWS[view]
    return v["input"], v["output"], tuple(v["held"].items())


POINTS = ((1, 1), (0, 0), (0, 3), (3, 0))   # (slew index, load index) re-simulated per corner
CAP_POINT = (1, 1)                  # where the Liberty header says pin capacitance is measured
SETTLED = 0.001                     # output within 0.1 % of VDD at each window's end
SETTLED_ARC = 0.005                 # the same for several-arc views (see _windows)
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
    """A Liberty condition ('A', '!A', 'A&!B', any expression below) under ``state``."""
    return evaluate(parse_expr(when), state) == 1


# --- Liberty boolean expressions (own parser) ---------------------------------------------------
# The Liberty grammar: '!' before or "'" after an operand inverts it; '&', '*' or juxtaposition is
# AND; '|' or '+' is OR; '^' is XOR; parentheses; constants 0 and 1.  Precedence (Liberty reference
# manual): inversion first, then XOR, then AND, then OR, each left to right.  Trees are nested tuples:
# ('var', name), ('const', 0|1), ('not', t), ('and'|'or'|'xor', t1, t2).

_EXPR_TOK = re.compile(r"\s*(?:([A-Za-z_][\w.\[\]]*)|([01])(?![\w.])|([!'&*|+^()]))")


def _expr_tokens(expr: str) -> list[str]:
    toks, pos = [], 0
    while pos < len(expr.rstrip()):
        m = _EXPR_TOK.match(expr, pos)
        if not m:
            raise ValueError(f"Liberty expression {expr!r}: cannot read {expr[pos:].strip()[:10]!r}")
        toks.append(next(g for g in m.groups() if g is not None))
        pos = m.end()
    return toks


def parse_expr(expr: str):
    """The tree of a Liberty function or ``when`` string (ValueError names the string)."""
    toks = _expr_tokens(expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take(want=None):
        nonlocal pos
        tok = peek()
        if tok is None or (want is not None and tok != want):
            raise ValueError(f"Liberty expression {expr!r}: expected {want or 'an operand'}, found {tok or 'the end'}")
        pos += 1
        return tok

    def starts_operand(tok) -> bool:  # juxtaposition: an operand right after an operand is AND
        return tok is not None and tok not in ("'", "&", "*", "|", "+", "^", ")")

    def operand():
        tok = take()
        if tok == "!":
            node = ("not", operand())
        elif tok == "(":
            node = or_()
            take(")")
        elif tok in ("0", "1"):
            node = ("const", int(tok))
        elif re.fullmatch(r"[A-Za-z_][\w.\[\]]*", tok):
            node = ("var", tok)
        else:
            raise ValueError(f"Liberty expression {expr!r}: unexpected {tok!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def xor():
        node = operand()
        while peek() == "^":
            take()
            node = ("xor", node, operand())
        return node

    def and_():
        node = xor()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, xor())
        return node

    def or_():
        node = and_()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, and_())
        return node

    if not toks:
        raise ValueError(f"Liberty expression {expr!r} is empty")
    tree = or_()
    if peek() is not None:
        raise ValueError(f"Liberty expression {expr!r}: unexpected {peek()!r}")
    return tree


def evaluate(tree, state: dict) -> int:
    """0 or 1: ``tree`` with its variables set from ``state`` (KeyError names a missing variable)."""
    op = tree[0]
    if op == "var":
        return 1 if state[tree[1]] else 0
    if op == "const":
        return tree[1]
    if op == "not":
        return 1 - evaluate(tree[1], state)
    a, b = evaluate(tree[1], state), evaluate(tree[2], state)
    return a & b if op == "and" else a | b if op == "or" else a ^ b


def support(tree) -> set:
    """Names of the variables in ``tree``."""
    if tree[0] == "var":
        return {tree[1]}
    return set().union(*(support(t) for t in tree[1:] if isinstance(t, tuple)))


def input_states(names) -> list[dict]:
    """Every assignment of 0/1 to ``names`` (first name most significant)."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


# --- running ngspice ---------------------------------------------------------------------------

def run_ngspice(deck: str, point: str, run: Path, kit: Path) -> dict:
    return {k.lower(): float(v) for k, v in _LINE.findall(_ngspice(deck, point, run, kit))}


def _ngspice(deck: str, point: str, run: Path, kit: Path, text: str | None = None) -> str:
    """Run bench deck ``deck`` (its text ``text`` when given, else the file beside this script) in
    ``run`` with ``point`` as point.inc; its standard output."""
    run.mkdir(parents=True, exist_ok=True)
    if text is None:
        shutil.copy(HERE / deck, run / deck)
    else:
        (run / deck).write_text(text)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "point.inc").write_text(point)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), HOME=str(run), OMP_NUM_THREADS="1")
    with slot():
        p = subprocess.run(["ngspice", "-b", deck], cwd=run, env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
    (run / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed in {run}")
    return p.stdout


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """Port names of ``.subckt <subckt>`` in a SPICE netlist (continuation lines included)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{netlist}: no .subckt {subckt}")
    return [p for p in m.group(1).split() if "=" not in p]


def wrapper_inc(kit: Path, corner: dict, netlist: Path, subckt: str, wrapper: tuple, by_port: dict,
                params: dict, extra: tuple = ()) -> str:
    """point.inc: model section, temperature, the netlist and ``.subckt dut <wrapper>`` that connects
    each port of ``subckt`` to the wrapper node ``by_port[PORT]`` (upper-case port names)."""
    ports = subckt_ports(netlist, subckt)
    unknown = [p for p in ports if p.upper() not in by_port]
    if unknown:
        raise RuntimeError(f"{netlist}: port(s) {', '.join(unknown)} of {subckt} have no place in the bench wrapper")
    conn = " ".join(by_port[p.upper()] for p in ports)
    return "\n".join([
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {corner['model']}",
        f".temp {corner['temp']}",
        f".include {Path(netlist).resolve()}",
        f".subckt dut {' '.join(wrapper)}",
        f"Xcell {conn} {subckt}",
        *extra,
        ".ends",
        ".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()), ""])


def point_inc(kit: Path, corner: dict, netlist: Path, cell: str, params: dict) -> str:
    c = _desc(cell)
    by_port = {p.upper(): k for k, v in c["pins"].items() for p in ((v,) if isinstance(v, str) else v)}
    by_port.update({k.upper(): v for k, v in c.get("tie", {}).items()})  # ports tied/left open inside
    return wrapper_inc(kit, corner, netlist, c.get("subckt", cell), c["wrapper"], by_port, params)


# --- simulation ----------------------------------------------------------------------------------

def _leak(kit, corner, netlist, view, state, run):
    """DC currents of leakage ``view`` (a cell, or the leakage view of a several-arc cell or of a macro)
    with its inputs at ``state``: ({'vdd', 'vss', input pin: current}, power in pW delivered by VDD and
    by every input held at VDD)."""
    return _leaks(kit, corner, netlist, view, [state], run)[0]


def _leaks(kit, corner, netlist, view, states, run) -> list:
    """``_leak`` of each of ``states`` in one ngspice run (one process reads the models once): the
    view's leakage deck at the first state, then for each next state its input sources set by
    ``alter`` and the operating point printed again; the k-th print is state k's."""
    vdd = corner["vdd"]
    c = _desc(view)
    ins = c["inputs"] if "inputs" in c else (c["input"],) if "input" in c else ()
    src = {p: f"vin{k}" if "inputs" in c else "vin" for k, p in enumerate(ins)}   # the deck's input sources
    text = (HERE / c["leak"]).read_text()
    prints = re.findall(r"^print .*$", text, re.M)
    if len(prints) != 1:
        raise RuntimeError(f"{c['leak']}: {len(prints)} print lines, the batch of states needs one")
    names = prints[0].split()[1:]
    more = [prints[0]]
    for st in states[1:]:
        more += [f"alter {src[p]} = {vdd * st[p]:.9g}" for p in ins] + ["op", prints[0]]
    params = {"vdd": vdd, **{src[p]: vdd * states[0][p] for p in ins}}
    out = _ngspice(c["leak"], point_inc(kit, corner, netlist, view, params), run, kit,
                   text.replace(prints[0], "\n".join(more), 1))
    got = [(k.lower(), float(v)) for k, v in _LINE.findall(out)]
    if len(got) != len(names) * len(states) or [k for k, _ in got] != [n.lower() for n in names] * len(states):
        raise RuntimeError(f"{run}: {len(got)} printed currents where {len(states)} states of {names} were due")
    res = []
    for k, st in enumerate(states):
        r = dict(got[k * len(names):(k + 1) * len(names)])
        cur = {"vdd": r["i(vdd)"], "vss": r["i(vss)"], **{p: r[f"i({src[p]})"] for p in ins}}
        res.append((cur, (-cur["vdd"] * vdd + sum(-cur[p] * vdd * st[p] for p in ins)) * 1e12))
    return res


def _sides(c: dict) -> tuple:
    """The wrapper nodes of a view's held side inputs (edge_2side.sp, edge_6side.sp: s0, s1, ..)."""
    return tuple(w for w in c["wrapper"] if re.fullmatch(r"s\d", w))


def _watched(c: dict) -> tuple:
    """The wrapper nodes of a view's watched other outputs (edge_2side.sp: other; edge_6side.sp: o0 ..),
    whose levels at each window's end the deck prints as v<node><edge>."""
    return tuple(w for w in c["wrapper"] if w == "other" or re.fullmatch(r"o\d", w))


def _windows(cell, tr, load, vdd, axes) -> tuple[list, float]:
    """The edge windows (s) _edge tries in turn until the output has settled, and the settled fraction.
    One-arc cells (edge.sp): ten ramps plus C*V at 200 uA (1.2 V drive), doubled; within SETTLED.
    Several-arc and macro views (edge_2side.sp, edge_6side.sp): one ramp plus a settle time of 20 of
    the corner's smallest table slews times sqrt(load / smallest load), the settle time doubled until
    EVERY output (the arc's and the watched ones) is within SETTLED_ARC of a rail at the end of each
    window.  An edge of the adder often switches both outputs, the sum after the carry, and the charge
    of an edge cut off by the window falls into the next one: waiting for this arc's output alone left
    26-38 % of the carry arcs' rise energy out at tt 0.4 V (3,0), and 3 % of the next edge's delay.
    Past that, the window still moves internal energy by a few percent: a node charged through a
    threshold drop (m3 through the `con` NMOS) keeps drawing charge for tens of ns (tt, (1,0), B->S
    when !A&!CI: the fall energy +5 % from a 0.4 to a 0.8 ns settle time, +10 % to 25 ns).  The
    Liberty header states no window, so the start and the settled fraction are those the
    characteriser's one-pass search used (0.5 %, the same first window), stated here; the short
    window also makes the deck's step (tw/500) fine enough for the output edge."""
    if _desc(cell)["edge"] == "edge.sp" or axes is None:
        tw = 10 * tr + load * 1e-12 * vdd / 200e-6
        return [tw * 2 ** k for k in range(MAX_DOUBLINGS)], SETTLED
    slews, loads = axes
    settle = 20 * slews[0] * 1e-9 * (load / loads[0]) ** 0.5
    return [tr + settle * 2 ** k for k in range(MAX_DOUBLINGS)], SETTLED_ARC


def _edge(kit, corner, netlist, cell, thr, slew, load, run, static, axes=None, start=0):
    """One table point; returns output-direction keyed delays, transitions, energies, input caps, and
    the index of the window used ("window": the first of _windows in which the outputs settle).
    ``axes``: the corner's (slews, loads), for the windows of a several-arc view (_windows).
    ``start``: the window to try first (a neighbouring run's): from there the search steps down while
    the outputs still settle and up while they do not, so it lands on the first settled window (a
    window longer than a settled one settles too) in fewer runs than a search from the first.  A
    settled run whose first edge had not settled at the end of the window before (the decks measure
    it: up to then the run is a run of that window) is the first settled one without a run to prove it."""
    vdd = corner["vdd"]
    tr = slew * 1e-9 / ((thr["hi"] - thr["lo"]) / 100.0)   # Liberty time unit: ns (checked)
    windows, settled = _windows(cell, tr, load, vdd, axes)
    c = _desc(cell)

    def attempt(n):
        """The run's measurements if the outputs settled in window ``n``, else None; "shorter_fails":
        the first edge had not settled at the end of window n - 1 (up to then the run is a run of that
        window), so no shorter window settles."""
        tw = windows[n]
        twp = windows[n - 1] if n > 0 else tw
        params = {"vdd": vdd, "tr": tr, "cl": load * 1e-12, "tw": tw, "twp": twp, "vmid": vdd * thr["mid"] / 100,
                  "vlo": vdd * thr["lo"] / 100, "vhi": vdd * thr["hi"] / 100}
        params.update({f"v{s}": vdd * c["held"][c["pins"][s]] for s in _sides(c)})
        try:
            r = run_ngspice(c["edge"], point_inc(kit, corner, netlist, cell, params), run, kit)
        except RuntimeError:
            # seen once (several-arc view, tw = 16 tr): the step collapsed at the second edge's corner
            # ("Timestep too small"); another window length does not meet the same rounding
            if "Timestep too small" not in (run / "ngspice.log").read_text():
                raise
            return None
        watched = tuple(f"v{w}{k}" for w in _watched(c) for k in (1, 2))
        keys = ("dly1", "dly2", "slw1", "slw2", "vout0", "vout1", "vout2", "tmid1", "tmid2", *watched)
        if not all(k in r for k in keys):
            return None
        rail1 = vdd if r["vout1"] > vdd / 2 else 0.0
        rail0 = vdd if r["vout0"] > vdd / 2 else 0.0
        # a watched other output (several-arc and macro views) must be at a rail too, whichever
        rest = [r[k] for k in watched]
        ok = (abs(r["vout1"] - rail1) <= settled * vdd and abs(r["vout2"] - rail0) <= settled * vdd
              and all(min(abs(v), abs(vdd - v)) <= settled * vdd for v in rest))
        if not ok:
            return None
        early = ("voutp1", *(f"v{w}p1" for w in _watched(c)))
        r["shorter_fails"] = n > 0 and all(k in r for k in early) and (
            abs(r["voutp1"] - rail1) > settled * vdd
            or any(min(abs(r[k]), abs(vdd - r[k])) > settled * vdd for k in early[1:]))
        return r

    n = min(max(start, 0), len(windows) - 1)
    r = attempt(n)
    if r is not None:
        while n > 0 and not r["shorter_fails"] and (below := attempt(n - 1)) is not None:
            n, r = n - 1, below
    while r is None:
        n += 1
        if n == len(windows):
            raise RuntimeError(f"{cell} slew {slew} load {load}: output did not settle ({run})")
        r = attempt(n)
    tw = windows[n]
    out = {"sense": "negative_unate" if r["vout1"] < r["vout0"] else "positive_unate", "window": n}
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


def _edge_entries(ent: dict, si: int, li: int, o: dict, arc: tuple = ()) -> None:
    """Liberty entries of one simulated table point (and the pin capacitances at CAP_POINT); ``arc``
    (_arc_key) is appended to each table entry of a several-arc cell, whose capacitances
    ``_arc_caps`` gathers instead."""
    ent[("cell_rise", si, li, *arc)] = ("delay", o["delay_rise"])
    ent[("cell_fall", si, li, *arc)] = ("delay", o["delay_fall"])
    ent[("rise_transition", si, li, *arc)] = ("transition", o["slew_rise"])
    ent[("fall_transition", si, li, *arc)] = ("transition", o["slew_fall"])
    ent[("rise_power", si, li, *arc)] = ("internal_power", o["energy_rise"])
    ent[("fall_power", si, li, *arc)] = ("internal_power", o["energy_fall"])
    ent[("timing_sense", si, li, *arc)] = ("text", o["sense"])
    if (si, li) == CAP_POINT and not arc:
        ent["rise_capacitance"] = ("capacitance", o["cap_rise"])
        ent["fall_capacitance"] = ("capacitance", o["cap_fall"])
        ent["capacitance"] = ("capacitance", (o["cap_rise"] + o["cap_fall"]) / 2)


def _arc_caps(ent: dict, caps: dict) -> None:
    """Pin capacitances of a several-arc cell: the Liberty states, per input, the largest over its arcs
    at CAP_POINT, for rise and fall apart (and ``capacitance``, their mean); so the bench takes the
    largest over its arc views of that input.  ``caps``: {input: [(rise, fall) of each view]}."""
    for pin, rf in caps.items():
        rise, fall = max(r for r, _ in rf), max(f for _, f in rf)
        ent[("rise_capacitance", pin)] = ("capacitance", rise)
        ent[("fall_capacitance", pin)] = ("capacitance", fall)
        ent[("capacitance", pin)] = ("capacitance", (rise + fall) / 2)


def every_point(slews: list, loads: list) -> tuple:
    """Every (slew index, load index) of a table on these axes."""
    return tuple(itertools.product(range(len(slews)), range(len(loads))))


def _leak_view(cell: str) -> str:
    """The view whose leakage deck ``cell`` runs: its leakage view (a several-arc cell) or itself."""
    return CELLS[cell].get("leak_view", cell)


def _cell_states(cell: str) -> list[dict]:
    """The input states whose leakage the bench runs for ``cell``: every state of its inputs."""
    c = CELLS[cell]
    return input_states(c["inputs"] if "inputs" in c else (c["input"],) if "input" in c else ())


def _cell_arcs(cell: str) -> tuple:
    """The arc views of ``cell``: its VIEWS (a several-arc cell), itself (one arc), none (no input)."""
    c = CELLS[cell]
    return c["views"] if "views" in c else (cell,) if "edge" in c else ()


def simulate(netlists: dict, corners: dict, lib_dir: Path, kit: Path, run_dir: Path, jobs: int = 3,
             points=POINTS, full=()) -> dict:
    """Re-simulate every cell in ``netlists`` at every corner (``{name: {model, vdd, temp}}``):
    ``points`` (table indices) at each corner, every point of the tables at the corners in ``full``;
    a several-arc cell (CELLS "views") on each of its arc views.  ``points`` is one tuple for every
    view, or {view: tuple} with a view it does not name at POINTS.
    Every run goes into one pool of ``jobs`` workers: the leakage states of every cell and corner
    first, one run a cell and corner (``_leaks``; their DC currents are the edges' static currents),
    then every edge.

    Returns {corner: {cell: {entry: (kind, value)}}} with entries named as in ``lookup``."""
    run_dir = Path(run_dir).resolve()
    kit = Path(kit)
    conv = {cname: _conventions(Path(lib_dir) / f"eras_{cname}.lib") for cname in corners}
    # every input state of a cell at a corner in one run (_leaks)
    lk = [(cname, cell) for cname in corners for cell in netlists]
    with ThreadPoolExecutor(jobs) as ex:
        leaks = list(ex.map(lambda a: _leaks(kit, corners[a[0]], netlists[a[1]], _leak_view(a[1]),
                                             _cell_states(a[1]), run_dir / a[0] / a[1] / "leak"), lk))
    leak = {(cname, cell, tuple(st.items())): r for (cname, cell), rs in zip(lk, leaks)
            for st, r in zip(_cell_states(cell), rs)}
    res = {}
    for cname, corner in corners.items():
        res[cname] = {}
        for cell in netlists:
            ent = {"nom_voltage": ("other", corner["vdd"])}
            pw = [leak[(cname, cell, tuple(st.items()))][1] for st in _cell_states(cell)]
            for st, p in zip(_cell_states(cell), pw):
                if st:
                    ent[("leakage", tuple(st.items()))] = ("leakage", p)
            ent["cell_leakage_power"] = ("leakage", sum(pw) / len(pw))
            res[cname][cell] = ent

    def static(cname, cell, view):  # DC currents of the view's two input states (its held state around)
        v, c = _desc(view), CELLS[cell]
        ins = c["inputs"] if "inputs" in c else (v["input"],)
        out = {}
        for x in (0, 1):
            st = {**v.get("held", {}), v["input"]: x}
            cur = leak[(cname, cell, tuple((p, st[p]) for p in ins))][0]
            out[x] = {"vdd": cur["vdd"], "vss": cur["vss"], "vin": cur[v["input"]]}
        return out

    def at(view):
        return tuple(points.get(view, POINTS)) if isinstance(points, dict) else tuple(points)
    ed = [(cname, cell, view, pt) for cname in corners for cell in netlists for view in _cell_arcs(cell)
          for pt in (every_point(conv[cname][1], conv[cname][2]) if cname in full else at(view))]

    def edge(a, start=0):
        cname, cell, view, (si, li) = a
        thr, slews, loads = conv[cname]
        # a view's run folder: "A->S when !B&CI" -> edge_A_S_nBCI_s<si>_l<li>
        tag = "" if view == cell else "_" + re.sub(r"->| when ", "_", view.split(":", 1)[1]).replace(
            "&", "").replace("!", "n")
        return _edge(kit, corners[cname], netlists[cell], view, thr, slews[si], loads[li],
                     run_dir / cname / cell / f"edge{tag}_s{si}_l{li}", static(cname, cell, view), (slews, loads),
                     start)

    # three rounds (_edge: a search from a neighbour's window lands on the same first settled window in
    # fewer runs; the adder's views at 0.4 V settle in the fourth or fifth): a probe per cell and
    # corner, its first view's CAP_POINT run (or first point), searches from the first window; every
    # other view's CAP_POINT run starts from the probe's window; each view's other points from the
    # window its CAP_POINT run ended at
    first = {}
    for a in ed:
        if a[:3] not in first or a[3] == CAP_POINT:
            first[a[:3]] = a
    probe = {}
    for key, a in first.items():
        probe.setdefault(key[:2], a)
    with ThreadPoolExecutor(jobs) as ex:
        done = dict(zip(probe.values(), ex.map(edge, probe.values())))
        more = [a for a in first.values() if a not in done]
        done.update(zip(more, ex.map(lambda a: edge(a, done[probe[a[:2]]]["window"]), more)))
        rest = [a for a in ed if a not in done]
        done.update(zip(rest, ex.map(lambda a: edge(a, done[first[a[:3]]]["window"]), rest)))
    outs = [done[a] for a in ed]
    caps = {}
    for (cname, cell, view, (si, li)), o in zip(ed, outs):
        arc = (_arc_key(view),) if view != cell else ()
        _edge_entries(res[cname][cell], si, li, o, arc)
        if arc and (si, li) == CAP_POINT:
            pin = _desc(view)["input"]
            caps.setdefault((cname, cell), {}).setdefault(pin, []).append((o["cap_rise"], o["cap_fall"]))
    for (cname, cell), c in caps.items():
        _arc_caps(res[cname][cell], c)
    return res


# --- hard macros ---------------------------------------------------------------------------------

def _macro(name: str, inputs: tuple, outputs: tuple, functions: dict, tables: tuple, vdd) -> dict:
    """The bench description of a hard macro: registers in VIEWS one edge view per label of ``tables``
    ("<name>:IN->OUT [rise|fall] [at STATE]", with "edges" and "corners"), one screening view per input,
    output and side state in which the input toggles the output ("<name>:IN->OUT when STATE"), a
    pseudo-view "<name>:screen" for what the bench derives from the screening, and a leakage view
    "<name>:leak" (leak_7in.sp, every input set, outputs open).  ``vdd``: the macro ports on the bench
    supply."""
    trees = {o: parse_expr(f) for o, f in functions.items()}

    def edge_view(rel: str, out: str, held: dict) -> dict:
        sides = [i for i in inputs if i != rel]
        others = [o for o in outputs if o != out]
        wrap_s = tuple(f"s{k}" for k in range(len(sides)))
        wrap_o = tuple(f"o{k}" for k in range(len(others)))
        return {"subckt": name, "edge": "edge_6side.sp", "input": rel, "output": out,
                "wrapper": ("in", "out", *wrap_s, *wrap_o, "vdd", "vss"),
                "pins": {"in": rel, "out": out, **dict(zip(wrap_s, sides)), **dict(zip(wrap_o, others)),
                         "vdd": vdd, "vss": "VSS"},
                "held": {i: held.get(i, 0) for i in sides}}   # inputs outside OUT's function at 0

    def toggles(rel: str, out: str, held: dict) -> bool:
        return evaluate(trees[out], {**held, rel: 0}) != evaluate(trees[out], {**held, rel: 1})

    screens = []
    for out in outputs:
        for rel in (i for i in inputs if i in support(trees[out])):
            side = [i for i in inputs if i != rel and i in support(trees[out])]
            for st in input_states(side):
                if toggles(rel, out, st):
                    when = "&".join(i if v else f"!{i}" for i, v in st.items()) or "always"
                    label = f"{rel}->{out} when {when}"
                    VIEWS[f"{name}:{label}"] = edge_view(rel, out, st)
                    screens.append(f"{name}:{label}")
    views = []
    for label, corners in tables:
        pair, edge, state = re.fullmatch(r"(\S+)(?: (rise|fall))?(?: at (\S+))?", label).groups()
        rel, out = pair.split("->")
        held = _held(state) if state else {}
        # the state names exactly OUT's other inputs, and in it REL toggles OUT
        assert set(held) == support(trees[out]) - {rel} and toggles(rel, out, held), label
        VIEWS[f"{name}:{label}"] = {**edge_view(rel, out, held), "corners": corners,
                                    "edges": (edge,) if edge else ("rise", "fall")}
        views.append(f"{name}:{label}")
    wrapper = tuple(f"in{k}" for k in range(len(inputs)))
    VIEWS[f"{name}:leak"] = {"subckt": name, "leak": f"leak_{len(inputs)}in.sp", "inputs": inputs,
                             "wrapper": (*wrapper, "vdd", "vss"),
                             "pins": {**dict(zip(wrapper, inputs)), "vdd": vdd, "vss": "VSS"},
                             "tie": {o: f"open_{o.lower()}" for o in outputs}}
    VIEWS[f"{name}:screen"] = {"subckt": name}
    return {"lib": f"{name}_{{corner}}.lib", "views": tuple(views), "screens": tuple(screens),
            "screen_view": f"{name}:screen", "leak_view": f"{name}:leak"}


MACROS = {  # macro -> its Liberty file name (per corner) and its bench views (_macro)
    "eras_blk": _macro("eras_blk", ("a0", "a1", "b0", "b1", "ci", "in0", "in1"),
                       ("s0", "s1", "co", "out0", "out1"), _BLK_FUNCTIONS, _BLK_TABLES, _GATED),
}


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


def _bench_key(view: str) -> tuple:
    """What an edge view's run depends on beyond the corner and point: its input, output and held
    state (a table view at CAP_POINT is the screening run of its state: one run serves both)."""
    v = VIEWS[view]
    return v["input"], v["output"], tuple(sorted(v["held"].items()))


def _view_entries(ent: dict, si: int, li: int, o: dict, edges: tuple) -> None:
    """Table entries of one simulated point of a macro table view: the output-``edges`` tables only
    (a view that stands for one edge's tables is compared on those alone)."""
    for e in edges:
        ent[(f"cell_{e}", si, li)] = ("delay", o[f"delay_{e}"])
        ent[(f"{e}_transition", si, li)] = ("transition", o[f"slew_{e}"])
        ent[(f"{e}_power", si, li)] = ("internal_power", o[f"energy_{e}"])


def _screen_entries(ent: dict, runs: dict) -> None:
    """What the bench derives from a macro's screening runs at CAP_POINT (``runs``: {screening view:
    _edge result}): each input's pin capacitances, the largest over every output and side state it
    toggles (_arc_caps), and each pair's timing_sense over all its side states: the one sense its runs
    share, non_unate where they differ."""
    caps, senses = {}, {}
    for view, o in runs.items():
        v = VIEWS[view]
        caps.setdefault(v["input"], []).append((o["cap_rise"], o["cap_fall"]))
        senses.setdefault((v["input"], v["output"]), set()).add(o["sense"])
    _arc_caps(ent, caps)
    for (rel, out), s in senses.items():
        ent[("timing_sense", *CAP_POINT, (rel, out, ()))] = ("text", s.pop() if len(s) == 1 else "non_unate")


def simulate_macro(name: str, netlist: Path, corners: dict, lib_dir: Path, kit: Path, run_dir: Path,
                   jobs: int = 3, points: dict | None = None, full=(), screen_at=None, leak_at=None) -> dict:
    """Re-simulate hard macro ``name`` (MACROS) from its extracted netlist at every corner.

    At every corner in ``leak_at`` (default: every corner) the leakage view at every input state,
    elsewhere only the states whose DC currents the edges need; at every corner in ``screen_at``
    (default: every corner) every screening view at CAP_POINT (pin capacitances and timing senses);
    at every corner each table view that serves the corner ("corners") at ``points`` ({table view:
    ((slew index, load index), ...)}, default POINTS for every view), at every table point at the
    corners in ``full``.
    The runs of all corners go into pools of ``jobs`` workers: the leakage states first (their DC
    currents are the edges' static currents), then the edges in three rounds (below), each (input,
    output, held state, point) run once.  Returns {corner: {view: {entry: (kind, value)}}}, the shape
    ``check`` compares with {corner: macro Liberty text}: the leakage view carries the leakage
    entries, the screen view the pin capacitances and timing senses (_screen_entries), each table
    view its tables."""
    m = MACROS[name]
    run_dir = Path(run_dir).resolve()
    kit = Path(kit)
    lview = m["leak_view"]
    ins = VIEWS[lview]["inputs"]
    states = input_states(ins)
    conv = {c: _conventions(Path(lib_dir) / m["lib"].format(corner=c)) for c in corners}
    pts = {v: POINTS for v in m["views"]} if points is None else {v: tuple(p) for v, p in points.items()}
    screen_at = tuple(corners) if screen_at is None else tuple(screen_at)
    leak_at = tuple(corners) if leak_at is None else tuple(leak_at)
    plan = {c: [(v, CAP_POINT) for v in m["screens"] if c in screen_at] +
            [(v, p) for v in m["views"] if c in VIEWS[v]["corners"]
             for p in (every_point(conv[c][1], conv[c][2]) if c in full else pts.get(v, ()))] for c in corners}
    # the input states an edge's static currents come from: its view's held state, the input at 0 and 1
    edge_states = {c: {tuple((p, {**VIEWS[v]["held"], VIEWS[v]["input"]: x}[p]) for p in ins)
                       for v, _ in todo for x in (0, 1)} for c, todo in plan.items()}
    lk = {c: [st for st in states if c in leak_at or tuple(st.items()) in edge_states[c]] for c in corners}
    with ThreadPoolExecutor(jobs) as ex:   # a corner's states in one run (_leaks)
        leaks = list(ex.map(lambda c: _leaks(kit, corners[c], netlist, lview, lk[c], run_dir / c / name / "leak"),
                            lk))
    leak = {(c, tuple(st.items())): r for c, rs in zip(lk, leaks) for st, r in zip(lk[c], rs)}
    res = {c: {} for c in corners}
    for c, corner in corners.items():
        if c not in leak_at:
            continue
        pw = [leak[(c, tuple(st.items()))][1] for st in states]
        ent = {"nom_voltage": ("other", corner["vdd"])}
        for st, p in zip(states, pw):
            ent[("leakage", tuple(st.items()))] = ("leakage", p)
        ent["cell_leakage_power"] = ("leakage", sum(pw) / len(pw))
        res[c][lview] = ent

    def static(c, view):  # DC currents of the view's two input states (its held state around)
        v = VIEWS[view]
        out = {}
        for x in (0, 1):
            st = {**v["held"], v["input"]: x}
            cur = leak[(c, tuple((p, st[p]) for p in ins))][0]
            out[x] = {"vdd": cur["vdd"], "vss": cur["vss"], "vin": cur[v["input"]]}
        return out

    runs = {}   # (corner, _bench_key, point) -> (corner, view, point): each distinct run once
    for c, todo in plan.items():
        for v, p in todo:
            runs.setdefault((c, _bench_key(v), tuple(p)), (c, v, tuple(p)))

    def edge(a):
        (c, view, (si, li)), start = a
        rel, out, held = _bench_key(view)
        # a run's folder: input, output, the held inputs' levels (in the macro's input order), point
        bits = "".join(str(dict(held).get(p, "x")) for p in ins)
        return _edge(kit, corners[c], netlist, view, conv[c][0], conv[c][1][si], conv[c][2][li],
                     run_dir / c / name / f"edge_{rel}_{out}_{bits}_s{si}_l{li}", static(c, view),
                     (conv[c][1], conv[c][2]), start)

    # Three rounds, each window search starting at a neighbour's window (_edge: the window a search from
    # the first finds, in fewer runs; at tt 0.4 V the adder's runs settle in the fourth or fifth window,
    # and its 98 screening runs took 202 ngspice runs instead of 430, every entry the same): one probe
    # a corner from the first window (a screening view of the pair with the most side states), every
    # other screening run from its corner's probe, every other table point from the screening run of
    # its view's state.
    outs = {}

    def run_round(keys, start):
        keys = [k for k in dict.fromkeys(keys) if k not in outs]
        with ThreadPoolExecutor(jobs) as ex:
            outs.update(zip(keys, ex.map(edge, [(runs[k], start(k)) for k in keys])))

    probe = max(m["screens"], key=lambda v: sum(_bench_key(w)[:2] == _bench_key(v)[:2] for w in m["screens"]))
    for c in corners:   # the probe runs at every corner (the first window of the others' searches)
        runs.setdefault((c, _bench_key(probe), CAP_POINT), (c, probe, CAP_POINT))
    run_round([(c, _bench_key(probe), CAP_POINT) for c in corners], lambda k: 0)
    run_round([k for k in runs if k[2] == CAP_POINT], lambda k: outs[(k[0], _bench_key(probe), CAP_POINT)]["window"])
    run_round(list(runs), lambda k: outs[(k[0], k[1], CAP_POINT)]["window"] if (k[0], k[1], CAP_POINT) in outs
              else outs[(k[0], _bench_key(probe), CAP_POINT)]["window"])
    for c, todo in plan.items():
        if c in screen_at:
            _screen_entries(res[c].setdefault(m["screen_view"], {}),
                            {v: outs[(c, _bench_key(v), tuple(p))] for v, p in todo if v in m["screens"]})
        for v, (si, li) in todo:
            if v in m["views"]:
                _view_entries(res[c].setdefault(v, {}), si, li, outs[(c, _bench_key(v), (si, li))],
                              VIEWS[v]["edges"])
    return res


# --- comparison ----------------------------------------------------------------------------------

CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")


def _holds(when: str | None, state: dict) -> bool:
    """A group's ``when`` holds in a view's held ``state`` (no when: always; a when naming an input
    the state does not hold, or one the bench cannot read: never)."""
    if when is None:
        return True
    try:
        return when_true(when, state)
    except (KeyError, ValueError):
        return False


def _entry_arc(name: str, entry: tuple) -> tuple:
    """(input, output, held state) of a table entry of cell or view ``name``: the arc the entry carries
    (a several-arc cell) or the one of the view's description."""
    if len(entry) == 4:
        rel, out, held = entry[3]
        return rel, out, dict(held)
    c = _desc(name)
    return c.get("input"), c.get("output"), dict(c.get("held", {}))


def lookup(lib: dict, cell: str, entry):
    """The Liberty's value of a bench entry (None if the Liberty lacks it).  Of the timing or
    internal_power groups from the entry's input to its output, the one whose ``when`` holds in the
    held state of the entry's view (exactly one must; a group without a when holds in every state)."""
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
    if entry in CAPS or (isinstance(entry, tuple) and entry[0] in CAPS):
        pg = groups(cg, "pin", c["input"] if entry in CAPS else entry[1])
        v = attr(pg[0], entry if entry in CAPS else entry[0]) if pg else None
        return None if v is None else float(v)
    kind, si, li = entry[:3]
    rel, out, held = _entry_arc(cell, entry)
    pg = groups(cg, "pin", out)
    if not pg:
        return None
    gtype = "timing" if kind in TIME or kind == "timing_sense" else "internal_power"
    gs = [g for g in groups(pg[0], gtype) if attr(g, "related_pin") == rel and _holds(attr(g, "when"), held)]
    if len(gs) != 1:
        return None
    if kind == "timing_sense":
        return attr(gs[0], "timing_sense")
    t = groups(gs[0], kind)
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


def unsimulated(sim_corner: dict, text: str) -> list[str]:
    """Entries of a corner's Liberty that the bench did not re-simulate at that corner (``sim_corner``:
    {cell or view: entries}, one corner of ``simulate``/``simulate_macro``): every cell must have a
    bench view, and every point of every timing and internal_power table (of a group with a ``when``:
    on a view whose held state it holds in), every timing_sense, input pin capacitance, leakage state
    and cell_leakage_power must be among the simulated entries."""
    lib = parse_liberty(text)
    bad = []
    for cg in groups(lib, "cell"):
        cell = cg["args"][0]
        views = {b: e for b, e in sim_corner.items() if _desc(b).get("subckt", b) == cell}
        if not views:
            bad.append(f"cell {cell}: no bench view re-simulated")
            continue
        # what was simulated, by arc: {(table, si, li): [(input, output, held), ...]} and pin capacitances
        done, caps = {}, set()
        for b, e in views.items():
            for k in e:
                if isinstance(k, tuple) and len(k) >= 3 and isinstance(k[1], int):
                    done.setdefault(k[:3], []).append(_entry_arc(b, k))
                elif k in CAPS and _desc(b).get("input"):
                    caps.add((k, _desc(b)["input"]))
                elif isinstance(k, tuple) and k[0] in CAPS:
                    caps.add(k)

        def covered(key, rel, out, when):
            return any(r == rel and o == out and _holds(when, held) for r, o, held in done.get(key, ()))

        if not any("cell_leakage_power" in e for e in views.values()):
            bad.append(f"cell {cell}: cell_leakage_power not re-simulated")
        for g in groups(cg, "leakage_power"):
            when = attr(g, "when")
            if when is not None and not any(k[0] == "leakage" and set(support(parse_expr(when))) <= dict(k[1]).keys()
                                             and when_true(when, dict(k[1]))
                                             for e in views.values() for k in e if isinstance(k, tuple)):
                bad.append(f'cell {cell}: leakage_power when "{when}" not re-simulated')
        for pin in groups(cg, "pin"):
            pname = pin["args"][0]
            for cap in CAPS:
                if attr(pin, cap) is not None and (cap, pname) not in caps:
                    bad.append(f"cell {cell} pin {pname}: {cap} not re-simulated")
            for kind in ("timing", "internal_power"):
                for g in groups(pin, kind):
                    rel, when = attr(g, "related_pin"), attr(g, "when")
                    arc = f"{rel}->{pname}" + (f" when {when}" if when is not None else "")
                    for t in g["groups"]:
                        if "values" not in t["attrs"]:
                            continue
                        rows = [nums(r) for r in t["attrs"]["values"][0]]
                        for si, li in itertools.product(range(len(rows)), range(max(map(len, rows), default=0))):
                            if not covered((t["type"], si, li), rel, pname, when):
                                bad.append(f"cell {cell} {arc} {t['type']} ({si},{li}) not re-simulated")
                    if kind == "timing" and not any(covered(k, rel, pname, when) for k in done
                                                    if k[0] == "timing_sense"):
                        bad.append(f"cell {cell} {arc} timing_sense not re-simulated")
    return bad


# --- the Liberty's header read back against the spec --------------------------------------------

UNITS = {"time_unit": "time_unit", "voltage_unit": "voltage_unit", "current_unit": "current_unit",
         "leakage_power_unit": "leakage_unit"}           # Liberty attribute -> spec `liberty` key
THRESHOLDS = {f"{a}_{e}": k for a, k in (("input_threshold_pct", "delay_threshold_pct"),
                                         ("output_threshold_pct", "delay_threshold_pct"),
                                         ("slew_lower_threshold_pct", "slew_lower_pct"),
                                         ("slew_upper_threshold_pct", "slew_upper_pct")) for e in ("rise", "fall")}
TEMPLATES = {"lu_table_template": "input_net_transition", "power_lut_template": "input_transition_time"}
LOAD_VARIABLE = "total_output_net_capacitance"


def _same(got, want) -> bool:
    """Numbers compare as numbers (1.2 == 1.20), anything else as text."""
    try:
        return float(got) == float(want)
    except (TypeError, ValueError):
        return str(got) == str(want)


def _axis(node, key) -> list | None:
    v = node["attrs"].get(key)
    return nums(v[0][0]) if v and v[0] else None


def header_problems(text: str, corner: str, spec: dict, name: str = "Liberty") -> list[str]:
    """One corner's Liberty read back with this file's parser against the signoff spec (``spec``: the
    parsed spec/signoff.yaml; sections corners, liberty, char, limits): units, every threshold,
    slew_derate_from_library 1 (the tables' transitions are the spec's 20-80 % times as they are),
    nom_*, operating_conditions and default_operating_conditions, voltage_map of every pg_pin,
    template variables and axes, the index_1/index_2 and shape of every table (the spec ``char`` axes
    of the corner), max_transition (the largest table transition) and the capacitance and fanout limits;
    every related power, ground and bias pin names a pg_pin of its kind (``_pg_references``).
    Each attribute read must appear exactly once."""
    lib = parse_liberty(text)
    c, conv, lim = spec["corners"][corner], spec["liberty"], spec["limits"]
    slews = [float(x) for x in spec["char"][corner]["slews"]]
    loads = [float(x) for x in spec["char"][corner]["loads"]]
    bad = []

    def one(node, key, where):
        v = node["attrs"].get(key)
        if not v:
            bad.append(f"{where}: no {key}")
            return None
        if len(v) > 1:
            bad.append(f"{where}: {key} given {len(v)} times")
            return None
        return v[0]

    def want(node, key, value, where, source):
        got = one(node, key, where)
        if got is not None and not _same(got, value):
            bad.append(f"{where}: {key} {got}, spec {source} {value}")

    if not (lib["args"] and lib["args"][0].endswith(f"_{corner}")):
        bad.append(f"{name}: library {lib['args']} is not named for corner {corner}")
    for key, sk in UNITS.items():
        want(lib, key, conv[sk], name, f"liberty.{sk}")
    cap = one(lib, "capacitive_load_unit", name)
    if cap is not None and not (len(cap) == 2 and _same(cap[0], 1) and cap[1] == conv["cap_unit"]):
        bad.append(f"{name}: capacitive_load_unit {tuple(cap)}, spec liberty.cap_unit (1, {conv['cap_unit']})")
    for key, sk in THRESHOLDS.items():
        want(lib, key, conv[sk], name, f"liberty.{sk}")
    want(lib, "slew_derate_from_library", 1, name, "(transitions are the table values as they are)")
    for key, sk in (("nom_voltage", "vdd"), ("nom_temperature", "temp"), ("nom_process", "process")):
        want(lib, key, c[sk], name, f"corners.{corner}.{sk}")
    ocs = groups(lib, "operating_conditions")
    if [g["args"][:1] for g in ocs] != [[corner]]:
        bad.append(f"{name}: operating_conditions {[g['args'] for g in ocs]}, spec one named {corner}")
    for g in ocs:
        for key, sk in (("voltage", "vdd"), ("temperature", "temp"), ("process", "process")):
            want(g, key, c[sk], f"{name}: operating_conditions ({g['args'][0] if g['args'] else ''})",
                 f"corners.{corner}.{sk}")
    want(lib, "default_operating_conditions", corner, name, "corner")
    vmap = {}
    for args in lib["attrs"].get("voltage_map", []):
        if len(args) != 2 or args[0] in vmap:
            bad.append(f"{name}: voltage_map {tuple(args)} malformed or repeated")
            continue
        vmap[args[0]] = args[1]
    # an NWell bias pin (a gated cell's VDD, always on) sits at the corner's supply like the primary power
    supply = {"primary_power": ("vdd", c["vdd"]), "nwell": ("vdd", c["vdd"]), "primary_ground": ("0 V", 0)}
    for cg in groups(lib, "cell"):
        kinds = {}
        for pg in groups(cg, "pg_pin"):
            where = f"{name}: cell {cg['args'][0]} pg_pin {pg['args'][0]}"
            vname, kind = attr(pg, "voltage_name"), attr(pg, "pg_type")
            kinds[pg["args"][0]] = kind
            if kind not in supply:
                bad.append(f"{where}: pg_type {kind} (the bench knows {', '.join(supply)})")
            elif vname not in vmap:
                bad.append(f"{where}: voltage_name {vname} is not in voltage_map")
            elif not _same(vmap[vname], supply[kind][1]):
                bad.append(f"{where}: voltage_map ({vname}, {vmap[vname]}), spec {supply[kind][0]} {supply[kind][1]}")
        bad += _pg_references(cg, kinds, name)
    tnames = {}
    for kind, var1 in TEMPLATES.items():
        for g in groups(lib, kind):
            tname = g["args"][0] if g["args"] else ""
            tnames[tname] = kind
            where = f"{name}: {kind} ({tname})"
            want(g, "variable_1", var1, where, "axis")
            want(g, "variable_2", LOAD_VARIABLE, where, "axis")
            for key, ax, sk in (("index_1", slews, "slews"), ("index_2", loads, "loads")):
                got = _axis(g, key)
                if got != ax:
                    bad.append(f"{where}: {key} {got}, spec char.{corner}.{sk} {ax}")
    if set(tnames.values()) != set(TEMPLATES):
        bad.append(f"{name}: templates {sorted(tnames)}; expected one of each of {', '.join(TEMPLATES)}")

    def tables(node, where):
        for g in node["groups"]:
            here = f"{where} {g['type']}({','.join(g['args'])})"
            if "values" in g["attrs"]:
                if not g["args"] or g["args"][0] not in tnames:
                    bad.append(f"{here}: no such template")
                for key, ax, sk in (("index_1", slews, "slews"), ("index_2", loads, "loads")):
                    got = _axis(g, key)
                    if got is not None and got != ax:
                        bad.append(f"{here}: {key} {got}, spec char.{corner}.{sk} {ax}")
                rows = [nums(r) for r in g["attrs"]["values"][0]]
                if [len(r) for r in rows] != [len(loads)] * len(slews):
                    bad.append(f"{here}: values {len(rows)} rows of {[len(r) for r in rows]}, "
                               f"spec {len(slews)}x{len(loads)}")
            else:
                tables(g, here)

    want(lib, "default_max_transition", slews[-1], name, f"char.{corner}.slews[-1]")
    want(lib, "default_max_capacitance", lim["max_capacitance_pf"], name, "limits.max_capacitance_pf")
    want(lib, "default_max_fanout", lim["max_fanout"], name, "limits.max_fanout")
    for cg in groups(lib, "cell"):
        where = f"{name}: cell {cg['args'][0]}"
        tables(cg, where)
        for pin in groups(cg, "pin"):
            pw = f"{where} pin {pin['args'][0]}"
            if "max_transition" in pin["attrs"]:
                want(pin, "max_transition", slews[-1], pw, f"char.{corner}.slews[-1]")
            if "max_capacitance" in pin["attrs"]:
                want(pin, "max_capacitance", lim["max_capacitance_pf"], pw, "limits.max_capacitance_pf")
    return bad


# what a reference to a pg_pin must name: attribute -> the pg_type of the pg_pin it names
PG_REFERENCES = {"related_power_pin": "primary_power", "related_ground_pin": "primary_ground",
                 "related_bias_pin": "nwell", "related_pg_pin": "primary_power"}


def _pg_references(cg: dict, kinds: dict, name: str) -> list[str]:
    """Every related_power_pin, related_ground_pin and related_bias_pin of a cell's pins and pg_pins,
    and every leakage_power's related_pg_pin, names a pg_pin of that cell of the right pg_type (a gated
    cell: related_power_pin VDDV, the primary power; related_bias_pin VDD, the NWell bias).  A cell
    with an nwell pg_pin states it as the related_bias_pin of each signal pin."""
    bad = []
    cell = cg["args"][0]
    for g in groups(cg, "pin") + groups(cg, "pg_pin") + groups(cg, "leakage_power"):
        where = f"{name}: cell {cell} {g['type']} ({','.join(g['args'])})"
        for key, kind in PG_REFERENCES.items():
            for ref in g["attrs"].get(key, []):
                for pin in str(ref).split():
                    if kinds.get(pin) != kind:
                        bad.append(f"{where}: {key} {pin} is not a {kind} pg_pin of the cell "
                                   f"({pin}: {kinds.get(pin, 'no such pg_pin')})")
    wells = [p for p, k in kinds.items() if k == "nwell"]
    for g in groups(cg, "pin"):
        if wells and attr(g, "related_bias_pin") is None:
            bad.append(f"{name}: cell {cell} pin {g['args'][0]}: no related_bias_pin (the cell has nwell pg_pin "
                       f"{', '.join(wells)})")
    return bad


# --- timing_sense and when, derived from the function -------------------------------------------

def state_text(state: dict) -> str:
    """A state as a Liberty condition ('!B&C'); 'always' for no side inputs."""
    return "&".join(n if v else f"!{n}" for n, v in state.items()) or "always"


def _arc_groups(tree, inputs: list, rel: str, gs: list, kind: str, where: str) -> list[str]:
    """The ``kind`` groups (timing or internal_power) of one related pin -> output: their whens must
    partition exactly the side-input states under which ``rel`` toggles the output; a timing group's
    sense must be the function's in every state it covers and its sdf_cond must equal its when."""
    side = [i for i in inputs if i != rel]
    states = input_states(side)
    sense = {}
    for k, st in enumerate(states):
        lo, hi = evaluate(tree, {**st, rel: 0}), evaluate(tree, {**st, rel: 1})
        if lo != hi:
            sense[k] = "positive_unate" if hi else "negative_unate"
    if not sense:
        return [f"{where}: {len(gs)} {kind} group(s) from {rel}, which the function does not depend on"] if gs else []
    if not gs:
        return [f"{where}: no {kind} group from {rel}, which toggles the output"]
    bad, covered = [], {}
    for n, g in enumerate(gs):
        when = attr(g, "when")
        label = f"{kind} group {n + 1} from {rel} " + (f'(when "{when}")' if when is not None else "(no when)")
        cover = list(range(len(states)))
        if when is not None:
            try:
                wt = parse_expr(when)
            except ValueError as e:
                bad.append(f"{where}: {label}: {e}")
                continue
            if support(wt) - set(side):
                bad.append(f"{where}: {label} names {sorted(support(wt) - set(side))}, not side inputs of {rel}")
                continue
            cover = [k for k, st in enumerate(states) if evaluate(wt, st)]
            if not cover:
                bad.append(f"{where}: {label} holds in no state of the side inputs")
        for k in cover:
            covered.setdefault(k, []).append(n)
            if k not in sense:
                bad.append(f"{where}: {label} covers {state_text(states[k])}, where {rel} does not toggle the output")
        if kind != "timing":
            continue
        senses = {sense[k] for k in cover if k in sense}
        derived = senses.pop() if len(senses) == 1 else "non_unate" if senses else None
        if derived is not None and attr(g, "timing_sense") != derived:
            bad.append(f"{where}: {label} timing_sense {attr(g, 'timing_sense')}, the function gives {derived}")
        sdf = attr(g, "sdf_cond")
        if (sdf is None) != (when is None):
            bad.append(f"{where}: {label} sdf_cond {sdf!r} does not match its when")
        elif sdf is not None:
            try:
                st_ = parse_expr(sdf)
                same = support(st_) <= set(side) and all(evaluate(st_, st) == evaluate(wt, st) for st in states)
            except ValueError:
                same = False
            if not same:
                bad.append(f'{where}: {label} sdf_cond "{sdf}" differs from its when')
    for k, ns in sorted(covered.items()):
        if len(ns) > 1:
            bad.append(f"{where}: {kind} groups {[n + 1 for n in ns]} from {rel} overlap at {state_text(states[k])}")
    for k in sorted(sense):
        if k not in covered:
            bad.append(f"{where}: no {kind} group from {rel} covers {state_text(states[k])}, where it toggles the output")
    return bad


def arc_problems(text: str, name: str = "Liberty") -> list[str]:
    """Every timing() and internal_power() group of every output pin with a ``function`` against that
    function, evaluated with this file's parser: per related pin -> output the whens partition exactly
    the side-input states (all other input pins) under which the pin toggles the output; each timing
    group's timing_sense holds in every state it covers, its sdf_cond equals its when; no group from a
    pin the function does not depend on, a group from every pin it depends on.  Output pins without a
    function (a hard macro's, by design) carry no logic to derive arcs from and are not read."""
    lib = parse_liberty(text)
    bad = []
    for cg in groups(lib, "cell"):
        cell = cg["args"][0]
        pins = groups(cg, "pin")
        inputs = [p["args"][0] for p in pins if attr(p, "direction") == "input"]
        for pin in pins:
            fn = attr(pin, "function")
            if attr(pin, "direction") != "output" or fn is None:
                continue
            where = f"{name}: cell {cell} pin {pin['args'][0]}"
            try:
                tree = parse_expr(fn)
            except ValueError as e:
                bad.append(f"{where}: {e}")
                continue
            if support(tree) - set(inputs):
                bad.append(f'{where}: function "{fn}" names {sorted(support(tree) - set(inputs))}, not input pins')
                continue
            for kind in ("timing", "internal_power"):
                gs = groups(pin, kind)
                for g in gs:
                    rel = (attr(g, "related_pin") or "").split()
                    if not rel or set(rel) - set(inputs):
                        bad.append(f"{where}: {kind} group with related_pin {attr(g, 'related_pin')!r}, not input pins")
                for rel in inputs:
                    mine = [g for g in gs if rel in (attr(g, "related_pin") or "").split()]
                    bad += _arc_groups(tree, inputs, rel, mine, kind, where)
    return bad


# --- the function strings against the extracted netlist (DC) -------------------------------------

LOGIC_DECK = "logic_dc.sp"
LOGIC_INPUTS, LOGIC_OUTPUTS = 6, 4      # the deck's fixed wrapper ports i0..i5, o0..o3
LOGIC_HI, LOGIC_LO = 0.9, 0.1           # >= 90 % of VDD is 1, <= 10 % is 0, anything between fails
SUPPLY_NODE = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "vss"}


def _logic_levels(kit: Path, corner: dict, netlist: Path, cell: str, inputs: list, outputs: list,
                  supplies: dict, state: dict, run: Path) -> dict:
    """DC output voltages of ``cell`` with its inputs at ``state`` (logic_dc.sp)."""
    vdd = corner["vdd"]
    by_port = {p.upper(): f"i{k}" for k, p in enumerate(inputs)}
    by_port.update({p.upper(): f"o{k}" for k, p in enumerate(outputs)})
    by_port.update({p.upper(): node for p, node in supplies.items()})
    wrapper = tuple(f"i{k}" for k in range(LOGIC_INPUTS)) + tuple(f"o{k}" for k in range(LOGIC_OUTPUTS)) + ("vdd", "vss")
    # wrapper outputs the cell lacks: tied to vss inside the wrapper so that no node floats
    extra = tuple(f"Rtie_o{k} o{k} vss 1" for k in range(len(outputs), LOGIC_OUTPUTS))
    params = {"vdd": vdd, **{f"v{k}": vdd * (state[inputs[k]] if k < len(inputs) else 0) for k in range(LOGIC_INPUTS)}}
    r = run_ngspice(LOGIC_DECK, wrapper_inc(kit, corner, netlist, cell, wrapper, by_port, params, extra), run, kit)
    return {p: r[f"v(o{k})"] for k, p in enumerate(outputs)}


def function_problems(text: str, cell: str, netlist: Path, corners: dict, kit: Path, run_dir: Path,
                      jobs: int = 2, name: str = "Liberty") -> list[str]:
    """The ``function`` of every output pin of ``cell`` in a Liberty against ngspice on the extracted
    netlist: a DC operating point at every input state and corner (``{name: {model, vdd, temp}}``),
    each output thresholded (>= 90 % VDD is 1, <= 10 % is 0, between is a failure) and compared with
    the function evaluated by this file's parser.  A cell without output pins has nothing to check."""
    lib = parse_liberty(text)
    cg = groups(lib, "cell", cell)
    if len(cg) != 1:
        return [f"{name}: {len(cg)} cell groups named {cell}"]
    pins = groups(cg[0], "pin")
    inputs = [p["args"][0] for p in pins if attr(p, "direction") == "input"]
    outs = [(p["args"][0], attr(p, "function")) for p in pins if attr(p, "direction") == "output"]
    if not outs:
        return []
    bad, trees = [], {}
    for pin, fn in outs:
        try:
            trees[pin] = parse_expr(fn) if fn is not None else None
        except ValueError as e:
            bad.append(f"{name}: cell {cell} pin {pin}: {e}")
            continue
        if fn is None:
            bad.append(f"{name}: cell {cell} output pin {pin} has no function")
        elif support(trees[pin]) - set(inputs):
            bad.append(f'{name}: cell {cell} pin {pin}: function "{fn}" names {sorted(support(trees[pin]) - set(inputs))}, '
                       "not input pins")
    supplies = {}
    for pg in groups(cg[0], "pg_pin"):
        if attr(pg, "pg_type") not in SUPPLY_NODE:
            bad.append(f"{name}: cell {cell} pg_pin {pg['args'][0]}: pg_type {attr(pg, 'pg_type')} has no bench node")
        supplies[pg["args"][0]] = SUPPLY_NODE.get(attr(pg, "pg_type"))
    if len(inputs) > LOGIC_INPUTS or len(outs) > LOGIC_OUTPUTS:
        bad.append(f"{name}: cell {cell} has {len(inputs)} inputs and {len(outs)} outputs; {LOGIC_DECK} "
                   f"takes {LOGIC_INPUTS} and {LOGIC_OUTPUTS}")
    if bad:
        return bad
    outputs = [p for p, _ in outs]
    runs = [(cn, st) for cn in corners for st in input_states(inputs)]
    run_dir = Path(run_dir).resolve()
    with ThreadPoolExecutor(jobs) as ex:
        volts = list(ex.map(lambda a: _logic_levels(
            Path(kit), corners[a[0]], netlist, cell, inputs, outputs, supplies, a[1],
            run_dir / a[0] / cell / ("dc_" + ("".join(map(str, a[1].values())) or "none"))), runs))
    for (cn, st), v in zip(runs, volts):
        vdd = corners[cn]["vdd"]
        for pin, fn in outs:
            bit = 1 if v[pin] >= LOGIC_HI * vdd else 0 if v[pin] <= LOGIC_LO * vdd else None
            want = evaluate(trees[pin], st)
            if bit != want:
                bad.append(f'{name}: {cell} {cn} {state_text(st)}: {pin} = {v[pin]:.4g} V '
                           f'({"between" if bit is None else bit}), function "{fn}" gives {want}')
    return bad


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH")
    p.add_argument("--macro", action="append", default=[], metavar="MACRO=PATH",
                   help="a hard macro (MACROS) and its extracted netlist; its Liberty: --lib/<file of MACROS>")
    p.add_argument("--lib", type=Path, required=True)
    p.add_argument("--spec", type=Path, required=True)
    p.add_argument("--run-dir", type=Path, required=True)
    p.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)) or 1,
                   help="ngspice runs at once (default: the cores this process may use)")
    p.add_argument("--corner", action="append", default=[], metavar="CORNER",
                   help="a spec corner to check (repeatable; default every corner of the spec)")
    p.add_argument("--points", choices=("sample", "all"), default="sample",
                   help="table points re-simulated: 'sample' (POINTS) or 'all' (every point of every table)")
    p.add_argument("--rows", type=Path, metavar="FILE",
                   help="write every compared entry to FILE (JSON lines) and print only the failing ones")
    a = p.parse_args(argv)
    if not a.netlist and not a.macro:
        p.error("give --netlist and/or --macro")
    import yaml  # only the command line reads the spec; the test passes the values in
    s = yaml.safe_load(a.spec.read_text())
    unknown = [c for c in a.corner if c not in s["corners"]]
    if unknown:
        p.error(f"--corner {', '.join(unknown)}: not a corner of {a.spec}")
    corners = {k: {"model": v["model"], "vdd": float(v["vdd"]), "temp": float(v["temp"])}
               for k, v in s["corners"].items() if not a.corner or k in a.corner}
    full = tuple(corners) if a.points == "all" else ()
    nets = dict(x.split("=", 1) for x in a.netlist)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    rel, abs_ns = float(s["gates"]["resim_rel"]), float(s["gates"]["resim_abs_ns"])
    files = {c: a.lib / f"eras_{c}.lib" for c in corners} if nets else {}
    files |= {(name, c): a.lib / MACROS[name]["lib"].format(corner=c) for name in (x.split("=", 1)[0] for x in a.macro)
              for c in corners}
    texts = {k: f.read_text() for k, f in files.items()}
    # a header that is not the spec's makes every number below meaningless: report it and stop
    problems = [m for k, t in texts.items()
                for m in header_problems(t, k[1] if isinstance(k, tuple) else k, s, str(files[k]))]
    if problems:
        print("\n".join(problems))
        print(f"{len(problems)} header problems; nothing re-simulated", file=sys.stderr)
        return 1
    problems = [m for k, t in texts.items() for m in arc_problems(t, str(files[k]))]
    rows = []
    if nets:
        for c, (cell, net) in itertools.product(corners, nets.items()):
            problems.extend(function_problems(texts[c], cell, Path(net), {c: corners[c]}, kit, a.run_dir / "logic",
                                              a.jobs, str(files[c])))
        sim = simulate(nets, corners, a.lib, kit, a.run_dir, a.jobs, full=full)
        rows += check(sim, {c: texts[c] for c in corners}, rel, abs_ns)
        problems.extend(f"{c}: {m}" for c in full for m in unsimulated(sim[c], texts[c]))
    for name, net in (x.split("=", 1) for x in a.macro):
        sim = simulate_macro(name, Path(net), corners, a.lib, kit, a.run_dir / name, a.jobs, full=full)
        rows += check(sim, {c: texts[(name, c)] for c in corners}, rel, abs_ns)
        problems.extend(f"{c}: {m}" for c in full for m in unsimulated(sim[c], texts[(name, c)]))
    lines = [(r["ok"], json.dumps({k: (str(v) if k == "entry" else v) for k, v in r.items()})) for r in rows]
    if a.rows:
        a.rows.parent.mkdir(parents=True, exist_ok=True)
        a.rows.write_text("".join(f"{ln}\n" for _, ln in lines))
    for ok, ln in lines:
        if not (ok and a.rows):
            print(ln)
    for m in problems:
        print(m)
    bad = [r for r in rows if not r["ok"]]
    print(f"{len(rows) - len(bad)}/{len(rows)} entries agree; {len(problems)} read-back problems", file=sys.stderr)
    return 1 if bad or problems else 0


if __name__ == "__main__":
    sys.exit(main())
