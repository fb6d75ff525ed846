"""The process kit: where it is, its rule table and its layer names.

Nothing here retypes a kit value.  Rule values are read from the kit's own
table (``sg13g2_tech_default.json``) by the kit's rule names (``M1.b``), layer
numbers from the kit's KLayout layer properties (``Activ.drawing`` -> 1/0).
The kit name is set by the project (``ihp-sg13g2``); ``$PDK`` is never read,
because on these machines it is inherited naming another kit.
"""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# A few rules (end-cap enclosures of upper metals, M2.c1 ...) are checked by the kit's maximal
# deck with the value written in the rule's own message; they are read from there.
RULE_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
LAYER_PROPS = "libs.tech/klayout/tech/sg13g2.lyp"
KNOWN_KITS = (KIT_NAME,)


class KitError(RuntimeError):
    """The kit is missing, unknown or malformed (message starts with ``nokit``)."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<name>

    @property
    def tech(self) -> Path:
        return self.root / "libs.tech"

    @property
    def drc_script(self) -> Path:
        return self.tech / "klayout/tech/drc/run_drc.py"

    @property
    def lvs_script(self) -> Path:
        return self.tech / "klayout/tech/lvs/run_lvs.py"

    @property
    def magicrc(self) -> Path:
        return self.tech / f"magic/{self.name}.magicrc"

    @property
    def ngspice_models(self) -> Path:
        return self.tech / "ngspice/models"

    @property
    def osdi(self) -> Path:
        return self.tech / "ngspice/osdi"

    @property
    def stdcell(self) -> Path:
        return self.root / "libs.ref/sg13g2_stdcell"


def get_kit(name: str = KIT_NAME, root: Path | None = None) -> Kit:
    """Locate kit ``name`` under ``root`` (default ``$PDK_ROOT``) or raise ``KitError``."""
    base = Path(root) if root is not None else pdk_root()
    if name not in KNOWN_KITS:
        raise KitError(f"nokit: unknown kit '{name}' (ERAS supports {', '.join(KNOWN_KITS)}); looked at {base / name}")
    path = base / name
    table = path / RULE_TABLE
    if not table.is_file():
        raise KitError(f"nokit: kit '{name}' not found: no rule table at {table} (set PDK_ROOT)")
    return Kit(name, path)


def _rule_key(rule: str) -> str:
    """Kit rule name (``M1.b``, ``M2.a``, ``V2.c1``) -> key of the kit table (``M1_b``, ``Mn_a``, ``Vn_c1``).

    The table keys the generic upper metals as ``Mn``/``Vn`` (Metal2..Metal5, Via2..Via4);
    Metal1 and Via1 have their own keys.
    """
    m = re.fullmatch(r"([A-Za-z]+)(\d*)\.([A-Za-z0-9_.]+)", rule)
    if not m:
        raise KeyError(f"malformed rule name '{rule}' (expected e.g. 'M1.b')")
    layer, num, item = m.groups()
    if layer == "M" and num and num != "1":
        layer, num = "Mn", ""
    if layer == "V" and num and num != "1":
        layer, num = "Vn", ""
    return f"{layer}{num}_{item.replace('.', '_')}"


class Rules:
    """The kit's rule table, looked up by the kit's rule names: ``rules['M1.b']`` -> 0.18."""

    def __init__(self, table: dict, source: str, deck: dict[str, float] | None = None):
        self._t = table
        self._deck = deck or {}
        self.source = source
        self.grid = self["grid"]

    @classmethod
    def load(cls, path: Path, deck: Path | None = None) -> "Rules":
        try:
            data = json.loads(Path(path).read_text())
        except FileNotFoundError as e:
            raise KitError(f"nokit: rule table missing: {path}") from e
        except json.JSONDecodeError as e:
            raise KitError(f"malformed rule table {path}: {e}") from e
        if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
            raise KitError(f"malformed rule table {path}: no 'drc_rules' object")
        msgs = {}
        if deck is not None and Path(deck).is_file():
            for name, val in re.findall(r'output\("([A-Za-z0-9]+\.[a-z0-9]+)", "[^"]*= ([0-9.]+)"\)',
                                        Path(deck).read_text()):
                msgs[name] = float(val)
        return cls(data["drc_rules"], str(path), msgs)

    def __getitem__(self, rule: str) -> float:
        key = rule if rule == "grid" else _rule_key(rule)
        if key not in self._t and rule in self._deck:
            return self._deck[rule]
        if key not in self._t:
            raise KeyError(f"unknown rule '{rule}' (key '{key}') in {self.source}")
        v = self._t[key]
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise KitError(f"malformed rule table {self.source}: rule '{rule}' has non-numeric value {v!r}")
        return float(v)

    def snap(self, x: float) -> float:
        """Round to the manufacturing grid."""
        g = self.grid
        return round(round(x / g) * g, 6)

    def snap_up(self, x: float) -> float:
        g = self.grid
        import math
        return round(math.ceil(x / g - 1e-9) * g, 6)


class Layers:
    """GDS layer/datatype by the kit's names (``Activ.drawing``, ``Metal2.pin``, ``prBoundary.boundary``)."""

    def __init__(self, mapping: dict[str, tuple[int, int]], source: str):
        self._m = mapping
        self.source = source

    @classmethod
    def load(cls, path: Path) -> "Layers":
        try:
            text = Path(path).read_text()
        except FileNotFoundError as e:
            raise KitError(f"nokit: layer properties missing: {path}") from e
        pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>", text)
        if not pairs:
            raise KitError(f"malformed layer properties {path}: no layers found")
        return cls({n: (int(a), int(b)) for n, a, b in pairs}, str(path))

    def __getitem__(self, name: str) -> tuple[int, int]:
        if name not in self._m:
            raise KeyError(f"unknown layer '{name}' in {self.source}")
        return self._m[name]


@lru_cache(maxsize=None)
def rules() -> Rules:
    k = get_kit()
    return Rules.load(k.root / RULE_TABLE, k.root / RULE_DECK)


@lru_cache(maxsize=None)
def layers() -> Layers:
    return Layers.load(get_kit().root / LAYER_PROPS)


def drc(rule: str) -> float:
    """Value of a kit rule by name, e.g. ``drc('M1.b')``."""
    return rules()[rule]
