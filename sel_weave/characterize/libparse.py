"""A small reader for Liberty (.lib) text: groups, simple and complex attributes.

Enough for the kit's own libraries (header, templates, cell tables) and for the files
this package writes. Values are kept as text; helpers turn index/values into floats.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import List, Optional, Tuple

from .errors import CharError

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\r?\n|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"\\]+)|(\\)',
                    re.S)


class LibertyParseError(CharError):
    """A Liberty file this reader cannot parse."""


@dataclass
class Group:
    type: str
    args: List[str]
    items: list = field(default_factory=list)   # ('attr', name, value) | ('complex', name, args) | ('group', Group)

    def attr(self, name: str, default=None) -> Optional[str]:
        for it in self.items:
            if it[0] == "attr" and it[1] == name:
                return it[2]
        return default

    def attrs(self) -> List[Tuple[str, str]]:
        return [(it[1], it[2]) for it in self.items if it[0] == "attr"]

    def complex(self, name: str) -> Optional[List[str]]:
        for it in self.items:
            if it[0] == "complex" and it[1] == name:
                return it[2]
        return None

    def groups(self, type_: Optional[str] = None) -> List["Group"]:
        return [it[1] for it in self.items if it[0] == "group" and (type_ is None or it[1].type == type_)]

    def group(self, type_: str, name: str) -> Optional["Group"]:
        for g in self.groups(type_):
            if g.args and g.args[0] == name:
                return g
        return None


def _tokens(text: str, where: str):
    out = []
    for m in _TOKEN.finditer(text):
        s, p, w, bs = m.group(1), m.group(2), m.group(3), m.group(4)
        if bs:
            raise LibertyParseError(f"{where}: stray backslash at offset {m.start()}")
        if s is not None:
            out.append(("s", s[1:-1]))
        elif p is not None:
            out.append(("p", p))
        elif w is not None:
            out.append(("w", w))
    return out


def parse_text(text: str, where: str = "<text>") -> Group:
    toks = _tokens(text, where)
    n = len(toks)

    def err(i, msg):
        ctx = " ".join(t[1] for t in toks[max(0, i - 5):i + 5])
        raise LibertyParseError(f"{where}: {msg} near '{ctx}'")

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
        raise LibertyParseError(f"{where}: expected one library group, found {len(libs)}")
    return libs[0]


def parse_file(path) -> Group:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise LibertyParseError(f"cannot read {p}: {e}") from e
    return parse_text(text, str(p))


def floats(s: str) -> List[float]:
    """'0.1, 0.2' -> [0.1, 0.2]."""
    try:
        return [float(x) for x in s.replace(",", " ").split()]
    except ValueError as e:
        raise LibertyParseError(f"not a list of numbers: '{s[:60]}'") from e


def table(g: Group) -> List[List[float]]:
    """Rows of a table group's values (one row per index_1 entry)."""
    vals = g.complex("values")
    if vals is None:
        raise LibertyParseError(f"table {g.type} has no values")
    return [floats(row) for row in vals]
