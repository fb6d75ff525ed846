"""Kit XOR: no ERAS cell equals a kit cell; the negative controls (kit cells) must be found equal."""
import klayout.db as kdb
import pytest

from eras import cells
from eras.signoff.kit_xor import equal_kit_cells, kit_gds



@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_no_cell_equals_a_kit_cell(name, work):
    gds = work / "xor" / f"{name}.gds"
    gds.parent.mkdir(exist_ok=True)
    cells.get(name).layout().write(gds)
    assert equal_kit_cells(gds, name) == []


def test_kit_cell_is_reported_equal():
    assert "sg13g2_inv_1" in equal_kit_cells(kit_gds(), "sg13g2_inv_1")


def test_renamed_shifted_kit_cell_is_caught(work):
    """A kit cell copied under an ERAS name and moved must still be reported."""
    src = kdb.Layout()
    src.read(str(kit_gds()))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    fake = ly.create_cell("eras_inv_9")
    fake.copy_tree(src.cell("sg13g2_nand2_1"))
    fake.transform(kdb.Trans(kdb.Vector(4800, 1000)))
    out = work / "xor_fake.gds"
    ly.write(str(out))
    assert equal_kit_cells(out, "eras_inv_9") == ["sg13g2_nand2_1"]
