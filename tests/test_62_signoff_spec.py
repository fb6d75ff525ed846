"""The flow's constraints and settings equal spec/signoff.yaml: flow/constraint.sdc (clock period,
I/O delays, input transition, output load, derates, limits) and flow/config.mk (corners, their
kit Liberty, corner-RC pairs and scales, floorplan, seed).  Damaged copies must fail."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from eras import block

pytestmark = pytest.mark.central

REPO = Path(__file__).resolve().parents[1]
SDC = REPO / "flow" / "constraint.sdc"
CONFIG = REPO / "flow" / "config.mk"


@pytest.fixture(scope="module")
def spec():
    return block.load_spec()


def test_sdc_equals_spec(spec):
    assert block.check_sdc(SDC.read_text(), spec) == []


def test_sdc_values_parsed(spec):
    got = block.parse_sdc(SDC.read_text())
    assert got["clock_period_ns"] == spec["sdc"]["clock_period_ns"]
    assert got["clock_port"] == spec["sdc"]["clock_port"]
    assert got["derates"] == {"late": [spec["derates"]["late"]], "early": [spec["derates"]["early"]]}
    for key in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
        assert got[key] == [spec["limits"][key]]


def test_flow_settings_equal_spec(spec):
    assert block.check_flow_settings(CONFIG.read_text(), spec) == []


def _sub(text: str, pattern: str, repl: str) -> str:
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, f"pattern {pattern!r} not found"
    return new


SDC_DAMAGE = {
    "period": (r"^set clk_period 10\.0$", "set clk_period 12.0"),
    "clock port": (r"\[get_ports clk\]", "[get_ports d0]"),
    "input delay": (r"^set_input_delay 2\.0 ", "set_input_delay 2.5 "),
    "output delay": (r"^set_output_delay 2\.0 ", "set_output_delay 1.0 "),
    "input transition": (r"^set_input_transition 0\.1 ", "set_input_transition 0.2 "),
    "output load": (r"^set_load 0\.005 ", "set_load 0.05 "),
    "late derate": (r"^set_timing_derate -late 1\.05$", "set_timing_derate -late 1.10"),
    "early derate": (r"^set_timing_derate -early 0\.95$", "set_timing_derate -early 0.90"),
    "early for late": (r"^set_timing_derate -late 1\.05$", "set_timing_derate -early 1.05"),
    "max transition": (r"^set_max_transition 2\.5 ", "set_max_transition 1.25 "),
    "max capacitance": (r"^set_max_capacitance 0\.3 ", "set_max_capacitance 0.6 "),
    "max fanout missing": (r"^set_max_fanout 8 .*$", ""),
}


@pytest.mark.parametrize("what", list(SDC_DAMAGE))
def test_damaged_sdc_fails(spec, what):
    pat, repl = SDC_DAMAGE[what]
    bad = _sub(SDC.read_text(), pat, repl)
    assert block.check_sdc(bad, spec), f"SDC with {what} changed passed the comparison"


CONFIG_DAMAGE = {
    "worst RC scale": (r"^export ERAS_RC_SCALE  = typical 1\.00 worst 1\.10$",
                       "export ERAS_RC_SCALE  = typical 1.00 worst 1.00"),
    "corner RC pair swapped": (r"^export ERAS_CORNER_RC = tt_1p20V_25C typical ss_1p08V_125C worst$",
                               "export ERAS_CORNER_RC = tt_1p20V_25C worst ss_1p08V_125C typical"),
    "slow corner on the fast kit Liberty": (r"sg13g2_stdcell_slow_1p08V_125C\.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    "a corner dropped": (r"^export CORNERS = tt_1p20V_25C ss_1p08V_125C$", "export CORNERS = tt_1p20V_25C"),
    "core area": (r"^export CORE_AREA = 25 25 125 125$", "export CORE_AREA = 20 20 130 130"),
    "macro location": (r"^export ERAS_MACRO_LOCATION = 60 60$", "export ERAS_MACRO_LOCATION = 40 60"),
    "seed": (r"^export OR_SEED = 42$", "export OR_SEED = 7"),
    "decap fill": (r"^export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2$",
                   "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4"),
}


@pytest.mark.parametrize("what", list(CONFIG_DAMAGE))
def test_damaged_config_fails(spec, what):
    pat, repl = CONFIG_DAMAGE[what]
    bad = _sub(CONFIG.read_text(), pat, repl)
    assert block.check_flow_settings(bad, spec), f"config.mk with {what} changed passed the comparison"


def test_changed_spec_fails(spec):
    """The comparison reads the spec: the same SDC against a spec with another period fails."""
    import copy
    s = copy.deepcopy(spec)
    s["sdc"]["clock_period_ns"] = 8.0
    assert block.check_sdc(SDC.read_text(), s)
    s = copy.deepcopy(spec)
    s["rc"]["worst"]["scale"] = 1.2
    assert block.check_flow_settings(CONFIG.read_text(), s)


def test_missing_flow_home_is_one_line_error(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path), "PDK_ROOT": "/opt/pdk"}
    p = subprocess.run([sys.executable, "-m", "eras.cli", "block", "--run-dir", str(tmp_path / "r")],
                       cwd=REPO, env=env, capture_output=True, text=True)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "FLOW_HOME" in lines[0], p.stderr


def test_missing_tool_is_one_line_error(tmp_path):
    env = {"PATH": str(tmp_path), "HOME": str(tmp_path), "PDK_ROOT": "/opt/pdk", "FLOW_HOME": "/opt/orfs/flow"}
    p = subprocess.run([sys.executable, "-m", "eras.cli", "block", "--run-dir", str(tmp_path / "r"),
                        "--flow-home", str(Path(block.__file__).parent)], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1, p.stderr
    env["PATH"] = str(tmp_path)
    p = subprocess.run([sys.executable, "-m", "eras.cli", "block", "--run-dir", str(tmp_path / "r")],
                       cwd=REPO, env=env, capture_output=True, text=True)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "not found on PATH" in lines[0], p.stderr
