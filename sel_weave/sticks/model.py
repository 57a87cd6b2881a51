"""Stick-diagram data, validation and a text rendering for review."""
from collections import Counter
from dataclasses import dataclass, field
from typing import Optional, Tuple, Union

from .. import SelWeaveError

TRACKS = ("lo", "mid", "hi")       # channel tracks, bottom to top
RAILS = {"n": "VSS", "p": "VDD"}   # the rail each row's diffusion may tie to


class StickError(SelWeaveError):
    """A stick diagram that cannot be built (undefined net, bad reference, ...)."""


# --- diffusion row entries --------------------------------------------------------------
@dataclass(frozen=True)
class Contact:
    """Contacted source/drain of `net` (strapped to the rail if the net is VSS/VDD)."""
    net: str


@dataclass(frozen=True)
class Shared:
    """Source/drain shared by two gates, not contacted (a series-stack node)."""
    net: str


@dataclass(frozen=True)
class Break:
    """A diffusion break: the row's Activ stops here. Left and right are contacted."""
    left: str
    right: str


Entry = Union[Contact, Shared, Break]


# --- columns ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Diff:
    n: Entry
    p: Entry
    # True: join the N and P contacts of one net with Metal2 over the channel,
    # leaving the channel free for Metal1 (used for nodes that other nets must cross).
    bridge: bool = False


@dataclass(frozen=True)
class Gate:
    n: str                       # gate net over the N row
    p: str                       # gate net over the P row (== n: one poly line)
    pad: Optional[str] = None    # track of the poly contact when n == p
    n_pad: Optional[str] = None  # track of the N part's contact when split
    p_pad: Optional[str] = None


# --- links ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Wire:
    """Metal1 along a channel track from column a to column b."""
    net: str
    track: str
    a: str
    b: str


@dataclass(frozen=True)
class Jog:
    """Metal1 bar across the channel at a column, from track t0 to t1 (a pin bar if the
    net is a pin)."""
    net: str
    col: str
    t0: str
    t1: str


@dataclass(frozen=True)
class PolyJog:
    """GatPoly along a track joining the split gate parts of one net in columns a, b."""
    net: str
    track: str
    a: str
    b: str


@dataclass(frozen=True)
class Bridge:
    """Metal2 along a channel track across columns `cols`, with a Via1 on the pad of each
    gate column; a bridge Diff column among them joins through its own vertical Metal2."""
    net: str
    track: str
    cols: Tuple[str, ...]


@dataclass(frozen=True)
class Tap:
    """Via1 from a bridge column's vertical Metal2 down to a Metal1 pad on a channel
    track, so that a Metal1 wire can leave the bridged net there."""
    net: str
    col: str
    track: str


Column = Union[Diff, Gate]
Link = Union[Wire, Jog, PolyJog, Bridge, Tap]


@dataclass(frozen=True)
class Sticks:
    cell: str
    columns: Tuple[Tuple[str, Column], ...]   # (label, column), left to right
    links: Tuple[Link, ...]
    wn: float                                 # NMOS width per gate, um
    wp: float                                 # PMOS width per gate, um
    nets: Tuple[str, ...] = field(default=())  # every net the circuit defines

    # ---- queries ----
    def index(self, label: str) -> int:
        for i, (lab, _) in enumerate(self.columns):
            if lab == label:
                return i
        raise StickError(f"{self.cell}: link names column '{label}', which does not exist")

    def column(self, label: str) -> Column:
        return self.columns[self.index(label)][1]

    def used_nets(self):
        nets = set()
        for _, c in self.columns:
            if isinstance(c, Gate):
                nets |= {c.n, c.p}
            else:
                for e in (c.n, c.p):
                    nets |= {e.left, e.right} if isinstance(e, Break) else {e.net}
        nets |= {l.net for l in self.links}
        return nets

    # ---- checks ----
    def validate(self):
        """Raise StickError on the first fault a person could make by hand."""
        known = set(self.nets)
        for net in sorted(self.used_nets()):
            if net not in known:
                raise StickError(f"{self.cell}: stick diagram uses net '{net}', which the "
                                 f"circuit does not define (known: {', '.join(sorted(known))})")
        labels = [lab for lab, _ in self.columns]
        dup = [l for l, c in Counter(labels).items() if c > 1]
        if dup:
            raise StickError(f"{self.cell}: column labels repeated: {dup}")
        for link in self.links:
            for attr in ("a", "b", "col"):
                lab = getattr(link, attr, None)
                if lab is not None:
                    self.index(lab)
            for lab in getattr(link, "cols", ()):
                c = self.column(lab)
                if isinstance(c, Diff) and not c.bridge:
                    raise StickError(f"{self.cell}: Metal2 bridge of '{link.net}' lands on {lab}, "
                                     f"which is not a bridge column")
            for attr in ("track", "t0", "t1"):
                t = getattr(link, attr, None)
                if t is not None and t not in TRACKS:
                    raise StickError(f"{self.cell}: unknown track '{t}' in {link}")
        for lab, c in self.columns:
            if isinstance(c, Gate):
                if c.n == c.p and (c.n_pad or c.p_pad):
                    raise StickError(f"{self.cell}: {lab}: one poly line takes 'pad', not n_pad/p_pad")
                for t in (c.pad, c.n_pad, c.p_pad):
                    if t is not None and t not in TRACKS:
                        raise StickError(f"{self.cell}: {lab}: unknown track '{t}'")
        for row in ("n", "p"):
            self._check_row(row)

    def _check_row(self, row):
        """Every diffusion span starts and ends on a contact; two source/drain entries
        never touch without a gate or a break between them (that would short nets)."""
        prev = None   # last Diff entry seen in this span
        for lab, c in self.columns:
            if isinstance(c, Gate):
                if prev is None:
                    raise StickError(f"{self.cell}: {row} row: gate {lab} has no diffusion on its left")
                if prev[0] == "gate":
                    raise StickError(f"{self.cell}: {row} row: gates {prev[1]} and {lab} have no diffusion between")
                prev = ("gate", lab)
                continue
            e = getattr(c, row)
            if prev is not None and prev[0] == "diff":
                left_net = prev[1].right if isinstance(prev[1], Break) else prev[1].net
                right_net = e.left if isinstance(e, Break) else e.net
                if left_net != right_net:
                    raise StickError(f"{self.cell}: {row} row: nets '{left_net}' and "
                                     f"'{right_net}' meet at {lab} with no gate or break between")
            if isinstance(e, Shared) and (prev is None):
                raise StickError(f"{self.cell}: {row} row: span starts at {lab} without a contact")
            prev = ("diff", e)
        if prev is None or prev[0] != "diff" or isinstance(prev[1], Shared):
            raise StickError(f"{self.cell}: {row} row must end on a contacted diffusion")

    # ---- what the sticks imply ----
    def implied_devices(self):
        """(kind, gate, frozenset{source, drain}) for every transistor the sticks draw."""
        out = []
        for row, kind in (("n", "nmos"), ("p", "pmos")):
            cols = self.columns
            for i, (lab, c) in enumerate(cols):
                if not isinstance(c, Gate):
                    continue
                left, right = getattr(cols[i - 1][1], row), getattr(cols[i + 1][1], row)
                ln = left.right if isinstance(left, Break) else left.net
                rn = right.left if isinstance(right, Break) else right.net
                out.append((kind, getattr(c, row), frozenset((ln, rn))))
        return Counter(out)

    def render(self) -> str:
        """Columns as text: P row, gates, N row; then the links."""
        def ent(e):
            if isinstance(e, Contact):
                return f"[{e.net}]"
            if isinstance(e, Shared):
                return f"({e.net})"
            return f"{e.left}|{e.right}"
        heads, prow, grow, nrow = [], [], [], []
        for lab, c in self.columns:
            heads.append(lab)
            if isinstance(c, Gate):
                prow.append(c.p + (f"@{c.p_pad}" if c.p_pad else ""))
                grow.append("|" if c.n == c.p else "/")
                nrow.append(c.n + (f"@{c.n_pad}" if c.n_pad else "") + (f"@{c.pad}" if c.pad else ""))
            else:
                prow.append(ent(c.p))
                grow.append("=M2=" if c.bridge else ("+" if c.n == c.p and isinstance(c.n, Contact) else ""))
                nrow.append(ent(c.n))
        w = [max(map(len, col)) + 1 for col in zip(heads, prow, grow, nrow)]
        fmt = lambda r: "".join(s.ljust(x) for s, x in zip(r, w)).rstrip()
        lines = [f"cell {self.cell}  wn={self.wn}um wp={self.wp}um",
                 "     " + fmt(heads), "P    " + fmt(prow), "     " + fmt(grow), "N    " + fmt(nrow), "links:"]
        lines += [f"  {l}" for l in self.links]
        return "\n".join(lines) + "\n"
