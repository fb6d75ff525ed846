"""One pin set across views: small readers of the pins of every view of a cell or macro and the one
comparison the pin-set tests make (tests/test_39b_pin_sets.py; the LEF check in tests/lefcheck.py
uses the same readers for DIRECTION and USE).

Every reader parses the committed text with a few lines of its own, never with the writers (eras.views,
eras.char, eras.macro), and returns {pin: Role(direction, role)}:

* CDL      ``.SUBCKT`` pins with their ``*.PININFO`` letters (I/O/B); a CDL states no power role;
* LEF      PIN DIRECTION and USE (SIGNAL/POWER/GROUND), read by ``lefcheck.parse_lef``; LEF has no
           word for a well bias, so USE POWER is primary power or NWell bias;
* Liberty  ``pin`` direction (role signal) and ``pg_pin`` pg_type (primary_power, primary_ground,
           nwell); a pg_pin states no direction unless it has a ``direction`` attribute;
* Verilog  ANSI module ports; a port under ```ifdef USE_POWER_PINS`` is a supply (power, ground or
           NWell bias, the file does not say which), any other port a signal;
* source   for a cell, the pins its eras.cells object declares (direction and use: signal, power,
           ground or nwell), the one place besides the Liberty that tells a gated slice's VDD (NWell
           bias) from its VDDV (primary power).

Roles agree when one exact role is admitted by every view that states one (``ADMITS``): a gated
slice's VDD is nwell in the source and the Liberty, POWER in LEF, a supply in Verilog, B in the CDL.

Malformed input (a pin with no PININFO letter, a pin group with no direction, a bus, an unknown
``ifdef``) is a one-line error naming the file and the pin, reported as a problem.  An extra pin in
any one view is a problem too: the kit's LVS does not flag an extra unconnected schematic pin.
"""
from __future__ import annotations

import ast
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "spec" / "signoff.yaml"
POWER_DEFINE = "USE_POWER_PINS"
SUPPLY = "supply"  # a Verilog power port: power, ground or NWell bias, the ifdef does not say which
LEF_POWER = "power or nwell"  # LEF USE POWER: LEF has no word for a well-bias supply
PININFO = {"I": "input", "O": "output", "B": "inout"}
PG_TYPES = {"primary_power": "power", "primary_ground": "ground", "nwell": "nwell"}
DIRECTIONS = ("input", "output", "inout")
# role word of a view -> the exact roles it admits (signal, power, ground, nwell)
ADMITS = {"signal": {"signal"}, "power": {"power"}, "ground": {"ground"}, "nwell": {"nwell"},
          LEF_POWER: {"power", "nwell"}, SUPPLY: {"power", "ground", "nwell"}}
SOURCE = "source (eras.cells)"  # label of a cell's declared pins among the views


@dataclass(frozen=True)
class Role:
    direction: str | None  # input | output | inout; None: the view does not state one
    role: str | None       # a key of ADMITS; None: the view does not state one


WRITERS = ("eras.views", "eras.char")  # the code that writes the views these readers check


def writer_imports(source: str) -> list[str]:
    """Modules of ``WRITERS`` (or below them) that a Python source imports, at any depth."""
    found = []
    for node in ast.walk(ast.parse(source)):
        names = [a.name for a in node.names] if isinstance(node, ast.Import) else \
            [node.module or ""] + [f"{node.module}.{a.name}" for a in node.names] \
            if isinstance(node, ast.ImportFrom) and node.level == 0 else []
        found += [n for n in names if any(n == w or n.startswith(w + ".") for w in WRITERS)]
    return sorted(set(found))


# --- views of a cell or macro ------------------------------------------------------------------

def corners() -> list[str]:
    """Corner names of spec/signoff.yaml: every corner has a Liberty view."""
    return list(yaml.safe_load(SPEC.read_text())["corners"])


def kind_of(name: str) -> str:
    """'cell' (eras.cells.CELLS) or 'macro' (eras.macro.MACROS); else a one-line error."""
    from eras import cells, macro
    if name in cells.CELLS:
        return "cell"
    if name in macro.MACROS:
        return "macro"
    raise KeyError(f"{name}: neither a cell (eras.cells.CELLS) nor a macro (eras.macro.MACROS)")


def view_paths(name: str) -> dict[str, tuple[str, Path]]:
    """{label: (kind, path)} of every committed view holding the pins of cell or macro ``name``."""
    if kind_of(name) == "cell":
        d = REPO / "cells" / name
        out = {f"cells/{name}/{name}.cdl": ("cdl", d / f"{name}.cdl"),
               f"cells/{name}/{name}.lef": ("lef", d / f"{name}.lef"),
               "lib/eras.lef": ("lef", REPO / "lib" / "eras.lef")}
        out.update({f"lib/eras_{c}.lib": ("liberty", REPO / "lib" / f"eras_{c}.lib") for c in corners()})
        out[f"cells/{name}/{name}.v"] = ("verilog", d / f"{name}.v")
        return out
    d = REPO / "macros" / name
    out = {f"macros/{name}/{name}.cdl": ("cdl", d / f"{name}.cdl"),
           f"macros/{name}/{name}.lef": ("lef", d / f"{name}.lef")}
    out.update({f"macros/{name}/{name}_{c}.lib": ("liberty", d / f"{name}_{c}.lib") for c in corners()})
    out[f"macros/{name}/{name}.v"] = ("verilog", d / f"{name}.v")
    return out


def view_texts(name: str, kinds: tuple[str, ...] = ("cdl", "lef", "liberty", "verilog")) -> dict[str, tuple[str, str]]:
    """{label: (kind, text)} of every view of ``name`` of one of ``kinds``; a missing file is a
    one-line error."""
    out = {}
    for label, (kind, path) in view_paths(name).items():
        if kind not in kinds:
            continue
        if not path.is_file():
            raise FileNotFoundError(f"{label}: view of {name} not committed")
        out[label] = (kind, path.read_text())
    return out


CASE_LIBERTY = REPO / "tests" / "cases" / "slice_family_pins.lib"


def case_views(name: str, liberty: Path = CASE_LIBERTY) -> dict[str, tuple[str, str]]:
    """The committed CDL and LEF views of cell ``name`` with a Liberty written for the test (tests/cases) in
    place of the committed Liberty and Verilog: the checks on the Liberty shape of the slice family
    (pg_type nwell, constant functions) whatever the committed Liberty holds."""
    out = view_texts(name, kinds=("cdl", "lef"))
    out[str(liberty.relative_to(REPO))] = ("liberty", liberty.read_text())
    return out


def case_cells(liberty: Path = CASE_LIBERTY) -> list[str]:
    """The cells of a Liberty written for the test (tests/cases), in its order."""
    return [g["args"][0] for g in parse_liberty(liberty.read_text(), str(liberty))["groups"] if g["type"] == "cell"]


# --- CDL ---------------------------------------------------------------------------------------

def _cdl_lines(text: str) -> list[str]:
    """Logical lines: '+' continuations joined, blank lines dropped (comments kept for PININFO)."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line:
            out.append(line)
    return out


def cdl_pins(text: str, name: str, label: str = "CDL") -> dict[str, Role]:
    """Pins of ``.SUBCKT name`` with the direction of its ``*.PININFO`` letters."""
    pins: list[str] | None = None
    info: dict[str, str] = {}
    for line in _cdl_lines(text):
        tok = line.split()
        key = tok[0].upper()
        if key == ".SUBCKT" and len(tok) > 1 and tok[1] == name:
            if pins is not None:
                raise ValueError(f"{label}: .SUBCKT {name} defined twice")
            pins = [t for t in tok[2:] if "=" not in t]  # name=value are parameters
        elif pins is None:
            continue
        elif key == ".ENDS":
            break
        elif key == "*.PININFO":
            for item in tok[1:]:
                pin, _, letter = item.rpartition(":")
                if not pin or letter.upper() not in PININFO:
                    raise ValueError(f"{label}: {name}: PININFO entry '{item}' is not <pin>:I|O|B")
                if pin in info:
                    raise ValueError(f"{label}: {name}: pin {pin} twice in PININFO")
                info[pin] = PININFO[letter.upper()]
    if pins is None:
        raise ValueError(f"{label}: no .SUBCKT {name}")
    if len(set(pins)) != len(pins):
        raise ValueError(f"{label}: {name}: a pin is listed twice on the .SUBCKT line")
    for p in pins:
        if p not in info:
            raise ValueError(f"{label}: {name}: pin {p} has no *.PININFO direction")
    for p in info:
        if p not in pins:
            raise ValueError(f"{label}: {name}: PININFO pin {p} is not on the .SUBCKT line")
    return {p: Role(info[p], None) for p in pins}


def cdl_devices(text: str, name: str, label: str = "CDL") -> int:
    """Element lines (transistors, instances, ...) inside ``.SUBCKT name``."""
    inside, n = False, 0
    for line in _cdl_lines(text):
        key = line.split()[0].upper()
        if key == ".SUBCKT" and line.split()[1:2] == [name]:
            inside = True
        elif inside and key == ".ENDS":
            return n
        elif inside and not line.startswith(("*", ".")):
            n += 1
    raise ValueError(f"{label}: no .SUBCKT {name} closed by .ENDS")


# --- LEF ---------------------------------------------------------------------------------------

LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
LEF_USES = {"SIGNAL": "signal", "POWER": LEF_POWER, "GROUND": "ground"}


def lef_pins(text: str, name: str, label: str = "LEF") -> dict[str, Role]:
    """PIN DIRECTION and USE of MACRO ``name`` (both must be given and known)."""
    import lefcheck  # lefcheck imports this module for the readers below; import it at call time
    macros = lefcheck.parse_lef(text, label)
    if name not in macros:
        raise ValueError(f"{label}: no MACRO {name}")
    out = {}
    for pin, info in macros[name]["pin_info"].items():
        d, u = info.get("direction"), info.get("use")
        if d not in LEF_DIRECTIONS:
            raise ValueError(f"{label}: {name} pin {pin}: DIRECTION {d} is not INPUT|OUTPUT|INOUT")
        if u not in LEF_USES:
            raise ValueError(f"{label}: {name} pin {pin}: USE {u} is not SIGNAL|POWER|GROUND")
        out[pin] = Role(LEF_DIRECTIONS[d], LEF_USES[u])
    return out


# --- Liberty -----------------------------------------------------------------------------------

def parse_liberty(text: str, label: str = "Liberty") -> dict:
    """The library group of a Liberty text, read by the independent bench's parser (bench/resim.py,
    which imports no eras code): nested dicts {'type', 'args', 'attrs' {name: [values]}, 'groups'}."""
    import char_checks
    try:
        return char_checks.resim_module().parse_liberty(text)
    except (AssertionError, IndexError, ValueError) as e:
        raise ValueError(f"{label}: not a readable Liberty ({e or type(e).__name__})") from None


def liberty_cell(text: str, name: str, label: str = "Liberty") -> dict:
    """The one ``cell (name)`` group of a Liberty text."""
    cell = [g for g in parse_liberty(text, label)["groups"] if g["type"] == "cell" and g["args"] == [name]]
    if len(cell) != 1:
        raise ValueError(f"{label}: {len(cell)} cell ({name}) groups, expected 1")
    return cell[0]


def liberty_functions(text: str, name: str, label: str = "Liberty") -> dict[str, str | None]:
    """{output pin: its ``function`` (None without one)} of cell ``name``."""
    return {pin: g["attrs"].get("function", [None])[-1]
            for g in liberty_cell(text, name, label)["groups"] if g["type"] == "pin"
            and g["attrs"].get("direction", [None])[-1] == "output" for pin in g["args"]}


def liberty_pins(text: str, name: str, label: str = "Liberty") -> dict[str, Role]:
    """``pin`` groups (direction, role signal) and ``pg_pin`` groups (pg_type) of cell ``name``."""
    out: dict[str, Role] = {}
    for g in liberty_cell(text, name, label)["groups"]:
        kind, attrs = g["type"], g["attrs"]
        if kind in ("bus", "bundle"):
            raise ValueError(f"{label}: {name}: {kind} ({', '.join(g['args'])}) is not read by this check")
        if kind not in ("pin", "pg_pin"):
            continue
        for pin in g["args"]:
            if pin in out:
                raise ValueError(f"{label}: {name}: pin {pin} defined twice")
            d = attrs.get("direction", [None])[-1]
            if d is not None and d not in DIRECTIONS:
                raise ValueError(f"{label}: {name} pin {pin}: direction '{d}' is not input|output|inout")
            if kind == "pin":
                if d is None:
                    raise ValueError(f"{label}: {name} pin {pin}: no direction")
                out[pin] = Role(d, "signal")
            else:
                t = attrs.get("pg_type", [None])[-1]
                if t not in PG_TYPES:
                    raise ValueError(f"{label}: {name} pg_pin {pin}: pg_type '{t}' is not "
                                     f"{' or '.join(PG_TYPES)}")
                out[pin] = Role(d, PG_TYPES[t])
    return out


# --- Verilog -----------------------------------------------------------------------------------

def verilog_pins(text: str, name: str, label: str = "Verilog") -> dict[str, Role]:
    """Ports of the ANSI header of ``module name``: direction from input/output/inout, role
    supply inside ```ifdef USE_POWER_PINS``, signal outside it."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(rf"\bmodule\s+{re.escape(name)}\s*\(", text)
    if not m:
        raise ValueError(f"{label}: no module {name} with a port list")
    end = text.find(");", m.end())
    if end < 0:
        raise ValueError(f"{label}: module {name}: port list not closed by ');'")
    out: dict[str, Role] = {}
    stack: list[bool] = []  # one entry per open `ifdef: True inside `ifdef USE_POWER_PINS
    direction = None
    for line in text[m.end():end].splitlines():
        tok = line.split()
        if tok and tok[0].startswith("`"):
            if tok[0] == "`ifdef" and tok[1:] == [POWER_DEFINE]:
                stack.append(True)
            elif tok[0] == "`endif" and stack:
                stack.pop()
            else:
                raise ValueError(f"{label}: module {name}: '{line.strip()}' in the port list is not read "
                                 f"by this check (only `ifdef {POWER_DEFINE} / `endif)")
            continue
        for word in re.findall(r"[A-Za-z_][A-Za-z0-9_$]*|\[|[^\s,]", line):
            if word in DIRECTIONS:
                direction = word
            elif word in ("wire", "logic", "reg"):
                continue
            elif word == "[" or not re.match(r"[A-Za-z_]", word):
                raise ValueError(f"{label}: module {name}: '{line.strip()}': only scalar ANSI ports are read")
            elif direction is None:
                raise ValueError(f"{label}: module {name}: port {word} has no direction (non-ANSI header)")
            elif word in out:
                raise ValueError(f"{label}: module {name}: port {word} twice")
            else:
                out[word] = Role(direction, SUPPLY if any(stack) else "signal")
    if stack:
        raise ValueError(f"{label}: module {name}: `ifdef {POWER_DEFINE} not closed in the port list")
    return out


def compile_problems(top: str, files: list[Path], run: Path, defines: tuple[str, ...] = ()) -> list[str]:
    """iverilog elaborates module ``top`` from ``files`` with ``defines`` set; its messages (errors
    and warnings alike) are the problems, none when it compiles clean."""
    run.mkdir(parents=True, exist_ok=True)
    cmd = ["iverilog", "-g2005", "-o", str(run / f"{top}.vvp"), "-s", top]
    cmd += [f"-D{d}" for d in defines] + [str(f) for f in files]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=run)
    out = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    if r.returncode and not out:
        out = [f"iverilog exited {r.returncode} on {top}"]
    return out


def damaged_verilog(text: str, how: str) -> str:
    """A copy of a structural netlist: 'port' connects an instance pin the cell does not have,
    'cell' instantiates a cell that does not exist (each must fail to elaborate)."""
    if how == "port":
        return _once(text, r"\.A\(", ".A_x(", "an instance pin .A(")
    if how == "cell":
        return _once(text, r"^(\s*)eras_inv_1 ", r"\1eras_inv_x ", "an eras_inv_1 instance", re.M)
    raise KeyError(how)


READERS = {"cdl": cdl_pins, "lef": lef_pins, "liberty": liberty_pins, "verilog": verilog_pins}


def source_pins(name: str) -> dict[str, Role]:
    """The pins cell ``name`` declares in its eras.cells object (the source every view is written
    from; eras.cells is not a writer of views)."""
    from eras import cells
    return {p.name: Role(p.direction, p.use) for p in cells.get(name).pins}


# --- the comparison ----------------------------------------------------------------------------

def disagreements(name: str, views: dict[str, dict[str, Role]]) -> list[str]:
    """Every pin in every view, with one direction and one role among the views that state them."""
    bad = []
    for pin in sorted({p for pins in views.values() for p in pins}):
        missing = [v for v, pins in views.items() if pin not in pins]
        if missing:
            bad.append(f"{name} pin {pin}: missing from {', '.join(missing)} "
                       f"(present in {', '.join(v for v in views if v not in missing)})")
            continue
        said = {v: pins[pin] for v, pins in views.items()}
        dirs = {v: r.direction for v, r in said.items() if r.direction is not None}
        if len(set(dirs.values())) > 1:
            bad.append(f"{name} pin {pin}: direction differs: " + ", ".join(f"{v} {d}" for v, d in dirs.items()))
        roles = {v: r.role for v, r in said.items() if r.role is not None}
        if roles and not set.intersection(*(ADMITS[r] for r in roles.values())):
            bad.append(f"{name} pin {pin}: role differs: " + ", ".join(f"{v} {r}" for v, r in roles.items()))
    return bad


def read_views(name: str, texts: dict[str, tuple[str, str]]) -> tuple[dict[str, dict[str, Role]], list[str]]:
    """Pins of each view; a view that cannot be read is reported as a problem, not raised."""
    views, bad = {}, []
    for label, (kind, text) in texts.items():
        try:
            views[label] = READERS[kind](text, name, label)
        except ValueError as e:
            bad.append(str(e))
    return views, bad


def pin_set_problems(name: str, texts: dict[str, tuple[str, str]] | None = None) -> list[str]:
    """Gate: the views of ``name`` (default: the committed ones) and, for a cell, the pins its source
    declares carry one pin set with one direction and one signal/power/ground/nwell role per pin."""
    texts = view_texts(name) if texts is None else texts
    views, bad = read_views(name, texts)
    if kind_of(name) == "cell":
        views[SOURCE] = source_pins(name)
    return bad + disagreements(name, views)


# --- damaged copies (text only; the tests apply them to copies) ----------------------------------

EXTRA = "EXTRA"


def first_pin(views: dict[str, tuple[str, str]], name: str) -> str:
    """The first signal pin of the CDL view, else its first pin (a tap has power pins only)."""
    label, (_, text) = next((k, v) for k, v in views.items() if v[0] == "cdl")
    pins = cdl_pins(text, name, label)
    sig = [p for p in pins if p not in ("VDD", "VSS")]
    return sig[0] if sig else next(iter(pins))


def _once(text: str, pattern: str, repl, what: str, flags: int = 0) -> str:
    new, n = re.subn(pattern, repl, text, count=1, flags=flags)
    if n != 1:
        raise ValueError(f"damage: {what} not found")
    return new


def add_pin(kind: str, text: str, name: str, pin: str = EXTRA) -> str:
    """A copy of one view with one more input pin ``pin`` on ``name`` (well formed in its kind)."""
    if kind == "cdl":
        text = _once(text, rf"^(\.SUBCKT {re.escape(name)} [^\n]*)$", rf"\1 {pin}", f".SUBCKT {name}", re.M | re.I)
        return _once(text, rf"(\.SUBCKT {re.escape(name)} [^\n]*\n\*\.PININFO [^\n]*)",
                     rf"\1 {pin}:I", f"PININFO of {name}", re.I)
    if kind == "lef":
        block = (f"  PIN {pin}\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;\n"
                 f"        RECT 0 0 0.2 0.2 ;\n    END\n  END {pin}\n")
        return _once(text, rf"(MACRO {re.escape(name)}\n(?:(?!END {re.escape(name)}\n).*\n)*?)(  PIN )",
                     lambda m: m.group(1) + block + m.group(2), f"first PIN of MACRO {name}")
    if kind == "liberty":
        return _once(text, rf"(cell \({re.escape(name)}\) \{{\n)",
                     lambda m: m.group(1) + f"    pin ({pin}) {{\n      direction : input;\n    }}\n",
                     f"cell ({name})")
    if kind == "verilog":
        return _once(text, rf"(module {re.escape(name)} \(\n)", lambda m: m.group(1) + f"    input {pin},\n",
                     f"module {name}")
    raise KeyError(kind)


def change_direction(kind: str, text: str, name: str, pin: str) -> str:
    """A copy of one view with the direction of ``pin`` changed (a pg_pin gains ``direction : input``)."""
    other = {"input": "output", "output": "input", "inout": "input"}
    if kind == "cdl":
        def flip(m):
            new = {"I": "O", "O": "I", "B": "I"}[m.group(2).upper()]
            return m.group(1) + new
        return _once(text, rf"(\*\.PININFO\b[^\n]*\s{re.escape(pin)}:)([IOBiob])", flip, f"PININFO {pin}")
    if kind == "lef":
        import lefcheck
        d = lefcheck.parse_lef(text)[name]["pin_info"][pin]["direction"]
        new = {"INPUT": "OUTPUT", "OUTPUT": "INPUT", "INOUT": "INPUT"}[d]
        return lefcheck.set_statement(text, name, "DIRECTION", new, pin=pin)
    if kind == "liberty":
        cell = rf"(cell \({re.escape(name)}\) \{{\n(?:.*\n)*?\s*"
        m = re.search(cell + rf"pin \({re.escape(pin)}\) \{{\n\s*direction : )(\w+)", text)
        if m:
            return text[:m.start(2)] + other[m.group(2)] + text[m.end(2):]
        return _once(text, cell + rf"pg_pin \({re.escape(pin)}\) \{{\n)",
                     lambda m: m.group(1) + "      direction : input;\n", f"pin {pin} of cell {name}")
    if kind == "verilog":
        return _once(text, rf"^(\s*)(input|output|inout)(\s+{re.escape(pin)}\b)",
                     lambda m: m.group(1) + other[m.group(2)] + m.group(3), f"port {pin}", re.M)
    raise KeyError(kind)


def change_role(kind: str, text: str, name: str, pin: str) -> str:
    """A copy of one view with the role of ``pin`` changed: a signal becomes power, a power pin
    ground and back, an NWell bias primary power (LEF: POWER becomes GROUND; Verilog: a signal moves
    under the ifdef, a supply out of it)."""
    if kind == "lef":
        import lefcheck
        u = lefcheck.parse_lef(text)[name]["pin_info"][pin]["use"]
        new = {"SIGNAL": "POWER", "POWER": "GROUND", "GROUND": "POWER"}[u]
        return lefcheck.set_statement(text, name, "USE", new, pin=pin)
    if kind == "liberty":
        cell = rf"(cell \({re.escape(name)}\) \{{\n(?:.*\n)*?\s*"
        m = re.search(cell + rf"pg_pin \({re.escape(pin)}\) \{{\n(?:.*\n)*?\s*pg_type : )(\w+)", text)
        if m:
            new = {"primary_power": "primary_ground", "primary_ground": "primary_power",
                   "nwell": "primary_power"}[m.group(2)]
            return text[:m.start(2)] + new + text[m.end(2):]
        # a signal pin becomes a pg_pin of type primary_power
        return _once(text, cell + rf")pin (\({re.escape(pin)}\) \{{\n\s*)direction : \w+;",
                     lambda m: m.group(1) + "pg_pin " + m.group(2) + "pg_type : primary_power;",
                     f"pin {pin} of cell {name}")
    if kind == "verilog":
        lines = text.splitlines(keepends=True)
        i = next(k for k, ln in enumerate(lines) if re.match(rf"\s*(input|output|inout)\s+{re.escape(pin)}\b", ln))
        inside = any(ln.startswith(f"`ifdef {POWER_DEFINE}") for ln in lines[:i]) and \
            not any(ln.startswith("`endif") for ln in lines[:i])
        if inside:  # move the supply port below the `endif
            end = next(k for k in range(i, len(lines)) if lines[k].startswith("`endif"))
            return "".join(lines[:i] + lines[i + 1:end + 1] + [lines[i]] + lines[end + 1:])
        return "".join(lines[:i] + [f"`ifdef {POWER_DEFINE}\n", lines[i], "`endif\n"] + lines[i + 1:])
    raise KeyError(f"{kind} states no power role")


# how -> (damage(kind, text, name, pin) -> text, words one problem must contain)
DAMAGES = {
    "extra_pin": (lambda k, t, n, p: add_pin(k, t, n), f"pin {EXTRA}: missing"),
    "direction": (lambda k, t, n, p: change_direction(k, t, n, p), "direction differs"),
    "role": (lambda k, t, n, p: change_role(k, t, n, p), "role differs"),
    "unreadable": (lambda k, t, n, p: unreadable(k, t, n, p), "{label}: "),  # the error names the file
}
# The kinds of view each damage applies to (a CDL states no power role).
DAMAGE_KINDS = {"extra_pin": ("cdl", "lef", "liberty", "verilog"), "direction": ("cdl", "lef", "liberty", "verilog"),
                "role": ("lef", "liberty", "verilog"), "unreadable": ("cdl", "lef", "liberty", "verilog")}


def unreadable(kind: str, text: str, name: str, pin: str) -> str:
    """A copy this check cannot read (it must say so, naming the file): a CDL pin with no PININFO
    letter, a LEF POLYGON, a Liberty pin without its direction or pg_type, a Verilog bus port."""
    if kind == "cdl":
        return _once(text, rf"^(\.SUBCKT {re.escape(name)} [^\n]*)$", rf"\1 {EXTRA}", f".SUBCKT {name}",
                     re.M | re.I)
    if kind == "lef":
        return _once(text, rf"(MACRO {re.escape(name)}\n(?:.*\n)*?(\s*)LAYER [^\n]*\n)",
                     lambda m: m.group(1) + m.group(2) + "  POLYGON 0 0 0.2 0 0.2 0.2 ;\n", f"a LAYER of {name}")
    if kind == "liberty":
        return _once(text, rf"(cell \({re.escape(name)}\) \{{\n(?:.*\n)*?\s*(?:pg_)?pin \({re.escape(pin)}\) "
                     rf"\{{\n(?:.*\n)*?)\s*(?:direction|pg_type) : \w+;\n", r"\1", f"pin {pin} of cell {name}")
    if kind == "verilog":
        return _once(text, rf"^(\s*(?:input|output|inout)) ({re.escape(pin)}\b)", r"\1 [1:0] \2", f"port {pin}",
                     re.M)
    raise KeyError(kind)


def _reorder_cdl(text: str, name: str, pin: str) -> str:
    """The .SUBCKT pins and the PININFO entries in reverse order (a pin set has no order)."""
    def rev(m):
        return m.group(1) + " ".join(reversed(m.group(2).split()))
    text = _once(text, rf"^(\.SUBCKT {re.escape(name)} )([^\n]*)$", rev, f".SUBCKT {name}", re.M | re.I)
    return _once(text, rf"(\.SUBCKT {re.escape(name)} [^\n]*\n\*\.PININFO )([^\n]*)", rev, f"PININFO of {name}", re.I)


def _pg_direction(text: str, name: str, pin: str) -> str:
    """Every pg_pin of ``name`` states ``direction : inout``, as the other views have it."""
    m = re.search(rf"cell \({re.escape(name)}\) \{{\n", text)
    if not m:
        raise ValueError(f"damage: cell ({name}) not found")
    head, tail = text[:m.end()], text[m.end():]
    end = re.search(r"^  \}", tail, re.M).start()
    body = re.sub(r"(pg_pin \(\w+\) \{\n)", r"\1      direction : inout;\n", tail[:end])
    return head + body + tail[end:]


# Just inside, one per kind of view where one exists: must still pass.
INSIDE = {"cdl": _reorder_cdl, "liberty": _pg_direction}


def supply_pins(name: str) -> list[str]:
    """The pins cell ``name`` declares with a role other than signal (power, ground, nwell)."""
    return [p for p, r in source_pins(name).items() if r.role != "signal"]


def damaged_views(name: str, label: str, how: str, pin: str | None = None,
                  texts: dict[str, tuple[str, str]] | None = None) -> dict[str, tuple[str, str]]:
    """The views of ``name`` (default: the committed ones) with damage (or just-inside edit) ``how``
    of ``pin`` (default: ``first_pin``) in view ``label`` only."""
    texts = dict(view_texts(name) if texts is None else texts)
    kind, text = texts[label]
    pin = pin or first_pin(texts, name)
    new = DAMAGES[how][0](kind, text, name, pin) if how in DAMAGES else INSIDE[kind](text, name, pin)
    if new == text:
        raise ValueError(f"damage {how} left {label} unchanged")
    texts[label] = (kind, new)
    return texts


def damaged_pin_problems(name: str, label: str, how: str, pin: str | None = None,
                         texts: dict[str, tuple[str, str]] | None = None) -> list[str]:
    """``pin_set_problems`` of the views with ``how`` applied to ``pin`` in view ``label``."""
    return pin_set_problems(name, damaged_views(name, label, how, pin, texts))
