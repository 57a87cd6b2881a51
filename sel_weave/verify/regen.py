"""Both committed Liberty files regenerated whole and compared with libs/ byte for byte.

    python -m sel_weave.verify.regen [--corner typ|slow ...] [--jobs N] [--out DIR]

Every release cell is built, extracted (Magic) and characterized again at each corner, as
`make views` does, and the text must equal the committed file's, byte for byte: every entry
of every cell, not a sample. When it does not, `differences` says where, per cell: the first
item that differs, by its group path (pin, timing or power group with its related pin, when
and timing type, table) and, in a table, the row and column, with both values. CI runs this
(tests/test_liberty.py); `make liberty-regen` is the same command.
"""
import argparse
import sys
from pathlib import Path
from typing import List, Optional, Sequence

from .. import SelWeaveError
from ..views import libread

REPO = Path(__file__).resolve().parents[2]
COMMITTED = {"typ": REPO / "libs" / "sel_weave_typ_1p20V_25C.lib",
             "slow": REPO / "libs" / "sel_weave_slow_1p08V_125C.lib"}


class RegenError(SelWeaveError):
    """A regeneration that could not run."""


def characterize(corner: str, workdir: Path, jobs: Optional[int] = None, cells: Optional[Sequence[str]] = None,
                 timing: Optional[dict] = None, progress: bool = False):
    """The characterization (LibraryData) of `cells` (default: the release) at `corner`, now,
    on fresh extractions in workdir, as `make views` runs it."""
    from ..cells import RELEASE
    from ..characterize.extracted import characterize_extracted
    if corner not in COMMITTED:
        raise RegenError(f"unknown corner '{corner}' (known: {', '.join(COMMITTED)})")
    return characterize_extracted(list(cells or RELEASE), corner, Path(workdir) / f"pex_{corner}", jobs=jobs,
                                  progress=progress, timing=timing)


def regenerate(corner: str, workdir: Path, jobs: Optional[int] = None, cells: Optional[Sequence[str]] = None,
               timing: Optional[dict] = None, progress: bool = False) -> str:
    """The Liberty text of `cells` characterized now at `corner` (characterize), as `make views`
    writes it."""
    from ..views.liberty import render
    return render(characterize(corner, workdir, jobs, cells, timing, progress), corner)


def _label(g: libread.Group) -> str:
    """A group as a reader finds it: type, name, and what tells it from its siblings."""
    keys = [f"{k} {g.attr(k)}" for k in ("related_pin", "when", "timing_type") if g.attr(k) is not None]
    return f"{g.type}({g.name})" + (f" [{', '.join(keys)}]" if keys else "")


def _first(a: libread.Group, b: libread.Group, path: List[str]) -> Optional[str]:
    """The first item of group `a` (committed) that differs from `b` (regenerated)."""
    ia, ib = a.items, b.items
    for x, y in zip(ia, ib):
        if x == y:
            continue
        if x[0] == "group" and y[0] == "group" and (x[1].type, x[1].args) == (y[1].type, y[1].args):
            found = _first(x[1], y[1], path + [_label(x[1])])
            if found:
                return found
            continue
        where = " / ".join(path)
        if x[0] == "complex" and y[0] == "complex" and x[1] == y[1] == "values":
            ra, rb = (libread.values(libread.Group("table", [], [it])) for it in (x, y))
            for r, (row_a, row_b) in enumerate(zip(ra, rb)):
                for col, (u, v) in enumerate(zip(row_a, row_b)):
                    if u != v:
                        return f"{where} / values[{r}][{col}]: committed {u:g}, regenerated {v:g}"
            return f"{where} / values: committed {x[2]}, regenerated {y[2]}"
        return f"{where}: committed {_show(x)}, regenerated {_show(y)}"
    if len(ia) != len(ib):
        return f"{' / '.join(path)}: committed has {len(ia)} items, regenerated {len(ib)}"
    return None


def _show(item) -> str:
    if item[0] == "group":
        return _label(item[1])
    if item[0] == "attr":
        return f"{item[1]} : {item[2]}"
    return f"{item[1]} ({', '.join(item[2])})"


def differences(fresh: str, committed: str, limit: int = 20) -> List[str]:
    """Where the regenerated text differs from the committed: one line per cell that differs
    (its first differing item), the header or the library's other groups, at most `limit`;
    [] when the texts are equal byte for byte."""
    from ..fileio import first_difference
    if fresh == committed:
        return []
    try:
        a, b = libread.parse_text(committed, "committed"), libread.parse_text(fresh, "regenerated")
    except libread.LibertyError as e:
        return [f"text: {first_difference(committed.encode(), fresh.encode())} ({e})"]
    out = []
    cells_a = {g.name: g for g in a.groups("cell")}
    cells_b = {g.name: g for g in b.groups("cell")}
    for name in sorted(set(cells_a) ^ set(cells_b)):
        out.append(f"cell {name}: only in the {'committed' if name in cells_a else 'regenerated'} file")
    for name, ga in cells_a.items():
        gb = cells_b.get(name)
        if gb is not None:
            found = _first(ga, gb, [f"cell {name}"])
            if found:
                out.append(found)
    rest_a = libread.Group(a.type, a.args, [i for i in a.items if not (i[0] == "group" and i[1].type == "cell")])
    rest_b = libread.Group(b.type, b.args, [i for i in b.items if not (i[0] == "group" and i[1].type == "cell")])
    found = _first(rest_a, rest_b, ["library"])
    if found:
        out.append(found)
    if not out:     # equal as Liberty, different as text (comments, spacing)
        out.append(f"text: {first_difference(committed.encode(), fresh.encode())}")
    return out[:limit]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sel_weave.verify.regen",
                                 description="Regenerate the committed Liberty files whole and compare byte for byte.")
    ap.add_argument("--corner", action="append", choices=sorted(COMMITTED),
                    help="corner to regenerate (repeatable; default: every committed file)")
    ap.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: half the cores)")
    ap.add_argument("--out", default=str(REPO / "build" / "liberty-regen"),
                    help="folder for the extractions and the regenerated files")
    a = ap.parse_args(argv)
    out = Path(a.out)
    bad = 0
    try:
        for corner in a.corner or list(COMMITTED):
            timing: dict = {}
            text = regenerate(corner, out, jobs=a.jobs, timing=timing, progress=True)
            path = out / COMMITTED[corner].name
            out.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            diffs = differences(text, COMMITTED[corner].read_text())
            print(f"{corner}: {path} {'equals' if not diffs else 'DIFFERS FROM'} {COMMITTED[corner]} "
                  f"({timing['wall']:.0f} s wall, {sum(timing['cpu'].values()):.0f} ngspice CPU-s)")
            for d in diffs:
                print(f"  {d}")
            bad += bool(diffs)
    except SelWeaveError as e:
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
