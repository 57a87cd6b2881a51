"""Many layouts through ONE kit DRC run and ONE kit LVS run: a sign-off whose cost grows
with the layout, not with the number of deck start-ups.

The kit's DRC costs about as much for one lone cell as for the whole library (measured here:
about 9 CPU-s either way, unsplit): the deck's start-up, deriving the kit's layers, is nearly
all of it; the kit LVS likewise (about 4 s a run). So every layout to be checked (the release
cells, the abutment rows, damaged copies) is copied into one GDS, each as its own cell under a
name of its own, placed apart on a grid:

* DRC: top `sw_library_drc`, the kit's full deck (`run_drc.py --no_density`) flat and
  unsplit (`--mp=1`: one KLayout process for the tables and one for the maximal deck; split
  in its 38 table decks it costs ten times the CPU, 90 CPU-s, and is slower on 8 cores
  too). Each marker is given to the layout whose bounding box holds it; a marker in no box,
  or in two, fails the run.
* LVS: top `sw_library_lvs`, one instance of each layout that has a netlist, and in the top
  a copy of each of the cell's own labels named `<name>_<pin>` (without a connection to the
  parent a subcell's nets are not pins, and its circuit could not be compared). The
  schematic instantiates each cell's Hdl21 CDL under the same names, its ports given in the
  order of the cell's DESCRIPTION (the Verilog port list, then VDD VSS), never in the CDL
  header's own: a `.subckt` line with two ports exchanged connects the wrong top nets and
  fails (matched by name alone, as in a one-cell run, it would pass). The kit LVS (deep)
  compares circuit by circuit: one verdict per layout from the cross-reference.

Layouts sit `spacing()` apart: farther than the longest reach of any rule on the layers our
cells draw (LU.a / LU.b: an Activ needs a tie within 20 um), so no cell's shapes can satisfy
or break a rule of another's.
"""
import re
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

import klayout.db as kdb

from .. import SelWeaveError
from .. import tech as techmod
from ..fileio import write_atomic, write_layout
from .drc import DrcResult, markers, run_drc
from .lvs import LvsResult, circuit_verdicts, run_lvs

DRC_TOP = "sw_library_drc"
LVS_TOP = "sw_library_lvs"
SUBSTRATE_PIN = "VSS"     # every cell's VSS is its substrate tie: one p-substrate joins them
COLUMNS = 8               # layouts per grid row


class LibraryError(SelWeaveError):
    """The library layout cannot be made (a name twice, a cell missing from its GDS, a
    netlist without that cell) or a kit report cannot be attributed to its layouts."""


@dataclass(frozen=True)
class Entry:
    """One layout to check. `name` is its cell name in the library (unique): a release cell
    under its own name, a copy under a name of its own (e.g. 'sw_mux2_cm_2__m1_space')."""
    name: str
    gds: Path
    cell: str                       # its top cell in `gds`
    cdl: Optional[Path] = None      # the netlist to compare with (LVS); None: DRC only
    drc: bool = True


@dataclass
class Library:
    gds: Path
    cdl: Optional[Path]
    entries: List[Entry]
    boxes: Dict[str, kdb.Box]       # every layout's bounding box in the tops' frame (dbu)


@dataclass
class LibraryDrc:
    cells: Dict[str, DrcResult]     # per layout placed in the DRC top
    unattributed: List[str]         # markers in no layout's box or in two ("rule at x,y")
    report: Path
    log: Path
    seconds: float

    @property
    def ok(self) -> bool:
        return not self.unattributed


@dataclass
class LibraryLvs:
    cells: Dict[str, LvsResult]     # per layout with a netlist
    top_ok: bool                    # the library top has no finding that is not a layout's
    top_detail: str
    lvsdb: Path
    log: Path
    seconds: float


@dataclass
class LibraryRun:
    library: Library
    drc: Optional[LibraryDrc] = None
    lvs: Optional[LibraryLvs] = None
    seconds: Dict[str, float] = field(default_factory=dict)


def spacing() -> int:
    """The gap between two layouts (dbu): the longest reach among the kit's rules on the
    layers our cells draw (LU.a, LU.b), plus one row height, on the site grid."""
    t = techmod.load()
    reach = max(t.rule("LU.a"), t.rule("LU.b")) + t.row_height
    return -(-reach // t.site_width) * t.site_width


def _text_layers(t) -> List[Tuple[int, int]]:
    return [tuple(p["text"]) for p in t.data["layers"].values() if "text" in p]


def _top_net(name: str, pin: str) -> str:
    """The library top's net on a layout's pin: '<name>_<pin>', the substrate pin VSS
    shared (the substrate joins them in the layout)."""
    return SUBSTRATE_PIN if pin.upper() == SUBSTRATE_PIN else f"{name}_{pin}"


def _subckt_renamed(cdl: Path, cell: str, name: str) -> Tuple[str, List[str]]:
    """The CDL's one subcircuit, `cell`, renamed `name`; (text, its pins)."""
    text = cdl.read_text()
    heads = re.findall(r"^\.SUBCKT\s+(\S+)\s*(.*)$", text, re.M | re.I)
    if [h[0].upper() for h in heads] != [cell.upper()]:
        raise LibraryError(f"{cdl}: expected the one subcircuit {cell}, found "
                           f"{', '.join(h[0] for h in heads) or 'none'}")
    text = re.sub(rf"^(\.SUBCKT\s+){re.escape(heads[0][0])}(?=\s)", lambda m: m.group(1) + name,
                  text, count=1, flags=re.M | re.I)
    return text, heads[0][1].split()


def description_pins(cell: str) -> Tuple[str, ...]:
    """The cell's ports in its description's order (the Verilog module's, then VDD VSS): the
    order in which the LVS reference instantiates its CDL, never the CDL header's own."""
    from ..cells import describe
    try:
        return describe(cell).circuit.pins
    except SelWeaveError as e:
        raise LibraryError(f"{cell}: no description to take its pin order from ({e})") from None


def build_library(entries: Sequence[Entry], out_dir: Path) -> Library:
    """One GDS (two tops, DRC and LVS, the same placement) and the LVS netlist, written
    whole into out_dir. Raises LibraryError on a repeated name or a missing cell."""
    t = techmod.load()
    entries = list(entries)
    seen = Counter(e.name for e in entries)
    if twice := sorted(n for n, k in seen.items() if k > 1):
        raise LibraryError(f"library names used twice: {', '.join(twice)}")
    ly = kdb.Layout()
    ly.dbu = 1.0 / t.dbu
    drc_top, lvs_top = ly.create_cell(DRC_TOP), ly.create_cell(LVS_TOP)
    text_li = [ly.layer(*lt) for lt in _text_layers(t)]
    gap = spacing()
    boxes, x, y, row_h = {}, 0, 0, 0
    net_lines, calls = [f"* sel-weave library LVS netlist: {len(entries)} layouts", ""], []
    # Every layout's name first: a copied layout's own subcells (the kit cells of an array,
    # a cell of ours inside it) then take other names than the layouts'.
    cells = [ly.create_cell(e.name) for e in entries]
    for k, (e, cell) in enumerate(zip(entries, cells)):
        src = kdb.Layout()
        src.read(str(e.gds))
        sc = src.cell(e.cell)
        if sc is None:
            raise LibraryError(f"{e.gds} has no cell {e.cell}")
        cell.copy_tree(sc)
        b = cell.bbox()
        if k and k % COLUMNS == 0:
            x, y, row_h = 0, y + row_h + gap, 0
        tr = kdb.Trans(x - b.left, y - b.bottom)
        boxes[e.name] = b.transformed(tr)
        x, row_h = x + b.width() + gap, max(row_h, b.height())
        if e.drc:
            drc_top.insert(kdb.CellInstArray(cell.cell_index(), tr))
        if e.cdl is None:
            continue
        lvs_top.insert(kdb.CellInstArray(cell.cell_index(), tr))
        for li in text_li:
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                if it.shape().is_text():
                    txt = it.shape().text.transformed(kdb.ICplxTrans(tr) * it.trans())
                    txt.string = _top_net(e.name, txt.string)
                    lvs_top.shapes(li).insert(txt)
                it.next()
        text, header = _subckt_renamed(e.cdl, e.cell, e.name)
        pins = description_pins(e.cell)
        if len(header) != len(pins):
            raise LibraryError(f"{e.cdl}: .SUBCKT {e.cell} has {len(header)} ports, its description "
                               f"{len(pins)} ({' '.join(pins)})")
        net_lines.append(text.strip() + "\n")
        calls.append(f"X{e.name} " + " ".join(_top_net(e.name, p) for p in pins) + f" {e.name}")
    out_dir = Path(out_dir)
    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    gds = write_layout(ly, out_dir / "sw_library.gds", opts)
    cdl = None
    if calls:
        cdl = write_atomic(out_dir / "sw_library.cdl", "\n".join(
            net_lines + [f".SUBCKT {LVS_TOP}", *calls, ".ENDS", ""]))
    return Library(gds, cdl, entries, boxes)


_POINT = re.compile(r"(-?\d+(?:\.\d+)?(?:[eE]-?\d+)?),(-?\d+(?:\.\d+)?(?:[eE]-?\d+)?)")


def marker_box(value: str, dbu: int) -> Optional[kdb.Box]:
    """The bounding box (dbu) of a report value ('edge-pair: (x,y;x,y)|(x,y;x,y)',
    'polygon: (...)', 'box: (...)'), coordinates in um."""
    pts = [kdb.Point(round(float(a) * dbu), round(float(b) * dbu)) for a, b in _POINT.findall(value)]
    if not pts:
        return None
    box = kdb.Box()
    for p in pts:
        box += p
    return box


def attribute(lyrdb: Path, boxes: Dict[str, kdb.Box]) -> Tuple[Dict[str, Counter], List[str]]:
    """{layout: Counter(rule)} from a flat report over the library, and the markers held by
    no layout's box or by more than one."""
    t = techmod.load()
    per = {n: Counter() for n in boxes}
    lost = []
    for rule, value in markers(lyrdb):
        mb = marker_box(value, t.dbu)
        owners = [n for n, b in boxes.items() if mb is not None and b.contains(mb.p1) and b.contains(mb.p2)]
        if len(owners) == 1:
            per[owners[0]][rule] += 1
        else:
            where = f"{mb.center().x / t.dbu:.3f},{mb.center().y / t.dbu:.3f}" if mb else value
            lost.append(f"{rule} at {where} ({'in ' + ' and '.join(owners) if owners else 'in no layout'})")
    return per, lost


def run_library_drc(lib: Library, run_dir: Path) -> LibraryDrc:
    t0 = time.monotonic()
    r = run_drc(lib.gds, DRC_TOP, run_dir, mode="flat", parts=1)
    placed = {e.name: lib.boxes[e.name] for e in lib.entries if e.drc}
    per, lost = attribute(r.report, placed)
    cells = {n: DrcResult(n, sum(c.values()), dict(c), r.report, r.log) for n, c in per.items()}
    if sum(d.errors for d in cells.values()) + len(lost) != r.errors:
        raise LibraryError(f"{r.report}: {r.errors} markers, but {sum(d.errors for d in cells.values())} "
                           f"attributed and {len(lost)} unattributed")
    return LibraryDrc(cells, lost, r.report, r.log, round(time.monotonic() - t0, 1))


def _owner(token: str, names: Sequence[str]) -> Optional[str]:
    """The layout a top-level net or pin name belongs to ('<name>_<pin>'): the longest
    layout name it starts with, if any."""
    hits = [n for n in names if token.upper().startswith(n.upper() + "_")]
    return max(hits, key=len) if hits else None


def run_library_lvs(lib: Library, run_dir: Path) -> LibraryLvs:
    t0 = time.monotonic()
    if lib.cdl is None:
        raise LibraryError("the library has no layout with a netlist: nothing to compare")
    whole = run_lvs(lib.gds, lib.cdl, LVS_TOP, run_dir, mode="deep")
    verdicts = circuit_verdicts(whole.lvsdb)
    names = [e.name for e in lib.entries if e.cdl is not None]
    unknown = set(verdicts) - {n.upper() for n in names} - {LVS_TOP.upper()}
    if unknown or LVS_TOP.upper() not in verdicts:
        raise LibraryError(f"{whole.lvsdb}: circuits {', '.join(sorted(unknown)) or '(no top)'} "
                           f"are not the library's")
    cells = {}
    for n in names:
        if n.upper() not in verdicts:
            raise LibraryError(f"{whole.lvsdb}: no circuit {n} in the cross-reference")
        match, detail, _ = verdicts[n.upper()]
        cells[n] = LvsResult(n, match, detail, whole.lvsdb, whole.log)
    # The top holds only instances and their nets: a finding there names the layout whose
    # net it is (a label moved onto another net), and that layout fails with it. The top is
    # not compared at all (Skipped) when a layout below it failed.
    stray = []
    for f in verdicts[LVS_TOP.upper()][2]:
        owners = {o for o in (_owner(w, names) for w in re.findall(r"[\w$]+", f)) if o}
        if len(owners) == 1:
            (o,) = owners
            r = cells[o]
            cells[o] = LvsResult(o, False, ("" if r.match else r.detail + "; ") + f"library top: {f}",
                                 r.lvsdb, r.log)
        elif not (f.startswith(f"circuit {LVS_TOP}:") and "Skipped" in f
                  and not all(c.match for c in cells.values())):
            stray.append(f)
    return LibraryLvs(cells, not stray, "; ".join(stray[:8]) or "every finding of the top is a layout's",
                      whole.lvsdb, whole.log, round(time.monotonic() - t0, 1))


def check(entries: Sequence[Entry], out_dir: Path, drc: bool = True, lvs: bool = True) -> LibraryRun:
    """Build the library from `entries` in out_dir, then its kit DRC and kit LVS (at once:
    they are independent processes)."""
    out_dir = Path(out_dir)
    t0 = time.monotonic()
    lib = build_library(entries, out_dir)
    run = LibraryRun(lib, seconds={"build": round(time.monotonic() - t0, 1)})
    with ThreadPoolExecutor(2) as pool:
        fd = pool.submit(run_library_drc, lib, out_dir / "drc") if drc else None
        fl = pool.submit(run_library_lvs, lib, out_dir / "lvs") if lvs and lib.cdl else None
        run.drc = fd.result() if fd else None
        run.lvs = fl.result() if fl else None
    if run.drc:
        run.seconds["drc"] = run.drc.seconds
    if run.lvs:
        run.seconds["lvs"] = run.lvs.seconds
    return run
