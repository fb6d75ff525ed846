"""(d) Verilog specify delays equal the Liberty values they name (committed and regenerated); every
committed model compiles in iverilog with specify on, with and without its power pins."""
import pytest

import char_checks as cc
from eras import cells

NAMES = list(cells.CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_committed_specify_from_committed_liberty(name):
    assert cc.specify_vs_liberty(cc.REPO / "cells" / name / f"{name}.v", cc.LIB) == []


@pytest.mark.parametrize("name", NAMES)
def test_regenerated_specify_from_regenerated_liberty(name, work):
    r = cc.regenerated(work)
    assert cc.specify_vs_liberty(r / "cells" / name / f"{name}.v", r / "lib") == []


def test_specify_check_catches_a_changed_delay(work, tmp_path):
    v = (cc.REPO / "cells" / "eras_inv_1" / "eras_inv_1.v").read_text()
    bad = tmp_path / "eras_inv_1.v"
    bad.write_text(v.replace("(A => Y) = (", "(A => Y) = (1.5 * "))
    import re
    rise = re.search(r"\(A => Y\) = \(([^,]+),", v).group(1)
    bad.write_text(v.replace(f"= ({rise},", f"= ({float(rise) * 1.001!r},"))
    assert cc.specify_vs_liberty(bad, cc.LIB) != []


@pytest.mark.parametrize("power_pins", [False, True])
@pytest.mark.parametrize("name", NAMES)
def test_committed_model_compiles(name, power_pins, tmp_path):
    assert cc.verilog_compile(cc.REPO / "cells" / name / f"{name}.v", tmp_path, power_pins) == []


@pytest.mark.parametrize("power_pins", [False, True])
def test_compile_check_sees_a_specify_path_to_no_port(power_pins, tmp_path):
    bad = tmp_path / "eras_inv_1.v"
    bad.write_text((cc.REPO / "cells" / "eras_inv_1" / "eras_inv_1.v").read_text().replace("(A => Y)", "(A => Z)"))
    assert cc.verilog_compile(bad, tmp_path / "run", power_pins) != []


def test_specify_check_catches_conditions_exchanged(tmp_path):
    """The adder's conditional paths: two lines of A => S with their conditions exchanged (each line
    then claims the other state's delays) must fail; the committed model passes (above)."""
    v = (cc.REPO / "cells" / "eras_fa28_1" / "eras_fa28_1.v").read_text()
    a, b = "if ((~B & ~CI)) (A => S)", "if ((B & CI)) (A => S)"
    assert a in v and b in v
    bad = tmp_path / "eras_fa28_1.v"
    bad.write_text(v.replace(a, "@@").replace(b, a).replace("@@", b))
    assert cc.specify_vs_liberty(bad, cc.LIB) != []
