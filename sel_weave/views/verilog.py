"""Verilog view: a behavioural model per cell plus a specify block whose timing arcs
are derived from the cell's truth table (spec.function.logic), never written by hand.

Arcs (see timing_arcs): for every input i and output o, each assignment of the other
("side") inputs is classified by toggling i:
  * no change of o                  -> i is not sensitized there;
  * o goes 0 <-> 1                  -> a data arc, positive or negative unate;
  * o goes to or from 'z'           -> an enable arc (six delays).
The sensitizing assignments of one kind are minimised into product terms (cubes); each
cube becomes a state-dependent path ``if (A0 & !A1) (S -=> X)``.  A cube that covers
every side assignment is written without a condition.  When a pair has only
conditional paths, an ``ifnone`` path is added so that an SDF IOPATH without COND
(and any unlisted state) still has a delay.

Delays
------
``delays`` maps ``(from_pin, to_pin, condition)`` to a dict of nanoseconds:
  * condition is the exact string in the ``if`` (e.g. ``"A0 & !A1"``, ``"!TE_B"``),
    or None for an unconditional or ``ifnone`` path (see timing_arcs(spec) for the
    list of keys of a cell);
  * data arcs take ``{"rise": ns, "fall": ns}`` (output rise / output fall);
  * enable arcs take ``{"01","10","0z","z1","1z","z0": ns}`` (Verilog six-delay order).
An ``ifnone`` entry may be omitted: it then takes, per field, the largest of the
pair's conditional delays.  A missing or unknown key is an error, never a silent 0.
With ``delays=None`` every delay is 0 and the model says so in a comment.
"""
import itertools
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Tuple

from .. import SelWeaveError


class VerilogError(SelWeaveError):
    """A function that the Verilog view cannot model, or a bad delay table."""


FIELDS = {"data": ("rise", "fall"), "enable": ("01", "10", "0z", "z1", "1z", "z0")}


@dataclass(frozen=True)
class Arc:
    frm: str
    to: str
    cond: Optional[str]      # Verilog condition, None = unconditional / ifnone
    kind: str                # 'data' | 'enable'
    sense: Optional[str]     # 'positive' | 'negative' for data arcs
    ifnone: bool = False

    @property
    def key(self) -> Tuple[str, str, Optional[str]]:
        return (self.frm, self.to, self.cond)

    @property
    def fields(self):
        return FIELDS[self.kind]


def _cubes(minterms, nvars) -> List[Tuple]:
    """Minimal-ish cover of a set of 0/1 tuples by cubes (tuples of 0/1/None):
    prime implicants by merging (Quine-McCluskey), then a deterministic greedy cover."""
    level = {tuple(m) for m in minterms}
    primes = set()
    while level:
        nxt, used = set(), set()
        for a, b in itertools.combinations(sorted(level, key=str), 2):
            diff = [k for k in range(nvars) if a[k] != b[k]]
            if len(diff) == 1 and None not in (a[diff[0]], b[diff[0]]):
                c = list(a)
                c[diff[0]] = None
                nxt.add(tuple(c))
                used |= {a, b}
        primes |= level - used
        level = nxt

    def covers(c, m):
        return all(x is None or x == y for x, y in zip(c, m))

    todo, cover = set(map(tuple, minterms)), []
    order = sorted(primes, key=lambda c: (sum(x is not None for x in c), str(c)))
    while todo:
        best = max(order, key=lambda c: sum(covers(c, m) for m in todo))
        left = {m for m in todo if not covers(best, m)}
        if left == todo:     # every minterm has a prime, so the best covers one: never loop forever
            raise VerilogError(f"cube cover stalled with {sorted(todo, key=str)} left")
        cover.append(best)
        todo = left
    return cover


def _cond(names, cube) -> Optional[str]:
    terms = [n if v else f"!{n}" for n, v in zip(names, cube) if v is not None]
    return " & ".join(terms) if terms else None


def timing_arcs(spec) -> List[Arc]:
    """Every specify path of a cell, derived from its truth table (in pin order)."""
    f = spec.function
    arcs = []
    for o in f.outputs:
        for i in f.inputs:
            side = [n for n in f.inputs if n != i]
            groups: Dict[Tuple, List] = {}
            for vals in itertools.product((0, 1), repeat=len(side)):
                env = dict(zip(side, vals))
                v0, v1 = f.logic({**env, i: 0})[o], f.logic({**env, i: 1})[o]
                if v0 == v1:
                    continue
                if "z" in (v0, v1):
                    g = ("enable", None)
                elif (v0, v1) == (0, 1):
                    g = ("data", "positive")
                elif (v0, v1) == (1, 0):
                    g = ("data", "negative")
                else:
                    raise VerilogError(f"{spec.name}: {o} takes {v0!r}/{v1!r} when {i} toggles")
                groups.setdefault(g, []).append(vals)
            pair = []
            for (kind, sense) in sorted(groups, key=str):
                for cube in _cubes(groups[(kind, sense)], len(side)):
                    pair.append(Arc(i, o, _cond(side, cube), kind, sense))
            if pair and all(a.cond for a in pair):
                kinds = {a.kind for a in pair}
                if len(kinds) != 1:
                    raise VerilogError(f"{spec.name}: {i}->{o} mixes data and enable arcs")
                senses = {a.sense for a in pair}
                pair.append(Arc(i, o, None, kinds.pop(), senses.pop() if len(senses) == 1
                                else None, ifnone=True))
            arcs += pair
    return arcs


def _values(spec, arcs, delays) -> Dict[Tuple, Tuple[float, ...]]:
    out = {}
    if delays is None:
        return {a.key: (0.0,) * len(a.fields) for a in arcs}
    keys = {a.key for a in arcs}
    unknown = [k for k in delays if k not in keys]
    if unknown:
        raise VerilogError(f"{spec.name}: delays for arcs the cell does not have: {unknown}"
                           f" (arcs: {sorted(keys, key=str)})")
    for a in arcs:
        d = delays.get(a.key)
        if d is None and a.ifnone:
            cond = [out[b.key] for b in arcs if (b.frm, b.to) == (a.frm, a.to) and b.cond]
            out[a.key] = tuple(max(c[k] for c in cond) for k in range(len(a.fields)))
            continue
        if d is None:
            raise VerilogError(f"{spec.name}: no delay for arc {a.key}")
        if set(d) != set(a.fields):
            raise VerilogError(f"{spec.name}: arc {a.key} needs fields {a.fields}, got {sorted(d)}")
        vals = tuple(float(d[k]) for k in a.fields)
        if any(v < 0 for v in vals):
            raise VerilogError(f"{spec.name}: negative delay for arc {a.key}")
        out[a.key] = vals
    return out


def verilog_module(spec, delays=None) -> str:
    """Behavioural model + specify block of one cell (no `timescale; see library)."""
    f = spec.function
    if len(f.outputs) != 1:
        raise VerilogError(f"{spec.name}: the Verilog view models one output, not {f.outputs}")
    if tuple(spec.circuit.inputs) != tuple(f.inputs) or tuple(spec.circuit.outputs) != tuple(f.outputs):
        raise VerilogError(f"{spec.name}: circuit pins {spec.circuit.pins} differ from the "
                           f"function's {f.outputs + f.inputs}")
    arcs = timing_arcs(spec)
    vals = _values(spec, arcs, delays)
    L = ["`celldefine",
         f"// {spec.name}: {f.name}, style '{spec.style}', drive {spec.drive}: "
         f"{f.outputs[0]} = {f.verilog}",
         f"module {spec.name} ({', '.join(f.outputs + f.inputs)});",
         f"  output {', '.join(f.outputs)};",
         f"  input {', '.join(f.inputs)};",
         "",
         f"  assign {f.outputs[0]} = {f.verilog};",
         "",
         "  specify"]
    if delays is None:
        L.append("    // no delays given: every path is 0 (placeholder until Liberty timing)")
    for a in arcs:
        op = {"positive": "+=>", "negative": "-=>"}.get(a.sense, "=>")
        path = f"({a.frm} {op} {a.to})"
        d = ", ".join(f"{v:.3f}" for v in vals[a.key])
        lead = "ifnone " if a.ifnone else (f"if ({a.cond}) " if a.cond else "")
        L.append(f"    {lead}{path} = ({d});")
    L += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(L) + "\n"


def library_verilog(names, delays=None) -> str:
    """`delays`: None, or {cell name: delay mapping as in verilog_module}."""
    from ..cells import describe
    delays = delays or {}
    unknown = sorted(set(delays) - set(names))
    if unknown:
        raise VerilogError(f"delays for cells not in the library: {unknown}")
    parts = ["// sel_weave standard cells: behavioural models with specify paths.",
             "// Generated by sel_weave.views.verilog; do not edit.",
             "`timescale 1ns/1ps", ""]
    for n in names:
        parts.append(verilog_module(describe(n), delays.get(n)))
    return "\n".join(parts)


def write_library_verilog(names, path, delays=None) -> Path:
    """Write the library Verilog whole or not at all (temp file, then rename)."""
    from ..fileio import write_atomic
    return write_atomic(path, library_verilog(names, delays))
