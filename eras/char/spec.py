"""The signoff spec (spec/signoff.yaml) as the characterisation reads it.  Nothing here retypes a value."""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[2]
SPEC = REPO / "spec" / "signoff.yaml"

# The table point the Verilog specify delays, the datasheet and the pin capacitances are taken at:
# (index into the corner's slew axis, index into its load axis).  At the 1.2 V corners this is
# 0.1 ns and 0.005 pF, the spec's SDC input transition and output load.
REF = (1, 1)


@dataclass(frozen=True)
class Corner:
    name: str
    model: str          # section of cornerMOSlv.lib
    hv_model: str       # section of cornerMOShv.lib
    vdd: float
    temp: float
    process: float
    slews: tuple[float, ...]   # ns, 20-80 % (Liberty index_1)
    loads: tuple[float, ...]   # pF (Liberty index_2)

    @property
    def ref_slew(self) -> float:
        return self.slews[REF[0]]

    @property
    def ref_load(self) -> float:
        return self.loads[REF[1]]


@dataclass(frozen=True)
class LibertyConv:
    delay_pct: float
    slew_lower_pct: float
    slew_upper_pct: float
    time_unit: str
    cap_unit: str
    voltage_unit: str
    current_unit: str
    leakage_unit: str


@lru_cache(maxsize=None)
def load(path: Path = SPEC) -> dict:
    return yaml.safe_load(Path(path).read_text())


def corners(path: Path = SPEC) -> dict[str, Corner]:
    s = load(path)
    out = {}
    for name, c in s["corners"].items():
        ax = s["char"][name]
        out[name] = Corner(name, c["model"], c.get("hv_model", c["model"]), float(c["vdd"]), float(c["temp"]),
                           float(c.get("process", 1.0)), tuple(float(x) for x in ax["slews"]),
                           tuple(float(x) for x in ax["loads"]))
    return out


def liberty(path: Path = SPEC) -> LibertyConv:
    s = load(path)["liberty"]
    return LibertyConv(float(s["delay_threshold_pct"]), float(s["slew_lower_pct"]), float(s["slew_upper_pct"]),
                       s["time_unit"], s["cap_unit"], s["voltage_unit"], s["current_unit"], s["leakage_unit"])


def gates(path: Path = SPEC) -> dict[str, float]:
    return {k: float(v) for k, v in load(path)["gates"].items()}


def limits(path: Path = SPEC) -> dict[str, float]:
    return {k: float(v) for k, v in load(path)["limits"].items()}
