"""The pass criteria of the DRC and LVS gates, each side of each limit, on canned results."""
from pathlib import Path

import pytest

from eras.signoff import lvs as lvs_mod
from eras.signoff.lvs import LvsResult, count_devices



@pytest.mark.parametrize("match,devices,ok", [
    (True, 2, True),     # match line and the expected count
    (True, 1, False),    # one device short (e.g. an empty or partial extraction)
    (True, 3, False),    # one device too many
    (True, 0, False),    # empty extraction: the deck itself has no guard
    (False, 2, False),   # mismatch despite the right count
])
def test_lvs_needs_match_and_count(match, devices, ok):
    assert LvsResult(match, devices, 2, Path("x.log")).ok is ok


def test_device_count_is_hierarchical(tmp_path):
    cir = tmp_path / "x.cir"
    cir.write_text(".SUBCKT top A\nX1 A a inv\nX2 A b inv\nXt A tap\n.ENDS top\n"
                   ".SUBCKT inv A Y\nM$1 Y A 0 0 sg13_lv_nmos L=0.13u\n+ W=0.74u\nM$2 Y A 1 1 sg13_lv_pmos\n.ENDS inv\n"
                   ".SUBCKT tap A\n.ENDS tap\n")
    assert count_devices(cir) == 4
    assert count_devices(cir, "inv") == 2


def test_device_count_by_fingers(tmp_path):
    """Magic extracts one device a gate finger (X lines named by the kit device); a CDL line with
    m and ng stands for m x ng of them, and only when fingers are asked for."""
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT inv4 A Y VDD VSS\nMP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130n ng=4\n"
                   "MN0 Y A VSS VSS sg13_lv_nmos m=2 w=2.96u l=130n ng=2\n.ENDS\n")
    assert count_devices(cdl, "inv4") == 2
    assert count_devices(cdl, "inv4", fingers=True) == 8
    net = tmp_path / "x.spice"
    net.write_text(".subckt inv A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                   "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nC0 Y A 0.1f\n.ends\n")
    assert count_devices(net, "inv") == count_devices(net, "inv", fingers=True) == 2


def test_match_line_is_required(tmp_path, monkeypatch):
    """run_lvs reads the log: no match line (the runner exits 0 anyway) means no match."""
    class P:
        returncode = 0
        stdout = "ERROR : Netlists don't match\n"
        stderr = ""
    monkeypatch.setattr(lvs_mod.subprocess, "run", lambda *a, **k: P)
    (tmp_path / "a.gds").write_bytes(b"")
    (tmp_path / "a.cdl").write_text(".SUBCKT a\n.ENDS\n")
    r = lvs_mod.run_lvs(tmp_path / "a.gds", tmp_path / "a.cdl", "a", tmp_path / "run", 0)
    assert not r.match and not r.ok
    P.stdout = "INFO : Congratulations! Netlists match.\n"
    r = lvs_mod.run_lvs(tmp_path / "a.gds", tmp_path / "a.cdl", "a", tmp_path / "run2", 0)
    assert r.match
