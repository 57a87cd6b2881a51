"""Damage for the Liberty gates' just-past cases: a test edits a COPY of a committed Liberty
text (never the product's files) and the gate must name what changed.

    tables = tables_of(text, "sw_mux2_tg_2")       # every table of the cell, with its place
    text2 = edit_rows(text, t, lambda rows: ...)    # new rows for one table
"""
import re
from dataclasses import dataclass
from typing import Callable, Dict, List, Tuple

_OPEN = re.compile(r"^\s*(\w+) \((.*)\) \{$")
_ATTR = re.compile(r"^\s*(\w+) : (.*);$")
_ROW = re.compile(r'^(\s*)"([^"]*)"(,?) \\$')


@dataclass(frozen=True)
class Table:
    kind: str                     # cell_rise, rise_power, ...
    path: Tuple[str, ...]         # enclosing groups: ('pin(X)', 'timing()', ...)
    context: Tuple[Tuple[str, str], ...]   # attributes of the enclosing timing/power group
    rows: Tuple[int, int]         # line numbers of the first and last value row
    group: int = -1               # line number of the enclosing group's opening (timing, internal_power)

    def attr(self, name: str):
        return dict(self.context).get(name)


def _cell_span(lines: List[str], cell: str) -> Tuple[int, int]:
    start = lines.index(f"  cell ({cell}) {{")
    depth = 0
    for i in range(start, len(lines)):
        depth += lines[i].count("{") - lines[i].count("}")
        if depth == 0:
            return start, i
    raise ValueError(f"cell {cell} never closes")


def tables_of(text: str, cell: str) -> List[Table]:
    lines = text.split("\n")
    start, end = _cell_span(lines, cell)
    stack: List[Tuple[str, Dict[str, str], int]] = []
    out, i = [], start + 1
    while i < end:
        line = lines[i]
        m = _OPEN.match(line)
        if m:
            stack.append((f"{m.group(1)}({m.group(2)})", {}, i))
        elif line.strip() == "}":
            stack.pop()
        elif line.strip() == "values ( \\":
            first = i + 1
            j = first
            while _ROW.match(lines[j]):
                j += 1
            parent = next((a for name, a, _ in reversed(stack[:-1]) if not name.startswith("pin(")), {})
            out.append(Table(stack[-1][0].split("(")[0], tuple(n for n, _, _ in stack[:-1]),
                             tuple(sorted(parent.items())), (first, j - 1), stack[-2][2]))
            i = j
            continue
        else:
            a = _ATTR.match(line)
            if a and stack:
                stack[-1][1][a.group(1)] = a.group(2).strip('"')
        i += 1
    return out


def rows_of(text: str, t: Table) -> List[List[float]]:
    lines = text.split("\n")
    return [[float(x) for x in _ROW.match(lines[i]).group(2).split(",")] for i in range(t.rows[0], t.rows[1] + 1)]


def edit_rows(text: str, t: Table, fn: Callable[[List[List[float]]], List[List[float]]]) -> str:
    """The text with table t's rows replaced by fn(rows), written as the writer does (%g)."""
    lines = text.split("\n")
    new = fn(rows_of(text, t))
    for k, i in enumerate(range(t.rows[0], t.rows[1] + 1)):
        indent, _, comma = _ROW.match(lines[i]).groups()
        lines[i] = f'{indent}"{", ".join(f"{v:g}" for v in new[k])}"{comma} \\'
    return "\n".join(lines)


def edit_attr(text: str, cell: str, pin: str, name: str, fn: Callable[[str], str]) -> str:
    """The text with attribute `name` of pin `pin` of `cell` replaced by fn(old value)."""
    lines = text.split("\n")
    start, end = _cell_span(lines, cell)
    head = lines.index(f"    pin ({pin}) {{", start)
    for i in range(head + 1, end):
        a = _ATTR.match(lines[i])
        if a and a.group(1) == name and lines[i].startswith("      " + name):
            lines[i] = f"      {name} : {fn(a.group(2))};"
            return "\n".join(lines)
    raise ValueError(f"{cell} pin {pin} has no {name}")


def swap_index_lines(text: str, t: Table) -> str:
    """The text with table t's index_1 and index_2 lines exchanged (its values untouched)."""
    lines = text.split("\n")
    k1, k2 = t.rows[0] - 3, t.rows[0] - 2
    a, b = lines[k1], lines[k2]
    if not (a.strip().startswith("index_1 (") and b.strip().startswith("index_2 (")):
        raise ValueError(f"table at line {t.rows[0]} has no index_1/index_2 lines before its values")
    lines[k1], lines[k2] = a.replace("index_1", "index_2", 1), b.replace("index_2", "index_1", 1)
    lines[k1], lines[k2] = lines[k2], lines[k1]
    return "\n".join(lines)


def edit_index(text: str, t: Table, n: int, fn: Callable[[List[float]], List[float]]) -> str:
    """The text with table t's own index_n (1: the input slews, 2: the loads) replaced by
    fn(old values), its values untouched."""
    lines = text.split("\n")
    for k in range(t.rows[0] - 1, t.group, -1):
        if _OPEN.match(lines[k]):          # the table's own opening: no index_n of its own
            break
        m = re.match(rf'^(\s*)index_{n} \("([^"]*)"\);$', lines[k])
        if m:
            new = fn([float(x) for x in m.group(2).split(",")])
            lines[k] = f'{m.group(1)}index_{n} ("{", ".join(f"{v:g}" for v in new)}");'
            return "\n".join(lines)
    raise ValueError(f"table at line {t.rows[0]} has no index_{n} of its own")


def swap_range(text: str, cell: str, pin: str, attr: str) -> str:
    """The text with the (min, max) of `attr` (e.g. rise_capacitance_range) of one pin exchanged."""
    lines = text.split("\n")
    start, end = _cell_span(lines, cell)
    head = lines.index(f"    pin ({pin}) {{", start)
    for i in range(head + 1, end):
        m = re.match(rf"^(      {attr} \()([^,]+), ([^)]+)(\);)$", lines[i])
        if m:
            lines[i] = f"{m.group(1)}{m.group(3)}, {m.group(2)}{m.group(4)}"
            return "\n".join(lines)
        if lines[i] == "    }":
            break
    raise ValueError(f"{cell} pin {pin} has no {attr}")


def pins_with(text: str, cell: str, attr: str) -> List[str]:
    """The pins of `cell` that carry attribute `attr`, in file order."""
    lines = text.split("\n")
    start, end = _cell_span(lines, cell)
    out, pin = [], None
    for i in range(start, end):
        m = re.match(r"^    pin \((\w+)\) \{$", lines[i])
        if m:
            pin = m.group(1)
        elif pin and re.match(rf"^      {attr} [:(]", lines[i]):
            out.append(pin)
    return out


def cells_of(text: str) -> List[str]:
    return re.findall(r"^  cell \((\w+)\) \{$", text, re.M)


def swap_attrs(text: str, cell: str, pin: str, a: str, b: str) -> str:
    """The text with the values of attributes `a` and `b` of one pin exchanged (simple
    attributes such as rise_capacitance, or complex ones such as rise_capacitance_range)."""
    lines = text.split("\n")
    start, end = _cell_span(lines, cell)
    head = lines.index(f"    pin ({pin}) {{", start)
    at = {}
    for i in range(head + 1, end):
        if lines[i] == "    }":
            break
        m = re.match(r"^      (\w+) (: .*;|\(.*\);)$", lines[i])
        if m and m.group(1) in (a, b):
            at[m.group(1)] = (i, m.group(2))
    if set(at) != {a, b}:
        raise ValueError(f"{cell} pin {pin} lacks {({a, b} - set(at))}")
    (ia, va), (ib, vb) = at[a], at[b]
    lines[ia], lines[ib] = f"      {a} {vb}", f"      {b} {va}"
    return "\n".join(lines)


def swap_tables(text: str, pairs: List[Tuple[Table, Table]]) -> str:
    """The text with the value rows of each pair of tables (t, u) of the same shape exchanged,
    line for line as written."""
    lines = text.split("\n")
    for t, u in pairs:
        a, b = range(t.rows[0], t.rows[1] + 1), range(u.rows[0], u.rows[1] + 1)
        if len(a) != len(b):
            raise ValueError(f"tables at lines {t.rows[0]} and {u.rows[0]} differ in shape")
        for i, j in zip(a, b):
            lines[i], lines[j] = lines[j], lines[i]
    return "\n".join(lines)


# The two tables of one group that differ only in their edge.
EDGE_TABLES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
               "power": ("rise_power", "fall_power")}


def edge_table_pairs(text: str, cell: str, family: str) -> List[Tuple[Table, Table]]:
    """(rise table, fall table) of every group of `cell` that holds both tables of `family`."""
    r, f = EDGE_TABLES[family]
    tabs = tables_of(text, cell)
    out = []
    for t in tabs:
        if t.kind == r:
            u = [x for x in tabs if x.kind == f and x.group == t.group]
            if u:
                out.append((t, u[0]))
    return out


def edit_cell(text: str, cell: str, old: str, new: str, count: int = 1) -> str:
    """The text with `old` replaced by `new` inside the group of `cell` only, exactly `count`
    times (ValueError when the cell holds another number of them)."""
    lines = text.split("\n")
    start, end = _cell_span(lines, cell)
    body = "\n".join(lines[start:end + 1])
    if body.count(old) != count:
        raise ValueError(f"{cell} holds {body.count(old)} of {old!r}, not {count}")
    return "\n".join(lines[:start] + body.replace(old, new).split("\n") + lines[end + 1:])


def drop_cell(text: str, cell: str) -> str:
    """The text without the group of `cell`."""
    lines = text.split("\n")
    start, end = _cell_span(lines, cell)
    return "\n".join(lines[:start] + lines[end + 1:])
