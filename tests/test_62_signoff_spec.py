"""The flow's constraints and settings equal spec/signoff.yaml, compared as values.

flow/constraint.sdc is read by OpenSTA on the linked block (yosys-synthesised flow/src/eras_block.v,
the kit's and the macro's Liberty): clock port and period, input delay on every non-clock input,
output delay on every output (every edge, relative to that clock), input transition on every
input, load on every output, derates, limits, and no other constraint.  flow/config.mk is
evaluated by make through OpenROAD-flow-scripts' own Makefile with the run's environment:
corners, the Liberty each corner reads (the kit's and the macro's of that corner), the SDC and
flow files, corner-RC pairs and scales, floorplan, seed.  The rows block alike: flow/rows/constraint.sdc
read by OpenSTA on the structural flow/src/eras_rows.v and the ERAS Liberty, flow/rows/config.mk
evaluated with the run's environment and command line (site, only ERAS views in the core, each
corner exactly the ERAS Liberty of that corner, fill, dont-use and tie cells).  Damaged copies must
fail; copies written otherwise with the same values pass."""
from __future__ import annotations

import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

from eras import block


REPO = Path(__file__).resolve().parents[1]
SDC = REPO / "flow" / "constraint.sdc"
CONFIG = REPO / "flow" / "config.mk"
ROWS_SDC = REPO / "flow" / "rows" / "constraint.sdc"
ROWS_CONFIG = REPO / "flow" / "rows" / "config.mk"


@pytest.fixture(scope="module")
def netlist(spec, tmp_path_factory):
    """eras_block as gates (yosys), linked by every OpenSTA check here."""
    return block.synth_netlist(spec, tmp_path_factory.mktemp("netlist"))


def _edit(text: str, subs: list[tuple[str, str]]) -> str:
    """``text`` with each (pattern, replacement) applied once; '' as pattern appends a line."""
    for pat, repl in subs:
        if not pat:
            text = text.rstrip("\n") + "\n" + repl + "\n"
            continue
        text, n = re.subn(pat, repl, text, count=1, flags=re.M)
        assert n == 1, f"pattern {pat!r} not found"
    return text


def sdc_problems(text: str, spec: dict, netlist: Path, tmp_path: Path, post_cts: bool = False,
                 section: str = "flow") -> list[str]:
    """``block.check_sdc`` on an SDC holding ``text`` (a temporary copy)."""
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(text)
    return block.check_sdc(sdc, spec, tmp_path / "sta", netlist, post_cts=post_cts, section=section)


def config_problems(text: str, spec: dict, tmp_path: Path, check=block.check_flow_settings) -> list[str]:
    """``check`` (``block.check_flow_settings`` or ``check_rows_flow_settings``) on a config.mk
    holding ``text`` (a temporary copy)."""
    cfg = tmp_path / "config.mk"
    cfg.write_text(text)
    return check(cfg, spec, tmp_path / "make")


# ---------------------------------------------------------------------------------------------
# the SDC, as OpenSTA reads it
# ---------------------------------------------------------------------------------------------
def test_sdc_equals_spec(spec, netlist, tmp_path):
    assert block.check_sdc(SDC, spec, tmp_path, netlist) == []


def test_sdc_values_read_by_opensta(spec, netlist, tmp_path):
    r = block.read_sdc_sta(SDC, spec, tmp_path, netlist)
    got = block.sdc_constraints(r.canonical)
    s = spec["sdc"]
    assert got["clocks"] == {"clk": {"period": s["clock_period_ns"], "ports": [s["clock_port"]]}}
    assert sorted(got["input_delay"]) == sorted(p for p in r.inputs if p != s["clock_port"])
    assert sorted(got["output_delay"]) == sorted(r.outputs) and sorted(got["load"]) == sorted(r.outputs)
    assert sorted(got["input_transition"]) == sorted(r.inputs)
    for el in ("early", "late"):
        for t, cd, rf in block._DERATE_KINDS:
            assert got["derates"][(el, t, cd, rf)] == [pytest.approx(spec["derates"][el], rel=block.STA_REL_TOL)]
    for key in ("max_transition_ns", "max_capacitance_pf", "max_fanout"):
        assert got["limits"][key] == [pytest.approx(spec["limits"][key], rel=block.STA_REL_TOL)]
    assert got["extra"] == [] and r.problems == []


def test_synthesised_netlist_has_the_rtl_ports(netlist):
    """The netlist OpenSTA links keeps the RTL's ports and the macro instance."""
    v = netlist.read_text()
    rtl = (REPO / "flow" / "src" / "eras_block.v").read_text()
    for port in re.findall(r"^\s*(?:input|output)\s+wire\s+(\w+)", rtl, re.M):
        assert re.search(rf"^\s*(?:input|output) {port};", v, re.M), port
    assert re.search(r"\beras_blk u_macro\b", v)


# written otherwise, same values: each copy must pass
SDC_EQUIVALENT = {
    "ports listed, edges one by one": [
        (r"^set_input_delay (\S+) -clock clk \$non_clock_inputs$",
         "foreach {rf mm} {-rise -min -rise -max -fall -min -fall -max} {\n"
         "  set_input_delay \\1 $rf $mm -clock [get_clocks clk] -add_delay $non_clock_inputs\n}"),
        (r"^set_load (\S+) \[all_outputs\]$",
         "set_load -pin_load -min \\1 [all_outputs]\n"
         "set_load -pin_load -max \\1 [all_outputs]")],
    "period as an expression, default waveform spelled out": [
        (r"^set clk_period (\S+)$", "set clk_period [expr {\\1 * 2 / 2.0}]"),
        (r"^create_clock -name clk -period \$clk_period \$clk_port$",
         "create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2.0}]] $clk_port")],
    "derates split by kind": [
        (r"^set_timing_derate -late (\S+)$",
         "set_timing_derate -late -cell_delay \\1\nset_timing_derate -late -net_delay -clock \\1\n"
         "set_timing_derate -late -net_delay -data \\1")],
    # just inside OpenSTA's single precision: 0.1 ns written 1e-7 off reads as the same value
    "input transition 1e-7 off": [(r"^set_input_transition 0\.1 ", "set_input_transition 0.10000001 ")],
}


@pytest.mark.parametrize("what", list(SDC_EQUIVALENT))
def test_sdc_written_otherwise_passes(spec, netlist, tmp_path, what):
    assert sdc_problems(_edit(SDC.read_text(), SDC_EQUIVALENT[what]), spec, netlist, tmp_path) == []


SDC_DAMAGE = {
    "period": [(r"^set clk_period 10\.0$", "set clk_period 12.0")],
    "clock port": [(r"\[get_ports clk\]", "[get_ports d0]")],
    "clock port unknown": [(r"\[get_ports clk\]", "[get_ports clock]")],
    "input delay": [(r"^set_input_delay 2\.0 ", "set_input_delay 2.5 ")],
    # just past OpenSTA's single precision
    "input delay 1e-6 off": [(r"^set_input_delay 2\.0 ", "set_input_delay 2.000002 ")],
    "output delay": [(r"^set_output_delay 2\.0 ", "set_output_delay 1.0 ")],
    "input transition": [(r"^set_input_transition 0\.1 ", "set_input_transition 0.2 ")],
    "output load": [(r"^set_load 0\.005 ", "set_load 0.05 ")],
    "late derate": [(r"^set_timing_derate -late 1\.05$", "set_timing_derate -late 1.10")],
    "early derate": [(r"^set_timing_derate -early 0\.95$", "set_timing_derate -early 0.90")],
    "early for late": [(r"^set_timing_derate -late 1\.05$", "set_timing_derate -early 1.05")],
    "late derate on cell delays only": [(r"^set_timing_derate -late (\S+)$", "set_timing_derate -late -cell_delay \\1")],
    "early derate on data only": [(r"^set_timing_derate -early (\S+)$", "set_timing_derate -early -data \\1")],
    "max transition": [(r"^set_max_transition 2\.5 ", "set_max_transition 1.25 ")],
    "max transition on the outputs only": [(r"^set_max_transition (\S+) \[current_design\]$",
                                            "set_max_transition \\1 [all_outputs]")],
    "max capacitance": [(r"^set_max_capacitance 0\.3 ", "set_max_capacitance 0.6 ")],
    "max fanout missing": [(r"^set_max_fanout 8 .*$", "")],
    "input delay dropped for one port": [(r"^set non_clock_inputs \[all_inputs -no_clocks\]$",
                                          "set non_clock_inputs [lrange [all_inputs -no_clocks] 1 end]")],
    "input delay on rise/max only": [(r"^set_input_delay (\S+) -clock clk", "set_input_delay \\1 -rise -max -clock clk")],
    "output delay on max only": [(r"^set_output_delay (\S+) -clock clk", "set_output_delay \\1 -max -clock clk")],
    "input transition on rise only": [(r"^set_input_transition (\S+) ", "set_input_transition -rise \\1 ")],
    "load on max only": [(r"^set_load (\S+) ", "set_load -max \\1 ")],
    "input delay on the falling clock edge": [(r"^set_input_delay (\S+) -clock clk", "set_input_delay \\1 -clock clk -clock_fall")],
    "input delay on the clock port too": [(r"^set_input_delay (\S+) -clock clk \$non_clock_inputs$",
                                           "set_input_delay \\1 -clock clk [all_inputs]")],
}


@pytest.mark.parametrize("what", list(SDC_DAMAGE))
def test_damaged_sdc_fails(spec, netlist, tmp_path, what):
    bad = sdc_problems(_edit(SDC.read_text(), SDC_DAMAGE[what]), spec, netlist, tmp_path)
    assert bad, f"SDC with {what} changed passed the comparison"


# constraints the spec does not list, each appended to a copy: each copy must fail
SDC_EXTRA = {
    "false path": "set_false_path -from [get_ports rst_n]",
    "false path through a Tcl variable": "set c set_false_path\n$c -from [get_ports d0]",
    "multicycle path": "set_multicycle_path 2 -setup -to [all_outputs]",
    "max delay": "set_max_delay 5 -from [all_inputs]",
    "min delay": "set_min_delay 0.1 -to [all_outputs]",
    "clock uncertainty": "set_clock_uncertainty 0.1 [get_clocks clk]",
    "case analysis": "set_case_analysis 1 [get_ports rst_n]",
    "disabled timing": "set_disable_timing [get_cells u_macro]",
    "clock latency": "set_clock_latency 0.2 [get_clocks clk]",
    "clock source latency": "set_clock_latency -source 0.3 [get_clocks clk]",
    "generated clock": "create_generated_clock -name gclk -source [get_ports clk] -divide_by 2 [get_pins u_macro/out0]",
    "second clock on the clock port": "create_clock -name clk2 -period 5 -add [get_ports clk]",
    "virtual clock": "create_clock -name vclk -period 10",
    "propagated clock before CTS": "set_propagated_clock [all_clocks]",
    "clock transition": "set_clock_transition 0.1 [get_clocks clk]",
    "driving cell": "set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]",
    # two that OpenSTA's write_sdc leaves out: caught by the command trace
    "clock gating check": "set_clock_gating_check -setup 0.1",
    "ideal network": "set_ideal_network [get_ports rst_n]",
    "cell_check derate": "set_timing_derate -cell_check -late 1.05",
    "derate on one instance": "set_timing_derate -late 1.10 [get_cells u_macro]",
    "load on a port that does not exist": "set_load 0.005 [get_ports q9]",
}


@pytest.mark.parametrize("what", list(SDC_EXTRA))
def test_sdc_extra_constraint_fails(spec, netlist, tmp_path, what):
    bad = sdc_problems(_edit(SDC.read_text(), [("", SDC_EXTRA[what])]), spec, netlist, tmp_path)
    assert bad, f"SDC with a {what} added passed the comparison"


def test_propagated_clock_only_after_cts(spec, netlist, tmp_path):
    """The SDC the flow writes after CTS carries set_propagated_clock; only that mode allows it."""
    text = _edit(SDC.read_text(), [("", "set_propagated_clock [all_clocks]")])
    assert sdc_problems(text, spec, netlist, tmp_path, post_cts=True) == []
    for more in ("set_clock_uncertainty 0.1 [get_clocks clk]", "set_propagated_clock [get_ports clk]"):
        assert sdc_problems(_edit(text, [("", more)]), spec, netlist, tmp_path, post_cts=True), more


def test_missing_sdc_is_one_line_error(spec, netlist, tmp_path):
    with pytest.raises(FileNotFoundError, match="nothere.sdc"):
        block.check_sdc(tmp_path / "nothere.sdc", spec, tmp_path / "sta", netlist)


# ---------------------------------------------------------------------------------------------
# the flow config, as make evaluates it
# ---------------------------------------------------------------------------------------------
def test_flow_settings_equal_spec(spec, tmp_path):
    assert block.check_flow_settings(CONFIG, spec, tmp_path) == []


def test_flow_env_maps_each_corner_to_its_macro_liberty(spec, tmp_path):
    """The one corner -> macro Liberty map: each flow corner's macro Liberty goes to the list of
    its kit Liberty's kind (ERAS_MACRO_LIB_TYP for typ_1p20V, _SLOW for slow_1p08V)."""
    libs = {c: tmp_path / f"{c}.lib" for c in spec["flow"]["corners"]}
    got = block.macro_lib_vars(spec, libs)
    assert got == {f"ERAS_MACRO_LIB_{block.stdcell_kind(spec, c).upper()}": str(libs[c]) for c in libs}
    assert {block.stdcell_kind(spec, c) for c in libs} == {"typ", "slow"}
    s = copy.deepcopy(spec)
    s["flow"]["stdcell_lib"][s["flow"]["corners"][0]] = "nokit_typ_1p20V_25C"
    with pytest.raises(ValueError, match="flow.stdcell_lib"):
        block.macro_lib_vars(s, libs)


CONFIG_EQUIVALENT = {
    "corner lists through other variables": [
        (r"^export TT_1P20V_25C_LIB_FILES  = (.*)$", "ERAS_TT_LIBS = \\1\nexport TT_1P20V_25C_LIB_FILES = $(ERAS_TT_LIBS)")],
    "kit Liberty path written another way": [
        (r"\$\(PLATFORM_DIR\)/lib/sg13g2_stdcell_slow", "$(PLATFORM_DIR)/lib/../lib/sg13g2_stdcell_slow")],
    "corner list in the other order": [
        (r"^export TT_1P20V_25C_LIB_FILES  = (\S+) (\S+)$", "export TT_1P20V_25C_LIB_FILES  = \\2 \\1")],
    "SDC named through the repository": [
        (r"^export SDC_FILE      = \$\(DESIGN_DIR\)/constraint\.sdc$", "export SDC_FILE = $(ERAS_REPO)/flow/constraint.sdc")],
}


@pytest.mark.parametrize("what", list(CONFIG_EQUIVALENT))
def test_config_written_otherwise_passes(spec, tmp_path, what):
    assert config_problems(_edit(CONFIG.read_text(), CONFIG_EQUIVALENT[what]), spec, tmp_path) == []


CONFIG_DAMAGE = {
    "worst RC scale": [(r"^export ERAS_RC_SCALE  = typical 1\.00 worst 1\.10$",
                        "export ERAS_RC_SCALE  = typical 1.00 worst 1.00")],
    "corner RC pair swapped": [(r"^export ERAS_CORNER_RC = tt_1p20V_25C typical ss_1p08V_125C worst$",
                                "export ERAS_CORNER_RC = tt_1p20V_25C worst ss_1p08V_125C typical")],
    "slow corner on the fast kit Liberty": [(r"sg13g2_stdcell_slow_1p08V_125C\.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib")],
    "kit Liberty swapped between the corners": [
        (r"sg13g2_stdcell_typ_1p20V_25C\.lib", "SWAP"), (r"sg13g2_stdcell_slow_1p08V_125C\.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
        (r"SWAP", "sg13g2_stdcell_slow_1p08V_125C.lib")],
    "macro's slow Liberty at the typ corner": [(r"^export ADDITIONAL_TYP_LIBS  = \$\(ERAS_MACRO_LIB_TYP\)$",
                                                "export ADDITIONAL_TYP_LIBS  = $(ERAS_MACRO_LIB_SLOW)")],
    "typ corner reads the slow macro list": [(r"^(export TT_1P20V_25C_LIB_FILES .*)\$\(ADDITIONAL_TYP_LIBS\)$",
                                              "\\1$(ADDITIONAL_SLOW_LIBS)")],
    "macro Liberty missing at the slow corner": [(r"^(export SS_1P08V_125C_LIB_FILES = \S+) \$\(ADDITIONAL_SLOW_LIBS\)$", "\\1")],
    "extra Liberty at the slow corner": [(r"^(export SS_1P08V_125C_LIB_FILES = .*)$",
                                          "\\1 $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")],
    # := expands $(PLATFORM_DIR) before ORFS sets it: the flow would read /lib/sg13g2_stdcell_...
    "corner list expanded too early": [(r"^export TT_1P20V_25C_LIB_FILES  = ", "export TT_1P20V_25C_LIB_FILES := ")],
    "synthesis at the slow corner": [("", "export LIB_FILES = $(SS_1P08V_125C_LIB_FILES)")],
    "SDC file elsewhere": [(r"^export SDC_FILE      = .*$", "export SDC_FILE      = $(ERAS_REPO)/tests/cases/sta_inv.sdc")],
    "a corner dropped": [(r"^export CORNERS = tt_1p20V_25C ss_1p08V_125C$", "export CORNERS = tt_1p20V_25C")],
    "core area": [(r"^export CORE_AREA = 25 25 125 125$", "export CORE_AREA = 20 20 130 130")],
    "macro location": [(r"^export ERAS_MACRO_LOCATION = 60 60$", "export ERAS_MACRO_LOCATION = 40 60")],
    "seed": [(r"^export OR_SEED = 42$", "export OR_SEED = 7")],
    "decap fill": [(r"^export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2$",
                    "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4")],
    "make error": [("", "$(error broken on purpose)")],
}


@pytest.mark.parametrize("what", list(CONFIG_DAMAGE))
def test_damaged_config_fails(spec, tmp_path, what):
    bad = config_problems(_edit(CONFIG.read_text(), CONFIG_DAMAGE[what]), spec, tmp_path)
    assert bad, f"config.mk with {what} changed passed the comparison"


def test_changed_spec_fails(spec, netlist, tmp_path):
    """The comparison reads the spec: the same SDC against a spec with another period fails."""
    s = copy.deepcopy(spec)
    s["sdc"]["clock_period_ns"] = 8.0
    assert block.check_sdc(SDC, s, tmp_path / "sdc", netlist)
    s = copy.deepcopy(spec)
    s["rc"]["worst"]["scale"] = 1.2
    assert block.check_flow_settings(CONFIG, s, tmp_path / "cfg")
    assert block.check_rows_flow_settings(ROWS_CONFIG, s, tmp_path / "rows_cfg")
    s = copy.deepcopy(spec)
    s["rows_flow"]["place_site"] = "CoreSite"
    assert block.check_rows_flow_settings(ROWS_CONFIG, s, tmp_path / "rows_site")


# ---------------------------------------------------------------------------------------------
# the rows block: its SDC on the structural netlist, its config as make evaluates it
# ---------------------------------------------------------------------------------------------
def test_rows_sdc_equals_spec(spec, tmp_path):
    assert block.check_sdc(ROWS_SDC, spec, tmp_path, section="rows_flow") == []


def test_rows_sdc_links_the_structural_netlist(spec, tmp_path):
    r = block.read_sdc_sta(ROWS_SDC, spec, tmp_path, section="rows_flow")
    adder = [f"fa_{p}{k}" for p in "ab" for k in range(4)] + ["fa_ci"]
    assert sorted(r.inputs) == sorted(["a0", "a1", "a2", "a3", "clk", *adder])
    assert sorted(r.outputs) == sorted([f"y{k}" for k in range(8)] + [f"fa_s{k}" for k in range(4)] + ["fa_co"])
    assert block.sdc_constraints(r.canonical)["design"] == "eras_rows"


ROWS_SDC_DAMAGE = {
    "period": [(r"^set clk_period 10\.0$", "set clk_period 12.0")],
    "the other block's design": [(r"^current_design eras_rows$", "current_design eras_block")],
    "output delay": [(r"^set_output_delay 2\.0 ", "set_output_delay 1.0 ")],
    "output load": [(r"^set_load 0\.005 ", "set_load 0.05 ")],
    "late derate": [(r"^set_timing_derate -late 1\.05$", "set_timing_derate -late 1.10")],
    "input delay dropped for one port": [(r"^set non_clock_inputs \[all_inputs -no_clocks\]$",
                                          "set non_clock_inputs [lrange [all_inputs -no_clocks] 1 end]")],
    "false path": [("", "set_false_path -from [get_ports a0]")],
}


@pytest.mark.parametrize("what", list(ROWS_SDC_DAMAGE))
def test_rows_damaged_sdc_fails(spec, tmp_path, what):
    bad = sdc_problems(_edit(ROWS_SDC.read_text(), ROWS_SDC_DAMAGE[what]), spec, block.ROWS_VERILOG, tmp_path,
                       section="rows_flow")
    assert bad, f"rows SDC with {what} changed passed the comparison"


def test_rows_flow_settings_equal_spec(spec, tmp_path):
    assert block.check_rows_flow_settings(ROWS_CONFIG, spec, tmp_path) == []


ROWS_CONFIG_EQUIVALENT = {
    "corner lists through other variables": [
        (r"^export TT_1P20V_25C_LIB_FILES  = (.*)$", "ERAS_TT_LIBS = \\1\nexport TT_1P20V_25C_LIB_FILES = $(ERAS_TT_LIBS)")],
    "Liberty path written another way": [(r"\$\(ERAS_LIB_DIR\)/eras_ss_", "$(ERAS_LIB_DIR)/../lib/eras_ss_")],
    "CDL files listed in another order": [(r"^export CDL_FILE  = \$\(sort (.*)\)$", "export CDL_FILE  = \\1")],
}


@pytest.mark.parametrize("what", list(ROWS_CONFIG_EQUIVALENT))
def test_rows_config_written_otherwise_passes(spec, tmp_path, what):
    text = _edit(ROWS_CONFIG.read_text(), ROWS_CONFIG_EQUIVALENT[what])
    assert config_problems(text, spec, tmp_path, block.check_rows_flow_settings) == []


ROWS_CONFIG_DAMAGE = {
    "kit Liberty at the tt corner": [(r"^export TT_1P20V_25C_LIB_FILES  = .*$",
                                      "export TT_1P20V_25C_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib")],
    "kit Liberty added at the ss corner": [(r"^(export SS_1P08V_125C_LIB_FILES = .*)$",
                                            "\\1 $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib")],
    "ERAS Liberty swapped between the corners": [
        (r"eras_tt_1p20V_25C\.lib", "SWAP"), (r"eras_ss_1p08V_125C\.lib", "eras_tt_1p20V_25C.lib"),
        (r"SWAP", "eras_ss_1p08V_125C.lib")],
    "kit cell LEF": [(r"^export SC_LEF    = .*$", "export SC_LEF    = $(PLATFORM_DIR)/lef/sg13g2_stdcell.lef")],
    "kit cells beside the ERAS cells": [("", "export ADDITIONAL_LEFS = $(PLATFORM_DIR)/lef/sg13g2_stdcell.lef")],
    "kit GDS merged": [(r"^export GDS_FILES = .*$", "export GDS_FILES = $(ERAS_CELLS_GDS) $(PLATFORM_DIR)/gds/sg13g2_stdcell.gds")],
    "a cell's GDS missing": [(r"^export GDS_FILES = .*$", "export GDS_FILES = $(filter-out %/eras_tielo.gds,$(ERAS_CELLS_GDS))")],
    "kit CDL": [(r"^export CDL_FILE  = .*$", "export CDL_FILE  = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl")],
    "gated buffer usable by the resizer": [(r"^export DONT_USE_CELLS = .*$", "export DONT_USE_CELLS = eras_ginv_1")],
    "ERAS buffer not usable": [(r"^export DONT_USE_CELLS = (.*)$", "export DONT_USE_CELLS = \\1 eras_buf_1")],
    "1-site fill missing": [(r"^export FILL_CELLS = .*$", "export FILL_CELLS = eras_tap eras_fill_2")],
    "core area": [(r"^export CORE_AREA = .*$", "export CORE_AREA = 10.08 10.08 28.32 40.32")],
    "density": [(r"^export PLACE_DENSITY     = .*$", "export PLACE_DENSITY     = 0.70")],
    "seed": [(r"^export OR_SEED = 42$", "export OR_SEED = 7")],
    "worst RC scale": [(r"^export ERAS_RC_SCALE  = typical 1\.00 worst 1\.10$", "export ERAS_RC_SCALE  = typical 1.00 worst 1.00")],
    "PDN script elsewhere": [(r"^export PDN_TCL           = .*$", "export PDN_TCL           = $(ERAS_REPO)/flow/pdn.tcl")],
    "ripple placed by another script": [(r"^export POST_FLOORPLAN_TCL = .*$", "export POST_FLOORPLAN_TCL = $(DESIGN_DIR)/keep.tcl")],
    "adder usable by the resizer": [(r"^export DONT_USE_CELLS = .*$", "export DONT_USE_CELLS = eras_ginv_1 eras_gbuf_1")],
    "the other block's SDC": [(r"^export SDC_FILE            = .*$", "export SDC_FILE            = $(ERAS_REPO)/flow/constraint.sdc")],
    "netlist synthesised": [(r"^export SYNTH_NETLIST_FILES = .*$", "export SYNTH_NETLIST_FILES =")],
    "make error": [("", "$(error broken on purpose)")],
}


@pytest.mark.parametrize("what", list(ROWS_CONFIG_DAMAGE))
def test_rows_damaged_config_fails(spec, tmp_path, what):
    text = _edit(ROWS_CONFIG.read_text(), ROWS_CONFIG_DAMAGE[what])
    bad = config_problems(text, spec, tmp_path, block.check_rows_flow_settings)
    assert bad, f"rows config.mk with {what} changed passed the comparison"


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
