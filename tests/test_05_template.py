"""The template's documented numbers (docs/template.md) equal the Canvas computed from kit rules."""
import re
from pathlib import Path

import pytest

from eras.template import Canvas

DOC = (Path(__file__).parents[1] / "docs" / "template.md").read_text()


def _doc_value(prop: str) -> list[float]:
    row = next(l for l in DOC.splitlines() if f"`{prop}`" in l)
    cell = row.split("|")[2]
    return [float(x) for x in re.findall(r"-?\d+\.\d+", cell)]


@pytest.mark.parametrize("prop", ["height", "tap_h", "ptap", "ntap", "rail_half", "well_edge",
                                  "ptap_psd", "psd_band", "nmos_row", "pmos_row", "edge_margin"])
def test_doc_matches_canvas(prop):
    v = getattr(Canvas(), prop)
    v = list(v) if isinstance(v, tuple) else [v]
    assert _doc_value(prop)[:len(v)] == pytest.approx(v, abs=1e-6)


@pytest.mark.parametrize("prop", ["vddv_strap", "vddv_via1_y", "vddv_via2_y", "vddv_bar", "pmos_top_below_bar"])
def test_doc_matches_gated_canvas(prop):
    v = getattr(Canvas(gated=True), prop)
    v = list(v) if isinstance(v, tuple) else [v]
    assert _doc_value(prop)[:len(v)] == pytest.approx(v, abs=1e-6)


def test_slice_width_must_be_a_site_multiple():
    from eras.layout import Layout
    with pytest.raises(ValueError, match="multiple of 0.48"):
        Canvas().frame(Layout("bad"), 1.5)
