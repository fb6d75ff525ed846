"""Cells and the abutment array: the kit's DRC (zero errors) and LVS (match + device count)."""
import pytest

import checks

pytestmark = pytest.mark.central
TARGETS = ["eras_inv_1", "eras_tap", "eras_array_inv"]


@pytest.mark.parametrize("name", TARGETS)
def test_drc_clean(name, work):
    r = checks.drc(name, work)
    assert r.clean, str(r)


@pytest.mark.parametrize("name", TARGETS)
def test_lvs_match(name, work):
    r = checks.lvs(name, work)
    assert r.ok, str(r)
