"""What to simulate, found from a cell's logic function alone (never from its name).

For every output and every input, each assignment of the other ("side") inputs is
classified by toggling the input:
  * both values driven and different  -> combinational arc (positive/negative unate);
  * one value 'z', the other driven    -> three-state arc (enable one way, disable back);
  * otherwise                          -> no arc: a passive state of that input.
Also Liberty expressions (function, three_state, when) from the truth table.
"""
import itertools
from dataclasses import dataclass
from typing import Dict, List, Optional, Sequence, Tuple

from .errors import CharError


@dataclass(frozen=True)
class TruthTable:
    inputs: Tuple[str, ...]
    outputs: Tuple[str, ...]
    rows: Tuple[Tuple[Tuple[int, ...], Tuple[object, ...]], ...]   # (input bits, output values)

    @classmethod
    def from_logic(cls, inputs, outputs, logic) -> "TruthTable":
        rows = []
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            got = logic(dict(zip(inputs, bits)))
            vals = []
            for o in outputs:
                if o not in got:
                    raise CharError(f"logic gives no value for output {o} at {dict(zip(inputs, bits))}")
                v = got[o]
                if v not in (0, 1, "z"):
                    raise CharError(f"logic gives {v!r} for {o}; expected 0, 1 or 'z'")
                vals.append(v)
            rows.append((tuple(bits), tuple(vals)))
        return cls(tuple(inputs), tuple(outputs), tuple(rows))

    def value(self, state: Dict[str, int], output: str):
        bits = tuple(int(state[i]) for i in self.inputs)
        return dict(self.rows)[bits][self.outputs.index(output)]

    def three_state(self, output: str) -> bool:
        k = self.outputs.index(output)
        return any(v[k] == "z" for _, v in self.rows)


@dataclass(frozen=True)
class ArcState:
    """One input toggled in one side state, seen at one output."""
    output: str
    related: str
    side: Tuple[Tuple[str, int], ...]     # the other inputs, in function input order
    kind: str                              # 'comb' | 'tri'
    sense: str = ""                        # comb: positive_unate | negative_unate
    z_value: int = -1                      # tri: value of `related` that floats the output
    driven: int = -1                       # tri: the output value when enabled

    @property
    def when(self) -> str:
        return when_expr(self.side)

    @property
    def label(self) -> str:
        return f"{self.related}->{self.output}[{self.when or '-'}]"


def when_expr(side: Sequence[Tuple[str, int]]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in side)


def sides(tt: TruthTable, related: str):
    others = [i for i in tt.inputs if i != related]
    for bits in itertools.product((0, 1), repeat=len(others)):
        yield tuple(zip(others, bits))


def classify(tt: TruthTable, output: str, related: str, side) -> Optional[ArcState]:
    st = dict(side)
    v0 = tt.value({**st, related: 0}, output)
    v1 = tt.value({**st, related: 1}, output)
    if v0 in (0, 1) and v1 in (0, 1):
        if v0 == v1:
            return None
        return ArcState(output, related, tuple(side), "comb",
                        sense="positive_unate" if v1 == 1 else "negative_unate")
    if (v0 == "z") != (v1 == "z"):
        zv = 0 if v0 == "z" else 1
        return ArcState(output, related, tuple(side), "tri", z_value=zv, driven=v1 if zv == 0 else v0)
    return None


def arc_states(tt: TruthTable) -> List[ArcState]:
    """Every sensitizing (output, input, side state), in output, input, side order."""
    out = []
    for o in tt.outputs:
        for i in tt.inputs:
            for side in sides(tt, i):
                a = classify(tt, o, i, side)
                if a:
                    out.append(a)
    return out


def passive_sides(tt: TruthTable, related: str):
    """Side states in which toggling `related` changes no output."""
    return [s for s in sides(tt, related)
            if all(classify(tt, o, related, s) is None for o in tt.outputs)]


# ---- two-level minimisation (Quine-McCluskey, deterministic) for Liberty expressions ----

def _primes(n, terms):
    cur = {(0, m) for m in terms}             # (don't-care mask, value)
    primes = set()
    while cur:
        nxt, used = set(), set()
        items = sorted(cur)
        for a, b in itertools.combinations(items, 2):
            if a[0] != b[0]:
                continue
            diff = a[1] ^ b[1]
            if diff and diff & (diff - 1) == 0:
                nxt.add((a[0] | diff, a[1] & ~diff))
                used.update((a, b))
        primes |= cur - used
        cur = nxt
    return primes


def _covers(p, m):
    return (m & ~p[0]) == p[1]


def minimise(n: int, on: Sequence[int], dc: Sequence[int] = ()) -> List[Tuple[int, int]]:
    on = sorted(set(on))
    if not on:
        return []
    primes = sorted(_primes(n, set(on) | set(dc)),
                    key=lambda p: (bin(p[0]).count("1") * -1, p))   # fewest literals first
    left, cover = set(on), []
    for m in on:   # essential primes
        cands = [p for p in primes if _covers(p, m)]
        if len(cands) == 1 and cands[0] not in cover:
            cover.append(cands[0])
    for p in cover:
        left -= {m for m in left if _covers(p, m)}
    while left:
        best = max(primes, key=lambda p: (len([m for m in left if _covers(p, m)]),
                                          bin(p[0]).count("1"), -primes.index(p)))
        done = {m for m in left if _covers(best, m)}
        if not done:     # every minterm has a prime, so the best covers one: never loop forever
            raise CharError(f"prime cover stalled with minterms {sorted(left)} left")
        cover.append(best)
        left -= done
    return sorted(cover, key=lambda p: primes.index(p))


def _sop(names, cover) -> str:
    n = len(names)
    if not cover:
        return "0"
    terms = []
    for mask, val in cover:
        lits = []
        for k, name in enumerate(names):
            bit = 1 << (n - 1 - k)
            if mask & bit:
                continue
            lits.append(name if val & bit else f"!{name}")
        if not lits:
            return "1"
        terms.append("&".join(lits))
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({t})" if "&" in t else t for t in terms)


def _index(bits):
    m = 0
    for b in bits:
        m = (m << 1) | b
    return m


def function_expr(tt: TruthTable, output: str) -> str:
    """Liberty `function`: the driven value, with the 'z' states as don't-cares."""
    k = tt.outputs.index(output)
    on = [_index(b) for b, v in tt.rows if v[k] == 1]
    dc = [_index(b) for b, v in tt.rows if v[k] == "z"]
    return _sop(tt.inputs, minimise(len(tt.inputs), on, dc))


def three_state_expr(tt: TruthTable, output: str) -> Optional[str]:
    """Liberty `three_state`: the condition under which the output floats."""
    k = tt.outputs.index(output)
    z = [_index(b) for b, v in tt.rows if v[k] == "z"]
    if not z:
        return None
    return _sop(tt.inputs, minimise(len(tt.inputs), z))
