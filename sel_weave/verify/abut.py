"""Abutment array: our cells beside themselves, mirrored, and between kit cells, in two
rows sharing the VDD rail (second row flipped), checked by the kit's DRC.

The kit's cells are read from the kit's GDS at build time into build/ only.
"""
from pathlib import Path

import klayout.db as kdb

from .. import tech as techmod
from .kit import kit_root

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_mux2_1")
TOP = "sw_abut_array"


def build_array(gds_by_cell: dict, out: Path) -> Path:
    """One GDS with two rows: per cell  inv | cell | cell | mirrored cell | fill | mux2 |
    mirrored cell | inv ..."""
    t = techmod.load()
    ly = kdb.Layout()
    ly.dbu = 1.0 / t.dbu
    ly.read(str(kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    for gds in gds_by_cell.values():
        ly.read(str(gds))
    top = ly.create_cell(TOP)
    bnd_li = ly.layer(*t.layer("prBoundary", "boundary"))

    def width(cell):
        return cell.bbox_per_layer(bnd_li).width()

    seq = []
    for name in sorted(gds_by_cell):
        seq += [("sg13g2_inv_1", False), (name, False), (name, False), (name, True),
                ("sg13g2_fill_1", False), ("sg13g2_mux2_1", False), (name, True)]
    seq.append(("sg13g2_inv_1", False))
    H = t.row_height
    for row in (0, 1):
        x = 0
        for name, mirror in seq:
            cell = ly.cell(name)
            if cell is None:
                raise FileNotFoundError(f"cell {name} not in the array's sources")
            w = width(cell)
            if row == 0:   # mirror about the cell's vertical axis keeps it on its site
                tr = kdb.Trans(kdb.Trans.M90, x + w, 0) if mirror else kdb.Trans(x, 0)
            else:          # flipped row above: VDD rails meet at y = H
                tr = kdb.Trans(kdb.Trans.R180, x + w, 2 * H) if mirror else kdb.Trans(kdb.Trans.M0, x, 2 * H)
            top.insert(kdb.CellInstArray(cell.cell_index(), tr))
            x += w
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(top.cell_index())
    ly.write(str(tmp), opts)
    tmp.replace(out)
    return out
