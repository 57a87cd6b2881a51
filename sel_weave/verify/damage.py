"""Fault injection: damage a COPY of a cell's artefact and run the real check that must catch it.

Every fault in FAULTS
  * builds the undamaged cell into its own work directory (never the source tree, never the
    shared build/gds of the other stages),
  * `apply(cell, workdir, seed)` writes a damaged copy of one artefact (GDS, LEF, pickled
    sticks, Liberty) next to it and returns the artefact paths,
  * `check(cell, artefacts, workdir, shared)` runs the real check(s) on those artefacts and
    returns (caught, detail): caught only if EVERY check the fault names flags it.
`run_faults` runs the checks on every damaged copy AND on its undamaged original in the same
run; a fault is demonstrated only if the damaged copy is caught and the original is clean. The
kit DRC and kit LVS of all of them (and of any other originals asked for) are ONE library run
(verify.library), whose verdicts the kit checks read: each copy is reported on itself.

The geometric faults are just past their rule: one grid step (0.005 um) under M1.b, under
M1.a, short of Cnt.c; a device W one grid step off in the CDL; a LEF pin one grid step off
its shape; a cell one grid step into or away from its neighbour in the abutment array.
`under_rule` measures such a step back from a GDS. The Liberty faults are checked by the
independent re-simulation (verify.resim); `damage_liberty` makes the copies of its own tests
(tests/test_resim.py: a table x2 and x0.5, ..., and each tolerance just past on both sides).

    sel-weave damage --fault NAME CELL [--out DIR] [--seed N]
    sel-weave damage --list

Exit code 0 when the fault is caught and the original passes, 1 otherwise, 2 on an error.
"""
import argparse
import contextlib
import dataclasses
import hashlib
import os
import pickle
import random
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Dict, List, Optional, Tuple

import klayout.db as kdb

from .. import SelWeaveError
from .. import tech as techmod
from ..fileio import write_layout
from .. import nproc

REPO = Path(__file__).resolve().parents[2]
DEFAULT_OUT = REPO / "build" / "damage"
WAITING_BST = "waiting for the bulk-bootstrapped style (Release 2)"
CORNER = "tt"             # extracted-simulation corner
LIB_CORNER = "typ"        # Liberty corner of halve-delay


def grid_step() -> int:
    """The manufacturing grid in dbu (0.005 um = 5): the size of every just-past step."""
    t = techmod.load()
    return t.to_dbu(t.data["grid"])


class DamageError(SelWeaveError):
    """A fault cannot be applied to this cell, or its damage did not take."""


class FaultWaiting(DamageError):
    """The fault targets something the library does not build yet."""


# ============================================================== verdicts

@dataclass
class Verdict:
    """One real check on one artefact set.
    flagged: the check fails the way the fault predicts (e.g. DRC reports M1.b);
    clean:   the check passes outright (what the undamaged original must do)."""
    check: str
    flagged: bool
    clean: bool
    detail: str
    required: bool = True       # False: run for information (why another check is the place)

    def line(self) -> str:
        state = "FAILS" if self.flagged else ("passes" if self.clean else "fails otherwise")
        opt = "" if self.required else " [informative]"
        return f"{self.check}{opt}: {state} -- {self.detail}"


@dataclass
class Outcome:
    fault: str
    cell: str
    seed: int
    damaged: List[Verdict] = field(default_factory=list)
    original: List[Verdict] = field(default_factory=list)
    what: str = ""            # description of the damage
    artefacts: Dict[str, Path] = field(default_factory=dict)
    original_artefacts: Dict[str, Path] = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0

    @property
    def caught(self) -> bool:
        req = [v for v in self.damaged if v.required]
        return bool(req) and all(v.flagged for v in req)

    @property
    def original_clean(self) -> bool:
        req = [v for v in self.original if v.required]
        return bool(req) and all(v.clean for v in req)

    @property
    def ok(self) -> bool:
        return not self.error and self.caught and self.original_clean

    @property
    def caught_by(self) -> List[str]:
        return [v.check for v in self.damaged if v.flagged]

    def report(self) -> str:
        head = (f"{self.fault} on {self.cell} (seed {self.seed}): "
                f"{'CAUGHT' if self.ok else 'NOT DEMONSTRATED'} ({self.seconds:.1f} s)")
        lines = [head]
        if self.what:
            lines.append(f"  damage: {self.what}")
        if self.error:
            lines.append(f"  error: {self.error}")
        for v in self.damaged:
            lines.append(f"  damaged  {v.line()}")
        for v in self.original:
            lines.append(f"  original {v.line()}")
        if self.ok:
            lines.append(f"  caught by: {', '.join(self.caught_by)}")
        return "\n".join(lines)


# ============================================================== builds and geometry

_BUILD_LOCK = threading.Lock()   # Hdl21 and the compactor are not known to be thread-safe
# Simulations at once: Magic, ngspice and the re-simulation's own jobs.
def _heavy_slots() -> int:
    """Half the cores, fewer when the machine is already busy (how many run at once, never
    a verdict)."""
    cpus = nproc() or 2
    try:
        busy = int(os.getloadavg()[0])
    except OSError:
        busy = 0
    return max(2, min(cpus // 2, cpus - busy))


_HEAVY = threading.BoundedSemaphore(_heavy_slots())


_BUILT: Dict[str, Dict[str, bytes]] = {}     # cell -> its first build's files, this process


def original(cell: str, workdir: Path) -> Dict[str, Path]:
    """The undamaged cell in workdir/orig: built once per process, then the same bytes
    written into every work directory (a GDS carries its write time: two builds differ in
    bytes, one build copied does not, so the originals' verdicts can be shared)."""
    from ..build import build_cell, paths
    out = Path(workdir) / "orig"
    keys = ("gds", "cdl", "spice")
    with _BUILD_LOCK:
        p = paths(cell, out)
        if not (p["gds"].is_file() and p["cdl"].is_file()):
            if cell not in _BUILT:
                build_cell(cell, out)
                _BUILT[cell] = {k: p[k].read_bytes() for k in keys}
            else:
                for k in keys:
                    p[k].parent.mkdir(parents=True, exist_ok=True)
                    p[k].write_bytes(_BUILT[cell][k])
    return {k: p[k] for k in keys}


_VERDICTS: Dict[tuple, "Verdict"] = {}
_VERDICT_LOCKS: Dict[tuple, threading.Lock] = {}
_VERDICT_GUARD = threading.Lock()


def _fingerprint(art: dict) -> str:
    """Digest of everything a check can read: each artefact file's bytes, each other value."""
    h = hashlib.sha256()
    for key in sorted(art):
        v = art[key]
        h.update(key.encode() + b"\0")
        if isinstance(v, Path):
            h.update(v.read_bytes() if v.is_file() else b"<no file>")
        else:
            h.update(repr(v).encode())
        h.update(b"\0")
    return h.hexdigest()


def original_verdict(chk: Callable, cell: str, art: dict, rundir: Path, shared=None) -> "Verdict":
    """chk on an undamaged original, once per (check, cell, artefact bytes) in this process:
    several faults of one cell share their original (e.g. one kit DRC for m1-space, m1-width
    and cont-enclosure)."""
    key = (chk.__name__, cell, _fingerprint(art))
    with _VERDICT_GUARD:
        lock = _VERDICT_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key in _VERDICTS:
            v = _VERDICTS[key]
            return dataclasses.replace(v, detail=v.detail + " [same check on the same bytes "
                                       "earlier in this run]")
        v = chk(cell, art, rundir, shared)
        _VERDICTS[key] = v
        return v


@dataclass
class Geometry:
    """The compactor's own net-tagged shapes of a cell (same coordinates as its GDS)."""
    spec: object
    frame: object
    xat: Dict[str, int]
    width: int
    by_layer: Dict[str, Dict[str, kdb.Region]]
    strap: Dict[Tuple[str, str], Tuple[int, int]]   # (label,row) -> Metal1 strap (x0,x1)

    def net_region(self, layer: str, net: str) -> kdb.Region:
        r = kdb.Region()
        r += self.by_layer.get(layer, {}).get(net, kdb.Region())
        return r.merged()


def geometry(cell: str) -> Geometry:
    """Compact the cell again and keep the per-net regions the compactor checks for shorts
    (read through its `_check_nets` hook: the layout it returns has lost the nets)."""
    from ..cells import describe
    from ..compact.compactor import Compactor
    spec = describe(cell)
    with _BUILD_LOCK:
        comp = Compactor(spec)
        seen = {}
        real = comp._check_nets

        def spy(by_layer):
            seen["by_layer"] = by_layer
            return real(by_layer)
        comp._check_nets = spy
        comp.build()
        cols, xs, width = comp.pack()
    t = comp.t
    by_layer = {layer: {net: reg.dup() for net, reg in nets.items()}
                for layer, nets in seen["by_layer"].items()}
    # The frame's rails are drawn without a net: they are VSS and VDD.
    m1 = by_layer.setdefault("Metal1", {})
    for net, key in (("VSS", "vss_rail_y"), ("VDD", "vdd_rail_y")):
        b, top = t.row(key)
        m1.setdefault(net, kdb.Region()).insert(kdb.Box(0, b, width, top))
    strap = {}
    for col, x in zip(cols, xs):
        for s in col.shapes:
            if s.layer == "Metal1":
                for row in ("n", "p"):
                    lo, hi = comp.f.row(row)
                    if s.box.bottom < hi and s.box.top > lo and s.box.left <= 0 <= s.box.right:
                        strap.setdefault((col.label, row), (x + s.box.left, x + s.box.right))
    return Geometry(spec, comp.f, {c.label: x for c, x in zip(cols, xs)}, width, by_layer, strap)


def _layers(ly: kdb.Layout):
    t = techmod.load()
    return {key: ly.layer(*t.layer(*key)) for key in (
        ("Metal1", "drawing"), ("Metal1", "pin"), ("Metal1", "text"), ("Cont", "drawing"),
        ("Activ", "drawing"), ("GatPoly", "drawing"), ("Metal2", "drawing"), ("Via1", "drawing"))}


def _read(gds: Path, cell: str):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise DamageError(f"{gds} has no cell {cell}")
    return ly, top


def _write(ly: kdb.Layout, dst: Path) -> Path:
    return write_layout(ly, dst)


def _replace_region(top: kdb.Cell, li: int, region: kdb.Region):
    top.shapes(li).clear()
    top.shapes(li).insert(region)


def _region(top: kdb.Cell, li: int) -> kdb.Region:
    return kdb.Region(top.shapes(li))


def _labels(top: kdb.Cell, li: int) -> Dict[str, kdb.Point]:
    return {s.text_string: s.text_pos for s in top.shapes(li).each() if s.is_text()}


def _swap_labels(src: Path, dst: Path, cell: str, a: str, b: str) -> Path:
    """Copy with the text labels a and b exchanged (shapes untouched)."""
    ly, top = _read(src, cell)
    swapped = 0
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                swapped += 1
    if swapped != 2:
        raise DamageError(f"{cell}: expected one {a} and one {b} label, swapped {swapped}")
    return _write(ly, dst)


def _piece_at(region: kdb.Region, pt: kdb.Point) -> Optional[int]:
    """Index of the merged polygon of region containing pt (None if none)."""
    probe = kdb.Region(kdb.Box(pt, pt).enlarged(1, 1))
    for i, poly in enumerate(region.merged().each()):
        if not (kdb.Region(poly) & probe).is_empty():
            return i
    return None


def _cut_metal1(src: Path, dst: Path, cell: str, cut: kdb.Box) -> Path:
    """Copy with the box removed from Metal1 drawing and pin (the wire is gone)."""
    ly, top = _read(src, cell)
    L = _layers(ly)
    for key in (("Metal1", "drawing"), ("Metal1", "pin")):
        li = L[key]
        reg = _region(top, li)
        if key == ("Metal1", "drawing") and (reg & kdb.Region(cut)).is_empty():
            raise DamageError(f"{cell}: the cut {cut} removes no Metal1")
        left = reg - kdb.Region(cut)
        if key == ("Metal1", "pin"):   # pin shapes stay rectangles, as Magic needs for ports
            left = left.decompose_trapezoids_to_region(kdb.Polygon.TD_simple)
        else:
            left = left.merged()
        _replace_region(top, li, left)
    return _write(ly, dst)


# ============================================================== checks

# The kit checks (kit DRC, kit LVS, the abutment array's kit DRC) read their verdicts from the
# ONE library run of all layouts of a fault run (run_faults, verify.library); every other check
# runs on its own. Every check takes (cell, artefacts, rundir, shared): what the checks of one
# fault run share (Shared: that library run, and the Liberty re-simulations of each netlist).

def _lvs(cell, art, rundir, shared) -> Verdict:
    r = shared.kit.lvs(art["gds"], art["cdl"])
    return Verdict("kit LVS", not r.match, r.match, r.detail)


def _drc(cell, art, rundir, shared) -> Verdict:
    """Kit DRC of the cell: flags the damage only if EXACTLY the fault's rule (art['rule'])
    is violated; an original carries no rule and must be clean."""
    r = shared.kit.drc(art["gds"])
    rule = art.get("rule")
    return Verdict("kit DRC", rule is not None and set(r.by_rule) == {rule}, r.clean, r.summary())


def _abut_drc(cell, art, rundir, shared) -> Verdict:
    """The abutment gate's kit DRC on the array (as the sign-off checks it)."""
    r = shared.kit.drc(art["array"])
    return Verdict("abutment kit DRC", not r.clean, r.clean, r.summary())


def _abut_bounds(cell, art, rundir, shared) -> Verdict:
    """The abutment gate's geometric check: neighbouring prBoundary boxes meet exactly."""
    from .abut import boundary_problems
    problems = boundary_problems(art["array"])
    return Verdict("abutment boundaries", bool(problems), not problems,
                   "; ".join(problems) if problems else "every neighbour meets exactly")


def _digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class KitVerdicts:
    """The library run of a fault run, looked up by the bytes of the files a check reads."""

    def __init__(self, run, drc_names: Dict[str, str], lvs_names: Dict[tuple, str]):
        self.run = run                       # verify.library.LibraryRun
        self.drc_names = drc_names           # layout digest -> its name in the library
        self.lvs_names = lvs_names           # (layout digest, netlist digest) -> name

    def drc(self, gds: Path):
        name = self.drc_names.get(_digest(gds))
        if name is None:
            raise DamageError(f"{gds} was not in the fault run's library")
        return self.run.drc.cells[name]

    def lvs(self, gds: Path, cdl: Path):
        name = self.lvs_names.get((_digest(gds), _digest(cdl)))
        if name is None:
            raise DamageError(f"{gds} with {cdl} was not in the fault run's library")
        return self.run.lvs.cells[name]


@dataclass
class Shared:
    """What the checks of one fault run share: the library's kit verdicts, and the Liberty
    re-simulations made so far, per (cell, extracted netlist digest) -- a damaged Liberty copy
    and its original are compared with the same simulations of the same netlist, and `reuse`
    (the sign-off's, of netlists of the same bytes) seeds them."""
    kit: Optional["KitVerdicts"] = None
    sims: Dict[tuple, dict] = field(default_factory=dict)
    locks: Dict[tuple, threading.Lock] = field(default_factory=dict)
    guard: threading.Lock = field(default_factory=threading.Lock)

    def simulations(self, bench_cell):
        """(lock, cache) of the bench cell's re-simulations (keyed by resim.bench_key: the
        netlist's bytes, the logic, the drive): hold the lock while using the cache."""
        from .resim import bench_key
        key = (bench_cell.name, bench_key(bench_cell))
        with self.guard:
            return self.locks.setdefault(key, threading.Lock()), self.sims.setdefault(key, {})

    def seed(self, reuse: Optional[dict]) -> None:
        from .resim import bench_key
        for name, (bench_cell, sims) in (reuse or {}).items():
            self.sims[(name, bench_key(bench_cell))] = dict(sims)


def library_name(cell: str, fault: Optional[str] = None, array: bool = False) -> str:
    """A layout's name in a fault run's library: the cell's own for its original,
    '<cell>__<fault>' for a damaged copy; the abutment arrays 'sw_abut_array__<cell>[__<fault>]'."""
    from .abut import TOP
    name = f"{TOP}__{cell}" if array else cell
    return name + (f"__{fault.replace('-', '_')}" if fault else "")


def kit_library(sides, out: Path) -> KitVerdicts:
    """Every layout (and its netlist) of `sides` -- (cell, fault or None for the original,
    artefacts) -- through one kit DRC and one kit LVS run (verify.library): each layout once
    in the DRC, each layout and netlist pair once in the LVS."""
    from . import library
    entries, drc_names, lvs_names = [], {}, {}
    for cell, fault, art in sides:
        gds, cdl, arr = art.get("gds"), art.get("cdl"), art.get("array")
        if gds is not None:
            g = _digest(gds)
            lkey = (g, _digest(cdl)) if cdl is not None else None
            if g not in drc_names or (lkey and lkey not in lvs_names):
                name = library_name(cell, fault)
                if g in drc_names:              # the same layout against another netlist
                    name += "__netlist"
                entries.append(library.Entry(name, gds, cell, cdl, drc=g not in drc_names))
                drc_names.setdefault(g, name)
                if lkey:
                    lvs_names[lkey] = name
        if arr is not None and _digest(arr) not in drc_names:
            from .abut import TOP
            name = library_name(cell, fault, array=True)
            entries.append(library.Entry(name, arr, TOP))
            drc_names[_digest(arr)] = name
    run = library.check(entries, Path(out), lvs=bool(lvs_names))
    return KitVerdicts(run, drc_names, lvs_names)


def _extracted_sim(cell, art, rundir, shared=None) -> Verdict:
    """Magic extraction of the GDS, then ngspice vs the Verilog model (one corner)."""
    from ..cells import describe
    from .extracted_sim import compare
    from .pex import PexError, check, run_magic, summarize
    spec = describe(cell)
    with _HEAVY:
        net = run_magic(cell, art["gds"], Path(rundir) / "pex")   # tool errors propagate
        try:
            check(summarize(net, cell), spec.circuit)
        except PexError as e:                                      # the extraction's own check
            return Verdict("extracted sim", True, False, f"extraction check: {e}")
        cmp = compare(spec, net, CORNER, Path(rundir) / "xsim")
    return Verdict("extracted sim", not cmp.ok, cmp.ok, cmp.describe(limit=3).replace("\n", " | "))


def _sticks(cell, art, rundir, shared=None) -> Verdict:
    """The sticks' own check: validate(), then the devices they imply against the circuit."""
    from ..cells import describe
    from ..sticks import StickError
    with open(art["sticks"], "rb") as f:
        sticks = pickle.load(f)
    try:
        sticks.validate()
    except StickError as e:
        return Verdict("stick validation", True, False, str(e))
    want = describe(cell).circuit.device_signature()
    got = sticks.implied_devices()
    if got != want:
        diff = (got - want) + (want - got)
        return Verdict("stick validation", True, False,
                       f"implied devices differ from the circuit: {dict(diff)}")
    return Verdict("stick validation", False, True, "valid; implies the circuit's devices")


def _compactor(cell, art, rundir, shared=None) -> Verdict:
    """Informative: what the compactor makes of the sticks when validation is bypassed."""
    note = art.get("compaction")
    if note:
        return Verdict("compactor", True, False, note, required=False)
    return Verdict("compactor", False, True, "draws it without complaint (it checks Metal1, "
                   "GatPoly and Metal2 nets, not which nets share an Activ)", required=False)


def _lef(cell, art, rundir, shared=None) -> Verdict:
    from ..views.lef import check_lef_against_layout
    problems = check_lef_against_layout(art["lef"], cell, art["gds"])
    pin = art.get("pin")
    hit = [p for p in problems if pin and f"pin {pin} " in p]
    return Verdict("LEF vs layout", bool(hit), not problems,
                   "; ".join(problems[:4]) if problems else "LEF matches the layout")


def _liberty(cell, art, rundir, shared=None) -> Verdict:
    """The Liberty check: the cell's entries against the independent re-simulation
    (verify.resim, sampled table points) on the Magic extraction of the cell's layout, built
    in the work directory; the simulations of that netlist are the run's (Shared), made once."""
    from . import resim
    from .pex import extract
    with _HEAVY:
        net = extract(cell, art["gds"], Path(rundir) / "pex", circuit=_spec(cell).circuit)
        bench = resim.cell_from_description(cell, net)
        lock, sims = (shared or Shared()).simulations(bench)
        with lock:
            r = resim.check([art["liberty"]], {cell: bench}, Path(rundir) / "resim", jobs=2, cache=sims)[0]
    detail = "; ".join(r.failures[:3]) if r.failures else f"{len(r.entries)} entries agree"
    return Verdict("Liberty re-simulation (resim)", not r.ok, r.ok, detail)


_CHAR_LOCK = threading.Lock()


@contextlib.contextmanager
def _char_root(root: Path):
    """The characterizer writes its benches under $SEL_WEAVE_BUILD/char (shared build/ by
    default, where another run of the same cell may be writing): point it at our work
    directory, one characterization at a time in this process (the variable is global)."""
    with _CHAR_LOCK:
        old = os.environ.get("SEL_WEAVE_BUILD")
        os.environ["SEL_WEAVE_BUILD"] = str(Path(root).resolve())
        try:
            yield
        finally:
            if old is None:
                os.environ.pop("SEL_WEAVE_BUILD", None)
            else:
                os.environ["SEL_WEAVE_BUILD"] = old


def _char_target(cell, art, rundir: Optional[Path] = None):
    """A characterization Target on the Magic extraction (into rundir) of the work
    directory's GDS: the netlist kind the committed Liberty is characterized on (no shared
    build). Without rundir, the schematic SPICE: for questions about arcs, not values."""
    from ..characterize import make_target
    from .pex import extract
    spec = _spec(cell)
    netlist = art["spice"] if rundir is None else \
        extract(cell, art["gds"], Path(rundir) / "pex", circuit=spec.circuit)
    return make_target(cell, function=spec.function, netlist=str(netlist),
                       area=float(art.get("area") or 1.0))


# ============================================================== the faults

def _style(cell):
    from ..cells import parse_name
    return parse_name(cell)


def _spec(cell):
    from ..cells import describe
    return describe(cell)


# ---- 1. swap-data
def _apply_swap_data(cell, workdir, rng):
    o = original(cell, workdir)
    dst = _swap_labels(o["gds"], Path(workdir) / "damaged" / f"{cell}.gds", cell, "A0", "A1")
    return {**o, "gds": dst}, "labels A0 and A1 exchanged in the GDS (shapes untouched)"


# ---- 7a. swap-inputs
def _swap_pairs(cell):
    spec = _spec(cell)
    ins = spec.circuit.inputs
    if set(ins) == {"A0", "A1", "S"}:
        return [("A0", "S"), ("A1", "S")]
    return [(ins[0], ins[1])]          # A and the enable


def _apply_swap_inputs(cell, workdir, rng):
    a, b = rng.choice(_swap_pairs(cell))
    o = original(cell, workdir)
    dst = _swap_labels(o["gds"], Path(workdir) / "damaged" / f"{cell}.gds", cell, a, b)
    return {**o, "gds": dst}, f"labels {a} and {b} exchanged in the GDS (not symmetric inputs)"


# ---- 2. delete-break
def _breaks(cell):
    from ..sticks import Break, Diff
    return [lab for lab, c in _spec(cell).sticks.columns
            if isinstance(c, Diff) and (isinstance(c.n, Break) or isinstance(c.p, Break))]


def _apply_delete_break(cell, workdir, rng):
    """The Break column becomes two contacted columns on one diffusion: the break is gone,
    the contacts of its two sides stay (what deleting a break from a stick drawing does)."""
    spec = _spec(cell)            # cells before the compactor (their imports are circular)
    from ..compact.compactor import Compactor
    from ..sticks import Break, Contact, Diff
    lab = rng.choice(_breaks(cell))
    side = lambda e, k: Contact(getattr(e, k)) if isinstance(e, Break) else e
    c = dict(spec.sticks.columns)[lab]
    halves = {lab + "L": (side(c.n, "left"), side(c.p, "left")),
              lab + "R": (side(c.n, "right"), side(c.p, "right"))}
    # A Metal2 bridge stays with the half that has one non-rail net on both rows.
    joined = [h for h, (n, p) in halves.items() if c.bridge and n.net == p.net
              and n.net not in ("VSS", "VDD")]
    cols = []
    for l, col in spec.sticks.columns:
        if l != lab:
            cols.append((l, col))
            continue
        for h, (n, p) in halves.items():
            cols.append((h, Diff(n, p, bridge=h in joined)))
    sticks = dataclasses.replace(spec.sticks, columns=tuple(cols))

    def half_for(net):
        hits = [h for h, (n, p) in halves.items() if net in (n.net, p.net)]
        return (joined or hits or [lab + "R"])[0]
    links = []
    for k in sticks.links:     # links that named the break column name the half of their net
        for attr in ("a", "b", "col"):
            if getattr(k, attr, None) == lab:
                k = dataclasses.replace(k, **{attr: half_for(k.net)})
        if lab in getattr(k, "cols", ()):
            k = dataclasses.replace(k, cols=tuple(half_for(k.net) if x == lab else x for x in k.cols))
        links.append(k)
    sticks = dataclasses.replace(sticks, links=tuple(links))
    o = original(cell, workdir)
    d = Path(workdir) / "damaged"
    d.mkdir(parents=True, exist_ok=True)
    art = {**o, "sticks": d / f"{cell}.sticks.pkl"}
    with open(art["sticks"], "wb") as f:
        pickle.dump(sticks, f)
    (d / f"{cell}.sticks.txt").write_text(sticks.render())
    # Downstream, with validation bypassed: the compactor draws the merged diffusion.
    from ..compact.compactor import CompactionError
    try:
        ly = Compactor(dataclasses.replace(spec, sticks=sticks)).build()
        art["gds"] = _write(ly, d / f"{cell}.gds")
    except CompactionError as e:
        art["gds"], art["compaction"] = None, f"refuses: {e}"
    n, p = dict(spec.sticks.columns)[lab].n, dict(spec.sticks.columns)[lab].p
    return art, (f"break column {lab} ({n.left}|{n.right} / {p.left}|{p.right}) replaced by "
                 f"contacted {lab}L/{lab}R on one continuous diffusion")


def _original_sticks(cell, workdir):
    o = original(cell, workdir)
    path = Path(workdir) / "orig" / f"{cell}.sticks.pkl"
    with open(path, "wb") as f:
        pickle.dump(_spec(cell).sticks, f)
    return {**o, "sticks": path}


def _lvs_if_layout(cell, art, rundir, shared) -> Verdict:
    if art.get("gds") is None:
        return Verdict("kit LVS", False, False, "no layout (the compactor refused)", required=False)
    v = _lvs(cell, art, rundir, shared)
    v.required = False
    return v


KIT_CHECKS = (_lvs, _drc, _abut_drc, _lvs_if_layout)    # read from the library run


# ---- 3. cut-enable
def _apply_cut_enable(cell, workdir, rng):
    """Remove the Metal1 wire from the enable pin's pad (column GE) to the stack gates,
    where it crosses the rail column D2 (between the pin and the first stack gate)."""
    g = geometry(cell)
    spec = g.spec
    pin = [p for p in spec.circuit.inputs if p.startswith("TE")]
    if not pin:
        raise DamageError(f"{cell} has no enable pin")
    pin = pin[0]
    from ..sticks import Wire
    wires = [k for k in spec.sticks.links if isinstance(k, Wire) and k.net == pin]
    if len(wires) != 1 or "GE" not in (wires[0].a, wires[0].b):
        raise DamageError(f"{cell}: expected one {pin} wire from GE, found {wires}")
    w = wires[0]
    t = techmod.load()
    y = g.frame.track(w.track)
    x = g.xat["D2"]
    half = t.rule("M1.a") // 2 + 5
    gap = t.rule("M1.b") // 2          # the two ends left M1.b apart: legal geometry
    cut = kdb.Box(x - gap, y - half, x + gap, y + half)
    o = original(cell, workdir)
    dst = _cut_metal1(o["gds"], Path(workdir) / "damaged" / f"{cell}.gds", cell, cut)
    # The pin must stay on the GE side, and GE must be apart from every stack gate pad.
    ly, top = _read(dst, cell)
    L = _layers(ly)
    m1 = _region(top, L[("Metal1", "drawing")]).merged()
    ge = _piece_at(m1, kdb.Point(g.xat["GE"], y))
    stacks = [lab for lab, c in spec.sticks.columns if lab.startswith("GT")]
    far = {_piece_at(m1, kdb.Point(g.xat[s], y)) for s in stacks}
    if ge is None or ge in far or None in far:
        raise DamageError(f"{cell}: the cut at {cut} did not separate GE from the stack gates")
    lab = _labels(top, L[("Metal1", "text")])[pin]
    if _piece_at(m1, lab) != ge:      # the label sat on the removed part: back onto the pin
        for s in top.shapes(L[("Metal1", "text")]).each():
            if s.is_text() and s.text_string == pin:
                s.text = kdb.Text(pin, kdb.Trans(g.xat["GE"], y))
        _write(ly, dst)
    return ({**o, "gds": dst},
            f"{pin} wire ({w.track} track) cut at column D2, x={x / t.dbu:.3f} um: the stack "
            f"gates {', '.join(stacks)} lose the pin")


# ---- 5. m1-space
def _apply_m1_space(cell, workdir, rng):
    """Two facing Metal1 shapes of different nets: the edge of one moved toward the other
    until they are M1.b - one grid step apart (the damage is that edge, nothing else)."""
    t = techmod.load()
    g = geometry(cell)
    s_rule = t.rule("M1.b")
    target = s_rule - grid_step()
    nets = {n: r.merged() for n, r in g.by_layer["Metal1"].items() if n and not r.is_empty()}
    cands = []
    names = sorted(nets)
    for a in names:
        for b in names:
            if a == b:
                continue
            pairs = nets[a].separation_check(nets[b], s_rule + 600, False,
                                             kdb.Metrics.Projection)
            for ep in pairs.each():
                e1, e2 = ep.first, ep.second
                if e1.dx() == 0 and e2.dx() == 0:          # vertical edges facing in x
                    d = e2.p1.x - e1.p1.x
                    lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
                    hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
                    if abs(d) < s_rule or hi - lo < t.rule("M1.a"):
                        continue
                    sgn = 1 if d > 0 else -1
                    box = kdb.Box(min(e1.p1.x, e2.p1.x - sgn * target), lo,
                                  max(e1.p1.x, e2.p1.x - sgn * target), hi)
                    ext = box.width()
                elif e1.dy() == 0 and e2.dy() == 0:        # horizontal edges facing in y
                    d = e2.p1.y - e1.p1.y
                    lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
                    hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
                    if abs(d) < s_rule or hi - lo < t.rule("M1.a"):
                        continue
                    sgn = 1 if d > 0 else -1
                    box = kdb.Box(lo, min(e1.p1.y, e2.p1.y - sgn * target),
                                  hi, max(e1.p1.y, e2.p1.y - sgn * target))
                    ext = box.height()
                else:
                    continue
                cands.append((a, b, box, ext))
    good = []
    for a, b, box, ext in sorted(set(cands), key=lambda c: (c[0], c[1], c[2].left, c[2].bottom,
                                                            c[2].right, c[2].top)):
        grown = (nets[a] + kdb.Region(box)).merged()
        ok = True
        for c, rc in nets.items():
            if c == a:
                continue
            if not (grown & rc).is_empty():
                ok = False
                break
            close = grown.separation_check(rc, s_rule)
            if c != b and not close.is_empty():
                ok = False
                break
            if c == b:
                dmin = min((ep.distance() for ep in close.each()), default=None)
                if dmin != target:
                    ok = False
                    break
        if ok:
            good.append((a, b, box, ext))
    if not good:
        raise DamageError(f"{cell}: no pair of facing Metal1 shapes of two nets to bring together")
    a, b, box, ext = rng.choice(good)
    o = original(cell, workdir)
    ly, top = _read(o["gds"], cell)
    L = _layers(ly)
    li = L[("Metal1", "drawing")]
    _replace_region(top, li, (_region(top, li) + kdb.Region(box)).merged())
    dst = _write(ly, Path(workdir) / "damaged" / f"{cell}.gds")
    um = lambda v: f"{v / t.dbu:.3f}"
    return ({**o, "gds": dst, "rule": "M1.b"},
            f"Metal1 edge of net {a} moved {um(ext)} um toward net {b}, to {um(target)} um "
            f"from it (M1.b = {um(s_rule)} um), added box "
            f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})")


# ---- just past a kit DRC rule: measured back
def _flat_regions(top: kdb.Cell, ly: kdb.Layout) -> Dict[str, kdb.Region]:
    t = techmod.load()
    return {name: kdb.Region(top.begin_shapes_rec(ly.layer(*t.layer(name)))).merged()
            for name in ("Metal1", "Activ", "Cont")}


def _under(regions: Dict[str, kdb.Region], rule: str) -> List[int]:
    t = techmod.load()
    d = t.rule(rule)
    if rule == "M1.a":
        pairs = regions["Metal1"].width_check(d)
    elif rule == "M1.b":
        pairs = regions["Metal1"].space_check(d)
    elif rule == "Cnt.c":
        act = regions["Activ"]
        pairs = regions["Cont"].interacting(act).enclosed_check(act, d)
    else:
        raise DamageError(f"no measure for rule {rule}")
    return sorted({ep.distance() for ep in pairs.each()})


def under_rule(gds: Path, cell: str, rule: str) -> List[int]:
    """The distinct distances (dbu) at which a cell's layout comes under `rule`, measured on
    its merged flat shapes as the kit deck measures them (euclidian): M1.a (Metal1 width),
    M1.b (Metal1 space or notch), Cnt.c (Activ enclosure of a Cont on Activ). [] = none;
    a just-past fault gives [rule - one grid step]."""
    ly, top = _read(gds, cell)
    return _under(_flat_regions(top, ly), rule)


def _strip_inside(edge: kdb.Edge, region: kdb.Region, depth: int) -> Optional[kdb.Box]:
    """The box `depth` deep along an axis-parallel edge, on the side where `region` is."""
    for sign in (1, -1):
        if edge.dx() == 0:
            y0, y1 = sorted((edge.p1.y, edge.p2.y))
            box = kdb.Box(min(edge.p1.x, edge.p1.x + sign * depth), y0,
                          max(edge.p1.x, edge.p1.x + sign * depth), y1)
        else:
            x0, x1 = sorted((edge.p1.x, edge.p2.x))
            box = kdb.Box(x0, min(edge.p1.y, edge.p1.y + sign * depth),
                          x1, max(edge.p1.y, edge.p1.y + sign * depth))
        if not box.empty() and (kdb.Region(box) - region).is_empty():
            return box
    return None


def _apply_m1_width(cell, workdir, rng):
    """A Metal1 wire exactly M1.a wide narrowed by one grid step: a strip one step deep
    taken off one long edge (Metal1 drawing and pin alike), along a run of at least M1.b (a
    shorter recess would also be a notch under M1.b), clear of every Cont and Via1 by the
    endcap rule M1.c1 (so no enclosure rule is touched)."""
    t = techmod.load()
    step, width = grid_step(), t.rule("M1.a")
    o = original(cell, workdir)
    ly, top = _read(o["gds"], cell)
    L = _layers(ly)
    m1 = _region(top, L[("Metal1", "drawing")]).merged()
    vias = _region(top, L[("Cont", "drawing")]) + _region(top, L[("Via1", "drawing")])
    keep_out = vias.sized(t.rule("M1.c1") + step)
    cands = set()
    # Projection metrics: the edge pairs end at the wire's own vertices (on the grid);
    # euclidian ones end where a corner's circle meets them (off the grid).
    for ep in m1.width_check(width + 1, False, kdb.Metrics.Projection).each():
        if ep.distance() != width:
            continue
        for edge in (ep.first, ep.second):
            if edge.dx() and edge.dy():
                continue
            strip = _strip_inside(edge, m1, step)
            if strip is None:
                continue
            for piece in (kdb.Region(strip) - keep_out).merged().each():
                b = piece.bbox()
                if piece.is_box() and max(b.width(), b.height()) >= t.rule("M1.b") \
                        and all(v % step == 0 for v in (b.left, b.bottom, b.right, b.top)):
                    cands.add((b.left, b.bottom, b.right, b.top))
    regions = _flat_regions(top, ly)
    good = []
    for c in sorted(cands):
        cut = kdb.Box(*c)
        after = dict(regions, Metal1=(regions["Metal1"] - kdb.Region(cut)).merged())
        if (_under(after, "M1.a") == [width - step] and not _under(after, "M1.b")
                and after["Metal1"].count() == regions["Metal1"].count()
                and (vias - after["Metal1"]).is_empty()):
            good.append(cut)
    if not good:
        raise DamageError(f"{cell}: no Metal1 run of width M1.a, M1.b long, clear of contacts")
    cut = rng.choice(good)
    dst = _cut_metal1(o["gds"], Path(workdir) / "damaged" / f"{cell}.gds", cell, cut)
    um = lambda v: f"{v / t.dbu:.3f}"
    return ({**o, "gds": dst, "rule": "M1.a"},
            f"Metal1 wire of width {um(width)} um (M1.a) narrowed by {um(step)} um to "
            f"{um(width - step)} um over ({um(cut.left)}, {um(cut.bottom)}; {um(cut.right)}, "
            f"{um(cut.top)})")


def _apply_cont_enclosure(cell, workdir, rng):
    """An Activ end pulled in past Cnt.c: the whole end edge of a diffusion whose contact
    sits exactly Cnt.c inside it moves in by one grid step (the whole edge: a recess along
    part of it would be an Activ notch too). Away from the gates and the cell's sides."""
    t = techmod.load()
    step, rule = grid_step(), t.rule("Cnt.c")
    o = original(cell, workdir)
    ly, top = _read(o["gds"], cell)
    L = _layers(ly)
    li = L[("Activ", "drawing")]
    act = _region(top, li).merged()
    poly = _region(top, L[("GatPoly", "drawing")])
    bnd = top.bbox_per_layer(ly.layer(*t.layer("prBoundary", "boundary")))
    regions = _flat_regions(top, ly)
    good = []
    for edge in sorted(act.edges().each(), key=lambda e: (e.p1.x, e.p1.y, e.p2.x, e.p2.y)):
        if edge.dx() or edge.p1.x in (bnd.left, bnd.right):
            continue
        strip = _strip_inside(edge, act, step)
        if strip is None or not (poly & kdb.Region(strip.enlarged(step, step))).is_empty():
            continue
        after = dict(regions, Activ=(act - kdb.Region(strip)).merged())
        if _under(after, "Cnt.c") == [rule - step] and after["Activ"].count() == act.count():
            good.append((edge.p1.x, strip))
    if not good:
        raise DamageError(f"{cell}: no Activ end edge at exactly Cnt.c from its contact")
    x, strip = rng.choice(good)
    _replace_region(top, li, (act - kdb.Region(strip)).merged())
    dst = _write(ly, Path(workdir) / "damaged" / f"{cell}.gds")
    um = lambda v: f"{v / t.dbu:.3f}"
    return ({**o, "gds": dst, "rule": "Cnt.c"},
            f"Activ end edge at x = {um(x)} um "
            f"(y {um(strip.bottom)}..{um(strip.top)}) moved in by {um(step)} um: its contact's "
            f"Activ enclosure {um(rule)} -> {um(rule - step)} um (Cnt.c = {um(rule)} um)")


# ---- 6. drop-contact
def _only_rail_devices(cols, i, row, rail):
    """True if every transistor of `row` next to diffusion column i goes to `rail` on its
    other side (a pure pull-down / pull-up: cut off from the node, it does nothing)."""
    from ..sticks import Break, Gate
    others = []
    for step in (-1, 1):
        j = i + 2 * step
        if 0 <= j < len(cols) and isinstance(cols[i + step][1], Gate):
            e = getattr(cols[j][1], row)
            others.append((e.left if step > 0 else e.right) if isinstance(e, Break) else e.net)
    return bool(others) and all(o == rail for o in others)


def _drop_candidates(cell):
    """(column, net) of N-row contacts that are the ONLY N-row contact of a node, where every
    NMOS on that diffusion column goes to VSS on its other side: without the contact those
    NMOS are cut off from the node, so it cannot be pulled low and the function breaks as
    well as the connectivity. (A column between a pull-down and a pass device, e.g. An of
    the tg tri-state, still works as a path through the shared diffusion: LVS catches that,
    a simulation rightly does not, so it is not drawn here.)"""
    from ..sticks import Contact, Diff
    spec = _spec(cell)
    cols = spec.sticks.columns
    labels = [lab for lab, _ in cols]
    count = {}
    for lab, c in cols:
        if isinstance(c, Diff) and isinstance(c.n, Contact):
            count.setdefault(c.n.net, []).append(lab)
    return [(labs[0], net) for net, labs in sorted(count.items())
            if net not in ("VSS", "VDD") and len(labs) == 1
            and _only_rail_devices(cols, labels.index(labs[0]), "n", "VSS")]


def _apply_drop_contact(cell, workdir, rng):
    g = geometry(cell)
    t = techmod.load()
    cands = _drop_candidates(cell)
    if not cands:
        raise DamageError(f"{cell}: no node with a single N-row contact")
    lab, net = rng.choice(cands)
    nlo, nhi = g.frame.row("n")
    x = g.xat[lab]
    conts = [b for b in g.net_region("Cont", net).each()
             if nlo <= b.bbox().center().y <= nhi and abs(b.bbox().center().x - x) < 100]
    if len(conts) != 1:
        raise DamageError(f"{cell}: expected one N-row contact of {net} at {lab}, found {len(conts)}")
    victim = conts[0].bbox()
    o = original(cell, workdir)
    ly, top = _read(o["gds"], cell)
    li = _layers(ly)[("Cont", "drawing")]
    gone = 0
    for s in list(top.shapes(li).each()):
        if s.bbox() == victim:
            top.shapes(li).erase(s)
            gone += 1
    if gone != 1:
        raise DamageError(f"{cell}: removed {gone} contacts at {victim}")
    dst = _write(ly, Path(workdir) / "damaged" / f"{cell}.gds")
    c = victim.center()
    return ({**o, "gds": dst},
            f"the only N-row Cont of node {net} (column {lab}) at ({c.x / t.dbu:.3f}, "
            f"{c.y / t.dbu:.3f}) um removed")


# ---- 7b. cut-node
def _cut_candidates(cell):
    """Internal nodes contacted on both rows of one column and joined there by a Metal1
    strap across the channel (not a Metal2 bridge), whose PMOS at that column are pure
    pull-ups: cut off, the node can no longer be pulled high. (Where the P side also
    passes the node on, e.g. A0b of the tg mux2, each half still works: LVS only.)"""
    from ..sticks import Contact, Diff
    spec = _spec(cell)
    cols = spec.sticks.columns
    return [(lab, c.n.net) for i, (lab, c) in enumerate(cols)
            if isinstance(c, Diff) and not c.bridge and isinstance(c.n, Contact)
            and isinstance(c.p, Contact) and c.n.net == c.p.net
            and c.n.net in spec.circuit.internal and _only_rail_devices(cols, i, "p", "VDD")]


def _apply_cut_node(cell, workdir, rng):
    """Cut an internal node's N-to-P Metal1 strap just under the P diffusion: the PMOS
    side of the node is left on its own."""
    g = geometry(cell)
    t = techmod.load()
    cands = _cut_candidates(cell)
    if not cands:
        raise DamageError(f"{cell}: no internal node with a Metal1 strap across the channel")
    lab, net = rng.choice(cands)
    x0, x1 = g.strap[(lab, "n")]
    pad_top = g.frame.hi + (t.rule("Cnt.a") + 2 * t.rule("M1.c1")) // 2
    cut = kdb.Box(x0 - 5, pad_top + 5, x1 + 5, g.frame.pbot)
    if cut.height() < t.rule("M1.a") // 2:
        raise DamageError(f"{cell}: no room to cut the {net} strap at {lab}")
    o = original(cell, workdir)
    dst = _cut_metal1(o["gds"], Path(workdir) / "damaged" / f"{cell}.gds", cell, cut)
    ly, top = _read(dst, cell)
    m1 = _region(top, _layers(ly)[("Metal1", "drawing")]).merged()
    nlo, nhi = g.frame.row("n")
    plo, phi = g.frame.row("p")
    x = g.xat[lab]
    a = _piece_at(m1, kdb.Point(x, (nlo + nhi) // 2))
    b = _piece_at(m1, kdb.Point(x, (plo + phi) // 2))
    if a is None or b is None or a == b:
        raise DamageError(f"{cell}: the cut {cut} did not split {net} at {lab}")
    return ({**o, "gds": dst},
            f"Metal1 strap of internal node {net} (column {lab}) cut between the channel and "
            f"the P diffusion, y {cut.bottom / t.dbu:.3f}..{cut.top / t.dbu:.3f} um")


# ---- 8. lef-pin-off
def _lef_original(cell, workdir):
    from ..views.lef import library_lef
    o = original(cell, workdir)
    path = Path(workdir) / "orig" / f"{cell}.lef"
    path.write_text(library_lef([cell], {cell: o["gds"]}))
    return {**o, "lef": path}


def _apply_lef_pin_off(cell, workdir, rng):
    """One RECT of a signal pin moved by one grid step, in a direction that takes it off
    the layout's pin shape of its layer (Metal1 or Metal2)."""
    from ..views.lef import extract
    o = _lef_original(cell, workdir)
    text = o["lef"].read_text()
    spec = _spec(cell)
    pin = rng.choice(list(spec.circuit.inputs + spec.circuit.outputs))
    at = text.index(f"  PIN {pin}\n")
    end = text.index(f"  END {pin}\n", at)
    rects, layer = [], None
    for m in re.finditer(r"LAYER (\S+) ;|RECT (\S+) (\S+) (\S+) (\S+) ;", text[at:end]):
        if m.group(1):
            layer = m.group(1)
        else:
            rects.append((layer, m))
    layer, m = rng.choice(rects)
    t = techmod.load()
    x1, y1, x2, y2 = (t.to_dbu(float(v)) for v in m.groups()[1:])
    a = extract(cell, o["gds"])
    shape = (a.pins if layer == "Metal1" else a.pins_m2)[pin]
    step = grid_step()
    dirs = [(step, 0), (-step, 0), (0, step), (0, -step)]
    rng.shuffle(dirs)
    for dx, dy in dirs:
        if not (kdb.Region(kdb.Box(x1 + dx, y1 + dy, x2 + dx, y2 + dy)) - shape).is_empty():
            break
    else:
        raise DamageError(f"{cell}: every one-step move of pin {pin}'s RECT stays on its shape")
    um = lambda v: f"{v / t.dbu:.3f}"
    moved = f"RECT {um(x1 + dx)} {um(y1 + dy)} {um(x2 + dx)} {um(y2 + dy)} ;"
    s, e = at + m.start(), at + m.end()
    dst = Path(workdir) / "damaged" / f"{cell}.lef"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text[:s] + moved + text[e:])
    return ({**o, "lef": dst, "pin": pin},
            f"LEF pin {pin} ({layer}): {m.group(0)} moved by ({um(dx)}, {um(dy)}) um to {moved}")


# ---- just past the kit LVS: one device of the CDL copy
_MOS_LINE = re.compile(r"^(M\S+)\s.*\bw=([0-9.]+)u\b", re.IGNORECASE)


def cdl_devices(cdl: Path) -> Dict[str, int]:
    """{device name: W in nm} of the MOS lines of a CDL (w=...u as Hdl21 writes it)."""
    out = {}
    for line in Path(cdl).read_text().splitlines():
        m = _MOS_LINE.match(line)
        if m:
            out[m.group(1)] = round(float(m.group(2)) * 1000)
    return out


def _cdl_copy(cell, workdir, rng, edit):
    """Copy of the cell's CDL with edit(lines, k) applied at one MOS line k (drawn by rng)."""
    o = original(cell, workdir)
    lines = o["cdl"].read_text().split("\n")
    mos = [k for k, line in enumerate(lines) if _MOS_LINE.match(line)]
    if not mos:
        raise DamageError(f"{o['cdl']}: no MOS line")
    k = rng.choice(mos)
    name = _MOS_LINE.match(lines[k]).group(1)
    what = edit(lines, k)
    dst = Path(workdir) / "damaged" / f"{cell}.cdl"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines))
    return {**o, "cdl": dst, "device": name}, f"CDL copy: {what}"


def _apply_w_step(cell, workdir, rng):
    """One device's W one grid step (5 nm) narrower in the CDL copy; the layout untouched."""
    step_nm = grid_step() * 1000 // techmod.load().dbu

    def narrower(lines, k):
        m = _MOS_LINE.match(lines[k])
        w = round(float(m.group(2)) * 1000)
        lines[k] = lines[k][:m.start(2)] + f"{(w - step_nm) / 1000:g}" + lines[k][m.end(2):]
        return f"{m.group(1)} w={w / 1000:g}u -> {(w - step_nm) / 1000:g}u"
    art, what = _cdl_copy(cell, workdir, rng, narrower)
    before, after = cdl_devices(original(cell, workdir)["cdl"]), cdl_devices(art["cdl"])
    changed = {d: (before[d], after.get(d)) for d in before if before[d] != after.get(d)}
    if set(before) != set(after) or changed != {art["device"]: (before[art["device"]],
                                                              before[art["device"]] - step_nm)}:
        raise DamageError(f"{cell}: the W step changed {changed}")
    return art, what


def _apply_drop_device(cell, workdir, rng):
    """One MOS line deleted from the CDL copy: the layout has a device the schematic lacks."""
    def drop(lines, k):
        gone = lines.pop(k)
        return f"deleted '{gone.strip()}'"
    return _cdl_copy(cell, workdir, rng, drop)


def _apply_extra_device(cell, workdir, rng):
    """One MOS line duplicated under a new name in the CDL copy: a device in parallel with
    an existing one (same nets, same W), which the layout does not have."""
    def duplicate(lines, k):
        name = _MOS_LINE.match(lines[k]).group(1)
        extra = name + "X"
        lines.insert(k + 1, extra + lines[k][len(name):])
        return f"added {extra}, a copy of {name} in parallel with it"
    return _cdl_copy(cell, workdir, rng, duplicate)


# ---- just past the abutment gate: one cell a grid step into / away from its neighbour
def _abut_original(cell, workdir):
    """The abutment array of the undamaged cell (abut.build_array, as the sign-off builds
    it for all cells) in workdir/orig/abut."""
    from .abut import TOP, build_array
    o = original(cell, workdir)
    arr = Path(workdir) / "orig" / "abut" / f"{TOP}.gds"
    if not arr.is_file():
        build_array({cell: o["gds"]}, arr)
    return {**o, "array": arr}


def _shift_from(src: Path, dst: Path, cell: str, place: int, dx: int) -> str:
    """Copy of the array with the `place`-th copy of `cell` in each row and everything to its
    right moved dx: only the junction before it changes (both rows alike, so the rows'
    shared VDD rail stays aligned). Returns the left neighbour's name."""
    from .abut import TOP
    t = techmod.load()
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(TOP)
    bnd_li = ly.layer(*t.layer("prBoundary", "boundary"))
    rows = {}
    for inst in top.each_inst():
        box = inst.cell.bbox_per_layer(bnd_li).transformed(inst.cplx_trans)
        rows.setdefault(box.bottom, []).append((box.left, inst))
    left = set()
    for bottom in sorted(rows):
        insts = [i for _, i in sorted(rows[bottom], key=lambda p: p[0])]
        ours = [k for k, i in enumerate(insts) if i.cell.name == cell]
        if len(ours) <= place or ours[place] == 0:
            raise DamageError(f"{src}: row at {bottom} has no copy {place} of {cell} with a left neighbour")
        k0 = ours[place]
        left.add(insts[k0 - 1].cell.name)
        for inst in insts[k0:]:
            inst.transform(kdb.Trans(dx, 0))
    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst), opts)
    return "/".join(sorted(left))


def _abut_shift(cell, workdir, rng, dx):
    o = _abut_original(cell, workdir)
    place = rng.randrange(4)            # the array holds four copies of the cell per row
    dst = Path(workdir) / "damaged" / "abut" / o["array"].name
    left = _shift_from(o["array"], dst, cell, place, dx)
    um = abs(dx) / techmod.load().dbu
    how = f"{um:.3f} um into its left neighbour" if dx < 0 else f"{um:.3f} um away from its left neighbour"
    return ({**o, "array": dst},
            f"copy {place} of {cell} (and the rest of its row, both rows) placed {how} ({left})")


def _apply_abut_into(cell, workdir, rng):
    return _abut_shift(cell, workdir, rng, -grid_step())


def _apply_abut_away(cell, workdir, rng):
    return _abut_shift(cell, workdir, rng, grid_step())


# ---- 4. bootstrap-strap
def _apply_bootstrap(cell, workdir, rng):
    raise FaultWaiting(f"bootstrap-strap: {WAITING_BST}")


# ---- 9. halve-delay
def _liberty_original(cell, workdir):
    """The library's Liberty (libs/<lib_name>.lib) if it has the cell, else the cell
    characterized here; copied into workdir/orig."""
    from ..characterize import characterize, corner_info
    from ..views.libread import parse_file
    o = original(cell, workdir)
    dst = Path(workdir) / "orig" / f"{cell}.lib"
    lib = REPO / "libs" / f"{corner_info(LIB_CORNER).lib_name}.lib"
    note = Path(workdir) / "orig" / f"{cell}.lib.source"
    if dst.is_file() and note.is_file():
        source = note.read_text()
    elif lib.is_file() and parse_file(lib).group("cell", cell) is not None:
        shutil.copyfile(lib, dst)
        source = lib
        note.write_text(str(source))
    else:
        from ..views.liberty import write_liberty
        with _char_root(Path(workdir) / "orig"):
            data = characterize([_char_target(cell, o, Path(workdir) / "orig")], LIB_CORNER,
                                jobs=max(1, (nproc() or 2) // 4), progress=False)
        write_liberty(data, LIB_CORNER, dst)
        source = "characterized here"
    note.write_text(str(source))
    area = parse_file(dst).group("cell", cell).attr("area")
    return {**o, "liberty": dst, "liberty_source": str(source), "area": area}


def _delay_entries(lib_path, cell):
    """Every delay entry of the cell's timing tables: dicts naming group, table, i, j, value."""
    from ..views.libread import parse_file, values
    g = parse_file(lib_path).group("cell", cell)
    out = []
    for pin in g.groups("pin"):
        for tg in pin.groups("timing"):
            tt = tg.attr("timing_type", "combinational")
            if tt not in ("combinational", "three_state_enable"):
                continue
            for name in ("cell_rise", "cell_fall"):
                for tab in tg.groups(name):
                    for i, row in enumerate(values(tab)):
                        for j, v in enumerate(row):
                            out.append(dict(output=pin.args[0], related_pin=tg.attr("related_pin"),
                                            timing_type=tt, when=tg.attr("when") or None,
                                            table=name, i=i, j=j, value=v))
    return out


def _rewrite_entry(text, cell, e, new):
    """Text of a Liberty (as views.liberty writes it) with entry e replaced by `new`."""
    lines = text.split("\n")
    stack, attrs, hits = [], [], []
    in_values, row = False, -1
    for k, line in enumerate(lines):
        st = line.strip()
        if in_values:
            if st.startswith(");"):
                in_values = False
                continue
            row += 1
            if row == e["i"] and _path_matches(stack, attrs, cell, e):
                hits.append(k)
            continue
        if st.endswith("{"):
            m = re.match(r"(\w+)\s*\((.*)\)\s*\{$", st)
            if not m:
                raise DamageError(f"cannot read Liberty line '{st}'")
            stack.append((m.group(1), m.group(2).strip().strip('"')))
            attrs.append({})
        elif st == "}":
            stack.pop()
            attrs.pop()
        elif st.startswith("values ("):
            in_values, row = True, -1
        else:
            m = re.match(r"(\w+)\s*:\s*(.*?);$", st)
            if m and attrs:
                attrs[-1][m.group(1)] = m.group(2).strip().strip('"')
    if len(hits) != 1:
        raise DamageError(f"{cell}: found {len(hits)} places for {e} in the Liberty text")
    k = hits[0]
    m = re.match(r'^(\s*)"([^"]*)"(.*)$', lines[k])
    vals = [v.strip() for v in m.group(2).split(",")]
    vals[e["j"]] = new
    lines[k] = f'{m.group(1)}"{", ".join(vals)}"{m.group(3)}'
    return "\n".join(lines)


def _path_matches(stack, attrs, cell, e):
    types = [t for t, _ in stack]
    if types[-4:] != ["cell", "pin", "timing", e["table"]]:
        return False
    (_, c), (_, pin), _, _ = stack[-4:]
    ta = attrs[-2]
    return (c == cell and pin == e["output"] and ta.get("related_pin") == e["related_pin"]
            and ta.get("timing_type", "combinational") == e["timing_type"]
            and (ta.get("when") or None) == e["when"])


def _write_entry(src: Path, dst: Path, cell: str, e: dict, value: str) -> Path:
    """Copy of the Liberty src with entry e set to `value` (text); raises unless exactly
    that entry reads back changed, to float(value)."""
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(_rewrite_entry(Path(src).read_text(), cell, e, value))
    before = _delay_entries(src, cell)
    after = _delay_entries(dst, cell)
    changed = [(x, y) for x, y in zip(before, after) if x != y]
    if len(before) != len(after) or len(changed) != 1 or \
            abs(changed[0][1]["value"] - float(value)) > 1e-9 * max(1.0, abs(float(value))):
        raise DamageError(f"{dst}: setting {e} to {value} changed {len(changed)} entries")
    return dst


def _sampled_entries(cell, art) -> List[dict]:
    """The cell's delay entries that the re-simulation samples (verify.resim.sampled_points): a
    halved entry elsewhere in a table is not among its points."""
    from .resim import sampled_points
    every = _delay_entries(art["liberty"], cell)

    def table(e):
        return tuple(e[k] for k in ("output", "related_pin", "timing_type", "when", "table"))
    shape = {}
    for e in every:
        n_i, n_j = shape.get(table(e), (0, 0))
        shape[table(e)] = (max(n_i, e["i"] + 1), max(n_j, e["j"] + 1))
    entries = [e for e in every if e["value"] > 0 and
               (e["i"], e["j"]) in sampled_points(range(shape[table(e)][0]), range(shape[table(e)][1]))]
    if not entries:
        raise DamageError(f"{cell}: the Liberty has no delay entry at a sampled point")
    return entries


def _apply_halve_delay(cell, workdir, rng):
    from ..views.liberty import num
    o = _liberty_original(cell, workdir)
    e = rng.choice(_sampled_entries(cell, o))
    dst = _write_entry(o["liberty"], Path(workdir) / "damaged" / f"{cell}.lib", cell, e,
                       num(e["value"] / 2))
    when = f" when {e['when']}" if e["when"] else ""
    return ({**o, "liberty": dst, "entry": e},
            f"{e['related_pin']}->{e['output']} {e['timing_type']} {e['table']}{when} "
            f"[{e['i']}][{e['j']}] halved {e['value']} -> {num(e['value'] / 2)} (Liberty from "
            f"{o['liberty_source']})")


def _gds_orig(cell, workdir):
    return original(cell, workdir)


@dataclass(frozen=True)
class Fault:
    name: str
    summary: str
    why: str                          # why these checks are the place that must catch it
    eligible: Callable[[str], bool]
    _apply: Callable
    checks: Tuple[Callable, ...]
    _original: Callable = _gds_orig
    waiting: Optional[str] = None
    informative: Tuple[Callable, ...] = ()    # checks run to show what they make of it

    def apply(self, cell: str, workdir, seed: int = 0):
        """Damage a copy: (artefacts dict, description). Raises DamageError/FaultWaiting."""
        if self.waiting:
            raise FaultWaiting(f"{self.name}: {self.waiting}")
        if not self.eligible(cell):
            raise DamageError(f"fault {self.name} does not apply to {cell}")
        return self._apply(cell, Path(workdir), random.Random(f"{seed}:{self.name}:{cell}"))

    def original(self, cell: str, workdir):
        return self._original(cell, Path(workdir))

    def verdicts(self, cell, artefacts, workdir, shared: "Shared",
                 original: bool = False) -> List[Verdict]:
        """Every check on the artefacts (the kit's from the library run of `shared`); an
        original's verdict is shared with the other faults that check the same bytes in this
        run (original_verdict)."""
        out = []
        for chk in self.checks:
            rundir = Path(workdir) / chk.__name__.strip("_")
            v = original_verdict(chk, cell, artefacts, rundir, shared) \
                if original and chk not in KIT_CHECKS else chk(cell, artefacts, rundir, shared)
            out.append(dataclasses.replace(v, required=False) if chk in self.informative else v)
        return out

    def check(self, cell, artefacts, workdir, shared: "Shared") -> Tuple[bool, str]:
        """(caught, detail): caught if every required check flags the artefacts."""
        vs = self.verdicts(cell, artefacts, workdir, shared)
        req = [v for v in vs if v.required]
        return bool(req) and all(v.flagged for v in req), "\n".join(v.line() for v in vs)


def _is(func=None, style=None):
    def ok(cell):
        try:
            f, s, _ = _style(cell)
        except SelWeaveError:
            return False
        return (func is None or f in func) and (style is None or s in style)
    return ok


def _all(cell):
    return _is()(cell)


_FAULTS = [
    Fault("swap-data", "A0 and A1 of a mux2/mux2i exchanged in the layout (labels)",
          "The shapes are intact, so DRC and the extraction's device/port counts cannot see it; "
          "LVS compares pin names against the schematic, and the extracted netlist simulated "
          "against the Verilog model gives the wrong output wherever A0 != A1.",
          _is(("mux2", "mux2i")), _apply_swap_data, (_lvs, _extracted_sim)),
    Fault("delete-break", "a diffusion break deleted from a stick diagram",
          "A break is a topology decision of the sticks: the stick model knows the nets on both "
          "sides, so its own validation (two different nets meeting on one diffusion with no gate "
          "or break) catches it before any geometry exists. Downstream the compactor only checks "
          "Metal1/GatPoly/Metal2 nets and DRC sees a legal Activ, so only LVS would catch it, "
          "late (its result here is informative).",
          lambda c: _all(c) and bool(_breaks(c)), _apply_delete_break,
          (_sticks, _compactor, _lvs_if_layout), _original_sticks),
    Fault("cut-enable", "the tri-state enable wire cut between the enable pin and the stack gates",
          "A missing wire is no rule of the DRC's: the ends are left M1.b apart, and what the "
          "DRC may still see is a leftover stub under the minimum area (M1.d, on sw_einv_cm_1), "
          "not the break. LVS sees the stack gates on a net of their own, apart from the "
          "enable pin.",
          _is(("einvn", "einv")), _apply_cut_enable, (_lvs,)),
    Fault("bootstrap-strap", "the bootstrap node's strap removed (bst style)",
          "Waits for the bulk-bootstrapped style.",
          lambda c: _is(style=("bst",))(c), _apply_bootstrap, (_lvs,), waiting=WAITING_BST),
    Fault("m1-space", "two Metal1 shapes of different nets one grid step (0.005 um) under M1.b",
          "A spacing violation between two nets that do not touch: connectivity is unchanged, "
          "so only the kit DRC (rule M1.b, and no other rule) can catch it.",
          _all, _apply_m1_space, (_drc,)),
    Fault("m1-width", "a Metal1 wire one grid step (0.005 um) narrower than M1.a",
          "A width violation on a wire that still connects what it connected: only the kit "
          "DRC (rule M1.a, and no other rule) can catch it.",
          _all, _apply_m1_width, (_drc,)),
    Fault("cont-enclosure", "an Activ end one grid step (0.005 um) short of enclosing its "
          "contact by Cnt.c",
          "The contact still lands on the diffusion: connectivity and W are unchanged, so only "
          "the kit DRC (rule Cnt.c, and no other rule) can catch it.",
          _all, _apply_cont_enclosure, (_drc,)),
    Fault("lvs-w-step", "one device's W one grid step (0.005 um) narrower in the CDL",
          "The topology is intact; the kit LVS compares MOS W and L as primary parameters "
          "(KLayout's default comparer: relative tolerance 1e-6; the kit deck sets no "
          "tolerance for sg13_lv_nmos/pmos), so a 5 nm W difference is a mismatch.",
          _all, _apply_w_step, (_lvs,)),
    Fault("lvs-missing-device", "one MOS line deleted from the CDL",
          "The layout has a device the schematic lacks: the kit LVS leaves it unpaired.",
          _all, _apply_drop_device, (_lvs,)),
    Fault("lvs-extra-device", "one MOS line duplicated in parallel in the CDL",
          "The schematic has one device more, on the same nets as another: the kit LVS "
          "combines the two (W doubled) and no layout device has that W.",
          _all, _apply_extra_device, (_lvs,)),
    Fault("abut-into", "one cell placed one grid step (0.005 um) into its left neighbour "
          "in the abutment array",
          "Shapes near the cell edges overlap and merge into legal geometry, so the kit DRC "
          "of the array does not see a 5 nm overlap (its verdict is shown, informative); the "
          "abutment gate's boundary check (neighbouring prBoundary boxes meet exactly) does.",
          _all, _apply_abut_into, (_abut_bounds, _abut_drc), _abut_original,
          informative=(_abut_drc,)),
    Fault("abut-away", "one cell placed one grid step (0.005 um) away from its left "
          "neighbour in the abutment array",
          "The rails, tie strips and wells of the two cells no longer meet: a 5 nm gap is a "
          "spacing violation to the kit DRC of the array, and the boundary check sees it.",
          _all, _apply_abut_away, (_abut_bounds, _abut_drc), _abut_original),
    Fault("drop-contact", "the only contact of a node removed",
          "The device terminal is left unconnected: LVS sees a device with a floating terminal; "
          "the extracted netlist can no longer pull the node low.",
          lambda c: _all(c) and bool(_drop_candidates(c)), _apply_drop_contact,
          (_lvs, _extracted_sim)),
    Fault("swap-inputs", "two non-equivalent inputs exchanged in the layout (labels)",
          "Same as swap-data for inputs that are not interchangeable: LVS (port names) and the "
          "extracted simulation against the Verilog model.",
          _all, _apply_swap_inputs, (_lvs, _extracted_sim)),
    Fault("cut-node", "an internal node's Metal1 strap cut across the channel",
          "The node splits into an N part and a P part: LVS sees two nets where the schematic "
          "has one; the extracted netlist can only pull the node one way.",
          lambda c: _all(c) and bool(_cut_candidates(c)), _apply_cut_node,
          (_lvs, _extracted_sim)),
    Fault("lef-pin-off", "a LEF pin RECT moved one grid step (0.005 um) off its layout shape",
          "The LEF is the router's view of the layout: only the LEF-against-layout check "
          "compares them.",
          _all, _apply_lef_pin_off, (_lef,), _lef_original),
    Fault("halve-delay", "a Liberty delay halved",
          "A table value is data, not geometry: only re-simulating the entry finds it wrong.",
          _all, _apply_halve_delay, (_liberty,), _liberty_original),
]
FAULTS: Dict[str, Fault] = {f.name: f for f in _FAULTS}


# ============================================================== running

@dataclass
class FaultRun:
    outcomes: List[object]           # per job: its Outcome, or the FaultWaiting it raised
    kit: Optional[KitVerdicts]       # the one library run of every layout of the run
    shared: Optional["Shared"] = None


def run_faults(jobs, out=None, seed: int = 0, workers: Optional[int] = None,
               also: Tuple[str, ...] = (), reuse: Optional[dict] = None) -> FaultRun:
    """Each (fault, cell) of `jobs` applied to a copy of the cell under out/<fault>/<cell>;
    then the kit DRC and LVS of every damaged copy and every original (and of the originals
    of the cells `also`) in ONE library run; then every fault's other checks, on the damaged
    copy and on the undamaged original, in parallel. Raises DamageError for an unknown fault
    or a cell it does not apply to; any other SelWeaveError (a tool failing) is kept in the
    job's Outcome.error, which is then not ok. `reuse` ({cell: (resim bench cell, its
    simulations)}, the sign-off's) seeds the Liberty re-simulations of netlists of the same bytes."""
    out = Path(out or DEFAULT_OUT)
    for name, cell in jobs:
        if name not in FAULTS:
            raise DamageError(f"unknown fault '{name}' (known: {', '.join(FAULTS)})")
        if not FAULTS[name].waiting and not FAULTS[name].eligible(cell):
            raise DamageError(f"fault {name} does not apply to {cell}")

    def prepare(job):
        name, cell = job
        f = FAULTS[name]
        work = out / name / cell
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        res = Outcome(name, cell, seed)
        try:
            art, res.what = f.apply(cell, work, seed)
        except FaultWaiting as e:
            return e, None, None
        except SelWeaveError as e:
            res.error = f"{type(e).__name__}: {e}"
            return res, None, None
        res.artefacts = {k: v for k, v in art.items() if isinstance(v, Path)}
        orig = f.original(cell, work)
        for key in ("entry", "pin"):          # what the check looks at: the same place
            if key in art:
                orig[key] = art[key]
        res.original_artefacts = {k: v for k, v in orig.items() if isinstance(v, Path)}
        return res, art, orig

    prepared = [prepare(j) for j in jobs]     # builds share a lock: no gain in threads
    sides = [(c, None, original(c, out / "originals" / c)) for c in also]
    kit_users = [(res, art, orig) for res, art, orig in prepared
                 if art is not None and set(FAULTS[res.fault].checks) & set(KIT_CHECKS)]
    for res, art, orig in kit_users:
        sides += [(res.cell, res.fault, art), (res.cell, None, orig)]
    shared = Shared()
    shared.seed(reuse)
    kit = None
    if sides:
        try:
            kit = shared.kit = kit_library(sides, out / "library")
        except SelWeaveError as e:
            for res, _, _ in kit_users:
                res.error = f"kit DRC/LVS of the fault run's library: {type(e).__name__}: {e}"

    def judge(item):
        res, art, orig = item
        if art is None or res.error:
            return res
        f, work, t0 = FAULTS[res.fault], out / res.fault / res.cell, time.monotonic()
        try:
            with ThreadPoolExecutor(2) as pool:
                fd = pool.submit(f.verdicts, res.cell, art, work / "check_damaged", shared)
                fo = pool.submit(f.verdicts, res.cell, orig, work / "check_original", shared, True)
                res.damaged, res.original = fd.result(), fo.result()
        except SelWeaveError as e:
            res.error = f"{type(e).__name__}: {e}"
        res.seconds = time.monotonic() - t0
        return res

    with ThreadPoolExecutor(workers or max(2, nproc() or 2)) as pool:
        outcomes = list(pool.map(judge, prepared))
    return FaultRun(outcomes, kit, shared)


def run_fault(name: str, cell: str, out=None, seed: int = 0) -> Outcome:
    """One fault on one cell (run_faults of one job). Raises FaultWaiting for a waiting
    fault."""
    (o,) = run_faults([(name, cell)], out, seed).outcomes
    if isinstance(o, FaultWaiting):
        raise o
    return o


def parse_args(argv):
    p = argparse.ArgumentParser(prog="sel-weave damage", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--fault", choices=sorted(FAULTS), help="the fault to inject")
    p.add_argument("cell", nargs="?", help="cell name, e.g. sw_mux2_cm_1")
    p.add_argument("--out", type=Path, default=DEFAULT_OUT, help=f"work directory (default {DEFAULT_OUT})")
    p.add_argument("--seed", type=int, default=0, help="picks which break/contact/pin/... to damage")
    p.add_argument("--list", action="store_true", help="list the faults and their checks")
    args = p.parse_args(argv)
    if not args.list and (not args.fault or not args.cell):
        p.error("--fault and CELL are required (or --list)")
    return args


def main(argv=None) -> int:
    args = parse_args(sys.argv[1:] if argv is None else argv)
    if args.list:
        for f in _FAULTS:
            checks = ", ".join(c.__name__.strip("_") + (" (informative)" if c in f.informative else "")
                               for c in f.checks)
            print(f"{f.name:19s} {f.summary} [{checks}]" + (f" ({f.waiting})" if f.waiting else ""))
        return 0
    try:
        out = run_fault(args.fault, args.cell, args.out, args.seed)
    except FaultWaiting as e:
        print(f"{args.fault} on {args.cell}: NOT RUN -- {e}")
        return 1
    except DamageError as e:
        print(f"sel-weave damage: error: {e}", file=sys.stderr)
        return 2
    print(out.report())
    print(f"  why: {FAULTS[args.fault].why}")
    return 0 if out.ok else 1


# ============================================================== Liberty copies for the re-simulation
# Each damage edits one cell of a copy of a Liberty file as views.liberty writes it (one group
# or attribute per line); the independent re-simulation (verify.resim) must catch each one.
LIBERTY_DAMAGES = ("scale-x2", "scale-x0.5", "swap-rise-fall", "default-min", "three-state-inverted",
                   "sense-flipped", "disable-as-enable")


@dataclass
class _Group:
    kind: str
    arg: str
    start: int           # line of "kind (arg) {"
    end: int             # line of its "}"
    children: list


def _liberty_groups(lines: List[str]) -> List[_Group]:
    root = _Group("<root>", "", -1, len(lines), [])
    stack = [root]
    for k, line in enumerate(lines):
        st = line.strip()
        m = re.match(r"(\w+)\s*\((.*?)\)\s*\{$", st)
        if m:
            g = _Group(m.group(1), m.group(2).strip().strip('"'), k, -1, [])
            stack[-1].children.append(g)
            stack.append(g)
        elif st == "}":
            stack.pop().end = k
    return root.children


def _attr(lines, g: _Group, name: str) -> Optional[str]:
    for k in range(g.start + 1, g.end):
        m = re.match(rf"\s*{name}\s*:\s*\"?(.*?)\"?;$", lines[k])
        if m:
            return m.group(1)
    return None


def _set_attr(lines, g: _Group, name: str, value: str) -> None:
    for k in range(g.start + 1, g.end):
        m = re.match(rf"(\s*{name}\s*:\s*)(\"?)(.*?)(\"?);$", lines[k])
        if m:
            lines[k] = f"{m.group(1)}{m.group(2)}{value}{m.group(4)};"
            return
    raise DamageError(f"no attribute {name} in group {g.kind} at line {g.start + 1}")


def _rows(lines, t: _Group):
    """(line index, values) of each row of a table group."""
    out = []
    for k in range(t.start + 1, t.end):
        m = re.match(r'^\s*"([^"]*)"', lines[k])
        if m and not lines[k].lstrip().startswith(("index_", "values")):
            out.append((k, [float(x) for x in m.group(1).split(",")]))
    return out


def _set_rows(lines, t: _Group, rows: List[List[float]]) -> None:
    for (k, _), vals in zip(_rows(lines, t), rows):
        m = re.match(r'^(\s*)"[^"]*"(.*)$', lines[k])
        lines[k] = f'{m.group(1)}"{", ".join(f"{v:.6g}" for v in vals)}"{m.group(2)}'


def damage_liberty(src: Path, dst: Path, cell: str, kind: str, factor: Optional[float] = None,
                   entry: str = "delay") -> str:
    """A copy of Liberty `src` at `dst` with one damage of `kind` on `cell`; returns what changed.
    kind 'scale' multiplies one entry by `factor` (the just-past cases): `entry` 'delay' the
    table scale-x2 doubles (the first combinational cell_rise), 'power' the first output
    internal_power's rise_power, 'capacitance' the first input pin's capacitance."""
    if kind == "scale":
        if factor is None:
            raise DamageError("damage 'scale' needs a factor")
    elif kind not in LIBERTY_DAMAGES:
        raise DamageError(f"unknown Liberty damage '{kind}' (known: {', '.join(LIBERTY_DAMAGES)})")
    lines = Path(src).read_text().split("\n")
    lib = _liberty_groups(lines)
    cg = next((g for lg in lib for g in lg.children if g.kind == "cell" and g.arg == cell), None)
    if cg is None:
        raise DamageError(f"{src}: no cell {cell}")
    outs = [p for p in cg.children if p.kind == "pin" and _attr(lines, p, "direction") == "output"]
    timings = [(p, t) for p in outs for t in p.children if t.kind == "timing"]

    def ttype(t):
        return _attr(lines, t, "timing_type") or "combinational"
    comb = [(p, t) for p, t in timings if ttype(t) == "combinational"]
    if kind in ("scale", "scale-x2", "scale-x0.5", "swap-rise-fall", "sense-flipped") and not comb:
        raise DamageError(f"{cell}: no combinational timing group")
    if kind == "scale" and entry == "power":
        p, ig = next((p, g) for p in outs for g in p.children if g.kind == "internal_power")
        tab = next(x for x in ig.children if x.kind == "rise_power")
        _set_rows(lines, tab, [[v * factor for v in r] for _, r in _rows(lines, tab)])
        what = f"{_attr(lines, ig, 'related_pin')}->{p.arg} rise_power x{factor:g}"
    elif kind == "scale" and entry == "capacitance":
        p = next(p for p in cg.children if p.kind == "pin" and _attr(lines, p, "direction") == "input")
        c = float(_attr(lines, p, "capacitance"))
        _set_attr(lines, p, "capacitance", f"{c * factor:.6g}")
        what = f"{p.arg} capacitance x{factor:g}"
    elif kind in ("scale", "scale-x2", "scale-x0.5"):
        p, t = comb[0]
        tab = next(x for x in t.children if x.kind == "cell_rise")
        f = {"scale-x2": 2.0, "scale-x0.5": 0.5}.get(kind, factor)
        _set_rows(lines, tab, [[v * f for v in r] for _, r in _rows(lines, tab)])
        what = f"{_attr(lines, t, 'related_pin')}->{p.arg} cell_rise x{f:g}"
    elif kind == "swap-rise-fall":
        p, t = comb[0]
        rise = next(x for x in t.children if x.kind == "cell_rise")
        fall = next(x for x in t.children if x.kind == "cell_fall")
        r_rows, f_rows = [r for _, r in _rows(lines, rise)], [r for _, r in _rows(lines, fall)]
        _set_rows(lines, rise, f_rows)
        _set_rows(lines, fall, r_rows)
        what = f"{_attr(lines, t, 'related_pin')}->{p.arg} cell_rise and cell_fall swapped"
    elif kind == "sense-flipped":
        p, t = comb[0]
        sense = _attr(lines, t, "timing_sense")
        flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(sense)
        if flip is None:
            raise DamageError(f"{cell}: first combinational group is {sense}")
        _set_attr(lines, t, "timing_sense", flip)
        what = f"{_attr(lines, t, 'related_pin')}->{p.arg} timing_sense {sense} -> {flip}"
    elif kind == "default-min":
        fams = {}
        for p, t in comb:
            fams.setdefault((p.arg, _attr(lines, t, "related_pin")), []).append(t)
        fam = next(((k, ts) for k, ts in fams.items() if any(_attr(lines, t, "when") for t in ts)
                    and any(not _attr(lines, t, "when") for t in ts)), None)
        if fam is None:
            raise DamageError(f"{cell}: no timing family with conditional and default groups")
        (out, rel), ts = fam
        default = next(t for t in ts if not _attr(lines, t, "when"))
        conds = [t for t in ts if _attr(lines, t, "when")]
        for tab in default.children:
            others = [[r for _, r in _rows(lines, next(x for x in c.children if x.kind == tab.kind))] for c in conds]
            _set_rows(lines, tab, [[min(vals) for vals in zip(*rows)] for rows in zip(*others)])
        what = f"{rel}->{out} default group built with min"
    elif kind == "three-state-inverted":
        p = next((p for p in outs if _attr(lines, p, "three_state")), None)
        if p is None:
            raise DamageError(f"{cell}: no three-state output")
        expr = _attr(lines, p, "three_state")
        _set_attr(lines, p, "three_state", f"!({expr})")
        what = f"{p.arg} three_state {expr} -> !({expr})"
    else:   # disable-as-enable
        pt = next(((p, t) for p, t in timings if ttype(t) == "three_state_disable"), None)
        if pt is None:
            raise DamageError(f"{cell}: no three_state_disable group")
        _set_attr(lines, pt[1], "timing_type", "three_state_enable")
        what = f"{_attr(lines, pt[1], 'related_pin')}->{pt[0].arg} three_state_disable labelled three_state_enable"
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines)
    if text == Path(src).read_text():
        raise DamageError(f"{cell}: {kind} changed nothing")
    dst.write_text(text)
    return f"{cell}: {what}"
