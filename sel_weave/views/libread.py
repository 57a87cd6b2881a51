"""The one Liberty (.lib) reader, for ours and the kit's files: groups, simple and complex
attributes in file order, and the lookups that characterization, datasheets, comparisons
and specify delays need.

    lib = parse_file(path)                      # the library group
    cell = lib.one("cell", "sw_mux2_cm_1")      # or lib.group(...), None when absent
    t = timings(cell, "X", "A0")[0]
    values(t.one("cell_rise"))                  # rows of floats, as written
    table(lib, t.one("cell_rise")).at(0.1, 0.01)  # indices from the group or its template

Values are kept as text; floats(), values() and table() turn them into numbers.
"""
import re
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path
from typing import List, Optional, Sequence, Tuple, Union

from .. import SelWeaveError

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\r?\n|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"\\]+)|(\\)',
                    re.S)
_CONTINUATION = re.compile(r"\\\r?\n")     # backslash-newline, inside a string too


class LibertyError(SelWeaveError):
    """A Liberty file that cannot be read, or a lookup that finds nothing."""


@dataclass
class Group:
    type: str
    args: List[str]
    items: list = field(default_factory=list)   # ('attr', name, value) | ('complex', name, args) | ('group', Group)

    @property
    def name(self) -> str:
        """The group's first argument ('' for a group without one, e.g. timing ())."""
        return self.args[0] if self.args else ""

    def attr(self, name: str, default=None) -> Optional[str]:
        """The first simple attribute `name : value;` (text, quotes removed)."""
        for it in self.items:
            if it[0] == "attr" and it[1] == name:
                return it[2]
        return default

    def attrs(self) -> List[Tuple[str, str]]:
        return [(it[1], it[2]) for it in self.items if it[0] == "attr"]

    def complex(self, name: str) -> Optional[List[str]]:
        """The arguments of the first complex attribute `name (a, b, ...);`."""
        for it in self.items:
            if it[0] == "complex" and it[1] == name:
                return it[2]
        return None

    def groups(self, type_: Optional[str] = None) -> List["Group"]:
        return [it[1] for it in self.items if it[0] == "group" and (type_ is None or it[1].type == type_)]

    def group(self, type_: str, name: Optional[str] = None) -> Optional["Group"]:
        """The first subgroup of type_ (named `name` when given), or None."""
        for g in self.groups(type_):
            if name is None or (g.args and g.args[0] == name):
                return g
        return None

    def one(self, type_: str, name: Optional[str] = None) -> "Group":
        """As group(), but a missing group is a LibertyError."""
        g = self.group(type_, name)
        if g is None:
            raise LibertyError(f"no {type_}({name or ''}) in {self.type}({self.name})")
        return g


def _tokens(text: str, where: str):
    out = []
    for m in _TOKEN.finditer(text):
        s, p, w, bs = m.group(1), m.group(2), m.group(3), m.group(4)
        if bs:
            raise LibertyError(f"{where}: stray backslash at offset {m.start()}")
        if s is not None:
            out.append(("s", _CONTINUATION.sub(" ", s[1:-1])))
        elif p is not None:
            out.append(("p", p))
        elif w is not None:
            out.append(("w", w))
    return out


def parse_text(text: str, where: str = "<text>") -> Group:
    """The library group of a Liberty text (exactly one library)."""
    toks = _tokens(text, where)
    n = len(toks)

    def err(i, msg):
        ctx = " ".join(t[1] for t in toks[max(0, i - 5):i + 5])
        raise LibertyError(f"{where}: {msg} near '{ctx}'")

    def statements(i, group):
        while i < n:
            kind, tok = toks[i]
            if kind == "p" and tok == "}":
                return i + 1
            if kind == "p":
                err(i, f"unexpected '{tok}'")
            name = tok
            i += 1
            if i >= n:
                err(i, "unexpected end of file")
            k2, t2 = toks[i]
            if k2 == "p" and t2 == ":":
                i += 1
                vals = []
                while i < n and not (toks[i][0] == "p" and toks[i][1] in ";}"):
                    vals.append(toks[i][1])
                    i += 1
                if i < n and toks[i][1] == ";":
                    i += 1
                group.items.append(("attr", name, " ".join(vals)))
            elif k2 == "p" and t2 == "(":
                i += 1
                args, cur = [], []
                while i < n and not (toks[i][0] == "p" and toks[i][1] == ")"):
                    if toks[i][0] == "p" and toks[i][1] == ",":
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(toks[i][1])
                    i += 1
                if i >= n:
                    err(i, "unterminated '('")
                if cur or args:
                    args.append(" ".join(cur))
                i += 1
                if i < n and toks[i] == ("p", "{"):
                    sub = Group(name, args)
                    i = statements(i + 1, sub)
                    group.items.append(("group", sub))
                else:
                    if i < n and toks[i] == ("p", ";"):
                        i += 1
                    group.items.append(("complex", name, args))
            else:
                err(i, f"expected ':' or '(' after '{name}'")
        if group.type != "<root>":
            err(i, f"unterminated group {group.type}")
        return i

    root = Group("<root>", [])
    statements(0, root)
    libs = root.groups("library")
    if len(libs) != 1:
        raise LibertyError(f"{where}: expected one library group, found {len(libs)}")
    return libs[0]


def parse_file(path) -> Group:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise LibertyError(f"cannot read {p}: {e}") from e
    return parse_text(text, str(p))


def floats(s: Union[str, Sequence[str]]) -> List[float]:
    """'0.1, 0.2' (or the arguments of a complex attribute, ['0.1', '0.2']) -> [0.1, 0.2]."""
    if not isinstance(s, str):
        s = ",".join(s)
    try:
        return [float(x) for x in s.replace(",", " ").split()]
    except ValueError as e:
        raise LibertyError(f"not a list of numbers: '{s[:60]}'") from e


def values(g: Group) -> List[List[float]]:
    """Rows of a table group's values, as written (one row per string)."""
    vals = g.complex("values")
    if vals is None:
        raise LibertyError(f"table {g.type} has no values")
    return [floats(row) for row in vals]


@dataclass
class Table:
    index_1: List[float]      # input transition (ns)
    index_2: List[float]      # output load (pF)
    values: List[List[float]]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation; beyond an axis, the end segment extended in a straight line."""
        def bracket(axis, x):
            if len(axis) == 1:
                return 0, 0, 0.0
            i = min(max(bisect_left(axis, x), 1), len(axis) - 1)
            return i - 1, i, (x - axis[i - 1]) / (axis[i] - axis[i - 1])
        i0, i1, fi = bracket(self.index_1, slew)
        j0, j1, fj = bracket(self.index_2, load)
        v = self.values
        a = v[i0][j0] + (v[i0][j1] - v[i0][j0]) * fj
        b = v[i1][j0] + (v[i1][j1] - v[i1][j0]) * fj
        return a + (b - a) * fi


def table(lib: Group, g: Group) -> Table:
    """A table group with its indices: its own index_1/index_2, else its template's
    (lu_table_template or power_lut_template of lib); 'scalar' is one value everywhere."""
    rows = values(g)
    if g.name == "scalar":      # one value, whatever the slew and load
        return Table([0.0], [0.0], [[v for row in rows for v in row][:1]])
    idx1, idx2 = g.complex("index_1"), g.complex("index_2")
    if (idx1 is None or idx2 is None) and g.name:
        t = lib.group("lu_table_template", g.name) or lib.group("power_lut_template", g.name)
        if t:
            idx1 = idx1 or t.complex("index_1")
            idx2 = idx2 or t.complex("index_2")
    if idx1 is None:
        raise LibertyError(f"table {g.type} ({g.name}) has no index_1")
    i1, i2 = floats(idx1), (floats(idx2) if idx2 else [0.0])
    if len(rows) == 1 and len(i1) > 1 and len(rows[0]) == len(i1) * len(i2):
        rows = [rows[0][k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    return Table(i1, i2, rows)


def timings(cell: Group, pin: str, related: Optional[str] = None) -> List[Group]:
    """The timing groups of the cell's pin `pin` (related to `related`, when given)."""
    return [t for p in cell.groups("pin") if p.name == pin for t in p.groups("timing")
            if related is None or t.attr("related_pin") == related]


def leakage_nw(lib: Group, cell: Group) -> float:
    """cell_leakage_power in nW, read in the library's leakage_power_unit (e.g. "1pW")."""
    unit = lib.attr("leakage_power_unit", "1pW").strip('"')
    scale = {"pW": 1e-3, "nW": 1.0, "uW": 1e3}.get(unit.lstrip("0123456789."))
    if scale is None:
        raise LibertyError(f"unknown leakage_power_unit '{unit}'")
    leak = cell.attr("cell_leakage_power")
    if leak is None:
        raise LibertyError(f"cell {cell.name} has no cell_leakage_power")
    return float(leak) * float(unit.rstrip("pnuW") or 1) * scale
