"""Build one cell's generated views into build/: GDS, CDL, SPICE, sticks text.

Every file is written whole or not at all (temp file, then rename), so a failing
stage leaves nothing half-written behind.
"""
import os
from dataclasses import dataclass
from pathlib import Path

from .cells import describe
from .fileio import write_layout
from .netlist import write_views

REPO = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("SEL_WEAVE_BUILD", REPO / "build"))


@dataclass(frozen=True)
class CellBuild:
    name: str
    gds: Path
    cdl: Path
    spice: Path
    sticks: Path
    width_sites: int


def paths(name: str, build=None) -> dict:
    b = Path(build or BUILD)
    return {"gds": b / "gds" / f"{name}.gds", "cdl": b / "netlist" / f"{name}.cdl",
            "spice": b / "netlist" / f"{name}.spice", "sticks": b / "sticks" / f"{name}.txt"}


def build_cell(name: str, build=None) -> CellBuild:
    """Describe, netlist and compact a cell. Raises a SelWeaveError on bad input; the
    layout is checked for shorts before any file is written."""
    spec = describe(name)
    p = paths(name, build)
    from .compact.compactor import Compactor
    comp = Compactor(spec)
    layout = comp.build()                      # raises before anything is written
    for key in ("gds", "sticks"):
        p[key].parent.mkdir(parents=True, exist_ok=True)
    write_layout(layout, p["gds"])
    write_views(spec.circuit, p["cdl"].parent)
    tmp = str(p["sticks"]) + ".tmp"
    with open(tmp, "w") as f:
        f.write(spec.sticks.render())
    os.replace(tmp, p["sticks"])
    from .tech import load
    return CellBuild(name, p["gds"], p["cdl"], p["spice"], p["sticks"], comp.width // load().site_width)
