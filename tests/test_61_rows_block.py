"""The ERAS-rows block: OpenROAD-flow-scripts places every row cell (flow/src/eras_rows.v) in rows of
SITE eras_slice and routes it, from source in a temporary folder, reading only ERAS views in the
core.  TritonRoute ends clean; the merged GDS passes the kit's DRC and LVS (device count); STA at
each flow corner reads the ERAS Liberty; the gated cells' VDDV is a net of its own; the 4-bit ripple
of eras_fa28_1 sits fixed as a column, alternate bits turned R180, each carry closed where a CO
column lines up with the next CI column (read back from the routed DEF).  Two damaged copies of the
merged GDS fail LVS: a wire shorting two signal nets, and VDDV joined to VDD.

One flow run (session fixture) serves every test here (about three minutes on 2 cores).
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import gdstk
import pytest

import session_cache

from eras import block, cells


REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def rows(tmp_path_factory):
    """The whole `eras block --design eras_rows` run: cells' GDS, ORFS, STA, merged DRC and LVS."""
    jobs = int(os.environ.get("ERAS_JOBS", min(8, len(os.sched_getaffinity(0)) or 2)))
    run = tmp_path_factory.mktemp("rows")
    return session_cache.measured("block eras_rows", lambda: block.run_rows(run, jobs=jobs))


@pytest.fixture(scope="session")
def placed(rows):
    return block.def_components(rows.flow.results / "6_final.def")


def test_flow_wrote_final_views(rows):
    for f in ("6_final.gds", "6_final.cdl", "6_final.def", "6_final.v", "6_final.sdc"):
        f = rows.flow.results / f
        assert f.is_file() and f.stat().st_size > 0, f


def test_route_clean(rows):
    """TritonRoute ends with no violation and reached every standard-cell pin."""
    assert rows.figures["route"] == {"violations": 0, "pins_without_access": 0}


def test_every_cell_in_netlist_and_routed(placed):
    netlist = block.netlist_instances(block.ROWS_VERILOG)
    assert block.check_rows_cells(netlist, placed, list(cells.CELLS)) == []
    assert {c.cell for c in placed} == set(cells.CELLS)


RIPPLE = ("u_fa_0", "u_fa_1", "u_fa_2", "u_fa_3")
CARRY = {k: f"fa_c[{k}]" for k in (1, 2, 3)}   # the carry into bit k (netlist flow/src/eras_rows.v)


def ripple_pins(rows, placed) -> list[dict[str, tuple]]:
    """Each bit's CI and CO Metal2 pin rectangles as placed in the routed block, bit 0 first."""
    comps = {c.name: c for c in placed}
    pins = block.lef_pin_rects(rows.views.lef, "Metal2", "eras_fa28_1")
    size = block.lef_sizes(rows.views.lef)["eras_fa28_1"]
    return [{p: block.placed_rect(comps[n], size, pins[p][0]) for p in ("CI", "CO")} for n in RIPPLE]


def test_ripple_is_a_fixed_column(rows, placed, spec):
    """The four bits: fixed, one column (one x), rows 0-3 of the core bottom up, N and S (R180)
    alternating, as the netlist's carry chain orders them."""
    comps = {c.name: c for c in placed}
    bits = [comps[n] for n in RIPPLE]
    assert all(b.cell == "eras_fa28_1" and b.status == "FIXED" for b in bits), bits
    assert len({b.x for b in bits}) == 1, [b.x for b in bits]
    h = block.lef_sizes(rows.views.lef)["eras_slice"][1]
    y0 = spec["rows_flow"]["core_area"][1]
    assert [b.y for b in bits] == pytest.approx([y0 + k * h for k in range(4)])
    assert [b.orient for b in bits] == ["N", "S", "N", "S"]


def test_ripple_carry_closed_across_each_rail(rows, placed):
    """Read back from the routed DEF: each bit's CO column lines up with the next bit's CI column one
    Metal2 space apart across their shared rail, and the carry net's own Metal2 spans that gap on
    the column; the other column's pins (a bit's CI under the next bit's CO) stay apart and no wire
    of either of their nets spans their gap."""
    from eras.kit import drc
    pins = ripple_pins(rows, placed)
    wires = block.def_wires(rows.flow.results / "6_final.def", "Metal2")
    for k in range(3):
        co, ci = pins[k]["CO"], pins[k + 1]["CI"]
        assert (co[0], co[2]) == pytest.approx((ci[0], ci[2])), (co, ci)
        assert ci[1] - co[3] == pytest.approx(drc("M2.b")), (co, ci)
        spans = [r for n, r in wires if n == CARRY[k + 1] and r[0] <= co[0] + 1e-6 and r[2] >= co[2] - 1e-6
                 and r[1] <= co[3] + 1e-6 and r[3] >= ci[1] - 1e-6]
        assert spans, f"no Metal2 of {CARRY[k + 1]} across the rail between bit {k} and bit {k + 1}"
        low, high = pins[k]["CI"], pins[k + 1]["CO"]   # lined up too, on different nets
        assert (low[0], low[2]) == pytest.approx((high[0], high[2])) and high[1] > low[3]
        across = [n for n, r in wires if r[0] < low[2] and r[2] > low[0] and r[1] <= low[3] and r[3] >= high[1]]
        assert not across, f"{across} span the gap between bit {k}'s CI and bit {k + 1}'s CO"


def test_only_eras_cells_in_the_rows(rows, placed):
    """No kit cell anywhere: every placed instance and every cell of the merged GDS is ERAS (but
    the top and the router's via cells)."""
    assert {c.cell for c in placed} <= set(cells.CELLS)
    lib = gdstk.read_gds(str(rows.signoff.gds))
    others = {c.name for c in lib.cells if not c.name.startswith("VIA_")} - set(cells.CELLS)
    assert others == {block.ROWS.name}


@pytest.mark.parametrize("damage", ["a cell missing from the netlist", "an inverter used once",
                                    "an instance not routed", "an instance routed as another cell"])
def test_damaged_cell_lists_fail(placed, damage):
    netlist = dict(block.netlist_instances(block.ROWS_VERILOG))
    routed = list(placed)
    if damage == "a cell missing from the netlist":
        netlist = {i: c for i, c in netlist.items() if c != "eras_tielo"}
    elif damage == "an inverter used once":
        netlist = {i: c for i, c in netlist.items() if c != "eras_inv_4" or i == "u_c0_2"}
    elif damage == "an instance not routed":
        routed = [c for c in routed if c.name != "u_g2_1"]
    else:
        routed = [block.Component(c.name, "eras_buf_2" if c.name == "u_c0_3" else c.cell, c.x, c.y, c.orient,
                                  c.status, c.filler) for c in routed]
    assert block.check_rows_cells(netlist, routed, list(cells.CELLS)), damage


def test_gated_cells_on_vddv(rows):
    """The written netlist: VDDV a port and a net of its own, on every gated cell's VDDV pin."""
    assert block.supply_problems(rows.flow.cdl, rows.views.cdls, block.ROWS.name) == []
    text = rows.flow.cdl.read_text()
    assert re.search(r"^Xu_g2_0 a2 \S+ VDDV VDD VSS eras_ginv_1$", text, re.M)


@pytest.mark.parametrize("damage", ["VDDV pin on VDD", "VDD pin on VDDV", "no VDDV port"])
def test_damaged_supplies_fail(rows, tmp_path, damage):
    text = rows.flow.cdl.read_text()
    sub = {"VDDV pin on VDD": (r"^(Xu_g3_1 \S+ \S+ )VDDV ", r"\1VDD "),
           "VDD pin on VDDV": (r"^(Xu_c1_3 \S+ \S+ )VDD ", r"\1VDDV "),
           "no VDDV port": (r"^(\.SUBCKT eras_rows (?:[^\n]|\n\+)*?) VDDV\b", r"\1")}[damage]
    text, n = re.subn(sub[0], sub[1], text, count=1, flags=re.M)
    assert n == 1
    bad = tmp_path / "6_final.cdl"
    bad.write_text(text)
    assert block.supply_problems(bad, rows.views.cdls, block.ROWS.name), damage


def test_flow_read_eras_liberty(rows, spec):
    """Every stage read, at each flow corner, exactly the ERAS Liberty of that corner (lib/), and
    nothing was synthesised."""
    for c, lib in rows.views.libs.items():
        assert lib == block.LIB_DIR / f"eras_{c}.lib"
    assert block.check_rows_liberty_reads(rows.flow.logs, spec, rows.views.libs) == []


LOG_DAMAGE = {
    "final STA reads the tt Liberty at ss":
        ("6_report.log", r"^(read_liberty -corner ss_1p08V_125C )\S+$", r"\g<1>{tt}"),
    "placement reads a kit Liberty too":
        ("3_3_place_gp.log", r"^(read_liberty -corner tt_1p20V_25C \S+)$",
         r"\1\nread_liberty -corner tt_1p20V_25C /kit/sg13g2_stdcell_typ_1p20V_25C.lib"),
    "synthesis ran":
        ("1_2_yosys.log", r"^exec cp -p .*$", "1. Executing Liberty frontend: {tt}"),
}


@pytest.mark.parametrize("what", list(LOG_DAMAGE))
def test_damaged_liberty_reads_fail(rows, spec, tmp_path, what):
    log, pat, repl = LOG_DAMAGE[what]
    logs = tmp_path / "logs"
    shutil.copytree(rows.flow.logs, logs)
    repl = repl.replace("{tt}", str(rows.views.libs["tt_1p20V_25C"]))
    text, n = re.subn(pat, repl, (logs / log).read_text(), count=1, flags=re.M)
    assert n == 1, f"{log}: {pat!r} not found"
    (logs / log).write_text(text)
    assert block.check_rows_liberty_reads(logs, spec, rows.views.libs), f"logs with {what} passed"


def test_resizer_buffers_are_eras(rows, spec):
    """The resizer found buffers in the ERAS Liberty (it names the one it would insert)."""
    used = re.findall(r"Inserted \d+ (\S+) (?:input|output) buffers",
                      (rows.flow.logs / "3_3_place_gp.log").read_text())
    assert used and set(used) <= set(spec["rows_flow"]["buffers"]), used


def test_flow_applied_spec_constraints(rows, spec, tmp_path):
    """The SDC the flow wrote after routing still carries the spec's values (OpenSTA on the routed
    netlist and the ERAS Liberty; after CTS the flow adds only the propagated clock)."""
    res = rows.flow.results
    assert block.check_sdc(res / "6_final.sdc", spec, tmp_path, res / "6_final.v", post_cts=True,
                           section="rows_flow") == []


def test_sta_per_corner(rows, spec):
    """STA at tt and ss (the ERAS Liberty, each corner's RC set) reports every figure, all met."""
    fl = spec["rows_flow"]
    assert list(rows.sta) == fl["corners"]
    for c, d in rows.sta.items():
        rcset = spec["corners"][c]["rc"]
        assert d["rc"] == rcset and d["scale"] == pytest.approx(spec["rc"][rcset]["scale"]), c
        assert d["setup_ws"] >= 0 and d["hold_ws"] >= 0, (c, d)
        assert d["setup_tns"] == 0 and d["hold_tns"] == 0, (c, d)
        assert d["max_slew_viol"] == 0 and d["max_cap_viol"] == 0 and d["max_fanout_viol"] == 0, (c, d)
    typ = rows.sta[fl["report_corner"]]
    slow = [c for c in fl["corners"] if c != fl["report_corner"]][0]
    assert typ["setup_ws"] < spec["sdc"]["clock_period_ns"]
    assert rows.sta[slow]["setup_ws"] < typ["setup_ws"]


def test_floorplan_matches_spec(rows, spec):
    fl = spec["rows_flow"]
    assert rows.floorplan["die_um"] == pytest.approx([float(v) for v in fl["die_area"]])
    assert rows.floorplan["core_rows_um"] == pytest.approx([float(v) for v in fl["core_area"]])
    assert 0 < rows.figures["utilisation"] < fl["place_density"]


def test_merged_gds_drc_clean(rows):
    assert rows.signoff.drc.clean, str(rows.signoff.drc)


def test_merged_gds_lvs_match(rows):
    from eras.signoff.lvs import count_devices
    lvs = rows.signoff.lvs
    assert lvs.ok, str(lvs)
    # the schematic is the flow's netlist over the cells' CDL: every netlist cell's devices
    assert lvs.expected == count_devices(rows.signoff.cdl, block.ROWS.name) > 0


def test_signoff_used_a_copy(rows):
    assert rows.signoff.gds != rows.flow.gds and rows.signoff.gds.read_bytes() == rows.flow.gds.read_bytes()


# ---------------------------------------------------------------------------------------------
# negative controls: damaged copies of the merged GDS must fail LVS
# ---------------------------------------------------------------------------------------------
def _free_of_others(rows, layer: str, bar: tuple, nets: set[str]) -> bool:
    """No wire of a net outside ``nets`` on ``layer`` touches ``bar`` (so the bar joins only them)."""
    x0, y0, x1, y1 = bar
    return not [n for n, (a, b, c, d) in block.def_wires(rows.flow.results / "6_final.def", layer)
                if n not in nets and a < x1 and c > x0 and b < y1 and d > y0]


def test_signal_short_fails_lvs(rows, placed, tmp_path):
    """A Metal2 bar across the input and output pins of the first inverter (nets a0 and c0[0])."""
    comp = next(c for c in placed if c.name == "u_c0_0")
    pins = block.lef_pin_rects(rows.views.lef, "Metal2", comp.cell)
    size = block.lef_sizes(rows.views.lef)[comp.cell]
    a, y = (block.placed_rect(comp, size, pins[p][0]) for p in ("A", "Y"))
    lo, hi = max(a[1], y[1]), min(a[3], y[3])
    assert hi - lo >= 0.3, "pins share too little height for a Metal2 bar"
    bar = (min(a[0], y[0]), (lo + hi) / 2 - 0.15, max(a[2], y[2]), (lo + hi) / 2 + 0.15)
    r = block.lvs_with_bars(rows.signoff, block.ROWS.name, [("Metal2", bar)], tmp_path)
    assert not r.match, f"a short of a0 and c0[0] passed LVS: {r}"
    # the deck ran and extracted every device: the mismatch is the short, not a failed run
    assert r.devices == rows.signoff.lvs.expected, str(r)


def test_vddv_joined_to_vdd_fails_lvs(rows, spec, tmp_path):
    """A Metal4 bar from the VDDV strap on the core's left edge to the VDD ring side beside it,
    half a row above the core's bottom (away from the rails' via stacks)."""
    wires = block.def_wires(rows.flow.results / "6_final.def", "Metal4")
    core = spec["rows_flow"]["core_area"]
    strap = min((r for n, r in wires if n == "VDDV" and r[0] >= core[0]), key=lambda r: r[0])
    ring = max((r for n, r in wires if n == "VDD" and r[2] <= strap[0]), key=lambda r: r[2])
    y = core[1] + 2.52
    bar = (ring[0], y - 0.3, strap[2], y + 0.3)
    assert _free_of_others(rows, "Metal4", bar, {"VDD", "VDDV"}), "the bar would touch a third net"
    r = block.lvs_with_bars(rows.signoff, block.ROWS.name, [("Metal4", bar)], tmp_path)
    assert not r.match, f"VDDV joined to VDD passed LVS: {r}"
    assert r.devices == rows.signoff.lvs.expected, str(r)
