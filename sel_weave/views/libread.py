"""A small reader for Liberty files (ours and the kit's): groups, simple and complex
attributes, and the lookups that datasheets, comparisons and specify delays need."""
import re
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional

from .. import SelWeaveError


class LibertyError(SelWeaveError):
    """A Liberty file that cannot be read, or a lookup that finds nothing."""


@dataclass
class Group:
    kind: str
    name: str
    attrs: Dict[str, object] = field(default_factory=dict)
    groups: List["Group"] = field(default_factory=list)

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.sub(kind, name)
        if not found:
            raise LibertyError(f"no {kind}({name or ''}) in {self.kind}({self.name})")
        return found[0]


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return _TOKEN.findall(text)


def parse(text: str) -> Group:
    toks = _tokens(text)
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def group_body(g):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if toks[pos] == ":":                      # simple attribute
                pos += 1
                vals = []
                while toks[pos] != ";" and toks[pos] != "}":
                    vals.append(unq(toks[pos]))
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = " ".join(vals)
            elif toks[pos] == "(":                    # complex attribute or group
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g.groups.append(group_body(Group(name, args[0] if args else "")))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, args) if name not in g.attrs else None
                    g.attrs.setdefault(f"{name}@all", []).append(args)
            else:
                raise LibertyError(f"unexpected token {toks[pos]!r} after {name!r}")
        return g

    if len(toks) < 4 or toks[0] != "library":
        raise LibertyError("not a Liberty library")
    pos = 1
    assert toks[pos] == "("
    name = toks[pos + 1]
    pos += 3
    if toks[pos] != "{":
        raise LibertyError("library group has no body")
    pos += 1
    return group_body(Group("library", unq(name)))


def read(path) -> Group:
    try:
        return parse(Path(path).read_text())
    except (IndexError, AssertionError) as e:
        raise LibertyError(f"{path}: malformed Liberty") from e


def _floats(s) -> List[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in re.split(r"[\s,]+", s.strip()) if x]


@dataclass
class Table:
    index_1: List[float]      # input transition (ns)
    index_2: List[float]      # output load (pF)
    values: List[List[float]]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation (clamped extrapolation at the edges)."""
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
    tmpl = g.name
    if tmpl == "scalar":      # one value, whatever the slew and load
        v = _floats(g.attrs["values"])
        return Table([0.0], [0.0], [v[:1]])
    idx1 = g.attrs.get("index_1")
    idx2 = g.attrs.get("index_2")
    if (idx1 is None or idx2 is None) and tmpl:
        t = lib.sub("lu_table_template", tmpl) + lib.sub("power_lut_template", tmpl)
        if t:
            idx1 = idx1 or t[0].attrs.get("index_1")
            idx2 = idx2 or t[0].attrs.get("index_2")
    rows = [_floats(r) for r in g.attrs["values"]]
    i1, i2 = _floats(idx1), (_floats(idx2) if idx2 else [0.0])
    if len(rows) == 1 and len(i1) > 1 and len(rows[0]) == len(i1) * len(i2):
        rows = [rows[0][k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
    return Table(i1, i2, rows)


def timings(cell: Group, pin: str, related: Optional[str] = None):
    out = []
    for p in cell.sub("pin", pin):
        for t in p.sub("timing"):
            if related is None or t.attrs.get("related_pin") == related:
                out.append(t)
    return out


def leakage_nw(lib: Group, cell: Group) -> float:
    """cell_leakage_power in nW, read in the library's leakage_power_unit (e.g. "1pW")."""
    unit = str(lib.attrs.get("leakage_power_unit", "1pW")).strip('"')
    scale = {"pW": 1e-3, "nW": 1.0, "uW": 1e3}[unit.lstrip("0123456789.")]
    return float(cell.attrs["cell_leakage_power"]) * float(unit.rstrip("pnuW") or 1) * scale
