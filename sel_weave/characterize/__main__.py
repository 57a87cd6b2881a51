"""python -m sel_weave.characterize --corner typ|slow --out PATH [--jobs N] [--extracted] [--resume]
                                   [--netlist CELL=PATH ...] [cells...]   (default: RELEASE)

--extracted characterizes each cell on its Magic extraction (build/pex/CELL, ext2spice
cthresh 0) of the freshly built layout, as the kit's own Liberty includes parasitics."""
import argparse
import sys
import time

from .. import SelWeaveError


def main(argv=None) -> int:
    from ..cells import RELEASE
    from ..views.liberty import write_liberty
    from . import CORNERS, characterize, default_jobs
    from .extracted import characterize_extracted
    ap = argparse.ArgumentParser(prog="python -m sel_weave.characterize",
                                 description="Characterize cells on ngspice and write a Liberty file.")
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--out", required=True, help="Liberty file to write")
    ap.add_argument("--jobs", type=int, default=None,
                    help=f"parallel ngspice workers (default {default_jobs()}: half the cores)")
    ap.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                    help="use this SPICE netlist for CELL instead of its schematic (repeatable)")
    ap.add_argument("--extracted", action="store_true",
                    help="characterize every cell on its Magic extraction (default: schematic)")
    ap.add_argument("--resume", action="store_true",
                    help="keep each job's result in <build>/char-cache and reuse it: an interrupted "
                         "run restarts where it stopped (keys: job, netlist text, bench source)")
    ap.add_argument("cells", nargs="*", help="cell names (default: the release list)")
    a = ap.parse_args(argv)
    netlists = {}
    for item in a.netlist:
        cell, sep, path = item.partition("=")
        if not sep or not cell or not path:
            ap.error(f"--netlist wants CELL=PATH, got '{item}'")
        netlists[cell] = path
    cells = a.cells or list(RELEASE)
    t0 = time.monotonic()
    try:
        from ..build import BUILD
        cache = BUILD / "char-cache" / a.corner if a.resume else None
        if a.extracted:   # one folder per corner: two corners may run at once
            data = characterize_extracted(cells, a.corner, BUILD / "pex" / f"char_{a.corner}", jobs=a.jobs,
                                          netlists=netlists, cache_dir=cache)
        else:
            data = characterize(cells, a.corner, netlists=netlists, jobs=a.jobs, cache_dir=cache)
        out = write_liberty(data, a.corner, a.out)
    except SelWeaveError as e:
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {len(cells)} cells, corner {a.corner}, {time.monotonic() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
