"""The full adder's sizing rule (its CDL): every device at the narrowest contacted width, because the
outputs still reach their rails.  After extraction, at every corner and input state, each output sits
within 1 % of VDD of the rail its function gives."""
import pytest

import checks

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p40V_25C"]


@pytest.mark.parametrize("corner", CORNERS)
def test_fa_outputs_full_rail(corner, work):
    assert checks.dc_levels("eras_fa28_1", corner, work) == []


def test_weak_output_caught(work, tmp_path):
    """A copy of the extraction with a 10 Mohm leak from S to VSS: at 0.4 V the 0.30 um PMOS then
    holds S about 5 % low where S should be 1 (100 Mohm would stay inside 1 %), so the check must
    name S, and nothing else."""
    net = checks.pex("eras_fa28_1", work, tag="dc_levels")
    text = net.read_text()
    i = text.lower().index(".ends")
    bad = tmp_path / "leaky.spice"
    bad.write_text(text[:i] + "Rleak S VSS 1e7\n" + text[i:])
    problems = checks.dc_levels("eras_fa28_1", "tt_0p40V_25C", work, netlist=bad)
    assert problems and all(": S = " in p for p in problems)
