"""Abutment array: our cells beside themselves, mirrored, and between kit cells, in two
rows sharing the VDD rail (second row flipped), checked by the kit's DRC.

The kit's cells are read from the kit's GDS at build time into build/ only.
"""
from pathlib import Path

import klayout.db as kdb

from .. import SelWeaveError
from .. import tech as techmod
from ..fileio import write_layout
from .kit import kit_root

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_mux2_1")
TOP = "sw_abut_array"


class AbutError(SelWeaveError):
    """The array cannot be built or read (a cell or its prBoundary missing)."""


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
                sources = ", ".join(str(g) for g in gds_by_cell.values())
                raise AbutError(f"cell {name} not in the array's sources (kit GDS, {sources})")
            w = width(cell)
            if row == 0:   # mirror about the cell's vertical axis keeps it on its site
                tr = kdb.Trans(kdb.Trans.M90, x + w, 0) if mirror else kdb.Trans(x, 0)
            else:          # flipped row above: VDD rails meet at y = H
                tr = kdb.Trans(kdb.Trans.R180, x + w, 2 * H) if mirror else kdb.Trans(kdb.Trans.M0, x, 2 * H)
            top.insert(kdb.CellInstArray(cell.cell_index(), tr))
            x += w
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(top.cell_index())
    opts.gds2_write_timestamps = False      # the same cells give the same bytes
    return write_layout(ly, out, opts)


def _row_boxes(gds: Path, top: str):
    """{(bottom, top): [(left, right, cell name)]}: every instance's prBoundary in the
    array's frame, grouped by row."""
    t = techmod.load()
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise AbutError(f"{gds} has no cell {top}")
    bnd_li = ly.layer(*t.layer("prBoundary", "boundary"))
    rows = {}
    for inst in cell.each_inst():
        child = inst.cell
        box = child.bbox_per_layer(bnd_li)
        if box.empty():
            raise AbutError(f"{gds}: instance of {child.name} has no prBoundary")
        b = box.transformed(inst.cplx_trans)
        rows.setdefault((b.bottom, b.top), []).append((b.left, b.right, child.name))
    return {k: sorted(v) for k, v in sorted(rows.items())}


def boundary_problems(gds: Path, top: str = TOP) -> list:
    """Where neighbouring cells of the array do not meet exactly (empty list = they all
    do): in each row every prBoundary must start where its left neighbour's ends (no
    overlap, no gap), and each row must sit on the row below. A cell pushed a grid step
    into its neighbour is legal geometry to the DRC wherever the shapes near the edge
    merge; this compares the boxes themselves."""
    t = techmod.load()
    um = lambda v: f"{v / t.dbu:.3f} um"
    rows = _row_boxes(gds, top)
    problems = []
    for r, boxes in enumerate(rows.values()):
        for k, ((_, end, a), (start, _, b)) in enumerate(zip(boxes, boxes[1:])):
            if start < end:
                problems.append(f"row {r}: {b} (place {k + 1}) overlaps {a} (place {k}) "
                                f"by {um(end - start)}")
            elif start > end:
                problems.append(f"row {r}: {b} (place {k + 1}) leaves a gap of "
                                f"{um(start - end)} after {a} (place {k})")
    keys = list(rows)
    for (b0, t0), (b1, t1) in zip(keys, keys[1:]):
        if b1 != t0:
            problems.append(f"rows at y {um(b0)}..{um(t0)} and {um(b1)}..{um(t1)} do not meet")
    return problems
