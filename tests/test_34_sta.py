"""(e) OpenSTA reads every Liberty without a warning and times in -> eras_inv_1 -> out at the table
value (tests/cases/sta_inv.v + sta_inv.sdc)."""
import pytest

import char_checks as cc

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_committed_liberty_silently(corner, work):
    assert cc.sta_read(cc.LIB / f"eras_{corner}.lib", work) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_regenerated_liberty_silently(corner, work):
    assert cc.sta_read(cc.regenerated(work) / "lib" / f"eras_{corner}.lib", work) == []


def test_sta_read_check_sees_warnings(work, tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text((cc.LIB / "eras_tt_1p20V_25C.lib").read_text().replace("negative_unate", "negative_unat"))
    assert cc.sta_read(bad, work) != []


@pytest.mark.parametrize("corner", ["tt_1p20V_25C", "ss_1p08V_125C"])
def test_sta_arc_equals_table(corner, work):
    assert cc.sta_arc(corner, work) == []
