"""The novelty check at its edge: a kit cell copied under one of our names (into build/ only,
read from the kit GDS at run time, never committed) is found EQUAL to its kit original; the
same copy with ONE shape moved by one grid step (0.005 um) on Activ, GatPoly or Metal1 is
found novel. (That no cell of ours equals a kit cell is asserted on the sign-off report,
test_signoff_cells.)"""
import random
from pathlib import Path

import klayout.db as kdb
import pytest

from sel_weave import tech
from sel_weave.verify import novelty
from sel_weave.verify.damage import grid_step
from sel_weave.verify.kit import kit_root

WORK = Path(__file__).resolve().parents[1] / "build" / "damage_test" / "novelty"
KIT_CELL = "sg13g2_inv_1"
OURS = "sw_kitcopy_inv_1"          # the kit cell posing as ours
SEED = 1729


def _kit_copy():
    """(layout, cell): the kit cell from the kit GDS, renamed as ours."""
    kit = kdb.Layout()
    kit.read(str(kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    cell = kit.cell(KIT_CELL)
    assert cell is not None, f"the kit GDS has no {KIT_CELL}"
    cell.name = OURS
    return kit, cell


def _write(ly, cell, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(cell.cell_index())
    ly.write(str(path), opts)
    return path


def _regions(gds: Path):
    t = tech.load()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(OURS)
    return {name: kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer(name)))).merged()
            for name in novelty.LAYERS}


def _moved_copy(path: Path):
    """The copy with one shape (drawn by SEED among those whose move changes its layer) moved
    one grid step in x; (gds, layer, shape box)."""
    t = tech.load()
    ly, cell = _kit_copy()
    shapes = []
    for name in novelty.LAYERS:
        li = ly.layer(*t.layer(name))
        shapes += [(name, li, s) for s in cell.shapes(li).each() if s.is_box() or s.is_polygon()]
    rng = random.Random(f"{SEED}:novelty")
    rng.shuffle(shapes)
    for name, li, shape in shapes:
        before = kdb.Region(cell.begin_shapes_rec(li)).merged()
        box = shape.bbox()
        shape.transform(kdb.Trans(grid_step(), 0))
        if not (kdb.Region(cell.begin_shapes_rec(li)).merged() ^ before).is_empty():
            return _write(ly, cell, path), name, box
        shape.transform(kdb.Trans(-grid_step(), 0))
    raise AssertionError(f"no shape of {KIT_CELL} changes its layer when moved")


@pytest.fixture(scope="module")
def copies():
    ly, cell = _kit_copy()
    same = _write(ly, cell, WORK / "kit_inv_1_as_ours.gds")
    moved, layer, box = _moved_copy(WORK / "kit_inv_1_one_shape_moved.gds")
    return same, moved, layer, box


def test_kit_copy_is_found_equal(copies):
    same, _, _, _ = copies
    res = novelty.check(OURS, same)
    assert KIT_CELL in res.compared
    assert not res.novel and KIT_CELL in res.equal_to, res
    assert res.min_xor_area_um2 == 0


def test_one_shape_moved_one_grid_step_is_novel(copies):
    same, moved, layer, box = copies
    # the damage, measured back: one layer differs from the exact copy, the others not
    a, b = _regions(same), _regions(moved)
    differ = [name for name in novelty.LAYERS if not (a[name] ^ b[name]).is_empty()]
    assert differ == [layer], (differ, layer, box)
    res = novelty.check(OURS, moved)
    assert KIT_CELL in res.compared
    assert res.novel and res.equal_to == [], res
    # the XOR against the kit original: the moved shape's two slivers, at most 2 x 5 nm x its height
    dbu = tech.load().dbu
    assert 0 < res.min_xor_area_um2 <= 2 * grid_step() * box.height() / dbu ** 2, res
