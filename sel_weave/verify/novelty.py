"""Novelty: no cell of ours equals a kit cell. A KLayout XOR of Activ, GatPoly and
Metal1 against every kit cell of the same width (as drawn and mirrored) must leave
something on at least one layer."""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech as techmod
from .kit import kit_root

LAYERS = ("Activ", "GatPoly", "Metal1")


@dataclass
class NoveltyResult:
    cell: str
    compared: list            # kit cells of the same width
    equal_to: list            # kit cells whose XOR was empty on every layer
    min_xor_area_um2: float   # smallest total XOR area over the comparisons

    @property
    def novel(self) -> bool:
        return not self.equal_to


def _regions(layout, cell, t):
    return {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*t.layer(name)))).merged()
            for name in LAYERS}


def check(name: str, gds: Path) -> NoveltyResult:
    t = techmod.load()
    kit = kdb.Layout()
    kit.read(str(kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"))
    ours = kdb.Layout()
    ours.read(str(gds))
    bnd = lambda ly, c: c.bbox_per_layer(ly.layer(*t.layer("prBoundary", "boundary")))
    ocell = ours.cell(name)
    width = bnd(ours, ocell).width()
    mine = _regions(ours, ocell, t)
    mirrored = {k: r.transformed(kdb.Trans(kdb.Trans.M90, width, 0)) for k, r in mine.items()}
    compared, equal, best = [], [], None
    for kc in kit.each_cell():
        b = bnd(kit, kc)
        if b.empty() or b.width() != width or b.height() != t.row_height:
            continue
        compared.append(kc.name)
        theirs = _regions(kit, kc, t)
        for variant in (mine, mirrored):
            area = sum((variant[k] ^ theirs[k]).area() for k in LAYERS) / t.dbu ** 2
            best = area if best is None else min(best, area)
            if area == 0:
                equal.append(kc.name)
    return NoveltyResult(name, sorted(compared), sorted(set(equal)), best if best is not None else float("nan"))
