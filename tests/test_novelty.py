"""The novelty check can fail: a kit cell compared with itself is found equal. (That no
cell of ours equals a kit cell is asserted on the sign-off report, test_signoff_cells.)"""
import pytest

from sel_weave.build import BUILD
from sel_weave.verify import novelty


def test_check_finds_an_equal_cell():
    import klayout.db as kdb
    from sel_weave.verify.kit import kit_root
    kit = kdb.Layout()
    kit.read(str(kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    copy = BUILD / "novelty" / "kit_inv_1.gds"   # a kit cell posing as ours, in build/
    copy.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(kit.cell("sg13g2_inv_1").cell_index())
    kit.write(str(copy), opts)
    res = novelty.check("sg13g2_inv_1", copy)
    assert not res.novel and "sg13g2_inv_1" in res.equal_to
