"""The routed block: OpenROAD-flow-scripts places and routes eras_block (sg13g2_stdcell flops around
the hard macro eras_blk: two inverter rows and a 2-bit ripple adder) from source in a temporary
folder; the merged GDS passes the kit's DRC and LVS; the macro's VDDV is a block port and a net of its
own in the written netlist; a wire shorting two nets, and a bar joining VDDV to VDD, in copies of the
merged GDS fail LVS.

One flow run (session fixture) serves every test here (a few minutes on 3-8 cores).
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

import session_cache

from eras import block


REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def blk(tmp_path_factory):
    """The whole `eras block` run: macro GDS from source, ORFS, STA, merged DRC and LVS."""
    jobs = int(os.environ.get("ERAS_JOBS", min(8, len(os.sched_getaffinity(0)) or 2)))
    run = tmp_path_factory.mktemp("block")
    return session_cache.measured("block eras_block", lambda: block.run_block(run, jobs=jobs))


def test_flow_wrote_final_views(blk):
    for f in (blk.flow.gds, blk.flow.cdl, blk.flow.results / "6_final.v", blk.flow.results / "6_final.sdc"):
        assert f.is_file() and f.stat().st_size > 0, f
    v = (blk.flow.results / "6_final.v").read_text()
    assert re.search(r"\beras_blk\s+u_macro\b", v), "the macro is not instantiated in the routed netlist"
    from eras import macro
    m = macro.MACROS["eras_blk"]()
    want = len(m.inputs) + len(m.outputs)   # a flop drives every macro input and samples every output
    assert len(re.findall(r"\bsg13g2_dfrbp\w*_1\b", v)) == want == 12, f"expected {want} sg13g2 flops"


def test_flow_applied_spec_constraints(blk, spec, tmp_path):
    """The SDC that the flow wrote after routing still carries the spec's values (OpenSTA reads it
    on the routed netlist; after CTS the flow adds only the propagated clock)."""
    res = blk.flow.results
    assert block.check_sdc(res / "6_final.sdc", spec, tmp_path, res / "6_final.v", post_cts=True) == []


def test_flow_read_each_corner_liberty(blk, spec):
    """Every stage of the run read, at each flow corner, exactly the kit's Liberty of that corner
    and the macro's of that corner; synthesis those of the report corner (the run's logs)."""
    assert block.check_flow_liberty_reads(blk.flow.logs, spec, blk.views.libs) == []


LOG_DAMAGE = {
    "final STA reads the macro's slow Liberty at the typ corner":
        ("6_report.log", r"^(read_liberty -corner {typ} )\S+__{typ}\.lib$", r"\g<1>{slow_macro}"),
    "CTS skips the kit Liberty at the slow corner":
        ("4_1_cts.log", r"^read_liberty -corner {slow} \S+sg13g2_stdcell_\w+\.lib\n", ""),
    "synthesis maps on the slow kit Liberty":
        ("1_1_yosys_canonicalize.log", r"sg13g2_stdcell_typ_1p20V_25C\.lib$", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}


@pytest.mark.parametrize("what", list(LOG_DAMAGE))
def test_damaged_liberty_reads_fail(blk, spec, tmp_path, what):
    """Copies of the run's logs, one stage reading another corner's Liberty (or none): must fail."""
    log, pat, repl = LOG_DAMAGE[what]
    typ, slow = spec["flow"]["report_corner"], [c for c in spec["flow"]["corners"] if c != spec["flow"]["report_corner"]][0]
    logs = tmp_path / "logs"
    shutil.copytree(blk.flow.logs, logs)
    pat = pat.replace("{typ}", re.escape(typ)).replace("{slow}", re.escape(slow))
    text, n = re.subn(pat, repl.replace("{slow_macro}", str(blk.views.libs[slow])), (logs / log).read_text(),
                      count=1, flags=re.M)
    assert n == 1, f"{log}: {pat!r} not found"
    (logs / log).write_text(text)
    assert block.check_flow_liberty_reads(logs, spec, blk.views.libs), f"logs with {what} passed"


def test_floorplan_matches_spec(blk, spec):
    fp, fl = blk.floorplan, spec["flow"]
    assert fp["die_um"] == pytest.approx([float(v) for v in fl["die_area"]])
    x, y, orient = fp["macro_at_um"]
    # place_macro may move the macro by less than one Metal2 track to put its pins on tracks
    assert abs(x - fl["macro_location"][0]) < 0.5 and abs(y - fl["macro_location"][1]) < 0.5
    assert orient == "N"


def test_sta_per_corner(blk, spec):
    fl = spec["flow"]
    assert list(blk.sta) == fl["corners"]
    for c, d in blk.sta.items():
        rcset = spec["corners"][c]["rc"]
        assert d["rc"] == rcset and d["scale"] == pytest.approx(spec["rc"][rcset]["scale"]), c
        assert d["setup_ws"] >= 0 and d["hold_ws"] >= 0, (c, d)
        assert d["setup_tns"] == 0 and d["hold_tns"] == 0, (c, d)
        assert d["max_slew_viol"] == 0 and d["max_cap_viol"] == 0 and d["max_fanout_viol"] == 0, (c, d)
    typ = blk.sta[fl["report_corner"]]
    assert typ["setup_ws"] < spec["sdc"]["clock_period_ns"]
    # the slow corner with its worse RC set is slower than the typical one
    slow = [c for c in fl["corners"] if c != fl["report_corner"]][0]
    assert blk.sta[slow]["setup_ws"] < typ["setup_ws"]


def test_macro_paths_timed(blk):
    """The macro's characterised Liberty is used at every flow corner and its paths are timed."""
    for c, src in blk.views.lib_sources.items():
        assert src.startswith("macros/")
        assert isinstance(blk.sta[c]["macro_path_ws"], float) and blk.sta[c]["macro_path_ws"] >= 0


def test_merged_gds_drc_clean(blk):
    d = blk.signoff.drc
    assert d.clean, str(d)


def test_merged_gds_lvs_match(blk):
    from eras import macro
    l = blk.signoff.lvs
    assert l.ok, str(l)
    # the block's schematic holds the macro's devices as well as the standard cells'
    assert l.expected > macro.MACROS["eras_blk"]().devices
    assert "Xu_macro " in blk.signoff.cdl.read_text()


def test_vddv_is_a_supply_of_its_own(blk):
    """The written netlist (6_final.cdl): VDD, VSS and VDDV block ports, the macro's VDDV pin on VDDV
    and its VDD on VDD, every kit cell's supplies on theirs; nothing else on VDDV."""
    from eras.kit import get_kit
    kit_cdl = get_kit().stdcell / "cdl" / "sg13g2_stdcell.cdl"
    assert block.supply_problems(blk.flow.cdl, [kit_cdl, blk.views.cdl], block.DESIGN) == []
    from eras.signoff.lvs import read_subckts
    ports, body = read_subckts(blk.flow.cdl)[block.DESIGN]
    assert {"VDD", "VDDV", "VSS"} <= set(ports)
    tok = next(t for t in body if t[0] == "Xu_macro")
    nets = dict(zip(read_subckts(blk.views.cdl)["eras_blk"][0], tok[1:-1]))
    assert (nets["VDD"], nets["VDDV"], nets["VSS"]) == ("VDD", "VDDV", "VSS"), nets


@pytest.mark.parametrize("damage", ["macro VDDV on VDD", "no VDDV port"])
def test_damaged_block_supplies_fail(blk, tmp_path, damage):
    from eras.kit import get_kit
    kit_cdl = get_kit().stdcell / "cdl" / "sg13g2_stdcell.cdl"
    text = blk.flow.cdl.read_text()
    if damage == "macro VDDV on VDD":   # the macro's line, continuation lines and all
        text, n = re.subn(r"^(Xu_macro (?:[^\n]|\n\+)*?) VDDV ", r"\1 VDD ", text, count=1, flags=re.M)
    else:
        text, n = re.subn(r"^(\.SUBCKT eras_block (?:[^\n]|\n\+)*?) VDDV\b", r"\1", text, count=1, flags=re.M)
    assert n == 1, damage
    bad = tmp_path / "6_final.cdl"
    bad.write_text(text)
    assert block.supply_problems(bad, [kit_cdl, blk.views.cdl], block.DESIGN), damage


def test_vddv_joined_to_vdd_fails_lvs(blk, tmp_path):
    """A TopMetal1 bar from the VDDV strap over the macro to the VDD strap beside it (the virtual
    supply tied to VDD at the block): LVS must no longer match; every device still extracted."""
    wires = block.def_wires(blk.flow.results / "6_final.def", "TopMetal1")
    x0, y0, _ = blk.floorplan["macro_at_um"]
    m = block.lef_sizes(blk.views.lef)["eras_blk"]
    over = [(n, r) for n, r in wires if r[0] < x0 + m[0] and r[2] > x0 and r[1] <= y0 and r[3] >= y0 + m[1]]
    vddv = next(r for n, r in over if n == "VDDV")
    vdd = next(r for n, r in over if n == "VDD")
    y = y0 + m[1] / 2
    lo, hi = sorted((vdd, vddv), key=lambda r: r[0])
    bar = (lo[0], y - 1.0, hi[2], y + 1.0)
    others = [n for n, r in wires if n not in ("VDD", "VDDV") and r[0] < bar[2] and r[2] > bar[0]
              and r[1] < bar[3] and r[3] > bar[1]]
    assert not others, f"the bar would touch {others}"
    r = block.lvs_with_bars(blk.signoff, block.DESIGN, [("TopMetal1", bar)], tmp_path)
    assert not r.match, f"VDDV joined to VDD passed LVS: {r}"
    assert r.devices == blk.signoff.lvs.expected, str(r)


def test_signoff_used_a_copy(blk):
    assert blk.signoff.gds != blk.flow.gds and blk.signoff.gds.read_bytes() == blk.flow.gds.read_bytes()


# ---------------------------------------------------------------------------------------------
# negative control: a Metal2 wire shorting two nets of the merged GDS must fail LVS
# ---------------------------------------------------------------------------------------------
@pytest.mark.parametrize("a,b", [("in0", "out0"), ("in0", "VSS")])
def test_short_fails_merged_lvs(blk, a, b, tmp_path):
    """Copy the merged GDS and draw a Metal2 bar from macro pin ``a`` to macro pin ``b`` at their
    placed positions (two signal nets, or a signal and ground): LVS must no longer match."""
    rects = block.lef_pin_rects(blk.views.lef, "Metal2")
    ra = rects[a][0]
    # the piece of b's Metal2 that shares a's y-span
    rb = next(r for r in rects[b] if r[1] < ra[3] and r[3] > ra[1])
    x0, y0, _ = blk.floorplan["macro_at_um"]
    lo, hi = max(ra[1], rb[1]), min(ra[3], rb[3])
    assert hi - lo >= 0.3, "pins share too little height for a Metal2 bar"
    ym = (lo + hi) / 2
    bar = (x0 + min(ra[0], rb[0]), y0 + ym - 0.15, x0 + max(ra[2], rb[2]), y0 + ym + 0.15)
    r = block.lvs_with_bars(blk.signoff, block.DESIGN, [("Metal2", bar)], tmp_path)
    assert not r.match, f"a {a}-{b} short passed LVS: {r}"
    # the deck ran and extracted every device: the mismatch is the short, not a failed run
    assert r.devices == blk.signoff.lvs.expected, str(r)


# ---------------------------------------------------------------------------------------------
# the macro's Liberty as the flow gets it (fast: no flow run)
# ---------------------------------------------------------------------------------------------
CASE_LIB = REPO / "tests" / "cases" / "flow_two_cell.lib"


def _sta_reads(lib: Path, tmp_path: Path) -> str:
    import subprocess
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n"
                      f"puts \"DONTUSE [get_property [get_lib_cells */eras_blk] dont_use]\"\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    return p.stdout + p.stderr


# the case Liberty holds two cells, eras_other and eras_blk
def test_macro_liberty_reduced_to_macro_cell(tmp_path):
    out = block.extract_macro_liberty(CASE_LIB, "eras_blk", tmp_path / "m.lib")
    text = out.read_text()
    assert [n for n, _, _ in block._liberty_groups(text, "cell")] == ["eras_blk"]
    assert "dont_use : true;" in text and "eras_other" not in text
    log = _sta_reads(out, tmp_path)
    assert "CELLS 1" in log and "DONTUSE 1" in log, log


def test_macro_liberty_found_per_corner(tmp_path):
    (tmp_path / "lib").mkdir()
    shutil.copy(CASE_LIB, tmp_path / "lib" / "eras_tt_1p20V_25C.lib")
    (tmp_path / "lib" / "eras_ss_1p08V_125C.lib").write_text("library (x) {\n  cell (eras_inv_1) {\n  }\n}\n")
    assert block.macro_liberty_source("eras_blk", "tt_1p20V_25C", tmp_path) == tmp_path / "lib" / "eras_tt_1p20V_25C.lib"
    # a corner whose Liberty lacks the macro has none (the run then stops with an error)
    assert block.macro_liberty_source("eras_blk", "ss_1p08V_125C", tmp_path) is None


