"""The Verilog view's specify delays against the Liberty tables they are stated to come from,
read apart from the view generator (sel_weave.views.delays and .verilog share nothing with this
module but the spec of the point, sel_weave/views/specify.yaml, and the Liberty group tree).

The statement: every delay of libs/sel_weave.v is our Liberty's (the spec names which) read at
one operating point, an input slew and an output load, by bilinear interpolation in each NLDM
table's own grid. This check reads both files as text:

* the Verilog: its `timescale, and each module's ports and specify block statement by
  statement, `[if (COND) | ifnone] (FROM [+|-]=> TO) = (d, ...);`; a statement of any other
  form, a module without a Liberty cell or a Liberty cell without a module is a finding;
* the Liberty: its time and capacitance units, each template's variable_1/variable_2 (which
  index is the input slew, which the output load), each table's own index_1/index_2 or its
  template's, and its values; the interpolation is written here. A point outside a table's
  grid is a finding (no extrapolation);
* the reference of a path: every state of the cell's other inputs that its condition holds in
  (every state for `ifnone` and for a path without a condition) is timed as a Liberty reader
  times it: by the `when` groups of the arc that hold in that state, or, where none does, by the
  arc's groups without `when` (where there is none either, the Liberty does not time the arc in
  that state: it is passed over, and a path with no timed state is a finding). The path takes its
  slowest timed state, field by field. A path with two
  delays reads the combinational groups (rise, fall) = (cell_rise, cell_fall); a path with six,
  in the Verilog order (01, 10, 0z, z1, 1z, z0), reads three_state_enable cell_rise for z1 and
  cell_fall for z0, three_state_disable cell_rise for 0z (0 to Z) and cell_fall for 1z (1 to
  Z); 01 and 10, which an enable pin does not cause in one step, are z1 and z0;
* the verdict of a path: each value within half the spec's `timescale precision (which the
  file's must be) of its reference (a simulator rounds every delay to that precision), and its polarity the Liberty's: `+=>` where
  every group it reads is positive_unate, `-=>` where every one is negative_unate, `=>`
  otherwise. Every arc of the Liberty (output, related pin, combinational or three-state) has at
  least one path, and no path is stated twice. Where the Liberty times an arc state by state
  (`when` groups), a path's condition holds only in states a `when` group times, and every
  such state is named by some path's condition.

    res = check(Path("libs/sel_weave.v"))      # the Liberty of the spec, beside it
    res.ok, res.failures(), res.paths[0].written, res.paths[0].reference

python -m sel_weave.verify.specify [--verilog libs/sel_weave.v] [--liberty FILE]
"""
import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Dict, List, Optional, Sequence, Tuple

from ..views import libread
from ..views import point as P

REPO = Path(__file__).resolve().parents[2]
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)
DATA_FIELDS = ("rise", "fall")
ENABLE_FIELDS = ("01", "10", "0z", "z1", "1z", "z0")
# field -> (timing_type, table) of the Liberty it is read from
SOURCE = {"rise": ("combinational", "cell_rise"), "fall": ("combinational", "cell_fall"),
          "01": ("three_state_enable", "cell_rise"), "10": ("three_state_enable", "cell_fall"),
          "0z": ("three_state_disable", "cell_rise"), "z1": ("three_state_enable", "cell_rise"),
          "1z": ("three_state_disable", "cell_fall"), "z0": ("three_state_enable", "cell_fall")}
KINDS = {"combinational": "data", "three_state_enable": "enable", "three_state_disable": "enable"}
SENSE = {"positive_unate": "+", "negative_unate": "-"}


class Unreadable(Exception):
    """Text this check cannot read: becomes a finding, never a pass."""


# ------------------------------------------------------------------ boolean conditions
_BOOL_TOKEN = re.compile(r"\s*(?:(1'b[01]|[01])\b|([A-Za-z_][A-Za-z0-9_]*)|(&&|\|\||[!~&*|+^()']))")


def condition(text: str, pins: Sequence[str]) -> Callable[[Dict[str, int]], bool]:
    """A Liberty `when` or Verilog `if` condition over `pins`, as a function of a state.
    NOT (! ~, or a postfix '), AND (& && *), XOR (^), OR (| || +), in that precedence, and
    parentheses; a pin not in `pins`, or any other text, is Unreadable."""
    toks, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _BOOL_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise Unreadable(f"cannot read condition '{text}' at '{text[pos:]}'")
        const, name, op = m.groups()
        if name is not None and name not in pins:
            raise Unreadable(f"condition '{text}' names '{name}', not one of {', '.join(pins)}")
        toks.append(("c", const[-1] == "1") if const else ("n", name) if name else ("o", op))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    i = 0

    def peek(*ops):
        return i < len(toks) and toks[i][0] == "o" and toks[i][1] in ops

    def binary(sub, ops, f):
        def parse():
            nonlocal i
            left = sub()
            while peek(*ops):
                i += 1
                right = sub()
                left = (lambda a, b: lambda s: f(a(s), b(s)))(left, right)
            return left
        return parse

    def atom():
        nonlocal i
        if i >= len(toks):
            raise Unreadable(f"condition '{text}' ends early")
        kind, v = toks[i]
        i += 1
        if kind == "o" and v in ("!", "~"):
            inner = atom()
            node = lambda s: not inner(s)
        elif kind == "o" and v == "(":
            node = either()
            if not peek(")"):
                raise Unreadable(f"condition '{text}': unbalanced '('")
            i += 1
        elif kind == "n":
            node = lambda s, v=v: bool(s[v])
        elif kind == "c":
            node = lambda s, v=v: v
        else:
            raise Unreadable(f"condition '{text}': unexpected '{v}'")
        while peek("'"):
            i += 1
            node = (lambda a: lambda s: not a(s))(node)
        return node

    both = binary(atom, ("&", "&&", "*"), lambda a, b: a and b)
    exclusive = binary(both, ("^",), lambda a, b: a != b)
    either = binary(exclusive, ("|", "||", "+"), lambda a, b: a or b)
    tree = either()
    if i != len(toks):
        raise Unreadable(f"condition '{text}': cannot read from '{toks[i][1]}'")
    return tree


def states(pins: Sequence[str]) -> List[Dict[str, int]]:
    return [dict(zip(pins, v)) for v in itertools.product((0, 1), repeat=len(pins))]


def _states_text(ss) -> str:
    return ", ".join("&".join(f"{k}={v}" for k, v in s.items()) for s in ss)


# ------------------------------------------------------------------ the Liberty, read here
_UNIT = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
_CAP_UNIT = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


def time_unit_ns(lib) -> float:
    m = re.fullmatch(r"\s*(1|10|100)\s*(ps|ns|us)\s*", lib.attr("time_unit") or "")
    if not m:
        raise Unreadable(f"Liberty time_unit '{lib.attr('time_unit')}' is not read here")
    return int(m.group(1)) * _UNIT[m.group(2)]


def cap_unit_pf(lib) -> float:
    args = lib.complex("capacitive_load_unit")
    if not args or len(args) != 2 or args[1].strip().lower() not in _CAP_UNIT:
        raise Unreadable(f"Liberty capacitive_load_unit {args} is not read here")
    try:
        n = float(args[0])
    except ValueError:
        raise Unreadable(f"Liberty capacitive_load_unit {args} is not a number") from None
    if n <= 0:
        raise Unreadable(f"Liberty capacitive_load_unit {args} is not positive")
    return n * _CAP_UNIT[args[1].strip().lower()]


def _numbers(text: str, what: str) -> List[float]:
    try:
        out = [float(x) for x in re.split(r"[\s,]+", text.strip()) if x]
    except ValueError:
        raise Unreadable(f"{what}: not a list of numbers: '{text[:50]}'") from None
    if not out:
        raise Unreadable(f"{what}: empty")
    return out


def _index(group, n, template, what) -> Optional[List[float]]:
    for g in (group, template):
        if g is not None and g.complex(f"index_{n}") is not None:
            args = g.complex(f"index_{n}")
            return _numbers(",".join(args), f"{what} index_{n}")
    return None


@dataclass
class Grid:
    """A table read for the point: slew and load axes (either may be absent: the table does not
    vary with it), values[slew][load]."""
    slews: Optional[List[float]]
    loads: Optional[List[float]]
    values: List[List[float]]


def grid(lib, table, scale_t, scale_c, what) -> Grid:
    """The table group `table` as a Grid in ns and pF, its axes named by its template."""
    name = table.name
    template = None
    if name and name != "scalar":
        template = lib.group("lu_table_template", name)
        if template is None:
            raise Unreadable(f"{what}: template '{name}' is not in the library")
    variables = [template.attr(f"variable_{n}") if template else None for n in (1, 2)]
    axes = {}
    for n, var in zip((1, 2), variables):
        idx = _index(table, n, template, what)
        if var is None and idx is None:
            continue
        if var is None or idx is None:
            raise Unreadable(f"{what}: index_{n} {'without variable' if var is None else 'missing'}"
                             f" (variable_{n} {var})")
        if var in SLEW_VARIABLES:
            axes[n] = ("slew", [x * scale_t for x in idx])
        elif var in LOAD_VARIABLES:
            axes[n] = ("load", [x * scale_c for x in idx])
        else:
            raise Unreadable(f"{what}: variable_{n} '{var}' is neither the input slew nor the load")
    if len({a[0] for a in axes.values()}) != len(axes):
        raise Unreadable(f"{what}: both variables are the {axes[1][0]}")
    rows = table.complex("values")
    if not rows:
        raise Unreadable(f"{what}: no values")
    vals = [[v * scale_t for v in _numbers(r, f"{what} values")] for r in rows]
    n1 = len(axes[1][1]) if 1 in axes else 1
    n2 = len(axes[2][1]) if 2 in axes else 1
    if 2 in axes and 1 not in axes:
        raise Unreadable(f"{what}: index_2 without index_1")
    if len(axes) == 1:              # one axis: one row of values along it
        if len(vals) != 1 or len(vals[0]) != n1:
            raise Unreadable(f"{what}: {len(vals)} x {len(vals[0])} values for one axis of {n1}")
    elif len(vals) != n1 or any(len(r) != n2 for r in vals):
        raise Unreadable(f"{what}: values are {len(vals)} rows of {sorted({len(r) for r in vals})}, "
                         f"the indices {n1} x {n2}")
    for n, (_, ax) in axes.items():
        if any(b <= a for a, b in zip(ax, ax[1:])):
            raise Unreadable(f"{what}: index_{n} does not increase")
    if not axes:
        if len(vals) != 1 or len(vals[0]) != 1:
            raise Unreadable(f"{what}: a table without indices holds more than one value")
        return Grid(None, None, vals)
    if len(axes) == 1:
        kind, ax = axes[1]
        table_vals = [[v] for v in vals[0]] if kind == "slew" else vals
        return Grid(ax, None, table_vals) if kind == "slew" else Grid(None, ax, table_vals)
    (k1, ax1), (k2, ax2) = axes[1], axes[2]
    if k1 == "slew":
        return Grid(ax1, ax2, vals)
    return Grid(ax2, ax1, [list(col) for col in zip(*vals)])    # index_1 is the load


def _segment(axis: Optional[List[float]], x: float, what: str) -> List[Tuple[int, float]]:
    """[(index, weight)] of x on the axis: two neighbours, or one point (weight 1)."""
    if axis is None:
        return [(0, 1.0)]
    if not axis[0] <= x <= axis[-1]:
        raise Unreadable(f"{what}: the point {x:g} lies outside the table's {axis[0]:g} .. {axis[-1]:g}")
    for k in range(len(axis) - 1):
        lo, hi = axis[k], axis[k + 1]
        if lo <= x <= hi:
            w = (x - lo) / (hi - lo)
            return [(k, 1.0 - w), (k + 1, w)]
    return [(0, 1.0)]        # an axis of one index, equal to x


def bilinear(g: Grid, slew_ns: float, load_pf: float, what: str = "table") -> float:
    """The table at (slew, load): the weighted sum of the four grid values around the point."""
    total = 0.0
    for i, wi in _segment(g.slews, slew_ns, f"{what} (input slew, ns)"):
        for j, wj in _segment(g.loads, load_pf, f"{what} (load, pF)"):
            total += wi * wj * g.values[i][j]
    return total


# ------------------------------------------------------------------ the Verilog, read here
_PATH = re.compile(r"^(?:(ifnone)\s+|if\s*\((?P<cond>.*)\)\s*)?"
                   r"\(\s*(?P<frm>[A-Za-z_]\w*)\s*(?P<pol>[+-]?)=>\s*(?P<to>[A-Za-z_]\w*)\s*\)"
                   r"\s*=\s*\((?P<vals>[^()]*)\)$", re.S)
_NUMBER = re.compile(r"^\d+(?:\.\d*)?(?:[eE][+-]?\d+)?$")


@dataclass
class Statement:
    cell: str
    text: str
    frm: str
    to: str
    cond: Optional[str]     # None: unconditional or ifnone
    ifnone: bool
    polarity: str           # '+', '-' or ''
    values: List[float]     # in ns


@dataclass
class Module:
    name: str
    inputs: List[str]
    outputs: List[str]
    statements: List[Statement]
    findings: List[str]


def _timescale(text: str) -> Tuple[float, float]:
    """(unit, precision) in ns of the file's one `timescale."""
    lines = re.findall(r"`timescale\b([^\n]*)", text)
    if len(lines) != 1:
        raise Unreadable(f"{len(lines)} `timescale directives, expected one")
    found = re.findall(r"^\s*(\d+\s*[a-z]+)\s*/\s*(\d+\s*[a-z]+)\s*$", lines[0])
    if not found:
        raise Unreadable(f"`timescale{lines[0]} is not read here")

    def ns(s):
        s = s.replace(" ", "")
        m = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", s)
        if not m:
            raise Unreadable(f"`timescale value '{s}' is not read here")
        return int(m.group(1)) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3,
                                   "fs": 1e-6}[m.group(2)]
    unit, prec = (ns(s) for s in found[0])
    if prec > unit:
        raise Unreadable(f"`timescale precision {found[0][1]} is coarser than its unit {found[0][0]}")
    return unit, prec


def read_verilog(text: str) -> Tuple[Tuple[float, float], Dict[str, Module]]:
    """(timescale in ns, {module name: Module})."""
    code = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    code = re.sub(r"//[^\n]*", "", code)
    ts = _timescale(code)
    unit = ts[0]
    modules = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", code, re.S):
        name, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",")], m.group(3)
        decl = {d: [p.strip() for g in re.findall(rf"\b{d}\s+([^;]*);", body) for p in g.split(",")]
                for d in ("input", "output")}
        mod = Module(name, decl["input"], decl["output"], [], [])
        if sorted(ports) != sorted(mod.inputs + mod.outputs):
            mod.findings.append(f"{name}: ports ({', '.join(ports)}) are not its inputs and outputs")
        blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", body, re.S)
        if len(blocks) != 1:
            mod.findings.append(f"{name}: {len(blocks)} specify blocks, expected one")
        for block in blocks:
            *done, tail = block.split(";")
            if tail.strip():
                mod.findings.append(f"{name}: specify text without its ';': '{' '.join(tail.split())}'")
            for raw in done:
                st = " ".join(raw.split())
                if not st:
                    continue
                p = _PATH.match(st)
                if not p:
                    mod.findings.append(f"{name}: cannot read the specify statement '{st};'")
                    continue
                vals = [v.strip() for v in p.group("vals").split(",")]
                if not all(_NUMBER.match(v) for v in vals):
                    mod.findings.append(f"{name}: delays of '{st};' are not all numbers")
                    continue
                mod.statements.append(Statement(name, st + ";", p.group("frm"), p.group("to"),
                                                p.group("cond"), bool(p.group(1)), p.group("pol"),
                                                [float(v) * unit for v in vals]))
        modules[name] = mod
    if not modules:
        raise Unreadable("no module in the Verilog")
    return ts, modules


# ------------------------------------------------------------------ the verdict
@dataclass
class Judged:
    """One specify path judged: its written and reference values (ns), field by field."""
    cell: str
    statement: str
    fields: Tuple[str, ...]
    written: Tuple[float, ...]
    reference: Tuple[float, ...]
    polarity: str                   # as written
    expected_polarity: str          # from the Liberty's timing_sense
    tol_ns: float

    def off(self) -> List[str]:
        """The fields past the tolerance."""
        return [f for f, w, r in zip(self.fields, self.written, self.reference)
                if not abs(w - r) <= self.tol_ns]

    @property
    def ok(self) -> bool:
        return not self.off() and self.polarity == self.expected_polarity

    def why(self) -> str:
        out = []
        for f, w, r in zip(self.fields, self.written, self.reference):
            if f in self.off():
                out.append(f"{f} {w:.4f} ns, the Liberty at the point {r:.4f} ns "
                           f"(off by {(w - r) * 1000:+.2f} ps, tolerance {self.tol_ns * 1000:g} ps)")
        if self.polarity != self.expected_polarity:
            out.append(f"polarity '{self.polarity or ' '}=>', the Liberty's timing_sense gives "
                       f"'{self.expected_polarity or ' '}=>'")
        return f"{self.cell} {self.statement} " + "; ".join(out)


@dataclass
class Result:
    verilog: Path
    liberty: Path
    point: P.Point
    tol_ns: float = 0.0
    paths: List[Judged] = field(default_factory=list)
    findings: List[str] = field(default_factory=list)    # structure: what could not be judged

    @property
    def ok(self) -> bool:
        return not self.findings and bool(self.paths) and all(p.ok for p in self.paths)

    def failures(self) -> List[str]:
        return self.findings + [p.why() for p in self.paths if not p.ok]


def _arcs(cell, scale_t, scale_c, lib):
    """{(related pin, output, kind): [(when text or None, timing group)]} of a Liberty cell."""
    out = {}
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            tt = t.attr("timing_type", "combinational")
            if tt not in KINDS:
                raise Unreadable(f"{cell.name} {pin.name}: timing_type {tt} is not one the Verilog "
                                 f"view states")
            rel = t.attr("related_pin")
            if not rel:
                raise Unreadable(f"{cell.name} {pin.name}: a timing group without related_pin")
            for r in rel.split():
                out.setdefault((r, pin.name, KINDS[tt]), []).append((tt, t.attr("when"), t))
    return out


def judge_cell(lib, cell, mod: Module, point: P.Point, tol_ns: float, res: Result,
               scale_t: float, scale_c: float, at_point: Dict[int, float]) -> None:
    pins = {p.name: p.attr("direction") for p in cell.groups("pin")}
    ins = [p for p, d in pins.items() if d == "input"]
    outs = [p for p, d in pins.items() if d == "output"]
    res.findings += mod.findings
    if sorted(ins) != sorted(mod.inputs) or sorted(outs) != sorted(mod.outputs):
        res.findings.append(f"{cell.name}: Verilog inputs {mod.inputs} outputs {mod.outputs}, the "
                            f"Liberty's {ins} and {outs}")
        return
    arcs = _arcs(cell, scale_t, scale_c, lib)
    stated, seen = set(), set()
    conditioned, when_states = {}, {}      # arc -> states named by its paths' conditions / its `when`s
    for st in mod.statements:
        key = (st.frm, st.to, st.cond, st.ifnone)
        if key in seen:
            res.findings.append(f"{cell.name}: '{st.text}' states a path already stated")
            continue
        seen.add(key)
        kind = {2: "data", 6: "enable"}.get(len(st.values))
        if kind is None:
            res.findings.append(f"{cell.name}: '{st.text}' has {len(st.values)} delays (2 for a data "
                                f"path, 6 for an enable path)")
            continue
        groups = arcs.get((st.frm, st.to, kind))
        if not groups:
            res.findings.append(f"{cell.name}: '{st.text}': the Liberty has no {kind} timing from "
                                f"{st.frm} to {st.to}")
            continue
        stated.add((st.frm, st.to, kind))
        side = [p for p in ins if p != st.frm]
        try:
            holds = condition(st.cond, side) if st.cond is not None else (lambda s: True)
            whens = [(tt, condition(w, side) if w is not None else None, t) for tt, w, t in groups]
            covered = [s for s in states(side) if holds(s)]
            if not covered:
                raise Unreadable("its condition holds in no state")
            timed = [s for s in states(side) if any(w is not None and w(s) for _, w, _ in whens)]
            if st.cond is not None and timed:
                # Where the Liberty times the arc state by state, a condition names those states.
                untimed = [s for s in covered if s not in timed]
                if untimed:
                    raise Unreadable(f"its condition holds where no `when` group of the arc does: "
                                     f"{_states_text(untimed)}")
                conditioned.setdefault((st.frm, st.to, kind), []).extend(covered)
            if timed:
                when_states[(st.frm, st.to, kind)] = timed
            fields = DATA_FIELDS if kind == "data" else ENABLE_FIELDS
            reference, senses = [], set()
            for f in fields:
                tt, table = SOURCE[f]
                worst = None
                for s in covered:
                    read = [t for ty, w, t in whens if ty == tt and w is not None and w(s)] or \
                           [t for ty, w, t in whens if ty == tt and w is None]
                    for t in read:      # none: the Liberty does not time the arc in state s
                        senses.add(t.attr("timing_sense", "non_unate"))
                        tab = t.group(table)
                        if tab is None:
                            raise Unreadable(f"a {tt} group has no {table}")
                        if id(tab) not in at_point:
                            at_point[id(tab)] = bilinear(grid(lib, tab, scale_t, scale_c, f"{table} ({tt}, "
                                                          f"when {t.attr('when')})"),
                                                     point.slew_ns, point.load_pf, table)
                        v = at_point[id(tab)]
                        worst = v if worst is None else max(worst, v)
                if worst is None:
                    raise Unreadable(f"the Liberty's {tt} groups time {st.frm} -> {st.to} in none "
                                     f"of the states its condition holds in")
                reference.append(worst)
        except Unreadable as e:
            res.findings.append(f"{cell.name}: '{st.text}': {e}")
            continue
        expected = SENSE.get(senses.pop(), "") if len(senses) == 1 else ""
        res.paths.append(Judged(cell.name, st.text, fields, tuple(st.values), tuple(reference),
                               st.polarity, expected, tol_ns))
    for (frm, to, kind) in sorted(set(arcs) - stated):
        res.findings.append(f"{cell.name}: the Liberty's {kind} arc {frm} -> {to} has no specify path")
    for arc, timed in sorted(when_states.items()):
        missed = [s for s in timed if s not in conditioned.get(arc, [])]
        if missed:
            res.findings.append(f"{cell.name}: the Liberty's `when` states of {arc[0]} -> {arc[1]} "
                                f"{_states_text(missed)} have no conditional path")


def check(verilog: Path, liberty: Optional[Path] = None, point: Optional[P.Point] = None) -> Result:
    """Every specify path of `verilog` against `liberty` (default: the spec's, beside it)."""
    point = point or P.load()
    verilog = Path(verilog)
    liberty = Path(liberty) if liberty else verilog.with_name(point.liberty)
    res = Result(verilog, liberty, point)
    try:
        text = verilog.read_text()
    except OSError as e:
        res.findings.append(f"cannot read {verilog}: {e.strerror}")
        return res
    try:
        lib = libread.parse_file(liberty)
    except libread.LibertyError as e:
        res.findings.append(f"cannot read {liberty}: {str(e).splitlines()[0]}")
        return res
    return judge(text, lib, res)


def judge(text: str, lib, res: Result, at_point: Optional[Dict[int, float]] = None) -> Result:
    """Judge the Verilog text against the parsed Liberty `lib` into `res` (its verilog and
    liberty name the files; its point is the spec's). `at_point` keeps each table's value at the
    point by the table group's id: pass one dict only to judges of one unchanged `lib`."""
    at_point = {} if at_point is None else at_point
    point, verilog, liberty = res.point, res.verilog, res.liberty
    try:
        (_, precision), modules = read_verilog(text)
        scale_t, scale_c = time_unit_ns(lib), cap_unit_pf(lib)
    except Unreadable as e:
        res.findings.append(f"{verilog.name} / {liberty.name}: {e}")
        return res
    if abs(precision * 1000 - point.precision_ps) > 1e-9 * point.precision_ps:
        res.findings.append(f"{verilog.name}: `timescale precision {precision * 1000:g} ps, the spec's "
                            f"{point.precision_ps:g} ps")
    res.tol_ns = point.precision_ps / 1000 / 2
    cells = {c.name: c for c in lib.groups("cell")}
    for name in sorted(set(cells) - set(modules)):
        res.findings.append(f"{name}: in {liberty.name}, no module in {verilog.name}")
    for name in sorted(set(modules) - set(cells)):
        res.findings.append(f"{name}: a module of {verilog.name}, no cell in {liberty.name}")
    for name in [n for n in modules if n in cells]:
        try:
            judge_cell(lib, cells[name], modules[name], point, res.tol_ns, res, scale_t, scale_c, at_point)
        except Unreadable as e:
            res.findings.append(f"{name}: {e}")
    return res


def report(res: Result) -> str:
    lines = [f"{res.verilog} against {res.liberty} at input slew {res.point.slew_ns:g} ns, load "
             f"{res.point.load_pf * 1000:g} fF ({res.point.interpolation}); tolerance "
             f"{res.tol_ns * 1000:g} ps (half the spec's `timescale precision)"]
    lines += [f"FAIL {f}" for f in res.failures()]
    bad = sum(not p.ok for p in res.paths)
    lines.append(f"{len(res.paths)} specify paths judged, {bad} off; {len(res.findings)} findings: "
                 + ("ok" if res.ok else "FAIL"))
    return "\n".join(lines)


def parse_args(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--verilog", type=Path, default=REPO / "libs" / "sel_weave.v",
                    help="the library Verilog (default libs/sel_weave.v)")
    ap.add_argument("--liberty", type=Path, default=None,
                    help="the Liberty (default: the spec's, beside the Verilog)")
    return ap.parse_args(argv)


def main(argv=None) -> int:
    args = parse_args(argv)
    try:
        res = check(args.verilog, args.liberty)
    except P.PointError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(report(res))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
