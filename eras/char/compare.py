"""The Liberty regeneration gate: every numeric entry of a committed Liberty lies within
``gates.liberty_regen_rel`` (1 %) of the regenerated one, or within ``gates.liberty_regen_abs_ns``
(0.5 ps) for time entries (delays, transitions); text entries are equal; no entry is missing or extra.

Entry kinds: delay (cell_rise/cell_fall), transition (rise/fall_transition), capacitance (pin
capacitance, rise/fall_capacitance), internal_power (rise/fall_power), leakage (leakage_power value,
cell_leakage_power), axis (table indices), other (area, limits, operating conditions ...), text.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import liberty as lib
from . import spec

TIME_KINDS = ("delay", "transition")
TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition", "rise_power": "internal_power", "fall_power": "internal_power"}
ATTR_KIND = {"capacitance": "capacitance", "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
             "cell_leakage_power": "leakage", "value": "leakage"}


@dataclass(frozen=True)
class Entry:
    key: str
    kind: str
    value: object   # float, or str for text entries


def _num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def _label(g: lib.Group) -> str:
    if g.kind in ("timing", "internal_power", "leakage_power"):
        parts = [f"{k}={g.attr(k)}" for k in ("related_pin", "when") if g.attr(k) is not None]
        return f"{g.kind}[{','.join(parts)}]"
    return f"{g.kind}({','.join(g.args)})"


def flatten(g: lib.Group, prefix: str = "") -> dict[str, Entry]:
    out: dict[str, Entry] = {}
    here = f"{prefix}/{_label(g)}" if prefix else _label(g)
    for k, v in g.attrs:
        key = f"{here}/{k}"
        if isinstance(v, list):  # complex attribute
            if g.kind in TABLE_KIND and k == "values":
                rows = [lib.numbers(r) for r in v]
                for i, row in enumerate(rows):
                    for j, x in enumerate(row):
                        out[f"{key}[{i}][{j}]"] = Entry(f"{key}[{i}][{j}]", TABLE_KIND[g.kind], x)
            elif k in ("index_1", "index_2", "index_3"):
                for i, x in enumerate(lib.numbers(v[0])):
                    out[f"{key}[{i}]"] = Entry(f"{key}[{i}]", "axis", x)
            elif len(v) == 2 and _num(v[0]) is None and _num(v[1]) is not None:  # voltage_map (VDD, 1.2)
                out[f"{key}({v[0]})"] = Entry(f"{key}({v[0]})", "other", float(v[1]))
            else:
                out[key] = Entry(key, "text", ",".join(v))
            continue
        x = _num(v)
        if x is None:
            out[key] = Entry(key, "text", v)
        elif g.kind == "leakage_power" and k == "value" or k in ATTR_KIND and k != "value":
            out[key] = Entry(key, ATTR_KIND[k], x)
        else:
            out[key] = Entry(key, "other", x)
    counts: dict[str, int] = {}
    for sub in g.groups:
        lab = _label(sub)
        n = counts.get(lab, 0)
        counts[lab] = n + 1
        out.update(flatten(sub, here if n == 0 else f"{here}#{n}"))
    return out


def limit(kind: str, ref: float, rel: float, abs_ns: float) -> float:
    """Allowed |new - ref| of an entry of ``kind``."""
    lim = rel * abs(ref)
    return max(lim, abs_ns) if kind in TIME_KINDS else lim


def compare_text(ref_text: str, new_text: str, rel: float | None = None, abs_ns: float | None = None) -> list[str]:
    """Problems (empty = pass) between two Liberty texts under the regeneration gate."""
    g = spec.gates()
    rel = g["liberty_regen_rel"] if rel is None else rel
    abs_ns = g["liberty_regen_abs_ns"] if abs_ns is None else abs_ns
    a, b = flatten(lib.parse(ref_text)), flatten(lib.parse(new_text))
    bad = [f"missing in regenerated: {k}" for k in a if k not in b]
    bad += [f"extra in regenerated: {k}" for k in b if k not in a]
    for k, e in a.items():
        if k not in b:
            continue
        f = b[k]
        if e.kind == "text" or f.kind == "text":
            if e.value != f.value:
                bad.append(f"{k}: {e.value!r} != {f.value!r}")
            continue
        lim = limit(e.kind, e.value, rel, abs_ns)
        if abs(f.value - e.value) > lim:
            bad.append(f"{k} ({e.kind}): committed {e.value:g}, regenerated {f.value:g}, "
                       f"|diff| {abs(f.value - e.value):.3g} > limit {lim:.3g}")
    return bad


def compare_dirs(committed: Path, regenerated: Path, corners: list[str] | None = None) -> list[str]:
    """The gate over every corner's Liberty (default: every spec corner)."""
    bad = []
    for c in corners or list(spec.corners()):
        a, b = lib.lib_path(committed, c), lib.lib_path(regenerated, c)
        for p in (a, b):
            if not p.is_file():
                bad.append(f"missing {p}")
        if a.is_file() and b.is_file():
            bad += [f"{a.name}: {m}" for m in compare_text(a.read_text(), b.read_text())]
    return bad
