"""Liberty cell footprints: cells under one footprint must be the same cell to a netlist.

A resizer that matches footprints (OpenROAD's repair_design and repair_timing with
-match_cell_footprint, ORFS's MATCH_CELL_FOOTPRINT) puts any cell of a footprint where another
of it was. So two cells may share a footprint only where they have the same pins and the same
function. This check reads the Liberty files as a timer does, apart from the characterizer that
writes them (it shares only the Liberty group tree, sel_weave.views.libread, and the boolean
reader of sel_weave.verify.specify):

* a cell's face: its pins (name and direction), its pg_pins (name and pg_type), and for each
  output the value in every state of the inputs, `Z` where its `three_state` holds and else its
  `function` (so `(A0&!S)|(A1&S)` and `(S&A1)|(!S&A0)` are one function, `!A` under
  `three_state : "TE_B"` and under `"!TE"` are two, and pins named alike but of another
  direction differ);
* in each corner, our file and the kit's file loaded with it (the flow spec's corners): a
  footprint that holds one of our cells holds cells of one face only. Every one of our cells
  under a footprint with another face is a finding, naming the cells of the other faces and
  where they differ (the kit's cells are read only where they share a footprint with ours);
* one footprint per function, as README states: two of our cells with one face carry one
  footprint (else the drives and styles of a function do not swap);
* every cell of ours has a footprint, the same one and the same face in every corner's file,
  and is in every corner's file.

Anything it cannot read (a file, a function or three_state it cannot parse, an output with no
function, a pin of no direction, a bus) is a finding, never a pass.

    res = check()                                  # the flow spec's corners
    res = check([(Path("copy.lib"), None)])        # one file, no kit file beside it
    res.ok, res.failures(), res.named

python -m sel_weave.verify.footprint [--liberty FILE ... [--kit FILE ...]]
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .. import SelWeaveError
from ..views import libread
from .specify import Unreadable, condition, states

REPO = Path(__file__).resolve().parents[2]

Face = Tuple[tuple, tuple, tuple]      # (pins, pg_pins, ((output, values), ...))


@dataclass
class Finding:
    cell: Optional[str]                 # our cell it names (None: a file)
    text: str

    def __str__(self):
        return self.text


@dataclass
class Result:
    corners: List[Tuple[Path, Optional[Path]]]
    cells: int = 0                      # our cells judged (distinct names)
    footprints: Dict[str, str] = field(default_factory=dict)    # our cell -> footprint (first file)
    findings: List[Finding] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.cells > 0 and not self.findings

    @property
    def named(self) -> set:
        return {f.cell for f in self.findings if f.cell}

    def failures(self) -> List[str]:
        out = [f.text for f in self.findings]
        if not self.cells and not out:
            out.append("no cell of ours read")
        return out


def _pins(cg) -> Tuple[tuple, tuple]:
    if cg.groups("bus") or cg.groups("bundle"):
        raise Unreadable("has a bus or bundle, which this check does not read")
    pins = []
    for pg in cg.groups("pin"):
        d = pg.attr("direction")
        if d not in ("input", "output", "inout", "internal"):
            raise Unreadable(f"pin {pg.name}: direction {d!r}")
        pins.append((pg.name, d))
    if len({p for p, _ in pins}) != len(pins):
        raise Unreadable("a pin stated twice")
    pgs = tuple(sorted((g.name, g.attr("pg_type") or "") for g in cg.groups("pg_pin")))
    return tuple(sorted(pins)), pgs


def face(cg) -> Face:
    """The cell as a netlist sees it; Unreadable where the group does not say."""
    pins, pgs = _pins(cg)
    inputs = [p for p, d in pins if d in ("input", "inout")]
    outs = []
    for pg in cg.groups("pin"):
        if pg.attr("direction") not in ("output", "inout"):
            continue
        fn, tri = pg.attr("function"), pg.attr("three_state")
        if fn is None:
            raise Unreadable(f"output {pg.name} has no function")
        f = condition(fn, inputs)
        t = condition(tri, inputs) if tri is not None else None
        outs.append((pg.name, tuple("Z" if t and t(s) else int(f(s)) for s in states(inputs))))
    if not outs:
        raise Unreadable("no output")
    return pins, pgs, tuple(sorted(outs))


def _show(cg, pin: str) -> str:
    g = cg.group("pin", pin)
    tri = g.attr("three_state")
    return f"{pin} = {g.attr('function')}" + (f", Z where {tri}" if tri is not None else "")


def difference(a_cg, a: Face, b_cg, b: Face) -> str:
    """Where face `a` (of a_cg) differs from `b` (of b_cg), first difference only."""
    if a[0] != b[0]:
        def txt(pins):
            return " ".join(f"{p}:{d}" for p, d in pins)
        return f"pins {txt(a[0])} against {txt(b[0])}"
    if a[1] != b[1]:
        return f"pg_pins {' '.join(f'{p}:{t}' for p, t in a[1])} against {' '.join(f'{p}:{t}' for p, t in b[1])}"
    inputs = [p for p, d in a[0] if d in ("input", "inout")]
    for (pin, va), (_, vb) in zip(a[2], b[2]):
        for s, x, y in zip(states(inputs), va, vb):
            if x != y:
                st = " ".join(f"{k}={v}" for k, v in s.items())
                return (f"{_show(a_cg, pin)} against {_show(b_cg, pin)}: in state {st} "
                        f"{pin} is {x}, not {y}")
    return "faces differ"          # not reached: equal pins and outputs make equal faces


def _read(path: Path, res: Result, what: str):
    try:
        return libread.parse_file(path)
    except libread.LibertyError as e:
        res.findings.append(Finding(None, f"{what}: {str(e).splitlines()[0]}"))
    return None


def judge_corner(ours, kit, res: Result, ours_name: str, kit_name: str) -> Dict[str, Tuple[str, Face]]:
    """One corner: our cells' footprints against every cell loaded with them.
    Returns {our cell: (footprint, face)} for the cross-corner comparison."""
    mine: Dict[str, Tuple[str, Face]] = {}
    groups: Dict[str, list] = {}          # footprint -> [(name, cg, ours?)]
    for cg in ours.groups("cell"):
        fp = cg.attr("cell_footprint")
        if not fp:
            res.findings.append(Finding(cg.name, f"{cg.name}: no cell_footprint in {ours_name}"))
            continue
        groups.setdefault(fp, []).append((cg.name, cg, True))
    if kit is not None:
        for cg in kit.groups("cell"):
            fp = cg.attr("cell_footprint")
            if fp in groups:
                groups[fp].append((cg.name, cg, False))
    for fp, members in groups.items():
        faces = []
        for name, cg, is_ours in members:
            try:
                faces.append(face(cg))
            except Unreadable as e:
                faces.append(None)
                where = ours_name if is_ours else kit_name
                res.findings.append(Finding(name if is_ours else None,
                                            f"{name} ({where}, cell_footprint \"{fp}\"): {e}"))
        for (name, cg, is_ours), fc in zip(members, faces):
            if not is_ours or fc is None:
                continue
            mine[name] = (fp, fc)
            others = [(n, c, f) for (n, c, _), f in zip(members, faces) if f is not None and f != fc]
            if others:
                n0, c0, f0 = others[0]
                res.findings.append(Finding(
                    name, f"{name}: cell_footprint \"{fp}\" in {ours_name} is shared with "
                          f"{', '.join(n for n, _, _ in others)} of another function or pins, which a "
                          f"resizer matching footprints may put in its place: "
                          f"{difference(cg, fc, c0, f0)} ({n0})"))
    by_face: Dict[Face, Dict[str, List[str]]] = {}
    for name, (fp, fc) in mine.items():
        by_face.setdefault(fc, {}).setdefault(fp, []).append(name)
    for fc, fps in by_face.items():
        if len(fps) > 1:
            text = "; ".join(f"\"{fp}\": {', '.join(ns)}" for fp, ns in sorted(fps.items()))
            for ns in fps.values():
                for n in ns:
                    res.findings.append(Finding(
                        n, f"{n}: one function under {len(fps)} footprints in {ours_name} (one per "
                           f"function, or its drives and styles do not swap): {text}"))
    return mine


def check(corners: Optional[Sequence[Tuple[Path, Optional[Path]]]] = None) -> Result:
    """Each (our Liberty, the kit Liberty loaded with it or None) of `corners` (default: the
    flow spec's corners)."""
    res = Result([])
    if corners is None:
        try:
            corners = spec_corners()
        except SelWeaveError as e:       # a spec or kit file not found: the check cannot run
            res.findings.append(Finding(None, f"cannot find the corners' Liberty files: {e}"))
            return res
    res.corners = [(Path(o), Path(k) if k else None) for o, k in corners]
    per_file: List[Tuple[str, set, Dict[str, Tuple[str, Face]]]] = []
    for ours_path, kit_path in res.corners:
        ours = _read(ours_path, res, "our Liberty")
        kit = _read(kit_path, res, "the kit's Liberty") if kit_path else None
        if ours is None or (kit_path and kit is None):
            continue
        names = {c.name for c in ours.groups("cell")}
        mine = judge_corner(ours, kit, res, ours_path.name, kit_path.name if kit_path else "")
        per_file.append((ours_path.name, names, mine))
        for n, (fp, _) in mine.items():
            res.footprints.setdefault(n, fp)
    every = set().union(*(names for _, names, _ in per_file)) if per_file else set()
    res.cells = len(every)
    for n in sorted(every):
        missing = [f for f, names, _ in per_file if n not in names]
        if missing:
            res.findings.append(Finding(n, f"{n}: not in {', '.join(missing)}"))
        seen = [(f, mine[n]) for f, _, mine in per_file if n in mine]
        for (f0, (fp0, fc0)), (f1, (fp1, fc1)) in zip(seen, seen[1:]):
            if fp0 != fp1:
                res.findings.append(Finding(n, f"{n}: cell_footprint \"{fp0}\" in {f0}, \"{fp1}\" in {f1}"))
            elif fc0 != fc1:
                res.findings.append(Finding(n, f"{n}: another function or pins in {f1} than in {f0}"))
    return res


def spec_corners() -> List[Tuple[Path, Path]]:
    """(our Liberty, the kit's) of every corner of the flow spec: the files a block loads together."""
    from ..flow.checks import corner_liberty
    from ..flow.spec import load
    out = []
    for c in load().corners.values():
        kit, ours = corner_liberty(c)
        out.append((ours, kit))
    return out


def report(res: Result) -> str:
    lines = [f"corner: {o}" + (f" with {k}" if k else " alone") for o, k in res.corners]
    lines += [f"FAIL {f}" for f in res.failures()]
    fps = sorted(set(res.footprints.values()))
    lines.append(f"{res.cells} cells of ours judged under {len(fps)} footprints "
                 f"({', '.join(fps)}); {len(res.findings)} findings: " + ("ok" if res.ok else "FAIL"))
    return "\n".join(lines)


def parse_args(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--liberty", type=Path, action="append", default=[],
                    help="our Liberty file, one per corner (default: the flow spec's corners)")
    ap.add_argument("--kit", type=Path, action="append", default=[],
                    help="the kit Liberty loaded with the --liberty of the same place (none: alone)")
    return ap.parse_args(argv)


def main(argv=None) -> int:
    args = parse_args(argv)
    if args.kit and len(args.kit) != len(args.liberty):
        print(f"error: {len(args.kit)} --kit files for {len(args.liberty)} --liberty files "
              f"(one each, or none)", file=sys.stderr)
        return 2
    corners = None
    if args.liberty:
        corners = list(zip(args.liberty, args.kit or [None] * len(args.liberty)))
    res = check(corners)
    print(report(res))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
