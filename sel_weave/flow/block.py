"""A small bus selector built from kit cells and every release cell of ours.

Structure (all structural Verilog, every instance marked (* keep *)):

* ``din[ND]`` and ``sel[NS]`` are registered in kit flops (sg13g2_dfrbp_1, async reset);
  their outputs ``q[*]`` / ``s[*]`` form the signal pool.
* Every combinational (not three-state) release cell gets distinct pool nets on its
  inputs; its output is captured in a kit flop driving ``mo[i]``.
* The three-state release cells are dealt round-robin into groups of 2 to 4.  The
  enables of a group come from a one-hot decoder of two ``s`` bits built from kit gates
  (nor2/and2/or2/nand2/inv/buf), so exactly one driver of a group is on for every select
  value.  Active-low enables (e.g. TE_B) get the complementary decoder output.
  With ``shared_bus`` the drivers of a group share one net ``bus<g>`` (never floating);
  without it (the flow's choice, see make_block) every three-state output has its own
  net ``z<k>``.  Each such net drives a kit buffer, captured in a kit flop -> ``bo[k]``.

Which pin of a three-state cell is the enable, and its polarity, is read from the
cell's logic (``describe(n).function``): the pin whose one value forces 'z' whatever
the other inputs are.  Nothing here names a release cell, so more cells need no edit.
"""
import itertools
from dataclasses import dataclass, field
from typing import Dict, List, Tuple

from ..cells import RELEASE, describe
from . import spec as specmod
from .errors import FlowError

TOP = "sw_block"
FLOP = "sg13g2_dfrbp_1"
MIN_DATA = 8
OUT_PINS = {"Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO"}

# Kit gates used by the block (name: (output, inputs)).
KIT = {
    "sg13g2_dfrbp_1": ("Q", ("CLK", "D", "RESET_B")),
    "sg13g2_inv_1": ("Y", ("A",)),
    "sg13g2_buf_1": ("X", ("A",)),
    "sg13g2_nor2_1": ("Y", ("A", "B")),
    "sg13g2_nand2_1": ("Y", ("A", "B")),
    "sg13g2_and2_1": ("X", ("A", "B")),
    "sg13g2_or2_1": ("X", ("A", "B")),
}


@dataclass(frozen=True)
class Enable:
    pin: str
    active: int        # value of `pin` that turns the output on


def enable_of(name: str) -> Enable:
    """The enable pin of a three-state cell and its active value, from its logic."""
    spec = describe(name)
    f = spec.function
    ins = list(f.inputs)
    found = []
    for pin in ins:
        others = [p for p in ins if p != pin]
        for off in (0, 1):
            allz = True
            for vals in itertools.product((0, 1), repeat=len(others)):
                v = dict(zip(others, vals), **{pin: off})
                if any(o != "z" for o in f.logic(v).values()):
                    allz = False
                    break
            if allz:
                found.append(Enable(pin, 1 - off))
    if len(found) != 1:
        raise FlowError(f"{name}: cannot tell the enable of a three-state cell from its logic "
                        f"(candidates: {found})")
    return found[0]


@dataclass
class Inst:
    master: str
    name: str
    pins: Dict[str, str]


@dataclass
class Block:
    top: str
    ports_in: List[Tuple[str, int]]
    ports_out: List[Tuple[str, int]]
    insts: List[Inst] = field(default_factory=list)
    wires: List[str] = field(default_factory=list)
    buses: Dict[str, List[str]] = field(default_factory=dict)     # three-state net -> drivers
    groups: Dict[str, List[str]] = field(default_factory=dict)    # enable group -> drivers
    ours: List[str] = field(default_factory=list)                 # instance names of our cells
    loads: Dict[str, int] = field(default_factory=dict)           # net -> input pins on it
    outputs: set = field(default_factory=lambda: set(OUT_PINS))

    def add(self, master, name, **pins):
        self.insts.append(Inst(master, name, pins))
        for p, n in pins.items():
            if p not in self.outputs:
                self.loads[n] = self.loads.get(n, 0) + 1
        return name

    def pick(self, pool, k):
        """k distinct nets of `pool`, least loaded first (ties: pool order)."""
        if k > len(pool):
            raise FlowError(f"{k} distinct inputs wanted, the block has {len(pool)} pool nets")
        return sorted(pool, key=lambda n: (self.loads.get(n, 0), pool.index(n)))[:k]

    def wire(self, name):
        self.wires.append(name)
        return name


def _groups(names: List[str]) -> List[List[str]]:
    """Deal names round-robin into groups of 2..4 (1 only if there is one name)."""
    n = len(names)
    if n == 0:
        return []
    g = -(-n // 4)
    if n > 1 and n // g < 2:
        g = n // 2
    return [names[i::g] for i in range(g)]


# One-hot decode of (s1, s0) for a group of k drivers: driver j is on for code j, the last
# driver for every code >= k-1.  Each entry: (active-high (gate, a, b), active-low (gate, a, b))
# where a/b name "s1", "s0", "s1n", "s0n"; gate None means a plain wire/inverter below.
_DECODE = {
    2: [(("inv", "s0"), ("buf", "s0")),
        (("buf", "s0"), ("inv", "s0"))],
    3: [(("sg13g2_nor2_1", "s1", "s0"), ("sg13g2_or2_1", "s1", "s0")),
        (("sg13g2_nor2_1", "s1", "s0n"), ("sg13g2_or2_1", "s1", "s0n")),
        (("buf", "s1"), ("inv", "s1"))],
    4: [(("sg13g2_nor2_1", "s1", "s0"), ("sg13g2_or2_1", "s1", "s0")),
        (("sg13g2_nor2_1", "s1", "s0n"), ("sg13g2_or2_1", "s1", "s0n")),
        (("sg13g2_nor2_1", "s1n", "s0"), ("sg13g2_or2_1", "s1n", "s0")),
        (("sg13g2_and2_1", "s1", "s0"), ("sg13g2_nand2_1", "s1", "s0"))],
}


def make_block(cells=None, top=TOP, shared_bus=False) -> Block:
    """The block. shared_bus=True puts the drivers of a group on one net; False (what the
    flow uses) gives every three-state output a net of its own, buffered and captured.

    Why not the shared bus in the flow: ORFS ends synthesis with Yosys ``check -assert``,
    and Yosys reads Liberty pins as plain outputs (three_state is not modelled), so a net
    with several three-state drivers is "multiple conflicting drivers" and synthesis stops.
    """
    cells = list(RELEASE if cells is None else cells)
    block_spec = specmod.load()     # clock port; max fanout, so that the resizer has no net
    clk = block_spec.clock_port     # to split that feeds a (dont_touch) cell of ours
    specs = {n: describe(n) for n in cells}
    comb = [n for n in cells if not specs[n].function.three_state]
    tri = [n for n in cells if specs[n].function.three_state]
    groups = _groups(tri)
    for n in cells:
        if len(specs[n].circuit.outputs) != 1:
            raise FlowError(f"{n}: the block expects one output per cell, got "
                            f"{specs[n].circuit.outputs}")

    n_sel = max(2, 2 * len(groups))                 # a select pair of its own per bus
    n_in = sum(len(specs[n].circuit.inputs) for n in cells)
    n_data = max(MIN_DATA, -(-n_in // 4) - n_sel)     # about 4 loads per pool net
    b = Block(top, [(clk, 1), ("rst_n", 1), ("din", n_data), ("sel", n_sel)],
              [("mo", max(len(comb), 1)), ("bo", max(len(groups) if shared_bus else len(tri), 1))])
    for n in cells:
        b.outputs.update(specs[n].circuit.outputs)

    def flop(name, d, q):
        b.add(FLOP, name, CLK=clk, D=d, RESET_B="rst_n", Q=q)

    q = [b.wire(f"q{i}") for i in range(n_data)]
    s = [b.wire(f"s{i}") for i in range(n_sel)]
    for i in range(n_data):
        flop(f"r_din{i}", f"din[{i}]", q[i])
    for i in range(n_sel):
        flop(f"r_sel{i}", f"sel[{i}]", s[i])

    # Combinational cells of ours -> capture flops -> mo[i]  (after the buses below, so
    # that the select bits' decoder loads are counted first).
    def combinational():
        pool = q + s
        for i, n in enumerate(comb):
            ins = specs[n].circuit.inputs
            pins = dict(zip(ins, b.pick(pool, len(ins))))
            out = b.wire(f"m{i}")
            b.ours.append(b.add(n, f"u_{n}", **pins, **{specs[n].circuit.outputs[0]: out}))
            flop(f"r_mo{i}", out, f"mo[{i}]")
        if not comb:        # keep the port list stable: mo[0] from a data flop
            b.add("sg13g2_buf_1", "u_mo0", A=q[0], X="mo[0]")

    def observe(net, k):            # three-state net -> kit buffer -> flop -> bo[k]
        obs = b.wire(f"{net}_buf")
        b.add("sg13g2_buf_1", f"u_{net}_buf", A=net, X=obs)
        flop(f"r_bo{k}", obs, f"bo[{k}]")

    # Three-state groups: one-hot enables from kit gates; a shared bus per group, or a
    # net per driver.
    n_obs = 0
    for g, members in enumerate(groups):
        s1, s0 = s[(2 * g + 1) % n_sel], s[(2 * g) % n_sel]
        b.groups[f"g{g}"] = []
        if shared_bus:
            bus = b.wire(f"bus{g}")
            b.buses[bus] = []
        sig = {"s1": s1, "s0": s0}

        def signal(key, g=g, sig=sig):
            if key not in sig:          # complement of a select bit, made on first use
                sig[key] = b.wire(f"g{g}_{key}")
                b.add("sg13g2_inv_1", f"u_g{g}_{key}", A=sig[key[:-1]], Y=sig[key])
            return sig[key]
        for j, n in enumerate(members):
            en = enable_of(n)
            if len(members) == 1:
                tie = ("sg13g2_tiehi", "L_HI") if en.active else ("sg13g2_tielo", "L_LO")
                e = b.wire(f"g{g}_en{j}")
                b.add(tie[0], f"u_g{g}_tie{j}", **{tie[1]: e})
            else:
                gate = _DECODE[len(members)][j][0 if en.active else 1]
                e = b.wire(f"g{g}_en{j}{'' if en.active else '_n'}")
                kind, args = gate[0], [signal(a) for a in gate[1:]]
                if kind == "inv":
                    b.add("sg13g2_inv_1", f"u_g{g}_dec{j}", A=args[0], Y=e)
                elif kind == "buf":
                    b.add("sg13g2_buf_1", f"u_g{g}_dec{j}", A=args[0], X=e)
                else:
                    o, (pa, pb) = KIT[kind]
                    b.add(kind, f"u_g{g}_dec{j}", **{pa: args[0], pb: args[1], o: e})
            data = [p for p in specs[n].circuit.inputs if p != en.pin]
            pins = dict(zip(data, b.pick(q, len(data))))
            pins[en.pin] = e
            if not shared_bus:
                bus = b.wire(f"z{n_obs}")
                b.buses[bus] = []
            inst = b.add(n, f"u_{n}", **pins, **{specs[n].circuit.outputs[0]: bus})
            b.ours.append(inst)
            b.buses[bus].append(inst)
            b.groups[f"g{g}"].append(inst)
            if not shared_bus:
                observe(bus, n_obs)
                n_obs += 1
        if shared_bus:
            observe(bus, n_obs)
            n_obs += 1
    if not groups:
        b.add("sg13g2_buf_1", "u_bo0", A=q[1], X="bo[0]")
    combinational()
    check_fanout(b, block_spec.max_fanout)
    return b


def check_fanout(b: Block, max_fanout: int) -> None:
    """Raise FlowError if the block's most-loaded wire has more than max_fanout input pins."""
    worst = max(((n, k) for n, k in b.loads.items() if n in b.wires), key=lambda kv: kv[1])
    if worst[1] > max_fanout:
        raise FlowError(f"block net {worst[0]} has {worst[1]} loads (the spec's max fanout is "
                        f"{max_fanout})")


def _decl(name, width):
    return f"[{width - 1}:0] {name}" if name in VECTORS else name


VECTORS = ("din", "sel", "mo", "bo")


def verilog(b: Block) -> str:
    ports = [n for n, _ in b.ports_in + b.ports_out]
    out = [f"// {b.top}: routed test block of sel_weave cells among kit cells.",
           "// Generated by sel_weave.flow.block; do not edit.",
           f"module {b.top} ({', '.join(ports)});"]
    out += [f"  input {_decl(n, w)};" for n, w in b.ports_in]
    out += [f"  output {_decl(n, w)};" for n, w in b.ports_out]
    out += [f"  wire {w};" for w in b.wires]
    out.append("")
    for i in b.insts:
        conns = ", ".join(f".{p}({n})" for p, n in i.pins.items())
        out.append(f"  (* keep *) {i.master} {i.name} ({conns});")
    out.append("endmodule")
    return "\n".join(out) + "\n"


def masters(b: Block) -> Dict[str, int]:
    out: Dict[str, int] = {}
    for i in b.insts:
        out[i.master] = out.get(i.master, 0) + 1
    return out
