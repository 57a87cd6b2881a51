"""Every published figure checked against the independent bench at the point it states.

    python -m sel_weave.verify.figures [--sample] [--jobs N] [--report PATH] [DOC ...]

Reads the committed documents (README.md, docs/datasheets/*.md, docs/compare-release1.md,
docs/signoff-summary.md), finds each number that states a delay, transition, energy,
capacitance, leakage, area or an error, works out the point it states (cell, netlist kind,
corner, arc, edge, side states, input slew, load) and computes it anew:

  bench figures   re-simulated by sel_weave.verify.resim (its decks, measurements and reading
                  of the Liberty header: units, thresholds, VDD, temperature, model section,
                  three-state definition). Nothing is read from a Liberty table or from the code
                  that wrote the document; the committed Liberty gives only what the numbers
                  mean (its header and its table axes: the smallest table load).
  kit Liberty     the datasheets' "Nearest kit cell (kit Liberty, typ)" section quotes the kit's
                  own Liberty: read here from the kit file with this module's own reader and
                  bilinear lookup (linear past the table's edges), at the stated point.
  layout          our areas and widths from the prBoundary of each cell's GDS, built afresh
                  (sel_weave.build into build/figures/cells); sites of the kit's CoreSite, whose
                  size is read from the kit LEF. Kit cells' widths from the kit LEF's SIZE; kit
                  areas in the comparison from the kit Liberty (the document says so).

How each figure is defined (from the document's own words, and the Liberty it quotes):
  datasheet delay/transition row  arc `pin->out`, `when` (side states it covers; none: every
      side state in which the arc exists), type. combinational and three_state_enable: the
      worst (max) over those side states at the stated slew and load, keyed by the output's
      edge (enable rise: driven to 1). three_state_disable: the Liberty header's definition
      (pull, fraction of VDD moved, at the smallest table load, the same at every load; its
      transition repeats the delay, 0 where negative), rise = 0->Z.
  datasheet energy  output arcs: mean over the side states of `when` (none: every side state
      of the arc) of the edge's energy at the stated slew and load; enable arcs likewise on
      the enable edges driving that value. Input-pin lines: half an input cycle's energy per
      edge in the states where the pin switches no output, or the disabling edge's energy on
      a three-state enable pin (both at the smallest table load: the Liberty's input-pin tables
      have no load axis); an input-pin line without `when` covers the pin's passive states.
  pin capacitance  mean over every side state and both input edges at 100 ps.
  leakage   mean over every input state (DC).
  compare row  (docs/compare-release1.md) data pins: A0/A1 or A; control: S, TE_B or TE.
      C data: the larger data-pin capacitance; data / control delay and transition: the worse
      of rise and fall over data (control) pins and side states (the control arc of a
      tri-state is its three-state enable); energy: mean of rise and fall over the data arcs'
      side states; ratios: ours / the reference kit cell at the stated load, both re-simulated, the
      reference as the document names it. Area: ours from the layout, the kit's from its
      Liberty. Schematic rows: our Hdl21 SPICE, the kit's SPICE; extracted rows: Magic
      extractions (ours and the kit GDS's).
  sign-off Liberty columns  against both Liberty files as committed at the commit the summary's
      heading names (the working tree's without one), on the cell's fresh Magic extraction. The
      one-arc format ('arc', 'error'): (entry - re-simulated) / re-simulated at the table middle.
      The resim format ('Liberty entries', 'off', 'worst'): resim.check's entries, failures and
      largest |ratio - 1| among the agreeing entries, as the sign-off defines them.
  widths and areas  see "layout" above; the README's kit widths from the kit LEF.

Agreement: |stated - computed| <= tolerance * |computed| + half a unit of the last printed
digit; tolerances: delays, transitions and delay ratios 5 %, energies, capacitances, leakage
and energy ratios 15 %, layout and kit-Liberty figures only the rounding, the sign-off error
5 percentage points; near zero, a difference within the bench's own charge resolution (resim.FLOOR:
0.05 fJ, 0.02 fF, 0.5 pW) counts as agreement for energies, capacitances and leakage (the larger of
that and the band, never their sum), and the report counts the figures that agree only by it. A figure whose point cannot be worked out (a `when` no state satisfies,
a definition the Liberty does not state) or whose simulation fails is reported failing, with
its reason; a figure the document states without a point (the README's "down to -0.6 aJ") is
listed as not checked.

The bench cell of each cell is resim's (resim.described: the description's logic and drive, as
the sign-off builds it; a kit cell's drive is the number its name ends in), and the sign-off's
simulations stand in for this module's own only for the same resim.bench_key.

A full run (no document named, no --sample) records in its report what its results follow from
(`inputs`: each document's figures as stated, our Liberty files, the bench's source) and the
commit it ran at; `stale` compares a committed report's record with the working tree, so that
tests/test_figures.py fails on a report older than what it judges.

Imports nothing of sel_weave.characterize (tests/test_figures.py checks it).
"""
import argparse
import functools
import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .. import SelWeaveError, nproc
from ..views import libread as L
from . import resim as R

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "figures"
KIT_REF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT_REF / "spice" / "sg13g2_stdcell.spice"
KIT_GDS = KIT_REF / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = KIT_REF / "lef" / "sg13g2_stdcell.lef"
KIT_LIBS = {"typ": KIT_REF / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
            "slow": KIT_REF / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"}

TOL = {"delay": 0.05, "transition": 0.05, "energy": 0.15, "cap": 0.15, "leakage": 0.15,
       "delay ratio": 0.05, "transition ratio": 0.05, "energy ratio": 0.15, "error": 0.0,
       "area": 0.0, "width": 0.0, "sites": 0.0, "area ratio": 0.0, "kit Liberty": 0.0, "claim": 0.0,
       "count": 0.0, "worst": 0.0}
ERROR_POINTS = 5.0       # sign-off error figures: percentage points
# The bench's resolution near zero for what it measures by integrating charge (resim.FLOOR, SI):
# near zero, a difference within it counts as agreement (the larger of the band and the floor, as
# resim agrees: never their sum); a figure that agrees only by it is counted apart. Times have
# none beyond the rounding.
FLOOR = {"energy": R.FLOOR["power"], "cap": R.FLOOR["cap"], "leakage": R.FLOOR["leak"]}
KIT_REL = 1e-9           # kit Liberty lookups: float noise only
UNIT = {"ps": 1e12, "fF": 1e15, "fJ": 1e15, "nW": 1e9, "%": 1.0, "x": 1.0, "um2": 1.0, "um": 1.0, "sites": 1.0, "": 1.0}
CTRL_PINS = ("S", "TE_B", "TE")
PRBOUNDARY = (189, 4)

# --sample: every figure of these datasheets, these rows of every compare table (with what
# their ratios need), the compare headline, the README's areas, the sign-off's widths and the
# sign-off's Liberty columns of SAMPLE_SIGNOFF.
SAMPLE_DATASHEETS = ("sw_mux2i_tg_1", "sw_einvn_tg_1", "sw_einv_cm_1")
# ... and the sign-off's Liberty columns of cells of drive 2 and 4 too (the bench divides its
# settle windows by the drive); CI has the sign-off's simulations of them to reuse.
SAMPLE_SIGNOFF = SAMPLE_DATASHEETS + ("sw_mux2_cm_2", "sw_einvn_cm_4")
SAMPLE_ROWS = ("sg13g2_einvn_2", "sw_mux2i_tg_1", "sw_einv_cm_1")


class FigureError(SelWeaveError):
    """A document this module cannot read, or a figure whose point cannot be worked out."""


# ---------------------------------------------------------------- Liberty lookups
# The project's one reader parses; the interpolation below is this module's own, so that a
# kit quote is not read back through the datasheet's code.

_LIBS: Dict[str, L.Group] = {}


def read_liberty(path) -> L.Group:
    key = str(Path(path).resolve())
    if key not in _LIBS:
        _LIBS[key] = L.parse_file(path)
    return _LIBS[key]


_floats = L.floats


def _table_axes(lib: L.Group, tab: L.Group):
    tmpl = None
    if tab.args and tab.args[0] != "scalar":
        tmpl = lib.group("lu_table_template", tab.args[0]) or lib.group("power_lut_template", tab.args[0])
    i1 = tab.complex("index_1") or (tmpl.complex("index_1") if tmpl else None)
    i2 = tab.complex("index_2") or (tmpl.complex("index_2") if tmpl else None)
    return (_floats(i1) if i1 else []), (_floats(i2) if i2 else [])


def lookup(lib: L.Group, tab: L.Group, x: float, y: float) -> float:
    """A table's value at (index_1 = x, index_2 = y) in the file's units: bilinear inside,
    linear past the edges (from the two nearest points); a scalar table is its one value;
    a table without index_2 is read along index_1 alone."""
    vals = [_floats(v) for v in tab.complex("values")]
    if tab.args and tab.args[0] == "scalar":
        return vals[0][0]
    i1, i2 = _table_axes(lib, tab)
    if not i2:
        flat = [v for row in vals for v in row]
        return _interp1(i1, flat, x)
    if len(vals) == 1 and len(vals[0]) == len(i1) * len(i2):
        vals = [vals[0][k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    col = [_interp1(i2, row, y) for row in vals]
    return _interp1(i1, col, x)


def _interp1(axis: List[float], vals: List[float], x: float) -> float:
    if len(axis) == 1:
        return vals[0]
    k = 1
    while k < len(axis) - 1 and axis[k] < x:
        k += 1
    x0, x1 = axis[k - 1], axis[k]
    return vals[k - 1] + (vals[k] - vals[k - 1]) * (x - x0) / (x1 - x0)


def lib_units(lib: L.Group) -> Dict[str, float]:
    """SI per file unit: time, cap, leakage, energy (cap * V^2)."""
    cap = lib.complex("capacitive_load_unit")
    c = float(cap[0]) * R.unit("1" + cap[1], "f")
    v = R.unit(lib.attr("voltage_unit", "1V"), "V")
    return {"time": R.unit(lib.attr("time_unit"), "s"), "cap": c,
            "leak": R.unit(lib.attr("leakage_power_unit"), "W"), "energy": c * v * v}


# ---------------------------------------------------------------- the bench's view of the Liberty header

_SEMS: Dict[str, R.Semantics] = {}


def our_liberty(corner: str) -> Path:
    found = sorted((REPO / "libs").glob(f"sel_weave_{corner}_*.lib"))
    if len(found) != 1:
        raise FigureError(f"libs/: expected one sel_weave_{corner}_*.lib, found {len(found)}")
    return found[0]


def semantics(corner: str) -> R.Semantics:
    """resim's reading of our Liberty header at `corner` (units, thresholds, VDD, temperature,
    model section, three-state definition)."""
    if corner not in _SEMS:
        _SEMS[corner] = R.semantics(our_liberty(corner))
    return _SEMS[corner]


def smallest_load(corner: str) -> float:
    """The smallest table load of our Liberty (F): where the file defines its disable arcs and
    input-pin energies (resim reads them there too)."""
    lib = read_liberty(our_liberty(corner))
    t = lib.groups("lu_table_template")[0]
    return _floats(t.complex("index_2"))[0] * lib_units(lib)["cap"]


def three_state_defined(corner: str) -> bool:
    s = semantics(corner)
    return not (math.isnan(s.pull) or math.isnan(s.disable_fraction) or math.isnan(s.disable_window))


# ---------------------------------------------------------------- cells: logic and netlists

def _kit_logic(name: str):
    if name.startswith("sg13g2_mux2_"):
        return ("A0", "A1", "S"), ("X",), lambda v: {"X": v["A1"] if v["S"] else v["A0"]}
    if name.startswith("sg13g2_einvn_"):
        return ("A", "TE_B"), ("Z",), lambda v: {"Z": "z" if v["TE_B"] else 1 - v["A"]}
    if name.startswith("sg13g2_ebufn_"):
        return ("A", "TE_B"), ("Z",), lambda v: {"Z": "z" if v["TE_B"] else v["A"]}
    raise FigureError(f"{name}: no logic known for this kit cell")


def _kit_drive(name: str) -> int:
    """A kit cell's drive: the number its name ends in (sg13g2_mux2_2: 2)."""
    m = re.fullmatch(r"sg13g2_\w+?_(\d+)", name)
    if not m:
        raise FigureError(f"{name}: no drive in the kit cell's name")
    return int(m.group(1))


_LOGIC: Dict[str, R.Cell] = {}


def logic(name: str) -> R.Cell:
    """The cell's function and drive as a resim Cell without a netlist: ours from the
    description (resim.described, the sign-off's constructor), the kit's from its name."""
    if name not in _LOGIC:
        if name.startswith("sw_"):
            _LOGIC[name] = R.described(name)
        else:
            ins, outs, fn = _kit_logic(name)
            _LOGIC[name] = R.logic_cell(name, ins, outs, fn, _kit_drive(name))
    return _LOGIC[name]


@functools.lru_cache(maxsize=None)
def _built(name: str):
    from ..build import build_cell
    return build_cell(name, build=BUILD / "cells")


def _kit_fingers(name: str) -> Dict[str, int]:
    text = re.sub(r"\n\+", " ", KIT_SPICE.read_text())
    body = text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]
    want: Dict[str, int] = {}
    for line in body.splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("X") and len(tok) > 5 and tok[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            ng = next((int(t[3:]) for t in tok if t.startswith("ng=")), 1)
            kind = "nmos" if tok[5].endswith("nmos") else "pmos"
            want[kind] = want.get(kind, 0) + ng
    return want


def netlist(kind: str, name: str) -> Path:
    """The netlist a row or page states: ours extracted (Magic, our GDS) or schematic (Hdl21
    SPICE); the kit's extracted (Magic, the kit GDS, checked for the schematic's fingers) or
    schematic (the kit's SPICE)."""
    from . import pex
    if name.startswith("sw_"):
        b = _built(name)
        if kind == "schematic":
            return Path(b.spice)
        return Path(pex.extract(name, b.gds, BUILD / "pex" / name))
    if kind == "schematic":
        return KIT_SPICE
    out = pex.run_magic(name, KIT_GDS, BUILD / "kitpex" / name)
    got = pex.summarize(out, name).devices
    if got != _kit_fingers(name):
        raise FigureError(f"{name}: Magic extracted {got}, the kit's SPICE has {_kit_fingers(name)}")
    return Path(out)


def bench_cell(kind: str, name: str) -> R.Cell:
    return R.with_netlist(logic(name), netlist(kind, name))


@functools.lru_cache(maxsize=None)
def layout_box(name: str) -> Tuple[float, float]:
    """(width, height) um of the prBoundary of our cell's freshly built GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(_built(name).gds))
    top = ly.cell(name)
    if top is None:
        raise FigureError(f"{name}: no cell {name} in its GDS")
    li = ly.find_layer(*PRBOUNDARY)
    if li is None:
        raise FigureError(f"{name}: no prBoundary in its GDS")
    box = top.dbbox_per_layer(li)
    return box.width(), box.height()


_LEF: Dict[str, Tuple[float, float]] = {}


def kit_lef_size(name: str) -> Tuple[float, float]:
    """SIZE of a kit MACRO (or of SITE CoreSite, name 'CoreSite') in the kit LEF."""
    if not _LEF:
        cur = None
        for line in KIT_LEF.read_text().splitlines():
            w = line.split()
            if len(w) >= 2 and w[0] in ("MACRO", "SITE"):
                cur = w[1]
            elif w and w[0] == "SIZE" and cur and len(w) >= 4:
                _LEF[cur] = (float(w[1]), float(w[3]))
    if name not in _LEF:
        raise FigureError(f"{name}: no SIZE in {KIT_LEF}")
    return _LEF[name]


def kit_cell(corner: str, name: str) -> Tuple[L.Group, L.Group]:
    lib = read_liberty(KIT_LIBS[corner])
    c = lib.group("cell", name)
    if c is None:
        raise FigureError(f"the kit Liberty {KIT_LIBS[corner].name} has no cell {name}")
    return lib, c


# ---------------------------------------------------------------- how a figure is computed

@dataclass(frozen=True)
class Sim:
    """One number from one re-simulation: `pick` is a path into resim's figures."""
    kind: str                 # netlist kind: extracted | schematic
    corner: str
    req: R.Request
    pick: Tuple[str, ...]


@dataclass(frozen=True)
class Agg:
    op: str                   # max | mean
    items: Tuple[object, ...]


@dataclass(frozen=True)
class Ratio:
    a: object
    b: object


@dataclass(frozen=True)
class Const:
    value: float


@dataclass(frozen=True)
class Scaled:
    node: object
    factor: float


@dataclass(frozen=True)
class Error:
    """100 * (entry - node) / node."""
    entry: float
    node: object


@dataclass(frozen=True)
class LibCheck:
    """A statistic of resim.check on the cell's entries in both Liberty files at `commit`
    (the sign-off's Liberty columns): entries, off (failures), worst (largest |ratio - 1| of the
    agreeing entries, %)."""
    cell: str
    commit: Optional[str]
    stat: str


@dataclass(frozen=True)
class Best:
    """1 when `named` is within `tol` of the smallest of `others`, else 0."""
    named: object
    others: Tuple[object, ...]
    tol: float


def sims(node) -> List[Sim]:
    if isinstance(node, Sim):
        return [node]
    if isinstance(node, Agg):
        return [s for x in node.items for s in sims(x)]
    if isinstance(node, Ratio):
        return sims(node.a) + sims(node.b)
    if isinstance(node, (Scaled, Error)):
        return sims(node.node)
    if isinstance(node, Best):
        return sims(node.named) + [s for x in node.others for s in sims(x)]
    return []


def evaluate(node, results) -> float:
    if isinstance(node, Const):
        return node.value
    if isinstance(node, Sim):
        got = results.get((node.kind, node.corner, node.req))
        if got is None:
            raise FigureError("not simulated")
        if isinstance(got, str):
            raise FigureError(got)
        p = node.pick
        try:
            if p[0] == "leakage":
                return got["leakage"]
            if p[0] == "clamped":
                return max(0.0, got[p[1]]["delay"])
            if p[0] == "mean_in":
                return 0.5 * (got["rise"]["energy"] + got["fall"]["energy"])
            if p[0] == "window":
                return next(iter(got.values()))["energy"]
            return got[p[0]][p[1]]
        except (KeyError, StopIteration):
            raise FigureError(f"the re-simulation of {node.req} gave no {'/'.join(p)}") from None
    if isinstance(node, Agg):
        vals = [evaluate(x, results) for x in node.items]
        return max(vals) if node.op == "max" else sum(vals) / len(vals)
    if isinstance(node, Ratio):
        return evaluate(node.a, results) / evaluate(node.b, results)
    if isinstance(node, Scaled):
        return evaluate(node.node, results) * node.factor
    if isinstance(node, Error):
        s = evaluate(node.node, results)
        return 100.0 * (node.entry - s) / s
    if isinstance(node, LibCheck):
        got = results.get(("libcheck", node.cell, node.commit))
        if got is None:
            raise FigureError("not simulated")
        if isinstance(got, str):
            raise FigureError(got)
        return got[node.stat]
    if isinstance(node, Best):
        a = evaluate(node.named, results)
        return 1.0 if a <= min(evaluate(x, results) for x in node.others) * (1 + node.tol) else 0.0
    raise FigureError(f"cannot evaluate {node!r}")


# ---------------------------------------------------------------- the figures

@dataclass
class Figure:
    doc: str
    line: int
    text: str                  # the number as printed
    what: str                  # the point it states, in words
    quantity: str              # a TOL key
    unit: str
    stated: float
    half: float                # half a unit of the last printed digit
    source: str                # bench <kind> <corner> | kit Liberty | layout | kit LEF | ...
    node: object = None        # how it is computed (None: `note` says why it is not)
    checked: bool = True       # False: stated without a point, listed only
    simulated: Optional[float] = None
    ok: Optional[bool] = None
    note: str = ""
    by_floor: bool = False     # agrees only within the bench's resolution near zero

    @property
    def tol(self) -> float:
        return TOL[self.quantity]

    def judge(self, results):
        if not self.checked:
            return
        if self.node is None:
            self.ok = False
            return
        try:
            self.simulated = evaluate(self.node, results)
        except (FigureError, ZeroDivisionError) as e:
            self.ok, self.note = False, str(e)
            return
        if self.quantity == "error":
            self.ok = abs(self.stated - self.simulated) <= ERROR_POINTS + self.half
        elif self.quantity == "kit Liberty":
            self.ok = abs(self.stated - self.simulated) <= KIT_REL * abs(self.simulated) + self.half + 1e-12
        elif self.quantity == "claim":
            self.ok = self.simulated == 1.0
        else:
            band = self.tol * abs(self.simulated) + self.half + 1e-12
            floor = FLOOR.get(self.quantity, 0.0) * UNIT.get(self.unit, 1.0)
            self.ok = abs(self.stated - self.simulated) <= max(band, floor)
            self.by_floor = self.ok and abs(self.stated - self.simulated) > band

    @property
    def deviation(self) -> Optional[float]:
        if self.simulated is None or self.quantity in ("error", "claim"):
            return None
        if self.simulated == 0:
            return None
        return (self.stated - self.simulated) / abs(self.simulated)

    def row(self) -> Tuple[str, int, str, float, Optional[float], Optional[bool]]:
        return (self.doc, self.line, self.text, self.stated, self.simulated, self.ok)

    def describe(self) -> str:
        sim = "-" if self.simulated is None else f"{self.simulated:.4g}"
        dev = "" if self.deviation is None else f" ({self.deviation:+.1%})"
        verdict = {True: "ok", False: "FAIL", None: "not checked"}[self.ok]
        note = f"; {self.note}" if self.note else ""
        return (f"{self.doc}:{self.line}: {verdict}: {self.what}: stated {self.text} {self.unit}, "
                f"computed {sim}{dev} [{self.source}]{note}")


def _half(text: str) -> float:
    t = text.strip().lstrip("+-").rstrip("x%")
    if "e" in t.lower():
        raise FigureError(f"cannot read the printed precision of '{text}'")
    return 0.5 * 10.0 ** (-(len(t.split(".")[1]) if "." in t else 0))


def _num(text: str) -> float:
    return float(text.strip().rstrip("%x"))


class Points:
    """Works out the simulations behind a figure from the cell's function (resim's reading)."""

    def __init__(self, kind: str, corner: str):
        self.kind, self.corner = kind, corner
        self.source = f"bench {kind} {corner}"

    def _sides(self, cell: R.Cell, pin: str, when: Optional[str]):
        others = [p for p in cell.inputs if p != pin]
        out = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            st = tuple(zip(others, bits))
            if not when or R.truth(when, dict(st)):
                out.append(st)
        return out

    def _three_state(self):
        """The enable and disable benches hold the floating output with the pull the Liberty
        header states (and disable delays end at the fraction of VDD it states)."""
        if not three_state_defined(self.corner):
            raise FigureError(f"{our_liberty(self.corner).name} states no three-state definition (pull, "
                              "fraction of VDD, disable energy window): a three-state figure has no point")

    def sim(self, req, pick):
        return Sim(self.kind, self.corner, req, pick)

    def arc(self, name, pin, out, ttype, when, edge, what, slew, load):
        """Delay or transition of an arc (worst over its side states); edge: the output's."""
        cell = logic(name)
        when = when or None
        if ttype == "combinational":
            arcs = R.arc_states(cell, out, pin, "combinational", when)
            if not arcs:
                raise FigureError(f"{name}: no combinational arc {pin}->{out} in '{when or '-'}'")
            return Agg("max", tuple(self.sim(R.Request(name, "comb", pin, out, s, slew, load), (edge, what))
                                    for s in arcs))
        if ttype in ("three_state_enable", "three_state_disable"):
            self._three_state()
            arcs = R.arc_states(cell, out, pin, ttype, when)
            if ttype == "three_state_enable":
                driven = 1 if edge == "rise" else 0
                sides = [s for s, (_, d) in arcs.items() if d == driven]
                if not sides:
                    raise FigureError(f"{name}: {pin}->{out} never enables {out} to {driven}")
                return Agg("max", tuple(self.sim(R.Request(name, "enable", pin, out, s, slew, load), (edge, what))
                                        for s in sides))
            driven = 0 if edge == "rise" else 1             # 0->Z is the disable's rise
            sides = [s for s, (_, d) in arcs.items() if d == driven]
            if not sides:
                raise FigureError(f"{name}: {pin}->{out} never disables {out} from {driven}")
            l0 = smallest_load(self.corner)
            pick = (edge, "delay") if what == "delay" else ("clamped", edge)
            return Agg("max", tuple(self.sim(R.Request(name, "disable", pin, out, s, slew, l0), pick)
                                    for s in sides))
        raise FigureError(f"{name}: timing type '{ttype}' has no definition here")

    def arc_energy(self, name, pin, out, when, edge, slew, load):
        cell = logic(name)
        when = when or None
        comb = R.arc_states(cell, out, pin, "combinational", when)
        if comb:
            return Agg("mean", tuple(self.sim(R.Request(name, "comb", pin, out, s, slew, load), (edge, "energy"))
                                     for s in comb))
        self._three_state()
        en = R.arc_states(cell, out, pin, "three_state_enable", when)
        sides = [s for s, (_, d) in en.items() if d == (1 if edge == "rise" else 0)]
        if not sides:
            raise FigureError(f"{name}: no arc {pin}->{out} in '{when or '-'}' whose output {edge}s")
        return Agg("mean", tuple(self.sim(R.Request(name, "enable", pin, out, s, slew, load), (edge, "energy"))
                                 for s in sides))

    def pin_energy(self, name, pin, when, edge, slew):
        cell = logic(name)
        self._holds(cell)
        l0 = smallest_load(self.corner)

        def switched(st):
            return [o for o in cell.outputs
                    if cell.value({**dict(st), pin: 0}, o) != cell.value({**dict(st), pin: 1}, o)]
        sides = self._sides(cell, pin, when)
        passive = [s for s in sides if not switched(s)]
        if not when or len(passive) == len(sides):
            if not passive:
                raise FigureError(f"{name}: {pin} switches an output in every state of '{when or '-'}'")
            return Agg("mean", tuple(self.sim(R.Request(name, "passive", pin, "", s, slew, l0), ("mean_in",))
                                     for s in passive))
        tri = [(s, o) for s in sides for o in switched(s)
               if "z" in (cell.value({**dict(s), pin: 0}, o), cell.value({**dict(s), pin: 1}, o))]
        if len(tri) != len(sides):
            raise FigureError(f"{name}: {pin} in '{when}' is neither passive nor a three-state enable")
        self._three_state()
        reqs = []
        for s, o in tri:
            zv = 0 if cell.value({**dict(s), pin: 0}, o) == "z" else 1
            if (zv == 1) != (edge == "rise"):
                raise FigureError(f"{name}: {pin} {edge} enables {o}; its energy is the enable arc's")
            reqs.append(self.sim(R.Request(name, "disable", pin, o, s, slew, l0), ("window",)))
        return Agg("mean", tuple(reqs))

    def _holds(self, cell):
        """Pin measurements on a three-state cell hold its outputs with the stated pull."""
        if any("z" in out for _, out in cell.table):
            self._three_state()

    def pin_cap(self, name, pin, slew):
        cell = logic(name)
        self._holds(cell)
        l0 = smallest_load(self.corner)
        return Agg("mean", tuple(self.sim(R.Request(name, "cap", pin, "", s, slew, l0), (e, "cap"))
                                 for s in self._sides(cell, pin, None) for e in ("rise", "fall")))

    def leakage(self, name):
        cell = logic(name)
        states = [tuple(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
        return Agg("mean", tuple(self.sim(R.Request(name, "leak", "", "", st), ("leakage",)) for st in states))


def _ps(ps: float) -> float:
    return float(f"{ps * 1e-12:.6e}")


def _ff(ff: float) -> float:
    return float(f"{ff * 1e-15:.6e}")


class Doc:
    """Figures of one document, added line by line."""

    def __init__(self, path: Path, nodes: bool = True):
        self.path = Path(path)
        self.nodes = nodes     # False: the figures as stated, without working out their points
        try:
            self.name = str(self.path.resolve().relative_to(REPO))
        except ValueError:
            self.name = str(self.path)
        self.lines = self.path.read_text().splitlines()
        self.figures: List[Figure] = []
        self.rows: Dict[tuple, int] = {}      # kit table rows seen, for repeated (arc, when, type)

    def add(self, line, text, what, quantity, unit, source, build, checked=True):
        """`build`: a function returning the node (in the printed unit), or raising FigureError."""
        f = Figure(self.name, line, text.strip(), what, quantity, unit, _num(text), _half(text), source,
                   checked=checked)
        if checked and self.nodes:
            try:
                f.node = build()
            except SelWeaveError as e:
                f.note = str(e)
        self.figures.append(f)
        return f


# ---------------------------------------------------------------- datasheets

_ARC_LINE = re.compile(r"- (?P<arc>\S+->\S+|\S+ \(input pin\)) (?P<edge>rise|fall)(?: when (?P<when>.+?))?: "
                       r"(?P<v>-?[0-9.]+)$")
_KIT_ENERGY = re.compile(r"(?P<arc>\S+->\S+|\S+ \(input pin\)) (?P<edge>rise|fall)(?: when (?P<when>.+?))? "
                         r"(?P<v>-?[0-9.]+)$")


def _row_cells(line: str) -> List[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _loads_of(header: str) -> List[float]:
    return [float(x) for x in re.findall(r"(\d+(?:\.\d+)?) fF", header)]


def datasheet(doc: Doc, sample: bool):
    lines = doc.lines
    m = re.fullmatch(r"# (sw_\w+)", lines[0].strip())
    if not m:
        raise FigureError(f"{doc.name}: the first line names no cell")
    name = m.group(1)
    if sample and name not in SAMPLE_DATASHEETS:
        return
    corner, slew_ps, loads, kit, kit_corner = None, None, [], None, None
    section = ""
    energy_load = None
    for k, line in enumerate(lines, 1):
        s = line.strip()
        if s.startswith("## "):
            section = s
            m = re.match(r"## Pins \((\w+), ([0-9.]+) V, (-?[0-9.]+) C\)", s)
            if m:
                corner = m.group(1)
                sem = semantics(corner)
                if abs(float(m.group(2)) - sem.vdd) > 1e-9 or float(m.group(3)) != sem.temp:
                    raise FigureError(f"{doc.name}:{k}: conditions {m.group(2)} V, {m.group(3)} C are not "
                                      f"{our_liberty(corner).name}'s")
            m = re.match(r"## Delay and transition \(ps\) at input slew ([0-9.]+) ps", s)
            if m:
                slew_ps = float(m.group(1))
            m = re.match(r"## Energy per transition \(internal, ([0-9.]+) fF load, fJ\)", s)
            if m:
                energy_load = float(m.group(1))
            m = re.match(r"## Nearest kit cell: (\S+) \(kit Liberty, (\w+)\)", s)
            if m:
                kit, kit_corner = m.group(1), m.group(2)
            continue
        if k == 3:
            m = re.search(r"(\d+) sites \(([0-9.]+) x ([0-9.]+) um, ([0-9.]+) um²\)", s)
            if m:
                _datasheet_area(doc, k, name, m)
            continue
        if corner is None:
            continue
        pts = Points("extracted", corner)
        if section.startswith("## Pins") and s.startswith("|") and not s.startswith("| pin") and "---" not in s:
            pin, v = _row_cells(s)[:2]
            doc.add(k, v, f"{name} pin {pin} capacitance (mean of side states and edges, 100 ps)", "cap", "fF",
                    pts.source, lambda: Scaled(pts.pin_cap(name, pin, _ps(100)), UNIT["fF"]))
        elif section.startswith("## Delay and transition") and s.startswith("|"):
            if s.startswith("| arc"):
                loads = _loads_of(s)
                continue
            if "---" in s:
                continue
            cells = _row_cells(s)
            arc, when, ttype = cells[0], cells[1], cells[2]
            pin, out = arc.split("->")
            for load, col in zip(loads, cells[3:]):
                m = re.fullmatch(r"(\S+) / (\S+) \((\S+) / (\S+)\)", col)
                if not m:
                    raise FigureError(f"{doc.name}:{k}: cannot read '{col}'")
                for text, edge, what in zip(m.groups(), ("rise", "fall", "rise", "fall"),
                                            ("delay", "delay", "transition", "transition")):
                    if text == "-":
                        continue
                    table = ("cell_" + edge) if what == "delay" else (edge + "_transition")
                    at = (f"{load:g} fF" if ttype != "three_state_disable" else
                          f"{load:g} fF column (defined at the smallest table load)")
                    doc.add(k, text, f"{name} {arc} when '{when or '-'}' {ttype} {table}, {slew_ps:g} ps, {at}",
                            what, "ps", pts.source,
                            lambda pin=pin, out=out, edge=edge, what=what, load=load: Scaled(
                                pts.arc(name, pin, out, ttype, when, edge, what, _ps(slew_ps), _ff(load)), UNIT["ps"]))
        elif section.startswith("## Energy per transition") and s.startswith("- "):
            m = _ARC_LINE.match(s)
            if not m:
                raise FigureError(f"{doc.name}:{k}: cannot read '{s}'")
            arc, edge, when = m.group("arc"), m.group("edge"), m.group("when")
            if "->" in arc:
                pin, out = arc.split("->")
                doc.add(k, m.group("v"), f"{name} {arc} {edge}_power when '{when or '-'}', {slew_ps:g} ps, "
                        f"{energy_load:g} fF", "energy", "fJ", pts.source,
                        lambda pin=pin, out=out, edge=edge, when=when: Scaled(
                            pts.arc_energy(name, pin, out, when, edge, _ps(slew_ps), _ff(energy_load)), UNIT["fJ"]))
            else:
                pin = arc.split()[0]
                doc.add(k, m.group("v"), f"{name} input pin {pin} {edge}_power when '{when or '-'}', "
                        f"{slew_ps:g} ps (smallest table load)", "energy", "fJ", pts.source,
                        lambda pin=pin, edge=edge, when=when: Scaled(
                            pts.pin_energy(name, pin, when, edge, _ps(slew_ps)), UNIT["fJ"]))
        elif s.startswith("Leakage, average over input states:"):
            v = re.search(r": (\S+) nW", s).group(1)
            doc.add(k, v, f"{name} leakage, mean of the input states", "leakage", "nW", pts.source,
                    lambda: Scaled(pts.leakage(name), UNIT["nW"]))
        elif kit and section.startswith("## Nearest kit cell"):
            _kit_section(doc, k, s, kit, kit_corner, slew_ps, loads, energy_load)


def _datasheet_area(doc: Doc, k: int, name: str, m):
    site = kit_lef_size("CoreSite")
    box = lambda: layout_box(name)                                           # noqa: E731
    doc.add(k, m.group(1), f"{name} width in sites of {site[0]:g} um", "sites", "sites", "layout (GDS prBoundary)",
            lambda: Const(box()[0] / site[0]))
    doc.add(k, m.group(2), f"{name} width", "width", "um", "layout (GDS prBoundary)", lambda: Const(box()[0]))
    doc.add(k, m.group(3), f"{name} height", "width", "um", "layout (GDS prBoundary)", lambda: Const(box()[1]))
    doc.add(k, m.group(4), f"{name} area", "area", "um2", "layout (GDS prBoundary)",
            lambda: Const(box()[0] * box()[1]))


def _kit_groups(cell: L.Group, pin: str, out: str, when: str, ttype: str):
    return [t for p in cell.groups("pin") if p.name == out for t in p.groups("timing")
            if t.attr("related_pin") == pin and (t.attr("when") or "") == when
            and t.attr("timing_type", "combinational") == ttype]


def _kit_section(doc: Doc, k: int, s: str, kit: str, corner: str, slew_ps, loads, energy_load):
    lib, cell = kit_cell(corner, kit)
    u = lib_units(lib)
    src = f"kit Liberty {KIT_LIBS[corner].name}, own lookup"
    x = _ps(slew_ps) / u["time"]
    if s.startswith("Area "):
        m = re.match(r"Area ([0-9.]+) um²; input capacitance (.+)\.$", s)
        doc.add(k, m.group(1), f"kit {kit} area", "kit Liberty", "um2", src, lambda: Const(float(cell.attr("area"))))
        for pin, v in re.findall(r"(\w+) ([0-9.]+) fF", m.group(2)):
            doc.add(k, v, f"kit {kit} pin {pin} capacitance", "kit Liberty", "fF", src,
                    lambda pin=pin: Const(float(cell.group("pin", pin).attr("capacitance")) * u["cap"] * UNIT["fF"]))
    elif s.startswith("| arc"):
        loads[:] = _loads_of(s)
    elif s.startswith("|") and "---" not in s:
        cells = _row_cells(s)
        arc, when, ttype = cells[0], cells[1], cells[2]
        pin, out = arc.split("->")
        seen = doc.rows.get((arc, when, ttype), 0)
        doc.rows[(arc, when, ttype)] = seen + 1

        def value(table, load, nth):
            gs = _kit_groups(cell, pin, out, when, ttype)
            if len(gs) <= nth or not gs[nth].groups(table):
                raise FigureError(f"kit {kit}: no {table} in {arc} when '{when}' {ttype}")
            return Const(lookup(lib, gs[nth].groups(table)[0], x, _ff(load) / u["cap"]) * u["time"] * UNIT["ps"])
        for load, col in zip(loads, cells[3:]):
            for text, table in zip(col.split(" / "), ("cell_rise", "cell_fall")):
                if text.strip() == "-":
                    continue
                doc.add(k, text, f"kit {kit} {arc} when '{when or '-'}' {ttype} {slew_ps:g} ps, {load:g} fF {table}",
                        "kit Liberty", "ps", src, lambda t=table, l=load, n=seen: value(t, l, n))
    elif s.startswith("Kit energy per transition"):
        m = re.match(r"Kit energy per transition \(internal, ([0-9.]+) fF, fJ\): (.+)\.$", s)
        load = float(m.group(1))
        count: Dict[tuple, int] = {}
        for item in m.group(2).split("; "):
            e = _KIT_ENERGY.match(item.strip())
            if not e:
                raise FigureError(f"{doc.name}:{k}: cannot read '{item}'")
            arc, edge, when = e.group("arc"), e.group("edge"), e.group("when") or ""
            key = (arc, edge, when)
            nth = count.get(key, 0)
            count[key] = nth + 1

            def value(arc=arc, edge=edge, when=when, nth=nth):
                if "->" in arc:
                    pin, out = arc.split("->")
                    ips = [ip for p in cell.groups("pin") if p.name == out for ip in p.groups("internal_power")
                           if ip.attr("related_pin") == pin and (ip.attr("when") or "") == when]
                else:
                    pin = arc.split()[0]
                    ips = [ip for p in cell.groups("pin") if p.name == pin for ip in p.groups("internal_power")
                           if not ip.attr("related_pin") and (ip.attr("when") or "") == when]
                ips = [ip for ip in ips if ip.groups(f"{edge}_power")]
                if len(ips) <= nth:
                    raise FigureError(f"kit {kit}: no {edge}_power for {arc} when '{when}'")
                tab = ips[nth].groups(f"{edge}_power")[0]
                return Const(lookup(lib, tab, x, _ff(load) / u["cap"]) * u["energy"] * UNIT["fJ"])
            doc.add(k, e.group("v"), f"kit {kit} {arc} {edge}_power when '{when or '-'}', {slew_ps:g} ps, {load:g} fF",
                    "kit Liberty", "fJ", src, value)
    elif s.startswith("Kit leakage, average over input states:"):
        v = re.search(r": (\S+) nW", s).group(1)
        doc.add(k, v, f"kit {kit} cell_leakage_power", "kit Liberty", "nW", src,
                lambda: Const(float(cell.attr("cell_leakage_power")) * u["leak"] * UNIT["nW"]))


# ---------------------------------------------------------------- docs/compare-release1.md

def _reference(name: str) -> str:
    """The kit cell a ratio is taken against, as the document's introduction names it."""
    fn = name.split("_")[1]
    if fn in ("mux2", "mux2i"):
        return "sg13g2_mux2_1" if name.endswith("_1") else "sg13g2_mux2_2"
    return "sg13g2_einvn_2"


def _pins(name: str):
    cell = logic(name)
    ctrl = [p for p in cell.inputs if p in CTRL_PINS]
    data = [p for p in cell.inputs if p not in CTRL_PINS]
    if len(ctrl) != 1 or not data:
        raise FigureError(f"{name}: cannot tell data from control pins in {cell.inputs}")
    return data, ctrl[0], cell.outputs[0]


class Row:
    """What a compare row's figures are, at one netlist kind and corner."""

    def __init__(self, kind, corner, name, slew_ps):
        self.pts = Points(kind, corner)
        self.name, self.slew = name, _ps(slew_ps)
        self.data, self.ctrl, self.out = _pins(name)

    def area(self):
        if self.name.startswith("sw_"):
            w, h = layout_box(self.name)
            return Const(w * h)
        return Const(float(kit_cell(self.pts.corner, self.name)[1].attr("area")))

    def cdata(self):
        return Agg("max", tuple(self.pts.pin_cap(self.name, p, self.slew) for p in self.data))

    def cctrl(self):
        return self.pts.pin_cap(self.name, self.ctrl, self.slew)

    def _arcs(self, pins, what, load):
        out = []
        for p in pins:
            cell = logic(self.name)
            ttype = "combinational" if R.arc_states(cell, self.out, p, "combinational", None) else "three_state_enable"
            for edge in ("rise", "fall"):
                out.append(self.pts.arc(self.name, p, self.out, ttype, None, edge, what, self.slew, _ff(load)))
        return Agg("max", tuple(out))

    def data_delay(self, load):
        return self._arcs(self.data, "delay", load)

    def ctrl_delay(self, load):
        return self._arcs([self.ctrl], "delay", load)

    def transition(self, load):
        return self._arcs(self.data, "transition", load)

    def energy(self, load):
        return Agg("mean", tuple(self.pts.arc_energy(self.name, p, self.out, None, e, self.slew, _ff(load))
                                 for p in self.data for e in ("rise", "fall")))

    def leakage(self):
        return self.pts.leakage(self.name)


def compare(doc: Doc, sample: bool):
    text = "\n".join(doc.lines)
    m = re.search(r"input slew of\s+(\d+(?:\.\d+)?)\s+ps", text)
    ml = re.search(r"Loads ([0-9 ./]+) fF", text)
    mr = re.search(r"Ratios \(in brackets\),\s+at (\d+(?:\.\d+)?) fF", text)
    if not (m and ml and mr):
        raise FigureError(f"{doc.name}: the introduction does not state the slew, the loads and the ratio load")
    slew_ps, ratio_load = float(m.group(1)), float(mr.group(1))
    for ref in ("sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_einvn_2"):
        if ref not in text.split("## ")[0]:
            raise FigureError(f"{doc.name}: the introduction no longer names {ref} as a reference")
    tables: Dict[Tuple[str, str], List[str]] = {}
    kind = corner = None
    pending = []
    for k, line in enumerate(doc.lines, 1):
        s = line.strip()
        mt = re.match(r"## (Extracted|Schematic) netlists, (\w+)", s)
        if mt:
            kind, corner = mt.group(1).lower(), mt.group(2)
            tables[(kind, corner)] = []
            continue
        mh = re.match(r"## Headline \((\w+), (\w+), ([0-9.]+) fF, data arc\)", s)
        if mh:
            kind, corner = None, None
            pending.append(("headline", mh.groups()))
            continue
        if s.startswith("- best ") and pending:
            pending.append(("best", k, s))
            continue
        if kind and s.startswith("| ") and not s.startswith("| cell") and "---" not in s:
            cells = _row_cells(s)
            tables[(kind, corner)].append(cells[0])
            if sample and cells[0] not in SAMPLE_ROWS:
                continue
            _compare_row(doc, k, kind, corner, cells, slew_ps, ml.group(1), ratio_load)
    head = None
    for item in pending:
        if item[0] == "headline":
            head = item[1]
        else:
            _headline(doc, item[1], item[2], head, slew_ps, tables, sample)


def _compare_row(doc, k, kind, corner, cells, slew_ps, loads_text, ratio_load):
    name = cells[0]
    loads = [float(x) for x in loads_text.split("/")]
    row = Row(kind, corner, name, slew_ps)
    ref = None if not name.startswith("sw_") else Row(kind, corner, _reference(name), slew_ps)
    at = f"{kind} {corner}, {slew_ps:g} ps"
    src = row.pts.source

    def split(col):
        m = re.fullmatch(r"(.+?)(?: \(([0-9.]+x)\))?", col)
        return m.group(1), m.group(2)
    area, area_ratio = split(cells[1])
    doc.add(k, area, f"{name} area", "area", "um2", "layout (GDS prBoundary)" if ref else "kit Liberty area",
            row.area)
    if area_ratio:
        doc.add(k, area_ratio, f"{name} area / {ref.name}'s (layout / kit Liberty)", "area ratio", "x", "layout, kit Liberty",
                lambda: Ratio(row.area(), ref.area()))
    doc.add(k, cells[2], f"{name} C data (larger data-pin capacitance), {at}", "cap", "fF", src,
            lambda: Scaled(row.cdata(), UNIT["fF"]))
    doc.add(k, cells[3], f"{name} C ctrl ({row.ctrl}), {at}", "cap", "fF", src, lambda: Scaled(row.cctrl(), UNIT["fF"]))
    for col, (label, fn, qty, unit, scale) in zip(cells[4:8], (
            ("data delay (worse of rise and fall)", row.data_delay, "delay", "ps", UNIT["ps"]),
            ("control delay (worse of rise and fall)", row.ctrl_delay, "delay", "ps", UNIT["ps"]),
            ("data transition (worse of rise and fall)", row.transition, "transition", "ps", UNIT["ps"]),
            ("data-arc energy (mean of rise and fall)", row.energy, "energy", "fJ", UNIT["fJ"]))):
        vals, ratio = split(col)
        for load, v in zip(loads, vals.split(" / ")):
            doc.add(k, v, f"{name} {label}, {at}, {load:g} fF", qty, unit, src,
                    lambda fn=fn, load=load, scale=scale: Scaled(fn(load), scale))
        if ratio:
            rfn = getattr(ref, fn.__name__)
            doc.add(k, ratio, f"{name} {label} / {ref.name}'s, {at}, {ratio_load:g} fF", qty + " ratio", "x", src,
                    lambda fn=fn, rfn=rfn: Ratio(fn(ratio_load), rfn(ratio_load)))
    doc.add(k, cells[8], f"{name} leakage (mean of the input states), {kind} {corner}", "leakage", "nW", src,
            lambda: Scaled(row.leakage(), UNIT["nW"]))


_BEST = re.compile(r"- best (\w+): (\S+) ([0-9.]+) ps against (\S+) ([0-9.]+) ps \(([0-9.]+)x\), area ([0-9.]+) "
                   r"against ([0-9.]+) um2, energy ([0-9.]+) against ([0-9.]+) fJ\.")


def _headline(doc, k, s, head, slew_ps, tables, sample):
    m = _BEST.fullmatch(s)
    if not m or not head:
        raise FigureError(f"{doc.name}:{k}: cannot read '{s}'")
    kind, corner, load = head[0], head[1], float(head[2])
    fn, ours, d, kit, kd, ratio, a, ka, e, ke = m.groups()
    r, rk = Row(kind, corner, ours, slew_ps), Row(kind, corner, kit, slew_ps)
    at = f"{kind} {corner}, {slew_ps:g} ps, {load:g} fF"
    src = r.pts.source
    doc.add(k, d, f"headline: {ours} data delay, {at}", "delay", "ps", src, lambda: Scaled(r.data_delay(load), UNIT["ps"]))
    doc.add(k, kd, f"headline: {kit} data delay, {at}", "delay", "ps", src, lambda: Scaled(rk.data_delay(load), UNIT["ps"]))
    doc.add(k, ratio, f"headline: {ours} / {kit} data delay, {at}", "delay ratio", "x", src,
            lambda: Ratio(r.data_delay(load), rk.data_delay(load)))
    doc.add(k, a, f"headline: {ours} area", "area", "um2", "layout (GDS prBoundary)", r.area)
    doc.add(k, ka, f"headline: {kit} area", "area", "um2", "kit Liberty area", rk.area)
    doc.add(k, e, f"headline: {ours} data-arc energy, {at}", "energy", "fJ", src, lambda: Scaled(r.energy(load), UNIT["fJ"]))
    doc.add(k, ke, f"headline: {kit} data-arc energy, {at}", "energy", "fJ", src, lambda: Scaled(rk.energy(load), UNIT["fJ"]))
    if sample:           # the claim needs every cell of the function: the full check only
        return
    names = [n for n in tables.get((kind, corner), []) if n.startswith("sw_") and n.split("_")[1] == fn]
    if not names:
        from ..cells import RELEASE
        names = [n for n in RELEASE if n.split("_")[1] == fn]
    others = [n for n in names if n != ours]
    f = doc.add(k, "1", f"headline: {ours} is the fastest {fn} ({len(names)} cells) on its data arc, {at} "
                f"(within {TOL['delay']:.0%})", "claim", "", src,
                lambda: Best(r.data_delay(load), tuple(Row(kind, corner, n, slew_ps).data_delay(load) for n in others),
                             TOL["delay"]))
    f.text = "best"


# ---------------------------------------------------------------- docs/signoff-summary.md and README.md

_SIGNOFF_ARC = re.compile(r"(\w+)->(\w+) (\w+) (cell_rise|cell_fall|rise_transition|fall_transition)(?: when (.+))?")


def signoff(doc: Doc, sample: bool):
    """Widths, and the Liberty figures of each cell: the old one-arc error at the table middle
    ('arc', 'error'), or resim's own statistics of the cell's entries in both committed files
    ('Liberty entries', 'off', 'worst'), each against the Liberty at the commit the heading names."""
    text = "\n".join(doc.lines)
    m = re.search(r"\bat ([0-9a-f]{7,40})\b", doc.lines[0])
    commit = m.group(1) if m else None
    header = None
    site = kit_lef_size("CoreSite")
    for k, line in enumerate(doc.lines, 1):
        s = line.strip()
        if s.startswith("| cell | sites"):
            header = _row_cells(s)
            if "arc" in header and "table\nmiddle" not in text and "table middle" not in text:
                raise FigureError(f"{doc.name}: the Liberty arc is no longer said to be at the table middle")
            continue
        if not header or not s.startswith("| sw_"):
            if header and not s.startswith("|"):
                header = None
            continue
        cells = dict(zip(header, _row_cells(s)))
        name = cells["cell"]
        doc.add(k, cells["sites"], f"{name} width in sites of {site[0]:g} um", "sites", "sites",
                "layout (GDS prBoundary)", lambda name=name: Const(layout_box(name)[0] / site[0]))
        if sample and name not in SAMPLE_SIGNOFF:
            continue
        at = commit or "the working tree"
        if "arc" in cells and "error" in cells:
            ma = _SIGNOFF_ARC.fullmatch(cells["arc"])
            doc.add(k, cells["error"].rstrip("%"), f"{name} Liberty arc error {cells['arc']} at the table middle "
                    f"(typ Liberty at {at}), extracted typ", "error", "%",
                    "bench extracted typ", lambda name=name, ma=ma: _arc_error(name, ma, commit))
        for col, stat, qty, unit in (("Liberty entries", "entries", "count", ""), ("off", "off", "count", ""),
                                     ("worst", "worst", "worst", "%")):
            if col in cells and cells[col] not in ("-", "nan%"):
                doc.add(k, cells[col].rstrip("%"), f"{name} Liberty (typ and slow at {at}) against resim.check on "
                        f"its extraction: {stat}", qty, unit, "resim.check extracted",
                        lambda name=name, stat=stat: LibCheck(name, commit, stat))


def liberty_file_at(commit: Optional[str], corner: str) -> Path:
    """Our Liberty at `corner` as committed at `commit` (a copy under build/figures/libs-at), or
    the working tree's without a commit."""
    path = our_liberty(corner)
    if not commit:
        return path
    out = BUILD / "libs-at" / commit / path.name
    if not out.is_file():
        rel = path.relative_to(REPO)
        p = subprocess.run(["git", "-C", str(REPO), "show", f"{commit}:{rel}"], capture_output=True, text=True)
        if p.returncode != 0:
            raise FigureError(f"git cannot show {rel} at {commit}: {p.stderr.strip()[:200]}")
        _write(out, p.stdout)
    return out


def _liberty_at(commit: Optional[str], corner: str) -> L.Group:
    return read_liberty(liberty_file_at(commit, corner))


def _arc_error(name, ma, commit):
    if not ma:
        raise FigureError(f"{name}: cannot read the arc")
    pin, out, ttype, table, when = ma.groups()
    lib = _liberty_at(commit, "typ")
    u = lib_units(lib)
    cell = lib.group("cell", name)
    if cell is None:
        raise FigureError(f"{name}: not in the typ Liberty at {commit}")
    gs = [t for p in cell.groups("pin") if p.name == out for t in p.groups("timing")
          if t.attr("related_pin") == pin and t.attr("timing_type", "combinational") == ttype
          and (t.attr("when") or None) == when]
    if len(gs) != 1 or not gs[0].groups(table):
        raise FigureError(f"{name}: {len(gs)} timing groups {pin}->{out} {ttype} when '{when}' at {commit}")
    tab = gs[0].groups(table)[0]
    i1, i2 = _table_axes(lib, tab)
    vals = [_floats(v) for v in tab.complex("values")]
    i, j = len(vals) // 2, len(vals[0]) // 2
    edge = "rise" if "rise" in table else "fall"
    what = "delay" if table.startswith("cell_") else "transition"
    node = Points("extracted", "typ").arc(name, pin, out, ttype, when, edge, what, i1[i] * u["time"], i2[j] * u["cap"])
    return Error(vals[i][j] * u["time"], node)


def readme(doc: Doc, sample: bool):
    site = kit_lef_size("CoreSite")
    drives = None
    for k, line in enumerate(doc.lines, 1):
        s = line.strip()
        if s.startswith("| function | style |"):
            drives = [int(x) for x in re.findall(r"drive (\d+)", s)]
            continue
        if drives and s.startswith("| ") and "---" not in s:
            cells = _row_cells(s)
            fn, style = cells[0].split()[0], cells[1]
            for d, col in zip(drives, cells[2:]):
                name = f"sw_{fn}_{style}_{d}"
                v = col.split()[0]
                doc.add(k, v, f"{name} width in sites of {site[0]:g} um", "sites", "sites", "layout (GDS prBoundary)",
                        lambda name=name: Const(layout_box(name)[0] / site[0]))
            continue
        if drives and not s.startswith("|"):
            drives = None
        for kit, v in re.findall(r"`(sg13g2_\w+)` (\d+)", line):
            doc.add(k, v, f"kit {kit} width in sites of {site[0]:g} um", "sites", "sites", "kit LEF SIZE",
                    lambda kit=kit: Const(kit_lef_size(kit)[0] / site[0]))
        for v in re.findall(r"down to (-?[0-9.]+) aJ", line):
            f = doc.add(k, v, "lowest passive input-pin energy of 'a few pass-gate cells'", "energy", "aJ",
                        "-", None, checked=False)
            f.note = "no corner, slew or cell stated: not checked"


# ---------------------------------------------------------------- running

def documents() -> List[Path]:
    return ([REPO / "README.md"] + sorted((REPO / "docs" / "datasheets").glob("*.md"))
            + [REPO / "docs" / "compare-release1.md", REPO / "docs" / "signoff-summary.md"])


def read_document(path: Path, sample: bool = False, nodes: bool = True) -> List[Figure]:
    """The document's figures; with `nodes` False only as stated (nothing built or read to
    work out their points)."""
    doc = Doc(path, nodes)
    text = "\n".join(doc.lines)
    if "## Delay and transition" in text:
        datasheet(doc, sample)
    elif doc.lines and doc.lines[0].startswith("# Release 1 beside the kit"):
        compare(doc, sample)
    elif doc.lines and doc.lines[0].startswith("# Sign-off summary"):
        signoff(doc, sample)
    elif doc.path.name == "README.md":
        readme(doc, sample)
    else:
        raise FigureError(f"{doc.name}: not a document this checker reads")
    return doc.figures


_RESIM_SOURCE = Path(R.__file__).read_bytes()     # the bench as this process loaded it


# ---------------------------------------------------------------- what a full run stands on
# A full run's report (`make figures`: docs/figures-check.md) records a digest of each input
# its results follow from; `stale` compares them with the working tree's, so that a report
# older than what it judges fails (tests/test_figures.py) instead of standing as current.
BENCH_SOURCES = ("sel_weave/verify/resim.py", "sel_weave/verify/figures.py")
INPUTS_HEADING = "## Inputs of this run"
DIGEST_HEX = 16


def _digest(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()[:DIGEST_HEX]


def stated_digest(path: Path) -> str:
    """A document's figures as stated, in order: each one's printed text, point, quantity and
    unit (not its prose, nor its line numbers)."""
    figs = read_document(path, nodes=False)
    return _digest(repr([(f.text, f.what, f.quantity, f.unit, f.checked) for f in figs]).encode())


def inputs(paths: Sequence[Path] = None) -> Dict[str, str]:
    """{input: digest} of what a run's results follow from: each document's stated figures,
    our two Liberty files (their headers define the points; the datasheets quote them), the
    bench's source."""
    out: Dict[str, str] = {}
    for p in paths or documents():
        out[f"{Doc(p, nodes=False).name} (figures stated)"] = stated_digest(Path(p))
    for corner in ("typ", "slow"):
        lib = our_liberty(corner)
        out[str(lib.relative_to(REPO))] = _digest(lib.read_bytes())
    for src in BENCH_SOURCES:
        out[src] = _digest((REPO / src).read_bytes())
    return out


def recorded_inputs(report_text: str) -> Dict[str, str]:
    """The Inputs table of a report; FigureError if it is missing or a row is unreadable."""
    lines = report_text.splitlines()
    if INPUTS_HEADING not in lines:
        raise FigureError(f"the report has no '{INPUTS_HEADING}' section")
    k = lines.index(INPUTS_HEADING) + 1
    while k < len(lines) and not lines[k].startswith("|"):
        k += 1
    if k + 1 >= len(lines) or lines[k] != "| input | sha256 |" or lines[k + 1] != "|---|---|":
        raise FigureError(f"the report's '{INPUTS_HEADING}' section has no '| input | sha256 |' table")
    out: Dict[str, str] = {}
    for line in lines[k + 2:]:
        if not line.startswith("|"):
            break
        m = re.fullmatch(rf"\| (.+?) \| `([0-9a-f]{{{DIGEST_HEX}}})` \|", line)
        if not m or m.group(1) in out:
            raise FigureError(f"the report's inputs: cannot read '{line}'" if not m else
                              f"the report's inputs: {m.group(1)} twice")
        out[m.group(1)] = m.group(2)
    if not out:
        raise FigureError("the report's inputs table is empty")
    return out


def stale(report_text: str, current: Dict[str, str]) -> List[str]:
    """Why a committed full run's report is not what `make figures` writes now: not a full
    run, an input recorded with another digest than `current`'s, one missing from either side;
    an unreadable report is a finding too. Empty: current."""
    try:
        got = recorded_inputs(report_text)
    except FigureError as e:
        return [str(e)]
    out = []
    if not report_text.startswith("# Published figures against the independent bench\n\nEvery figure of "):
        out.append("the report is not a full run's (its first lines do not say 'Every figure of')")
    for k in sorted(set(got) | set(current)):
        if k not in got:
            out.append(f"{k}: not in the report's inputs")
        elif k not in current:
            out.append(f"{k}: in the report's inputs, not an input now")
        elif got[k] != current[k]:
            out.append(f"{k}: changed since the run (report {got[k]}, now {current[k]})")
    return out


def _cache_key(cell: R.Cell, sem: R.Semantics, reqs) -> str:
    h = hashlib.sha256()
    h.update(_RESIM_SOURCE)
    h.update(R.bench_key(cell).encode())
    h.update(repr((sem, reqs)).encode())
    return h.hexdigest()


def _run_batch(args):
    """resim's figures per request; a batch that fails is rerun one request at a time, so that
    a failure is the failing request's alone (its error text)."""
    cell, sem, reqs, wd = args
    try:
        return R.simulate(cell, sem, reqs, wd)
    except SelWeaveError as e:
        if len(reqs) == 1:
            return [f"{type(e).__name__}: {e}"]
    out = []
    for k, r in enumerate(reqs):
        try:
            out += R.simulate(cell, sem, [r], wd / f"alone{k}")
        except SelWeaveError as e:
            out.append(f"{type(e).__name__}: {e}")
    return out


def _reusable(reuse, cell) -> dict:
    """The simulations `reuse` holds for this bench cell -- {(corner, Request): figures}, from a
    run of this same bench (the sign-off's) -- if they were made for the same bench cell
    (resim.bench_key: the netlist's bytes, the logic, the drive ...)."""
    if not reuse or cell.name not in reuse:
        return {}
    other, sims = reuse[cell.name]
    return dict(sims) if R.bench_key(other) == R.bench_key(cell) else {}


def simulate(figures: Sequence[Figure], workdir: Path, jobs: int, cache: Optional[Path] = None,
             progress=None, reuse: Optional[dict] = None) -> Dict[tuple, object]:
    """Every simulation the figures need, batched as resim wants (one kind, pin, output and side
    per ngspice process), `jobs` processes at a time. Results keyed (kind, corner, Request);
    a failed batch gives its error text. `reuse` ({cell: (bench cell, {(corner, Request):
    figures})}) gives simulations already made on an extracted netlist of the same bytes."""
    wanted = {(s.kind, s.corner, s.req) for f in figures if f.node is not None for s in sims(f.node)}
    groups: Dict[tuple, list] = {}
    for kind, corner, r in wanted:
        groups.setdefault((kind, corner, r.batch), []).append(r)
    names = sorted({(kind, key[0]) for kind, _, key in groups})
    cells: Dict[tuple, object] = {}

    def one(kn):
        try:
            return kn, bench_cell(*kn)
        except SelWeaveError as e:
            return kn, f"{type(e).__name__}: {e}"
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 4))) as ex:
        cells.update(ex.map(one, names))
    results: Dict[tuple, object] = {}
    todo, keys = [], []
    for (kind, corner, batch), reqs in sorted(groups.items(), key=lambda kv: repr(kv[0])):
        reqs = sorted(reqs, key=lambda r: (r.slew, r.load))
        cell = cells[(kind, batch[0])]
        if isinstance(cell, str):
            results.update({(kind, corner, r): cell for r in reqs})
            continue
        if kind == "extracted":
            known = _reusable(reuse, cell)
            results.update({(kind, corner, r): known[(corner, r)] for r in reqs if (corner, r) in known})
            reqs = [r for r in reqs if (corner, r) not in known]
            if not reqs:
                continue
        sem = semantics(corner)
        wd = workdir / kind / corner / batch[0] / R.slug(batch[1:])
        key = _cache_key(cell, sem, reqs) if cache else None
        if key and (cache / f"{key}.json").is_file():
            got = json.loads((cache / f"{key}.json").read_text())
            results.update({(kind, corner, r): g for r, g in zip(reqs, got)})
            continue
        todo.append((cell, sem, reqs, wd))
        keys.append((kind, corner, key))
    t0 = time.monotonic()
    if jobs <= 1:
        outs = map(_run_batch, todo)
        ex = None
    else:
        ex = ProcessPoolExecutor(max_workers=jobs)
        outs = ex.map(_run_batch, todo)
    try:
        for n, ((cell, sem, reqs, wd), (kind, corner, key), got) in enumerate(zip(todo, keys, outs), 1):
            results.update({(kind, corner, r): g for r, g in zip(reqs, got)})
            if key and not any(isinstance(g, str) for g in got):
                    cache.mkdir(parents=True, exist_ok=True)
                    tmp = cache / f".{key}.tmp"
                    tmp.write_text(json.dumps(got))
                    tmp.replace(cache / f"{key}.json")
            if progress and (n % 50 == 0 or n == len(todo)):
                progress(f"{n}/{len(todo)} ngspice batches, {time.monotonic() - t0:.0f} s")
    finally:
        if ex:
            ex.shutdown()
    return results


def liberty_checks(figures: Sequence[Figure], workdir: Path, jobs: int,
                   reuse: Optional[dict] = None) -> Dict[tuple, object]:
    """resim.check of each cell the sign-off's Liberty columns name, on both Liberty files at the
    stated commit and the cell's fresh extraction: {('libcheck', cell, commit): stats or error}.
    `reuse` as for simulate: the simulations of the same netlist are not made again (only the
    table values differ between commits, not the points simulated)."""
    out: Dict[tuple, object] = {}
    wanted = sorted({(f.node.cell, f.node.commit) for f in figures if isinstance(f.node, LibCheck)}, key=repr)
    for cell, commit in wanted:
        try:
            libs = [liberty_file_at(commit, c) for c in ("typ", "slow")]
            bc = bench_cell("extracted", cell)
            res = R.check(libs, {cell: bc}, workdir / "libcheck" / (commit or "tree") / cell,
                          jobs, cache=_reusable(reuse, bc))
            worst = R.worst_deviation(res)
            out[("libcheck", cell, commit)] = {"entries": sum(len(r.entries) for r in res),
                                               "off": sum(len(r.failures) for r in res), "worst": 100.0 * worst}
        except SelWeaveError as e:
            out[("libcheck", cell, commit)] = f"{type(e).__name__}: {e}"
    return out


@dataclass
class Run:
    figures: List[Figure]
    batches: int
    seconds: float
    jobs: int
    sample: bool
    docs: List[str] = field(default_factory=list)
    results: Dict[tuple, object] = field(default_factory=dict, repr=False)
    commit: str = "?"
    inputs: Dict[str, str] = field(default_factory=dict)    # a full run's: what its results follow from

    @property
    def failures(self) -> List[Figure]:
        return [f for f in self.figures if f.ok is False]

    @property
    def ok(self) -> bool:
        return not self.failures


def check(paths: Sequence[Path] = None, sample: bool = False, jobs: int = None,
          workdir: Path = None, cache: Optional[Path] = None, progress=None,
          reuse: Optional[dict] = None) -> Run:
    """Read the documents' figures, simulate what they need, judge each; `reuse` as for
    simulate."""
    t0 = time.monotonic()
    full = not paths and not sample
    paths = [Path(p) for p in (paths or documents())]
    # read before the simulations: the inputs as the run finds them, not as they are later; a
    # run that cannot read them records none (its report is then never current: `stale`)
    try:
        found = inputs(paths) if full else {}
    except (SelWeaveError, OSError):
        found = {}
    commit = R.tree_commit()
    jobs = jobs or nproc()
    workdir = Path(workdir or BUILD / "sim")
    figures = []
    for p in paths:
        try:
            figures += read_document(p, sample)
        except (SelWeaveError, OSError) as e:    # the document fails whole, with its reason
            name = Doc(p).name if Path(p).is_file() else str(p)
            f = Figure(name, 0, "-", "the document as a whole", "claim", "", math.nan, 0.0, "-", note=str(e))
            figures.append(f)
    results = simulate(figures, workdir, jobs, cache, progress, reuse)
    results.update(liberty_checks(figures, workdir, jobs, reuse))
    for f in figures:
        f.judge(results)
    nb = len({(k, c, r.batch) for k, c, r in results if isinstance(r, R.Request)})
    return Run(figures, nb, time.monotonic() - t0, jobs, sample, [str(p) for p in paths], results, commit, found)


def report(run: Run) -> str:
    """Markdown: per document the figures found, checked, agreeing; the worst deviation per
    quantity; every disagreement."""
    by_doc: Dict[str, List[Figure]] = {}
    for f in run.figures:
        by_doc.setdefault(f.doc, []).append(f)
    lines = ["# Published figures against the independent bench", "",
             f"{'Sample' if run.sample else 'Every figure'} of {len(by_doc)} documents, "
             f"{len(run.figures)} figures, re-simulated by `sel_weave.verify.resim` at the point each states "
             f"({run.batches} ngspice batches, {run.seconds:.0f} s on {run.jobs} jobs, at {run.commit}). Agreement: "
             f"|stated - computed| <= tolerance x |computed| + half a unit of the last printed digit; "
             f"delays and transitions {TOL['delay']:.0%}, energy, capacitance and leakage {TOL['energy']:.0%}, "
             f"layout and kit-Liberty figures the rounding only, the sign-off error {ERROR_POINTS:g} points; "
             f"near zero a difference within the bench's charge resolution (resim.FLOOR: "
             f"{FLOOR['energy'] * 1e15:g} fJ, {FLOOR['cap'] * 1e15:g} fF, {FLOOR['leakage'] * 1e12:g} pW) counts "
             f"as agreement, the larger of it and the band ({sum(f.by_floor for f in run.figures)} figures agree "
             "only by it). "
             "See the module's docstring for how each figure is defined.", ""]
    if not all(three_state_defined(c) for c in ("typ", "slow") if _has_lib(c)):
        lines += ["Note: a committed Liberty header states no three-state definition (pull, fraction of VDD): "
                  "the disable figures have no point and fail until it does.", ""]
    lines += ["| document | figures | checked | agree | disagree | not checked |", "|---|---|---|---|---|---|"]
    for doc, fs in by_doc.items():
        chk = [f for f in fs if f.checked]
        lines.append(f"| {doc} | {len(fs)} | {len(chk)} | {sum(f.ok is True for f in fs)} | "
                     f"{sum(f.ok is False for f in fs)} | {sum(not f.checked for f in fs)} |")
    lines += ["", "## Deviation (stated - computed) / computed, per document kind and quantity", "",
              "| document kind | quantity | figures | lowest | highest | disagree |", "|---|---|---|---|---|---|"]
    kinds: Dict[tuple, List[Figure]] = {}
    for f in run.figures:
        kd = "datasheets" if "datasheets" in f.doc else Path(f.doc).name
        kinds.setdefault((kd, f.quantity), []).append(f)
    for (kd, q), fs in sorted(kinds.items()):
        devs = [f.deviation for f in fs if f.deviation is not None]
        lo = f"{min(devs):+.1%}" if devs else "-"
        hi = f"{max(devs):+.1%}" if devs else "-"
        lines.append(f"| {kd} | {q} | {len(fs)} | {lo} | {hi} | {sum(f.ok is False for f in fs)} |")
    fails = run.failures
    lines += ["", f"## Disagreements ({len(fails)})", ""]
    lines += [f"- {f.describe()}" for f in fails[:400]]
    if len(fails) > 400:
        lines.append(f"- ... and {len(fails) - 400} more (see the TSV)")
    unchecked = [f for f in run.figures if not f.checked]
    if unchecked:
        lines += ["", "## Not checked", ""] + [f"- {f.describe()}" for f in unchecked]
    if run.inputs:
        lines += ["", INPUTS_HEADING, "",
                  "What the results follow from, as the run read it (sha256, its first "
                  f"{DIGEST_HEX} hex digits): each document's figures as stated (printed text, point, "
                  "quantity, unit, in order; not its prose), our Liberty files, the bench's source. "
                  "`figures.stale` compares them with the working tree's (tests/test_figures.py): a "
                  "report older than one of them fails there until `make figures` is run again.", "",
                  "| input | sha256 |", "|---|---|"]
        lines += [f"| {k} | `{v}` |" for k, v in run.inputs.items()]
    return "\n".join(lines) + "\n"


def _has_lib(corner):
    try:
        our_liberty(corner)
        return True
    except FigureError:
        return False


def tsv(run: Run) -> str:
    out = ["document\tline\tfigure\tstated\tcomputed\tok\tunit\tquantity\tsource\twhat\tnote"]
    for f in run.figures:
        sim = "" if f.simulated is None else f"{f.simulated:.6g}"
        out.append("\t".join([f.doc, str(f.line), f.text, f"{f.stated:g}", sim, str(f.ok), f.unit, f.quantity,
                              f.source, f.what, f.note]))
    return "\n".join(out) + "\n"


def _write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name("." + path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sel_weave.verify.figures",
                                 description="Check every published figure against the independent bench.")
    ap.add_argument("docs", nargs="*", type=Path, help="documents (default: README, datasheets, compare, sign-off)")
    ap.add_argument("--sample", action="store_true", help="a fixed, small, representative subset")
    ap.add_argument("--jobs", type=int, default=None, help="ngspice processes (default: nproc)")
    ap.add_argument("--report", type=Path, default=BUILD / "report.md", help="markdown report")
    ap.add_argument("--tsv", type=Path, default=None, help="every figure, one a line (default: beside the report)")
    ap.add_argument("--workdir", type=Path, default=BUILD / "sim")
    ap.add_argument("--no-cache", action="store_true", help="simulate everything anew (default: reuse "
                    "build/figures/cache, keyed by resim's source, the netlist, the semantics and the requests)")
    a = ap.parse_args(argv)
    try:
        run = check(a.docs or None, a.sample, a.jobs, a.workdir, None if a.no_cache else BUILD / "cache",
                    progress=lambda m: print(m, file=sys.stderr, flush=True))
    except SelWeaveError as e:
        print(f"figures: {e}", file=sys.stderr)
        return 2
    text = report(run)
    _write(a.report, text)
    _write(a.tsv or a.report.with_suffix(".tsv"), tsv(run))
    print(text)
    return 0 if run.ok else 1


if __name__ == "__main__":
    sys.exit(main())
