"""A verdict reads only its own run: DRC, LVS and extraction empty their run folder first, so a rerun
into a used folder after its input was damaged fails (it never reads the earlier run's log, report or
netlist).  Extraction checks its own output against the schematic: every port, every transistor."""
from __future__ import annotations

import shutil

import pytest

import checks
import damage
from eras.kit import drc
from eras.signoff import drc as drc_mod
from eras.signoff import lvs as lvs_mod
from eras.signoff import pex as pex_mod
from eras.signoff import rundir, targets

INV = "eras_inv_1"
REPORT = '<?xml version="1.0"?><report-database><items></items></report-database>'


@pytest.fixture(scope="module")
def inv(work):
    """The inverter built from source, with its CDL and a damaged copy of each kind."""
    t = targets.prepare(INV, work / "runs" / "src")
    d = work / "runs" / "damaged"
    d.mkdir(parents=True, exist_ok=True)
    c = _drawn()
    x = c.stage.out.x1 + drc("M1.b") - 0.005  # a Metal1 island one grid step inside M1.b
    return {
        "t": t,
        "m1space": damage.add_rect(t.gds, d / "m1space.gds", "Metal1.drawing", (x, 2.80, x + drc("M1.a"), 3.40)),
        "nowell": damage.cut_rect(t.gds, d / "nowell.gds", "NWell.drawing", (-5, -5, 5, 10)),
        "swapped": damage.swap_pins_in_cdl(c.cdl, d / "swapped.cdl", INV, "A", "Y"),
    }


def _drawn():
    """The inverter object after drawing (its steps keep the rectangles they drew)."""
    from eras import cells
    c = cells.get(INV)
    c.layout()
    return c


# --- the run folder itself ----------------------------------------------------------------------

def test_fresh_empties_the_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "old_extracted.cir").write_text("stale")
    rundir.fresh(run)
    assert [p.name for p in run.iterdir()] == [rundir.START]
    assert rundir.written(run, "*.cir") == []


def test_fresh_refuses_an_input_inside_the_folder(tmp_path):
    (tmp_path / "x.gds").write_bytes(b"")
    with pytest.raises(ValueError, match="inside the run folder"):
        rundir.fresh(tmp_path, tmp_path / "x.gds")


def test_fresh_refuses_the_working_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match="folder of its own"):
        rundir.fresh(tmp_path)
    with pytest.raises(ValueError, match="folder of its own"):
        rundir.fresh(tmp_path.parent)


def test_fresh_names_a_missing_input(tmp_path):
    with pytest.raises(FileNotFoundError, match="gone.cdl"):
        rundir.fresh(tmp_path / "run", tmp_path / "gone.cdl")


# --- verdicts on a used folder whose tool wrote nothing this time (a crash) ---------------------

class _Silent:
    returncode = 0
    stdout = stderr = ""


def _used(run, files: dict[str, str]):
    run.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (run / name).write_text(text)


def test_drc_does_not_read_an_earlier_report(tmp_path, monkeypatch):
    (tmp_path / "x.gds").write_bytes(b"")
    _used(tmp_path / "run", {"x_full.lyrdb": REPORT})
    monkeypatch.setattr(drc_mod.subprocess, "run", lambda *a, **k: _Silent)
    assert not drc_mod.run_drc(tmp_path / "x.gds", "x", tmp_path / "run").clean


def test_lvs_does_not_read_an_earlier_log(tmp_path, monkeypatch):
    (tmp_path / "x.gds").write_bytes(b"")
    (tmp_path / "x.cdl").write_text(".SUBCKT x A\nM0 A A 0 0 sg13_lv_nmos\n.ENDS\n")
    _used(tmp_path / "run", {"x.log": "Congratulations! Netlists match.\n",
                             "x_extracted.cir": ".SUBCKT x A\nM$1 A A 0 0 sg13_lv_nmos\n.ENDS\n"})
    monkeypatch.setattr(lvs_mod.subprocess, "run", lambda *a, **k: _Silent)
    r = lvs_mod.run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", "x", tmp_path / "run", 1)
    assert not r.match and r.devices == 0 and not r.ok


def test_extraction_does_not_read_an_earlier_netlist(tmp_path, monkeypatch):
    (tmp_path / "x.gds").write_bytes(b"")
    (tmp_path / "x.cdl").write_text(".SUBCKT x A\nM0 A A 0 0 sg13_lv_nmos\n.ENDS\n")
    _used(tmp_path / "run", {"x.pex.spice": ".subckt x A\nX0 A A 0 0 sg13_lv_nmos\n.ends\n"})
    monkeypatch.setattr(pex_mod.subprocess, "run", lambda *a, **k: _Silent)
    with pytest.raises(RuntimeError, match="magic extraction of x failed"):
        pex_mod.extract(tmp_path / "x.gds", "x", tmp_path / "run", tmp_path / "x.cdl")


# --- each verb rerun into its used folder after its input was damaged --------------------------

def test_drc_verb_rerun_with_a_damaged_layout_fails(inv, work):
    run = work / "runs" / "drc"
    assert checks.verb("drc", INV, "--run-dir", run)[0] == 0
    rc, out = checks.verb("drc", INV, "--run-dir", run, "--gds", inv["m1space"])
    assert rc == 1 and "M1.b" in out, out


def test_lvs_verb_rerun_with_a_damaged_schematic_fails(inv, work):
    run = work / "runs" / "lvs"
    assert checks.verb("lvs", INV, "--run-dir", run)[0] == 0
    rc, out = checks.verb("lvs", INV, "--run-dir", run, "--cdl", inv["swapped"])
    assert rc == 1 and "MISMATCH" in out, out


def test_lvs_verb_rerun_with_the_schematic_deleted_fails(inv, work, tmp_path):
    run = work / "runs" / "lvs_deleted"
    cdl = tmp_path / f"{INV}.cdl"
    shutil.copy(inv["t"].cdl, cdl)
    assert checks.verb("lvs", INV, "--run-dir", run, "--cdl", cdl)[0] == 0
    cdl.unlink()
    rc, out = checks.verb("lvs", INV, "--run-dir", run, "--cdl", cdl)
    assert rc == 2 and str(cdl) in out, out


def test_lvs_verb_rerun_with_an_empty_schematic_fails(inv, work, tmp_path):
    run = work / "runs" / "lvs_empty"
    assert checks.verb("lvs", INV, "--run-dir", run)[0] == 0
    empty = tmp_path / "empty.cdl"
    empty.write_text("")
    rc, out = checks.verb("lvs", INV, "--run-dir", run, "--cdl", empty)
    assert rc == 2 and "no .SUBCKT eras_inv_1" in out, out


def test_pex_verb_rerun_with_a_damaged_layout_fails(inv, work):
    run = work / "runs" / "pex"
    assert checks.verb("pex", INV, "--run-dir", run)[0] == 0
    rc, out = checks.verb("pex", INV, "--run-dir", run, "--gds", inv["nowell"])
    assert rc == 2 and "port VDD" in out and "port VSS" in out, out


def test_overrides_name_one_cell(work):
    rc, out = checks.verb("lvs", "all", "--run-dir", work / "runs" / "all", "--cdl", __file__)
    assert rc == 2 and "one cell" in out, out


# --- extraction checks its own output -----------------------------------------------------------

def test_extraction_carries_ports_and_devices(inv, work):
    net = checks.pex(INV, work)
    assert pex_mod.against_schematic(net, INV, inv["t"].cdl) == []


def test_extraction_without_well_fails(inv, work):
    """Without NWell Magic merges VDD and VSS away and drops the PMOS: an error, not a netlist."""
    with pytest.raises(RuntimeError) as e:
        checks.pex(INV, work, gds=inv["nowell"], tag="nowell")
    assert "port VDD" in str(e.value) and "1 transistors extracted, the schematic has 2" in str(e.value)


def test_extraction_with_output_shorted_to_ground_fails(inv, work):
    c = _drawn()
    s = c.stage.mn.sd[0]  # the NMOS source strap (VSS) joined to the output strap by a Metal1 bar
    bar = damage.add_rect(inv["t"].gds, work / "runs" / "damaged" / "short.gds", "Metal1.drawing",
                          (s.x0, 1.0, c.stage.out.x1, 1.2))
    with pytest.raises(RuntimeError, match="missing from the extracted netlist"):
        checks.pex(INV, work, gds=bar, tag="short")


def test_extraction_with_a_gate_removed_fails(inv, work):
    g = _drawn().stage.mp.gates[0]
    bad = damage.cut_rect(inv["t"].gds, work / "runs" / "damaged" / "nogate.gds", "GatPoly.drawing",
                          (g.x0 - 0.01, g.y0, g.x1 + 0.01, g.y1))
    with pytest.raises(RuntimeError, match="transistors extracted"):
        checks.pex(INV, work, gds=bad, tag="nogate")


def test_extraction_with_an_isolated_island_passes(inv, work):
    """Just inside: extra metal that connects nothing changes no port and no device."""
    c = _drawn()
    x = c.stage.out.x1 + drc("M1.b")
    ok = damage.add_rect(inv["t"].gds, work / "runs" / "damaged" / "island.gds", "Metal1.drawing",
                         (x, 2.80, x + drc("M1.a"), 3.40))
    assert checks.pex(INV, work, gds=ok, tag="island").is_file()


def test_drc_verb_counts_cuts(inv, work):
    """`eras drc` also holds the layout to its primitives' cut counts (the kit deck passes a missing one)."""
    from eras import cells
    lay = cells.get(INV).layout()
    (_, pin), = lay.pins["Y"]
    bad = damage.remove_touching(inv["t"].gds, work / "runs" / "damaged" / "no_y_via.gds", "Via1.drawing",
                                 (pin.x0, pin.y0, pin.x1, pin.y1))
    rc, out = checks.verb("drc", INV, "--run-dir", work / "runs" / "drc_cuts", "--gds", bad)
    assert rc == 1 and "DRC eras_inv_1: clean" in out and "promised 1, found 0" in out, out
