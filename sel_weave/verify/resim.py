"""An independent re-simulation of a Liberty file: every entry type, at sampled table points.

It shares no code with sel_weave.characterize (tests/test_resim.py checks that importing this
module loads nothing of it): its own ngspice decks (parameters changed with `alterparam` and
`reset`, OSDI models loaded by the deck itself, no .spiceinit), its own measurements (ngspice's
`meas` statements, not waveforms read back), its own reading of what the numbers mean, taken
from the Liberty file itself:
  units         time_unit, capacitive_load_unit, voltage_unit, leakage_power_unit; internal
                energy in capacitance unit * voltage unit^2;
  conditions    nom_voltage, nom_temperature; the model section from the corner word in the
                library name (typ/slow/fast -> mos_tt/mos_ss/mos_ff);
  thresholds    input/output_threshold_pct_*, slew_lower/upper_threshold_pct_*; a table slew
                times slew_derate_from_library is the time between the slew thresholds;
  three-state   the definition the header comment states (pull resistance, disable fraction,
                the window of a disabling edge's energy).
The cell's logic comes from its description (sel_weave.cells), so `function`, `three_state`,
`timing_sense` and every `when` are checked against it, not against the file.

Measured, per sampled point (seconds, farads, joules, watts):
  delay        input crossing its threshold -> output crossing its threshold, both after the
               edge starts; the worst (max) over the side states a group without `when` covers;
  transition   output slew-threshold to slew-threshold time / slew_derate;
  energy       per edge, over a window that lasts until the output has settled to 0.2 % of
               VDD: half of VDD times (charge from VDD + charge into VSS - |charge out of the
               output pin|, measured by an ammeter in the output), less the leakage of the
               settled state over the window (the same expression on the operating point's
               currents). Combinational arcs: the cycle's sum (output edge and the edge back),
               split between the edges as the transistors' channel power (ids * vds) in each
               window, less what moving the load dissipates, divides it. A disable edge: in a
               second run with the pull off (the output keeps its level), from the edge's
               start until the stated time after its input ramp ends. Passive power (an input toggle that switches no output): half of
               the energy VDD delivers over the second input cycle (less leakage) to each
               edge -- the rail charge of one edge alone is mostly displacement charge that
               the other edge returns (+-0.3 fJ on a mux2's data input), and charge the input
               pushes from rail to rail or into a held floating output is its driver's;
  capacitance  charge through the input source over an input edge / VDD, at the table slew
               nearest 100 ps, smallest table load, every side state (mean, min, max);
  Z capacitance a source ramps a floating output through the ammeter: charge / VDD;
  leakage      VDD * DC current of VDD in the `when` state.

Rise against fall: two entries of one place that differ only in their edge (cell_rise and
cell_fall of one timing group at one table point, rise_ and fall_transition, rise_ and
fall_power of one internal_power group, rise_ and fall_capacitance of one pin and the min and
the max of their ranges) are also judged as a pair (EdgePair). Where the re-simulated edges
differ by more than the bench's resolution for that quantity (FLOOR), the Liberty must order
them the same way. Each entry's own tolerance cannot do this: two edges that differ by less
than it (a pin's rise and fall capacitance by 1-5 %, against 15 %) pass it exchanged. Passive
and disable energies have no pair: a passive toggle's cycle energy is split evenly between its
edges (above), and a disable group holds the disabling edge alone.

Limits at the tables' edge (TableLimit): an input pin's max_transition is the largest input
slew its tables hold, the least last index_1 of every table its slew indexes; an output's
min_capacitance the smallest load its tables hold, the greatest first index_2; the library's
default_max_transition and default_max_capacitance the least last slew and load of its
templates. The last row and the first column of every table are among the sampled points, so
every figure at a limit is re-simulated; past it a timer would read extrapolations only.
"""
import argparse
import hashlib
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, fields, replace
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .. import SelWeaveError
from ..views import libread as L

REPO = Path(__file__).resolve().parents[2]
SECTIONS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
OPEN = 1e12                # ohm: a pull switched off
SETTLED = 0.002            # of VDD: an energy window ends once the output is this near its level
RETRIES = 3                # an unsettled point reruns with its settle time x2, up to this many times
SETTLE_BASE, SETTLE_PER_F = 1e-9, 60e3       # s, s/F at drive 1 (19 ns at 300 fF), / the cell's drive
# (a drive-n output's time constant is 1/n of a drive-1's: at 50e3 / drive every output of the 24
# cells settled in its window at both corners; one that does not reruns with the window x2, RETRIES)
STEP_MIN, STEP_PER_F, STEP_PER_RAMP = 2e-12, 20.0, 0.005    # largest time step: s, s/F, of the ramp
# The ramp term only where no output crossing is read (cap, passive, zcap): an output edge can be
# fast behind a slow input (sw_mux2i_cm_2 S->Y at the slowest input and 1 fF: 21 ps), and 10 ps
# points read by straight lines put that transition 7.7 % long against a run with 4x finer steps.
CAP_SLEW = 100e-12         # capacitances at the table slew nearest this
DELAY_TOL, POWER_TOL = 0.05, 0.15
LIMIT_TOL = 0.025          # max_capacitance against the load where the transitions reach max_transition
TABLE_LIMIT_TOL = 1e-5     # max_transition, min_capacitance against their tables' edge: the file's six digits
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")   # a template axis that is an input slew
LOAD_VARIABLES = ("total_output_net_capacitance",)                   # ... that is an output load
LOWER_LIMITS = ("min_capacitance",)        # a limit at the tables' first value; the others at their last
ITERATIONS = ".options itl1=100 itl2=50 itl4=10"   # ngspice's defaults, stated: runs end by count


class ResimError(SelWeaveError):
    """A Liberty file or cell the re-simulation cannot read or simulate."""


# ---------- what the file says its numbers mean ----------

@dataclass(frozen=True)
class Semantics:
    name: str
    corner: str
    section: str
    vdd: float
    temp: float
    time: float                # s per time unit
    cap: float                 # F per capacitance unit
    leak: float                # W per leakage unit
    pct: Dict[str, float]      # thresholds, fractions of VDD
    derate: float
    pull: float                # ohm, three-state hold
    disable_fraction: float
    disable_window: float = math.nan   # s after a disabling edge's ramp that its energy counts

    @property
    def energy(self) -> float:
        return self.cap * self.volt ** 2

    volt: float = 1.0

    def ramp(self, slew: float, rising: bool) -> float:
        """0-100 % time of a linear input ramp whose Liberty transition is `slew` (s)."""
        d = "rise" if rising else "fall"
        return slew * self.derate / (self.pct[f"slew_upper_{d}"] - self.pct[f"slew_lower_{d}"])


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit(text: str, base: str) -> float:
    """SI value of a Liberty unit such as "1ns" or "1pW" (base: s, F, V, W)."""
    m = re.fullmatch(r'"?\s*([0-9.]+)\s*([fpnumk]?)' + base + r'\s*"?', text.strip(), re.I)
    if not m:
        raise ResimError(f"cannot read unit '{text}' (expected a multiple of {base})")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def semantics(path) -> Semantics:
    path = Path(path)
    text = path.read_text()
    lib = L.parse_file(path)
    name = lib.args[0]
    m = re.fullmatch(r"\w+?_(typ|slow|fast)_(\d+)p(\d+)V_(m?\d+)C", name)
    if not m:
        raise ResimError(f"{path}: library name '{name}' does not give a corner (<lib>_<typ|slow|fast>_<V>_<T>C)")
    corner = m.group(1)
    vdd, temp = float(lib.attr("nom_voltage")), float(lib.attr("nom_temperature"))
    if abs(vdd - float(f"{m.group(2)}.{m.group(3)}")) > 1e-9 or temp != float(m.group(4).replace("m", "-")):
        raise ResimError(f"{path}: nom_voltage/nom_temperature disagree with the library name {name}")
    cap = lib.complex("capacitive_load_unit")
    pct = {}
    for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
        for d in ("rise", "fall"):
            pct[f"{kind.replace('_threshold', '')}_{d}"] = float(lib.attr(f"{kind}_pct_{d}")) / 100
    head = text[:text.find("library")]
    pull = re.search(r"held by a ([0-9.]+) kohm pull", head)
    frac = re.search(r"moved ([0-9.]+) % of VDD", head)
    window = re.search(r"until\s+([0-9.]+) ns after its input ramp ends", head)
    return Semantics(name, corner, SECTIONS[corner], vdd, temp, unit(lib.attr("time_unit"), "s"),
                     float(cap[0]) * unit("1" + cap[1], "f"), unit(lib.attr("leakage_power_unit"), "W"),
                     pct, float(lib.attr("slew_derate_from_library", "1")),
                     float(pull.group(1)) * 1e3 if pull else math.nan,
                     float(frac.group(1)) / 100 if frac else math.nan,
                     float(window.group(1)) * 1e-9 if window else math.nan,
                     volt=unit(lib.attr("voltage_unit"), "V"))


# ---------- Liberty boolean expressions ----------

def truth(expr: str, state: Dict[str, int]) -> int:
    """Value of a Liberty expression (! ' & * space | + ^ parentheses 0 1) in `state`."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take() if peek() else None
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = disj()
            if take() != ")":
                raise ResimError(f"unbalanced '{expr}'")
        elif t in ("0", "1"):
            v = int(t)
        elif t and t[0].isalpha() or t and t[0] == "_":
            if t not in state:
                raise ResimError(f"'{expr}' names {t}, not a pin")
            v = state[t]
        else:
            raise ResimError(f"cannot read '{expr}'")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def conj():
        v = primary()
        while peek() not in (None, "|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def disj():
        v = conj()
        while peek() in ("|", "+", "^"):
            op = take()
            w = conj()
            v = v | w if op != "^" else v ^ w
        return v

    v = disj()
    if pos != len(toks):
        raise ResimError(f"cannot read '{expr}'")
    return v


# ---------- simulation requests ----------

Side = Tuple[Tuple[str, int], ...]
KINDS = ("comb", "enable", "disable", "cap", "passive", "zcap", "leak")


@dataclass(frozen=True)
class Request:
    """One simulation. kind: comb | enable | disable (pin -> output arcs), cap | passive (input
    pin), zcap (a floating output, `pin`), leak (DC). side: the other inputs' values (zcap and
    leak: every input's). slew (s) and load (F) at the table point."""
    cell: str
    kind: str
    pin: str
    output: str
    side: Side
    slew: float = 0.0
    load: float = 0.0

    @property
    def batch(self):
        return (self.cell, self.kind, self.pin, self.output, self.side)


@dataclass(frozen=True)
class Cell:
    """What the bench needs of a cell: its logic (from the description) and its netlist."""
    name: str
    inputs: Tuple[str, ...]
    outputs: Tuple[str, ...]
    table: Tuple[Tuple[Tuple[int, ...], Tuple[object, ...]], ...]   # input bits -> output values
    netlist: str
    ports: Tuple[str, ...]    # the .subckt header's order
    devices: Tuple[str, ...] = ()   # ngspice names of the transistors, for their dissipation
    drive: int = 1            # the description's drive: an output edge's settle time is / this

    def value(self, state, output):
        st = dict(state)
        bits = tuple(st[p] for p in self.inputs)
        return dict(self.table)[bits][self.outputs.index(output)]


MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def subckt_ports(netlist: str, subckt: str) -> Tuple[Tuple[str, ...], Tuple[str, ...]]:
    """The subckt's ports, and the ngspice names of its transistors seen from instance XDUT
    (the kit wraps each PSP device in a subckt: @n.xdut.<instance>.n<model>)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1].lower() == subckt.lower()
            if inside:
                ports = tuple(x for x in w[2:] if "=" not in x)
        elif w[0].lower().startswith(".ends"):
            inside = False
        elif inside and w[0][0] in "xX":
            model = [x.lower() for x in w[1:] if "=" not in x][-1]
            if model not in MOSFETS:
                raise ResimError(f"{netlist}: {w[0]} is a {model}; a flat transistor netlist is expected")
            devices.append(f"@n.xdut.{w[0].lower()}.n{model}")
    if ports is None:
        raise ResimError(f"{netlist}: no .subckt {subckt}")
    return ports, tuple(devices)


def logic_cell(name: str, inputs, outputs, logic, drive: int) -> Cell:
    """The bench's view of a cell without a netlist: its truth table (`logic` maps input
    values to output values, 'z' floating) and its drive. The one constructor of a bench cell:
    every check that re-simulates a cell (the sign-off's, the figures', the damage runs') builds
    it here, so that the same cell is the same bench whichever check asks."""
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise ResimError(f"{name}: drive {drive!r} is not a whole number of at least 1")
    inputs, outputs = tuple(inputs), tuple(outputs)
    rows = tuple((bits, tuple(logic(dict(zip(inputs, bits)))[o] for o in outputs))
                 for bits in itertools.product((0, 1), repeat=len(inputs)))
    return Cell(name, inputs, outputs, rows, "", (), drive=drive)


def described(name: str) -> Cell:
    """Our cell's logic and drive from its description (no netlist)."""
    from ..cells import describe
    spec = describe(name)
    f = spec.function
    return logic_cell(name, f.inputs, f.outputs, f.logic, spec.drive)


def with_netlist(cell: Cell, netlist) -> Cell:
    """`cell` on `netlist` (a flat transistor netlist with a .subckt of the cell's name)."""
    netlist = Path(netlist).resolve()
    ports, devices = subckt_ports(str(netlist), cell.name)
    return replace(cell, netlist=str(netlist), ports=ports, devices=devices)


def cell_from_description(name: str, netlist) -> Cell:
    return with_netlist(described(name), netlist)


def bench_key(cell: Cell) -> str:
    """What makes two bench cells simulate alike: the netlist's bytes and every other field
    of the Cell (its drive too), not where the netlist lies. Simulations made for one bench
    cell stand in for another's only under the same key."""
    h = hashlib.sha256(Path(cell.netlist).read_bytes() if cell.netlist else b"")
    h.update(repr(tuple((f.name, getattr(cell, f.name)) for f in fields(cell) if f.name != "netlist")).encode())
    return h.hexdigest()


def _e(x: float) -> str:
    return f"{x:.6e}"


def _node(cell: Cell, port: str) -> str:
    for p in cell.inputs:
        if p.upper() == port.upper():
            return f"i_{p}"
    for p in cell.outputs:
        if p.upper() == port.upper():
            return f"n_{p}"
    if port.upper() in ("VDD", "VSS"):
        return port.lower()
    raise ResimError(f"{cell.name}: subckt port {port} is not a pin of its description")


def _three_state(cell: Cell, output: str) -> bool:
    return any(out[cell.outputs.index(output)] == "z" for _, out in cell.table)


def floating_value(cell: Cell, pin: str, output: str, side: Side) -> int:
    """The value of input `pin` that floats `output` with the others at `side`."""
    for v in (0, 1):
        if cell.value({**dict(side), pin: v}, output) == "z":
            return v
    raise ResimError(f"{cell.name}: {pin} never floats {output} in state {dict(side)}")


@dataclass
class Plan:
    """Stimulus timing of one request: the toggled input starts at `start` (0/1) and swaps at
    t0, t0 + tw, t0 + 2 tw, ... (ramp tr); windows are the spans whose figures are read."""
    start: int
    tr: float
    tw: float
    stop: float
    windows: List[Tuple[float, float]]
    settle: float
    t0: float = 2e-10


def _plan(cell: Cell, sem: Semantics, r: Request, scale: float) -> Plan:
    settle = (SETTLE_BASE + SETTLE_PER_F * r.load / cell.drive) * scale
    start = 0
    if r.kind == "enable":
        start = floating_value(cell, r.pin, r.output, r.side)
    elif r.kind == "disable":
        start = 1 - floating_value(cell, r.pin, r.output, r.side)
        settle = sem.disable_window       # the energy run: the stated window, whatever the retry
    if r.kind in ("enable", "disable") and any(math.isnan(x) for x in (sem.pull, sem.disable_fraction,
                                                                        sem.disable_window)):
        raise ResimError(f"{sem.name}: the header does not state the three-state definition (the pull's kohm, the "
                         "fraction of VDD a disable moves, the ns after its ramp that its energy counts)")
    tr = sem.ramp(r.slew, start == 0)
    if abs(sem.ramp(r.slew, start != 0) - tr) > 1e-18:
        raise ResimError(f"{sem.name}: rise and fall slew thresholds differ; this bench ramps both edges alike")
    tw = tr + settle
    t0 = 2e-10
    edges = {"comb": 2, "cap": 2, "zcap": 2, "passive": 4, "enable": 1, "disable": 1}[r.kind]
    wins = [(t0 + k * tw, t0 + (k + 1) * tw) for k in range(edges)]
    if r.kind == "passive":      # the second input cycle: internal nodes have left their DC values
        wins = wins[2:]
    return Plan(start, tr, tw, t0 + edges * tw + 20e-12, wins, settle, t0)   # `find at` the end fails


def _pulled(sem: Semantics, r: Request, p: Plan, scale: float) -> Plan:
    """A disable edge's run with the pull on (its delay: the output moving the disable
    fraction): one pull time constant after the ramp and SETTLE_BASE; the energy run (`p`,
    pull off) lasts the stated window. The output leaves its driven level at once; 10 % of VDD
    takes 0.11 of the time constant once the driver is off."""
    move = (SETTLE_BASE + sem.pull * (r.load + 20e-15)) * scale
    return replace(p, tw=p.tr + move, stop=p.t0 + p.tr + move + 20e-12, windows=[(p.t0, p.t0 + p.tr + move)],
                   settle=move)


def _pwl(p: Plan, v: float) -> str:
    lo, hi = v * p.start, v * (1 - p.start)
    pts = [(0.0, lo)]
    for k in range(4):
        a, b = (lo, hi) if k % 2 == 0 else (hi, lo)
        pts += [(p.t0 + k * p.tw, a), (p.t0 + k * p.tw + p.tr, b)]
    pts.append((1.0, lo))
    return " ".join(f"{_e(t)} {_e(x)}" for t, x in pts)


def _deck(cell: Cell, sem: Semantics, reqs: Sequence[Request], scale: float, kit: Path):
    r0 = reqs[0]
    v = sem.vdd
    side = dict(r0.side)
    driven = r0.kind in ("comb", "enable", "disable", "cap", "passive")
    lines = [f"* sel_weave resim: {cell.name} {r0.kind} {r0.pin} {r0.output} {side}",
             f".lib {kit}/models/cornerMOSlv.lib {sem.section}", f".include {cell.netlist}",
             f".temp {sem.temp:g}", ITERATIONS, ".param cl=1e-15 rp=1e12 vpp=0",
             f"VDD vdd 0 {v:g}", "VSS vss 0 0"]
    for p in cell.inputs:
        if not (driven and p == r0.pin):
            lines.append(f"VI_{p} i_{p} 0 {v * side[p]:g}")
    watched = r0.output or (r0.pin if r0.kind == "zcap" else "")
    for o in cell.outputs:
        lines.append(f"VO_{o} n_{o} o_{o} 0")          # ammeter: charge out of the cell's pin
        if r0.kind == "zcap" and o == r0.pin:
            continue
        lines.append(f"CL_{o} o_{o} 0 {'{cl}' if o == watched else '1e-15'}")
        if o == watched and r0.kind in ("enable", "disable"):
            lines += [f"RP_{o} o_{o} pp {{rp}}", "VPP pp 0 {vpp}"]
        elif r0.kind in ("cap", "passive") and _three_state(cell, o):
            # the stated hold: toward the rail opposite the value the pin lets it be driven to
            # (VSS while it floats either way)
            vals = {cell.value({**side, r0.pin: b}, o) for b in (0, 1)}
            lines += [f"RH_{o} o_{o} hold_{o} {_e(sem.pull)}", f"VH_{o} hold_{o} 0 {v if 0 in vals else 0:g}"]
    lines.append("XDUT " + " ".join(_node(cell, p) for p in cell.ports) + f" {cell.name}")
    src = f"VI_{r0.pin} i_{r0.pin}" if driven else f"VZ o_{r0.pin}" if r0.kind == "zcap" else ""
    if src:
        lines.append(f"{src} 0 pwl(0 0)")
    ctl = [".control", f"pre_osdi {kit}/osdi/psp103.osdi", "set num_threads=1"]
    plans = []
    for n, r in enumerate(reqs):
        if r.kind == "leak":
            plans.append(None)
            ctl += ["op", "let ileak = -vdd#branch", f'echo "RES {n} ileak $&ileak"', "destroy all"]
            continue
        p = _plan(cell, sem, r, scale)
        plans.append(p)
        pwl = f"alter @{src.split()[0].lower()}[pwl]"
        if r.kind in ("comb", "enable", "disable"):
            ctl.append(f"alter cl_{watched.lower()} {_e(r.load)}")
        if r.kind in ("enable", "disable"):
            high = cell.value({**side, r.pin: 1 - floating_value(cell, r.pin, watched, r.side)}, watched)
            # a disable's energy is read without the pull (the stated definition): its static
            # currents too; the pull goes back on for the delay
            rp = sem.pull if r.kind == "enable" else OPEN
            ctl += [f"alter rp_{watched.lower()} {_e(rp)}", f"alter vpp {0 if high == 1 else v:g}"]
        if r.kind in ("comb", "enable", "disable", "passive"):
            # the static currents with the input at each value: the leakage that each edge's
            # window holds once the edge is over (an operating point: no capacitive current)
            for x in (0, 1):
                ctl += [f"{pwl} = [ 0 {v * x:g} 1 {v * x:g} ]", "op"]
                ctl += [f'echo "RES {n} dc{x}_{name} $&{name}#branch"'
                        for name in ["vdd", "vss"] + [f"vo_{o.lower()}" for o in cell.outputs]]
                ctl.append("destroy all")
        ctl.append(f"{pwl} = [ {_pwl(p, v)} ]")
        ramp = p.tr if r.kind in ("cap", "passive", "zcap") else 0.0
        step = min(10e-12, STEP_MIN + STEP_PER_F * r.load + STEP_PER_RAMP * ramp)
        run = p
        if r.kind == "disable":     # the edge without the pull: its energy
            ctl.append(f"tran {_e(step)} {_e(p.stop)}")
            for key, m in _measures(cell, sem, r, p, watched, energy_only=True):
                ctl += [f"meas tran m_{key} {m}", f'echo "RES {n} quiet_{key} $&m_{key}"']
            ctl += ["destroy all", f"alter rp_{watched.lower()} {_e(sem.pull)}"]
            run = _pulled(sem, r, p, scale)
        if r.kind == "comb":        # the transistors' channel power, to split the cycle's energy
            ctl.append("save all " + " ".join(f"{d}[ids] {d}[vds]" for d in cell.devices))
        ctl.append(f"tran {_e(step)} {_e(run.stop)}")
        if r.kind == "comb":
            ctl.append("let pd = " + " + ".join(f"{d}[ids] * {d}[vds]" for d in cell.devices))
        meas = _measures(cell, sem, r, run, watched)
        if r.kind == "disable":
            high = cell.value({**side, r.pin: p.start}, watched) == 1
            ctl.append(f"let moved = {'' if high else '-'}(v(o_{watched})[0] - v(o_{watched}))")
        for key, m in meas:
            ctl += [f"meas tran m_{key} {m}", f'echo "RES {n} {key} $&m_{key}"']
        ctl.append("destroy all")
    return lines + ctl + ["quit", ".endc", ".end"], plans


def _measures(cell: Cell, sem: Semantics, r: Request, p: Plan, watched: str, energy_only=False):
    v, th = sem.vdd, sem.pct
    out = []
    for k, (a, b) in enumerate(p.windows):
        e = f"w{k}"
        rising = (p.start == 0) == (k % 2 == 0)
        d = "rise" if rising else "fall"
        span = f"from={_e(a)} to={_e(b)}"
        out += [(f"{e}_qvdd", f"integ i(VDD) {span}"), (f"{e}_qvss", f"integ i(VSS) {span}")]
        out += [(f"{e}_qo_{o}", f"integ i(VO_{o}) {span}") for o in cell.outputs]
        if energy_only:
            continue
        if r.kind in ("cap", "passive"):
            out.append((f"{e}_qin", f"integ i(VI_{r.pin}) {span}"))
        if r.kind == "comb":
            out.append((f"{e}_diss", f"integ pd {span}"))
        if r.kind in ("comb", "enable", "disable"):
            out.append((f"{e}_tin", f"when v(i_{r.pin})={_e(v * th['input_' + d])} {d}=1 td={_e(a)}"))
            out += [(f"{e}_vend", f"find v(o_{watched}) at={_e(b)}"),
                    (f"{e}_vpre", f"find v(o_{watched}) at={_e(b - 0.1 * p.settle)}"),
                    (f"{e}_vstart", f"find v(o_{watched}) at={_e(a)}")]
        if r.kind in ("comb", "enable"):
            high = cell.value({**dict(r.side), r.pin: int(rising)}, watched) == 1
            od = "rise" if high else "fall"
            out += [(f"{e}_tout", f"when v(o_{watched})={_e(v * th['output_' + od])} {od}=1 td={_e(a)}"),
                    (f"{e}_tlo", f"when v(o_{watched})={_e(v * th['slew_lower_' + od])} {od}=1 td={_e(a)}"),
                    (f"{e}_thi", f"when v(o_{watched})={_e(v * th['slew_upper_' + od])} {od}=1 td={_e(a)}")]
        if r.kind == "disable":
            out.append((f"{e}_tmove", f"when moved={_e(sem.disable_fraction * v)} rise=1 td={_e(a)}"))
    return out


class NotSettled(ResimError):
    """An output still moved at the end of its window."""


def _parse(log: str, n: int) -> List[Dict[str, float]]:
    res: List[Dict[str, float]] = [{} for _ in range(n)]
    for line in log.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "RES":
            try:
                res[int(w[1])][w[2]] = float(w[3])
            except ValueError:
                pass       # a `meas` that failed prints no number; its key stays missing
    return res


def simulate(cell: Cell, sem: Semantics, reqs: Sequence[Request], workdir: Path) -> List[dict]:
    """Run one batch (requests sharing kind, pin, output and side) in one ngspice process;
    per request its figures. An unsettled point reruns the batch with longer windows."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    workdir.mkdir(parents=True, exist_ok=True)
    for attempt in range(RETRIES + 1):
        lines, plans = _deck(cell, sem, reqs, 2.0 ** attempt, kit)
        (workdir / "deck.sp").write_text("\n".join(lines) + "\n")
        proc = subprocess.run(["ngspice", "-b", "-n", "deck.sp"], cwd=workdir, capture_output=True, text=True)
        (workdir / "deck.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise ResimError(f"{cell.name}: ngspice exited {proc.returncode} on {workdir / 'deck.sp'}")
        raw = _parse(proc.stdout, len(reqs))
        try:
            return [_figures(cell, sem, r, p, m, workdir) for r, p, m in zip(reqs, plans, raw)]
        except NotSettled:
            if attempt == RETRIES:
                raise
    raise AssertionError("unreachable")


def _figures(cell: Cell, sem: Semantics, r: Request, p: Optional[Plan], m: dict, workdir: Path) -> dict:
    def need(key):
        if key not in m:
            raise ResimError(f"{cell.name} {r}: ngspice measured no {key}; see {workdir / 'deck.log'}")
        return m[key]

    v = sem.vdd
    if r.kind == "leak":
        return {"leakage": v * need("ileak")}
    out: Dict[str, dict] = {}
    for k, (a, b) in enumerate(p.windows):
        e = f"w{k}"
        rising = (p.start == 0) == (k % 2 == 0)
        # charge the cell passes out through its outputs; a passive toggle drives none (what a
        # floating output takes by coupling it gives back on the other edge)
        qo = 0.0 if r.kind == "passive" else sum(abs(need(f"{e}_qo_{o}")) for o in cell.outputs
                                                 if not (r.kind == "zcap" and o == r.pin))
        pre = "quiet_" if r.kind == "disable" else ""    # a disable's energy: the run without the pull
        if pre:
            qo = sum(abs(need(f"{pre}{e}_qo_{o}")) for o in cell.outputs)
        q = -need(f"{pre}{e}_qvdd") + need(f"{pre}{e}_qvss") - qo
        x = int(rising)            # the input's value once this window's edge is over
        i_static = 0.0
        if r.kind in ("comb", "enable", "disable", "passive"):
            i_static = -need(f"dc{x}_vdd") + need(f"dc{x}_vss") - (0.0 if r.kind == "passive" else sum(
                abs(need(f"dc{x}_vo_{o.lower()}")) for o in cell.outputs))
        fig = {"energy": 0.5 * v * (q - i_static * (b - a)), "_window": k}
        if r.kind == "passive":    # what the supply gives: over a cycle, charge the input moves
            # between the rails or into a held floating output is the input driver's, not VDD's
            fig["energy"] = v * (-need(f"{e}_qvdd") + need(f"dc{x}_vdd") * (b - a))
        edge = "rise" if rising else "fall"           # the input's edge; the output's for arcs
        if r.kind == "zcap":
            qz = need(f"{e}_qo_{r.pin}")
            fig = {"cap": (-qz if rising else qz) / v}
        elif r.kind == "cap":
            qin = need(f"{e}_qin")
            fig = {"cap": (-qin if rising else qin) / v}
        elif r.kind == "disable" and f"{e}_tmove" not in m:      # a delay only: moved far enough?
            raise NotSettled(f"{cell.name} {r}: output did not move {sem.disable_fraction:.0%} of VDD in its window")
        elif r.kind in ("comb", "enable", "disable"):
            vend, vpre = need(f"{e}_vend"), need(f"{e}_vpre")
            if r.kind != "disable" and (abs(vend - vpre) > SETTLED * v
                                        or r.kind == "comb" and min(abs(vend), abs(v - vend)) > SETTLED * v):
                raise NotSettled(f"{cell.name} {r}: output at {vend:.4f} V and moving at the window's end")
            state = {**dict(r.side), r.pin: int(rising)}
            if r.kind == "disable":          # Liberty: 0->Z is cell_rise, 1->Z cell_fall
                edge = "rise" if cell.value({**dict(r.side), r.pin: p.start}, r.output) == 0 else "fall"
                fig["delay"] = need(f"{e}_tmove") - need(f"{e}_tin")
            else:
                edge = "rise" if cell.value(state, r.output) == 1 else "fall"
                fig["delay"] = need(f"{e}_tout") - need(f"{e}_tin")
                fig["transition"] = abs(need(f"{e}_thi") - need(f"{e}_tlo")) / sem.derate
                start = need(f"{e}_vstart")
                if abs(start - (0.0 if edge == "rise" else v)) > 0.1 * v:
                    raise ResimError(f"{cell.name} {r}: output starts at {start:.3f} V, not at the {edge}'s start rail")
        out[edge] = fig
    if r.kind == "comb":        # the cycle's energy, split as each edge dissipates (module doc)
        cycle = sum(f["energy"] for f in out.values())
        shares = {}
        for k, (a, b) in enumerate(p.windows):
            e = f"w{k}"
            edge = [d for d in out if out[d].get("_window") == k][0]
            shares[edge] = max(0.0, need(f"{e}_diss") - _load_loss(v, r.load, need(f"{e}_vstart"), need(f"{e}_vend")))
        total = sum(shares.values())
        for edge, f in out.items():
            f["energy"] = cycle * (shares[edge] / total if total > 0 else 0.5)
    for f in out.values():
        f.pop("_window", None)
    return out


def _load_loss(v: float, c: float, v0: float, v1: float) -> float:
    """What the channels dissipate moving the load from v0 to v1: charging from the supply,
    the supply's energy less the capacitor's gain; discharging, the capacitor's loss."""
    if v1 > v0:
        return c * v * (v1 - v0) - 0.5 * c * (v1 * v1 - v0 * v0)
    return 0.5 * c * (v0 * v0 - v1 * v1)


# ---------- what each Liberty entry should be ----------

@dataclass(frozen=True)
class Entry:
    """One Liberty number beside its re-simulation (both in SI units)."""
    cell: str
    kind: str          # entry type, e.g. 'combinational cell_rise', 'internal_power passive'
    where: str         # pin, related pin, when, table point
    liberty: float
    simulated: float
    tol: float
    floor: float       # agreement for values near zero: |difference| within the larger of tol * |simulated| and this

    @property
    def ratio(self) -> float:
        return self.liberty / self.simulated if self.simulated else math.inf

    @property
    def clear_of_floor(self) -> bool:
        """A value at least ten floors from zero: its ratio says something."""
        return abs(self.simulated) >= 10 * self.floor

    @property
    def ok(self) -> bool:
        return abs(self.liberty - self.simulated) <= max(self.tol * abs(self.simulated), self.floor)

    def describe(self) -> str:
        return (f"{self.cell} {self.kind} {self.where}: Liberty {self.liberty:.4g}, re-simulated "
                f"{self.simulated:.4g} (ratio {self.ratio:.3f}, tolerance {self.tol * 100:g} %)")


@dataclass(frozen=True)
class EdgePair:
    """Two entries of one place that differ only in their edge: the Liberty's rise - fall
    against the re-simulated rise - fall. Where the re-simulated edges differ by more than the
    entries' floor (the bench's resolution near zero), the order is decided, and the Liberty
    must give it the same sign: two edges exchanged, or written equal, fail."""
    rise: Entry
    fall: Entry

    @property
    def kind(self) -> str:
        """The pair's entry type: 'input rise_capacitance / fall_capacitance', 'internal_power arc'."""
        r, f = self.rise.kind.split(), self.fall.kind.split()
        if len(r) != len(f):
            return f"{self.rise.kind} / {self.fall.kind}"
        return " ".join(a if a == b else f"{a} / {b}" for a, b in zip(r, f))

    @property
    def liberty(self) -> float:
        return self.rise.liberty - self.fall.liberty

    @property
    def simulated(self) -> float:
        return self.rise.simulated - self.fall.simulated

    @property
    def decided(self) -> bool:
        return abs(self.simulated) > self.rise.floor

    @property
    def ok(self) -> bool:
        return not self.decided or self.liberty * self.simulated > 0

    def describe(self) -> str:
        r, f = self.rise, self.fall

        def order(d):
            return "above" if d > 0 else "below" if d < 0 else "equal to"
        return (f"{r.cell} {r.kind} {r.where} against {f.kind} {f.where}: the Liberty's rise "
                f"{r.liberty:.4g} is {order(self.liberty)} its fall {f.liberty:.4g}, re-simulated "
                f"{r.simulated:.4g} {order(self.simulated)} {f.simulated:.4g} (the edges differ by "
                f"{abs(self.simulated):.3g}, past the bench's resolution {r.floor:.3g}): rise and fall "
                "in the wrong order")


@dataclass(frozen=True)
class TableLimit:
    """A limit the file states at the edge of its tables, against that edge: an input pin's
    max_transition against the largest input slew its tables hold (the least last index_1 of
    every table its slew indexes: its own internal_power and every timing and power group it is
    the related pin of), an output's min_capacitance against the smallest load its tables hold
    (the greatest first index_2 of its timing and power tables), and the library's
    default_max_transition and default_max_capacitance against the slew and load templates in
    the same way. The library states these limits as the tables' edge: the last row (first
    column) the characterization simulated and the bench re-simulates (among the sampled
    points of every table). Past the edge, a timer reads every figure of the cell there from
    an extrapolation no simulation made; short of it, the limit is not the one the tables
    were made for (and max_transition is what every driver's max_capacitance is judged
    against). Equal within the file's written precision (TABLE_LIMIT_TOL), both sides."""
    cell: str          # or 'library'
    pin: str           # '' for a library default
    attr: str          # max_transition, min_capacitance, default_max_transition, default_max_capacitance
    liberty: float     # SI
    edge: float        # SI: the tables' edge
    tables: int        # how many tables (or templates) were read

    @property
    def upper(self) -> bool:
        return self.attr not in LOWER_LIMITS

    @property
    def ok(self) -> bool:
        return abs(self.liberty - self.edge) <= TABLE_LIMIT_TOL * self.edge

    def describe(self) -> str:
        past = self.liberty > self.edge if self.upper else self.liberty < self.edge
        slew = self.attr.endswith("transition")
        scale, unit = (1e9, "ns") if slew else (1e15, "fF")
        what = (("the largest input slew" if slew else "the largest load") if self.upper else "the smallest load")
        n = self.tables
        held = (f"its {n} table{'s' if n != 1 else ''}" if self.pin else
                f"the {n} {'slew' if slew else 'load'} template{'s' if n != 1 else ''}")
        who = f"{self.cell} {self.pin}:" if self.pin else self.cell
        return (f"{who} {self.attr} {self.liberty * scale:.6g} {unit} is {'past' if past else 'short of'} {what} "
                f"{held} hold, {self.edge * scale:.6g} {unit} (ratio {self.liberty / self.edge:.5f}, tolerance "
                f"{TABLE_LIMIT_TOL:g})")


@dataclass(frozen=True)
class Finding:
    """A structural disagreement between the file and the cell's function (or itself)."""
    cell: str
    what: str

    def describe(self) -> str:
        return f"{self.cell}: {self.what}"


# Absolute floors, the resolution of each measurement near zero: 1 ps (the time step at the
# fastest edges); 0.05 fJ, ngspice's charge accuracy (reltol 1e-3) on the ~40 fC a window moves
# through the rails and a three-state pull at the largest input slew; 0.02 fF; 0.5 pW.
FLOOR = {"delay": 1e-12, "power": 0.05e-15, "cap": 0.02e-15, "leak": 0.5e-12, "limit": 0.02e-15}
TOL = {"delay": DELAY_TOL, "power": POWER_TOL, "cap": POWER_TOL, "leak": POWER_TOL, "limit": LIMIT_TOL}


def _states(cell: Cell, pins: Sequence[str], when: Optional[str]) -> List[Side]:
    out = []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        st = tuple(zip(pins, bits))
        if when is None or truth(when, dict(st)):
            out.append(st)
    return out


def arc_states(cell: Cell, output: str, pin: str, ttype: str, when: Optional[str]):
    """Side states (consistent with `when`) in which `pin` has a `ttype` arc to `output`, each
    with the output's direction for each table: {side: {'rise': input edge, 'fall': ...}}."""
    others = [p for p in cell.inputs if p != pin]
    out = {}
    for side in _states(cell, others, when):
        v0, v1 = (cell.value({**dict(side), pin: b}, output) for b in (0, 1))
        if ttype == "combinational" and v0 in (0, 1) and v1 in (0, 1) and v0 != v1:
            out[side] = "positive_unate" if v1 == 1 else "negative_unate"
        elif ttype in ("three_state_enable", "three_state_disable") and (v0 == "z") != (v1 == "z"):
            driven = v1 if v0 == "z" else v0
            zv = 0 if v0 == "z" else 1
            if ttype == "three_state_enable":      # the enabling edge goes away from zv
                out[side] = ("negative_unate" if zv == 1 else "positive_unate", driven)
            else:
                out[side] = ("positive_unate" if zv == 1 else "negative_unate", driven)
    return out


def sampled_points(i1: Sequence[float], i2: Sequence[float]) -> List[Tuple[int, int]]:
    """The table points re-simulated, so that every index value of each axis is read:
      - every slew at the first load (the first column): there the output follows its input
        most closely, and one slew's row differs most from its neighbours' (a transition row
        often only there);
      - the diagonal, from (first slew, first load) to (last slew, last load): every load at a
        slew of its own rank, and the middle;
      - (first slew, last load), off the diagonal like (last slew, first load).
    A row or a column written under another index, two of them exchanged, or one written with
    its neighbour's values differs from the cell at that row's or column's points; a transposed
    table, its index axes exchanged or a table of another `when` that shares the diagonal
    differ at the two corners off it. A one-row table (an input's passive power) is read at
    every slew. 14 points of a 7x7 table."""
    a, b = len(i1) - 1, max(len(i2) - 1, 0)
    n = max(a, b)
    pts = {(i, 0) for i in range(a + 1)} | {(0, b), (a // 2, b // 2)}
    pts |= {((k * a + n // 2) // n, (k * b + n // 2) // n) for k in range(n + 1)} if n else {(0, 0)}
    return sorted(pts)


class Checker:
    """Plans the simulations a Liberty file's sampled entries need, then compares."""

    def __init__(self, lib_path, cells: Dict[str, Cell]):
        self.path = Path(lib_path)
        self.sem = semantics(self.path)
        self.lib = L.parse_file(self.path)
        self.cells = cells
        self.requests: Dict[Request, Optional[dict]] = {}
        self.findings: List[Finding] = []
        self.limits: List[TableLimit] = []
        self.defaults: Dict[str, Optional[float]] = {}     # the library's default limits as read (SI)
        self._plans: List[tuple] = []       # (cell, kind, where, liberty value, [requests], how, class)

    # -- helpers over the file
    def _axes(self, tab) -> Tuple[List[float], List[float]]:
        tmpl = self.lib.group("lu_table_template", tab.args[0]) or self.lib.group("power_lut_template", tab.args[0])
        i1 = tab.complex("index_1") or (tmpl and tmpl.complex("index_1"))
        i2 = tab.complex("index_2") or (tmpl and tmpl.complex("index_2"))
        if not i1:
            raise L.LibertyError(f"table {tab.type} ({tab.args[0] if tab.args else '-'}): no index_1, in it or "
                                 "in its template")
        return L.floats(i1[0]), (L.floats(i2[0]) if i2 else [])

    def _readable(self, tabs) -> List[Tuple[List[float], List[float]]]:
        """The axes of the tables whose indices can be read (an unreadable one is _grid's finding)."""
        out = []
        for t in tabs:
            try:
                out.append(self._axes(t))
            except L.LibertyError:
                pass
        return out

    def _grid(self, cell: Cell, where: str, tab, one_row: bool = False):
        """A table's slews, loads and value rows, or None and a finding where the values are not
        one number per index point (a row or a column missing or extra, an index or a value
        unreadable): the sample reads every index value by its position. `one_row`: a table
        indexed by the slew alone, one row of a value per slew."""
        try:
            i1, i2 = self._axes(tab)
            rows = L.values(tab)
        except L.LibertyError as e:
            self.findings.append(Finding(cell.name, f"{where} {tab.type}: {e}"))
            return None
        got = [len(r) for r in rows]
        want = [len(i1)] if one_row else [len(i2)] * len(i1)
        if got != want or not i1 or not (one_row or i2):
            self.findings.append(Finding(cell.name, f"{where} {tab.type}: values rows of {got} numbers, its "
                                                    f"indices ({len(i1)} slews, {len(i2)} loads) give {want}"))
            return None
        return i1, i2, rows

    def _want(self, name, kind, where, value, reqs, how, cls, edge=None):
        """An entry to compare: Liberty `value` (SI) against `how` reduces the results of `reqs`.
        `edge` ('rise' or 'fall', place): the entry is that edge of the place, judged beside
        the other edge of the same place too (EdgePair)."""
        for r in reqs:
            self.requests.setdefault(r, None)
        self._plans.append((name, kind, where, value, list(reqs), how, cls, edge))

    # -- planning
    def plan(self):
        self._plan_defaults()
        for cg in self.lib.groups("cell"):
            name = cg.args[0]
            if name not in self.cells:
                continue
            cell = self.cells[name]
            self._plan_cell(cell, cg)
        return self

    def _plan_cell(self, cell: Cell, cg):
        s, f = self.sem, self.findings
        if not cg.attr("cell_footprint"):
            f.append(Finding(cell.name, "no cell_footprint"))
        for pg in cg.groups("pin"):
            pin = pg.args[0]
            if pg.attr("direction") == "output":
                self._plan_output(cell, pg, pin)
            else:
                self._plan_input(cell, pg, pin)
                self._plan_max_transition(cell, cg, pg, pin)
        states = _states(cell, cell.inputs, None)
        leaks = []
        for lg in cg.groups("leakage_power"):
            when = lg.attr("when")
            sts = _states(cell, cell.inputs, when)
            if len(sts) != 1:
                f.append(Finding(cell.name, f"leakage_power when '{when}' is {len(sts)} input states, not one"))
                continue
            leaks.append(sts[0])
            self._want(cell.name, "leakage_power", f"when {when}", float(lg.attr("value")) * s.leak,
                       [Request(cell.name, "leak", "", "", sts[0])], "leak", "leak")
        if sorted(leaks) != sorted(states):
            f.append(Finding(cell.name, f"leakage_power groups cover {len(leaks)} of {len(states)} input states"))
        self._want(cell.name, "cell_leakage_power", "mean of the input states",
                   float(cg.attr("cell_leakage_power")) * s.leak, [Request(cell.name, "leak", "", "", st) for st in states],
                   "mean_leak", "leak")

    def _plan_output(self, cell: Cell, pg, out: str):
        s, f = self.sem, self.findings
        if out not in cell.outputs:
            f.append(Finding(cell.name, f"pin {out} is not an output of the function"))
            return
        for st in _states(cell, cell.inputs, None):
            v = cell.value(st, out)
            tri = pg.attr("three_state")
            floats_in_lib = bool(tri) and truth(tri, dict(st)) == 1
            if (v == "z") != floats_in_lib:
                f.append(Finding(cell.name, f"{out}: three_state '{tri}' is wrong in state {dict(st)}"))
            elif v != "z" and truth(pg.attr("function"), dict(st)) != v:
                f.append(Finding(cell.name, f"{out}: function '{pg.attr('function')}' is wrong in state {dict(st)}"))
        families: Dict[tuple, list] = {}
        for tg in pg.groups("timing"):
            key = (tg.attr("related_pin"), tg.attr("timing_type", "combinational"))
            families.setdefault(key, []).append(tg)
            self._plan_timing(cell, out, tg, *key)
        for (rel, tt), gs in families.items():
            whens = [g.attr("when") for g in gs]
            if len(set(whens)) != len(whens):
                f.append(Finding(cell.name, f"{rel}->{out} {tt}: two groups with the same when"))
            self._check_default(cell, out, rel, tt, gs)
        for rel in cell.inputs:        # every arc of the function has its group
            for tt in ("combinational", "three_state_enable", "three_state_disable"):
                if arc_states(cell, out, rel, tt, None) and (rel, tt) not in families:
                    f.append(Finding(cell.name, f"{rel}->{out}: no {tt} group"))
        for ig in pg.groups("internal_power"):
            self._plan_output_power(cell, out, ig)
        three = any(cell.value(st, out) == "z" for st in _states(cell, cell.inputs, None))
        if three:
            if pg.attr("capacitance") is None:
                f.append(Finding(cell.name, f"{out}: three-state output without capacitance"))
            else:
                floating = [st for st in _states(cell, cell.inputs, None) if cell.value(st, out) == "z"]
                slew = self._cap_slew()
                self._plan_capacitance(cell, pg, out, "output",
                                       [Request(cell.name, "zcap", out, "", st, slew, 0.0) for st in floating])
        self._plan_max_capacitance(cell, pg, out)
        self._plan_min_capacitance(cell, pg, out)

    def _plan_capacitance(self, cell: Cell, pg, pin: str, io: str, reqs: List[Request]):
        """A pin's capacitance, rise and fall capacitance (means over `reqs`, the input's side
        states or the states that float the output) and their ranges (min, max over them). A
        range must hold its mean between its min and max: exchanged, it fails whatever the
        spread. Rise and fall capacitance, and the min (max) of their ranges, are edge pairs."""
        s, f = self.sem, self.findings
        for attr, how in (("capacitance", ("mean_cap", "both")), ("rise_capacitance", ("mean_cap", "rise")),
                          ("fall_capacitance", ("mean_cap", "fall"))):
            edge = (how[1], f"{io} capacitance {pin}") if how[1] != "both" else None
            self._want(cell.name, f"{io} {attr}", pin, float(pg.attr(attr)) * s.cap, reqs, how, "cap", edge)
        for attr, d in (("rise_capacitance_range", "rise"), ("fall_capacitance_range", "fall")):
            if pg.complex(attr) is None:
                f.append(Finding(cell.name, f"{pin}: no {attr}"))
                continue
            lo, hi = (float(x) * s.cap for x in pg.complex(attr))
            mean = float(pg.attr(f"{d}_capacitance")) * s.cap
            if not lo <= mean <= hi:      # min and max exchanged, or a range that misses its mean
                f.append(Finding(cell.name, f"{pin}: {attr} ({lo / s.cap:g}, {hi / s.cap:g}) is not (min, max) "
                                            f"around its {d}_capacitance {mean / s.cap:g}"))
            self._want(cell.name, f"{io} {attr} min", pin, lo, reqs, ("min_cap", d), "cap",
                       (d, f"{io} capacitance_range min {pin}"))
            self._want(cell.name, f"{io} {attr} max", pin, hi, reqs, ("max_cap", d), "cap",
                       (d, f"{io} capacitance_range max {pin}"))

    def _plan_max_capacitance(self, cell: Cell, pg, out: str):
        """max_capacitance: the largest load at which every transition of the pin at the
        largest table slew stays within max_transition, and never past the table's last load.
        The transitions are simulated at the table's first and last loads, at the file's
        value and at the table load below it; the limit is where they cross max_transition
        (linear between the two loads around the crossing), or the last load if they never do."""
        s = self.sem
        mt = self.defaults.get("default_max_transition")
        if mt is None:
            self.findings.append(Finding(cell.name, f"{out}: max_capacitance not judged: the library's "
                                                    "default_max_transition could not be read"))
            return
        cmax = self._limit_value(pg, "max_capacitance", cell.name, out, s.cap)
        if cmax is None:
            return
        tabs = [t for tg in pg.groups("timing") for t in tg.groups()]
        if not tabs:
            self.findings.append(Finding(cell.name, f"{out}: max_capacitance without a timing table"))
            return
        axes = [(a, b) for a, b in self._readable(tabs) if a and b]
        if not axes:      # each table unreadable is _grid's finding
            return
        i1, i2 = axes[0]
        top, first, last = i1[-1] * s.time, i2[0] * s.cap, i2[-1] * s.cap
        if cmax > last * (1 + 1e-9):
            self.findings.append(Finding(cell.name, f"{out}: max_capacitance {cmax * 1e15:.4g} fF is past the "
                                                    f"table's last load {last * 1e15:.4g} fF"))
        at = min(max(cmax, first), last)
        below = max((c * s.cap for c in i2 if c * s.cap < at * (1 - 1e-9)), default=first)
        loads = sorted({first, below, at, last})
        reqs = []
        for tg in pg.groups("timing"):
            tt = tg.attr("timing_type", "combinational")
            if tt == "three_state_disable":        # a floating output has no transition
                continue
            kind = "comb" if tt == "combinational" else "enable"
            for side in arc_states(cell, out, tg.attr("related_pin"), tt, tg.attr("when")):
                reqs += [Request(cell.name, kind, tg.attr("related_pin"), out, side, top, c) for c in loads]
        self._want(cell.name, "max_capacitance", f"{out} (transitions at {top * 1e9:.4g} ns within "
                   f"{mt * 1e9:.4g} ns)", cmax, reqs, ("cap_limit", mt), "limit")

    def _limit_value(self, g, name: str, who: str, what: str, unit: float) -> Optional[float]:
        """A limit attribute in SI units, or a finding (missing, not a number, not positive)."""
        text = g.attr(name)
        try:
            v = float(text) * unit
        except (TypeError, ValueError):
            self.findings.append(Finding(who, f"{what}: " + ("no " + name if text is None else
                                                              f"{name} '{text}' is not a number")))
            return None
        if not v > 0 or math.isinf(v):
            self.findings.append(Finding(who, f"{what}: {name} {text} is not positive"))
            return None
        return v

    def _judge_limit(self, who: str, pin: str, g, attr: str, edges: List[float], unit: float, axis: str):
        """`attr` of group g (a pin's; the library's where pin is '') against the edge all the
        tables (templates) whose edges are `edges` hold: the least of them for an upper
        limit, the greatest for a lower one (TableLimit)."""
        if not edges:
            self.findings.append(Finding(who, f"{pin or 'the default limit'}: no table is indexed by the "
                                              f"{axis}, so no {attr} can be judged"))
            return None
        v = self._limit_value(g, attr, who, pin or "the default limit", unit)
        if v is not None:
            edge = (max if attr in LOWER_LIMITS else min)(edges) * unit
            self.limits.append(TableLimit(who, pin, attr, v, edge, len(edges)))
        return v

    def _plan_max_transition(self, cell: Cell, cg, pg, pin: str):
        """The pin's max_transition against the last slew of every table its slew indexes:
        its own internal_power, and every group of an output it is the related pin of."""
        tabs = [t for g in pg.groups("internal_power") for t in g.groups()]
        for og in cg.groups("pin"):
            if og.attr("direction") == "output":
                tabs += [t for g in og.groups("timing") + og.groups("internal_power")
                         if pin in (g.attr("related_pin") or "").split() for t in g.groups()]
        self._judge_limit(cell.name, pin, pg, "max_transition", [a[0][-1] for a in self._readable(tabs) if a[0]],
                          self.sem.time, "pin's slew")

    def _plan_min_capacitance(self, cell: Cell, pg, out: str):
        """The output's min_capacitance against the first load of every table its load indexes."""
        loads = [a[1] for a in self._readable(t for g in pg.groups("timing") + pg.groups("internal_power")
                                              for t in g.groups())]
        self._judge_limit(cell.name, out, pg, "min_capacitance", [x[0] for x in loads if x], self.sem.cap,
                          "pin's load")

    def _plan_defaults(self):
        """The library's default_max_transition (a pin without its own limit takes it; the
        max_capacitance check reads it) and default_max_capacitance against the last slew
        (load) of the templates whose first (second) axis is an input slew (output load)."""
        for attr, axis, variables, unit, kind in (
                ("default_max_transition", 1, SLEW_VARIABLES, self.sem.time, "input slew"),
                ("default_max_capacitance", 2, LOAD_VARIABLES, self.sem.cap, "output load")):
            edges = [L.floats(t.complex(f"index_{axis}")[0])[-1]
                     for k in ("lu_table_template", "power_lut_template") for t in self.lib.groups(k)
                     if t.attr(f"variable_{axis}") in variables and t.complex(f"index_{axis}")]
            self.defaults[attr] = self._judge_limit("library", "", self.lib, attr, edges, unit, kind)

    def _cap_slew(self) -> float:
        t = self.lib.groups("lu_table_template")[0]
        slews = [x * self.sem.time for x in L.floats(t.complex("index_1")[0])]
        return min(slews, key=lambda x: abs(x - CAP_SLEW))

    def _plan_timing(self, cell: Cell, out: str, tg, rel: str, tt: str):
        s, f = self.sem, self.findings
        when = tg.attr("when")
        arcs = arc_states(cell, out, rel, tt, when)
        if not arcs:
            f.append(Finding(cell.name, f"{rel}->{out} {tt} when '{when}': no such arc in the function"))
            return
        senses = {a if tt == "combinational" else a[0] for a in arcs.values()}
        want = senses.pop() if len(senses) == 1 else "non_unate"
        if tg.attr("timing_sense") != want:
            f.append(Finding(cell.name, f"{rel}->{out} {tt} when '{when}': timing_sense "
                                        f"{tg.attr('timing_sense')}, the function gives {want}"))
        for tab in tg.groups():
            name = tab.type
            rising = name in ("cell_rise", "rise_transition")
            grid = self._grid(cell, f"{rel}->{out} {tt} when '{when or '-'}'", tab)
            if grid is None:
                continue
            i1, i2, rows = grid
            for i, j in sampled_points(i1, i2):
                slew, load = i1[i] * s.time, i2[j] * s.cap
                where = f"{rel}->{out} when '{when or '-'}' [{i}][{j}]"
                if tt == "combinational":
                    reqs = [Request(cell.name, "comb", rel, out, side, slew, load) for side in arcs]
                    how = (("rise" if rising else "fall"), "delay" if name.startswith("cell_") else "transition")
                else:
                    driven = (1 if rising else 0) if tt == "three_state_enable" else (0 if rising else 1)
                    sides = [side for side, (_, d) in arcs.items() if d == driven]
                    if not sides:
                        f.append(Finding(cell.name, f"{where}: {name} in {tt}: the output is never driven "
                                                    f"{driven} there"))
                        break
                    if tt == "three_state_enable":
                        reqs = [Request(cell.name, "enable", rel, out, side, slew, load) for side in sides]
                        how = (("rise" if rising else "fall"),
                               "delay" if name.startswith("cell_") else "transition")
                    else:   # the definition: smallest table load, same value at every load
                        reqs = [Request(cell.name, "disable", rel, out, side, slew, i2[0] * s.cap) for side in sides]
                        how = (("rise" if rising else "fall"), "delay" if name.startswith("cell_") else "clamped")
                edge = ("rise" if rising else "fall", f"{tt} {how[1]} {where}")
                self._want(cell.name, f"{tt} {name}", where, rows[i][j] * s.time, reqs, ("max",) + how, "delay",
                           edge)

    def _check_default(self, cell: Cell, out, rel, tt, groups):
        cond = [g for g in groups if g.attr("when")]
        default = [g for g in groups if not g.attr("when")]
        if not cond or not default:
            return
        for tab in default[0].groups():
            try:
                got = L.values(tab)
                others = [L.values(g.groups(tab.type)[0]) for g in cond if g.groups(tab.type)]
            except L.LibertyError:     # _grid's finding
                continue
            want = [[max(vals) for vals in zip(*rows)] for rows in zip(*others)]
            if any(abs(a - b) > 1e-5 * max(abs(b), 1e-3) for ra, rb in zip(got, want) for a, b in zip(ra, rb)):
                self.findings.append(Finding(cell.name, f"{rel}->{out} {tt} default {tab.type} is not the worst "
                                                        "(max) of its conditional groups"))

    def _plan_output_power(self, cell: Cell, out: str, ig):
        s = self.sem
        rel, when = ig.attr("related_pin"), ig.attr("when")
        comb = arc_states(cell, out, rel, "combinational", when)
        en = arc_states(cell, out, rel, "three_state_enable", when)
        if not comb and not en:
            self.findings.append(Finding(cell.name, f"internal_power {rel}->{out} when '{when}': no arc there"))
            return
        for tab in ig.groups():
            rising = tab.type == "rise_power"
            grid = self._grid(cell, f"internal_power {rel}->{out} when '{when or '-'}'", tab)
            if grid is None:
                continue
            i1, i2, rows = grid
            for i, j in sampled_points(i1, i2):
                slew, load = i1[i] * s.time, i2[j] * s.cap
                if comb:
                    reqs = [Request(cell.name, "comb", rel, out, side, slew, load) for side in comb]
                else:
                    reqs = [Request(cell.name, "enable", rel, out, side, slew, load) for side, (_, d) in en.items()
                            if d == (1 if rising else 0)]
                how = ("mean", "rise" if rising else "fall", "energy")
                place = f"{rel}->{out} when '{when or '-'}' [{i}][{j}]"
                self._want(cell.name, f"internal_power {'arc' if comb else 'enable'}",
                           f"{rel}->{out} when '{when or '-'}' {tab.type} [{i}][{j}]", rows[i][j] * s.energy,
                           reqs, how, "power", (how[1], f"internal_power {place}"))

    def _plan_input(self, cell: Cell, pg, pin: str):
        s, f = self.sem, self.findings
        if pin not in cell.inputs:
            f.append(Finding(cell.name, f"pin {pin} is not an input of the function"))
            return
        others = [p for p in cell.inputs if p != pin]
        sides = _states(cell, others, None)
        slew = self._cap_slew()
        load = self._smallest_load()
        reqs = [Request(cell.name, "cap", pin, "", side, slew, load) for side in sides]
        self._plan_capacitance(cell, pg, pin, "input", reqs)
        def switches(side):
            st = dict(side)
            return [o for o in cell.outputs
                    if cell.value({**st, pin: 0}, o) != cell.value({**st, pin: 1}, o)]
        for ig in pg.groups("internal_power"):
            when = ig.attr("when")
            sts = _states(cell, others, when)
            if when is None and any(switches(st) for st in sides):
                f.append(Finding(cell.name, f"{pin}: internal_power without `when`, also counted in states where "
                                            f"{pin} switches an output (its arc counts that energy)"))
            for tab in ig.groups():
                rising = tab.type == "rise_power"
                grid = self._grid(cell, f"{pin} internal_power when '{when or '-'}'", tab, one_row=True)
                if grid is None:
                    continue
                i1, _, (row,) = grid
                for i in sorted({i for i, _ in sampled_points(i1, ())}):
                    where = f"{pin} when '{when or '-'}' {tab.type} [{i}]"
                    passive = [st for st in sts if not switches(st)]
                    tri = [(st, o) for st in sts for o in switches(st)
                           if "z" in (cell.value({**dict(st), pin: 0}, o), cell.value({**dict(st), pin: 1}, o))]
                    if passive and len(passive) == len(sts):
                        reqs = [Request(cell.name, "passive", pin, "", st, i1[i] * s.time, load) for st in passive]
                        self._want(cell.name, "internal_power passive", where, row[i] * s.energy, reqs,
                                   ("mean_in", "rise" if rising else "fall"), "power")
                    elif tri and len(tri) == len(sts):
                        reqs = []
                        for st, o in tri:
                            zv = 0 if cell.value({**dict(st), pin: 0}, o) == "z" else 1
                            if (zv == 1) != rising:
                                f.append(Finding(cell.name, f"{where}: {tab.type} is {pin}'s enabling edge, "
                                                            "whose energy is the output's enable arc"))
                            reqs.append(Request(cell.name, "disable", pin, o, st, i1[i] * s.time, load))
                        self._want(cell.name, "internal_power disable", where, row[i] * s.energy, reqs,
                                   ("disable_energy",), "power")
                    else:
                        f.append(Finding(cell.name, f"{where}: states that are neither passive nor three-state"))
                        break

    def _smallest_load(self) -> float:
        t = self.lib.groups("lu_table_template")[0]
        return L.floats(t.complex("index_2")[0])[0] * self.sem.cap

    # -- simulation and comparison
    def batches(self, workdir: Path) -> List[tuple]:
        """(cell, semantics, requests, run folder) per ngspice process, in a fixed order."""
        groups: Dict[tuple, List[Request]] = {}
        for r in self.requests:
            groups.setdefault(r.batch, []).append(r)
        return [(self.cells[key[0]], self.sem, sorted(reqs, key=lambda r: (r.slew, r.load)),
                 workdir / self.sem.corner / key[0] / slug(key[1:]))
                for key, reqs in sorted(groups.items(), key=lambda kv: repr(kv[0]))]

    def take(self, batches, results):
        for (_, _, reqs, _), figs in zip(batches, results):
            for r, fg in zip(reqs, figs):
                self.requests[r] = fg

    def compare(self) -> "Result":
        entries, places = [], {}
        for name, kind, where, value, reqs, how, cls, edge in self._plans:
            sim = _reduce(self.requests, reqs, how)
            entries.append(Entry(name, kind, where, value, sim, TOL[cls], FLOOR[cls]))
            if edge:
                places.setdefault((name, edge[1]), {})[edge[0]] = entries[-1]
        edges = [EdgePair(p["rise"], p["fall"]) for p in places.values() if len(p) == 2]
        return Result(self.path, self.sem.corner, entries, list(self.findings), edges, list(self.limits))


def slug(key) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", "_".join(str(k) for k in key))[:120]


def _reduce(results: Dict[Request, dict], reqs: List[Request], how) -> float:
    figs = [results[r] for r in reqs]
    if how == "leak":
        return figs[0]["leakage"]
    if how == "mean_leak":
        return sum(x["leakage"] for x in figs) / len(figs)
    if how[0] == "cap_limit":
        return _load_limit(reqs, figs, how[1])
    op = how[0]
    if op in ("mean_cap", "min_cap", "max_cap"):
        d = how[1]
        vals = [x[e]["cap"] for x in figs for e in (("rise", "fall") if d == "both" else (d,))]
        return {"mean_cap": sum(vals) / len(vals), "min_cap": min(vals), "max_cap": max(vals)}[op]
    if op == "max":
        d, what = how[1], how[2]
        if what == "clamped":
            return max(max(0.0, x[d]["delay"]) for x in figs)
        return max(x[d][what] for x in figs)
    if op == "mean":
        return sum(x[how[1]][how[2]] for x in figs) / len(figs)
    if op == "mean_in":      # half of the input cycle's energy to each edge (see the module doc)
        return sum(0.5 * (x["rise"]["energy"] + x["fall"]["energy"]) for x in figs) / len(figs)
    if op == "disable_energy":
        return sum(next(iter(x.values()))["energy"] for x in figs) / len(figs)
    raise ResimError(f"unknown reduction {how}")


def _load_limit(reqs: List[Request], figs: List[dict], limit: float) -> float:
    """The load at which the largest transition (every arc, side and edge, at each request's
    load) reaches `limit`: linear between the two simulated loads around the first crossing;
    the largest load if none crosses, the smallest if it is already past there."""
    worst: Dict[float, float] = {}
    for r, x in zip(reqs, figs):
        worst[r.load] = max(worst.get(r.load, -math.inf), max(x[d]["transition"] for d in x))
    loads = sorted(worst)
    if worst[loads[0]] > limit:
        return loads[0]
    for a, b in zip(loads, loads[1:]):
        if worst[b] > limit:
            return a + (b - a) * (limit - worst[a]) / (worst[b] - worst[a])
    return loads[-1]


@dataclass
class Result:
    lib: Path
    corner: str
    entries: List[Entry]
    findings: List[Finding]
    edges: List[EdgePair] = field(default_factory=list)
    limits: List[TableLimit] = field(default_factory=list)

    @property
    def failures(self) -> List[str]:
        return ([f.describe() for f in self.findings] + [e.describe() for e in self.entries if not e.ok]
                + [p.describe() for p in self.edges if not p.ok] + [x.describe() for x in self.limits if not x.ok])

    @property
    def ok(self) -> bool:
        return not self.failures

    def edge_counts(self) -> Dict[str, Tuple[int, int, int]]:
        """Per pair type: (pairs, decided, in the wrong order)."""
        out: Dict[str, Tuple[int, int, int]] = {}
        for p in self.edges:
            n, d, bad = out.get(p.kind, (0, 0, 0))
            out[p.kind] = (n + 1, d + p.decided, bad + (not p.ok))
        return out

    def worst(self) -> Dict[str, Tuple[float, float, int, int]]:
        """Per entry type: (lowest ratio, highest ratio, entries, near zero) of Liberty /
        re-simulation; the ratios over the entries at least ten floors from zero (a ratio of
        two values at the measurement's resolution says nothing), the others counted apart."""
        out: Dict[str, tuple] = {}
        for e in self.entries:
            lo, hi, n, z = out.get(e.kind, (math.inf, -math.inf, 0, 0))
            if not e.clear_of_floor:
                out[e.kind] = (lo, hi, n + 1, z + 1)
            else:
                out[e.kind] = (min(lo, e.ratio), max(hi, e.ratio), n + 1, z)
        return out


def worst_deviation(results: Sequence["Result"]) -> float:
    """Largest |Liberty / re-simulation - 1| among agreeing entries clear of the floor (what
    the sign-off reports per cell); nan when there is none."""
    return max((abs(e.ratio - 1) for r in results for e in r.entries if e.clear_of_floor and e.ok),
               default=math.nan)


def _run_batch(args):
    cell, sem, reqs, wd = args
    return simulate(cell, sem, reqs, wd)


def run_batches(batches: List[tuple], jobs: int) -> List[List[dict]]:
    """Every batch in its own ngspice process (one thread each), `jobs` at a time."""
    if jobs <= 1:
        return [_run_batch(b) for b in batches]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(_run_batch, batches))


def extracted_cells(names: Sequence[str], workdir: Path, jobs: int) -> Dict[str, Cell]:
    """Each cell's layout built and extracted by Magic (the kind of netlist the Liberty is
    characterized on), with its logic from the description."""
    from concurrent.futures import ThreadPoolExecutor
    from ..build import build_cell
    from . import pex

    def one(name):
        net = pex.extract(name, build_cell(name).gds, workdir / "pex" / name)
        return name, cell_from_description(name, net)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, names))


def check(libs: Sequence[Path], cells: Dict[str, Cell], workdir: Path, jobs: int,
          cache: Optional[Dict[tuple, dict]] = None) -> List[Result]:
    """Re-simulate the sampled entries of each Liberty file for `cells`; one Result per file.
    `cache` ((corner, request) -> figures) keeps results across calls: a damaged copy of a file
    is compared with the same simulations as its original, simulating only what it adds."""
    cache = {} if cache is None else cache
    checkers = [Checker(p, cells).plan() for p in libs]
    for c in checkers:
        for r in c.requests:
            c.requests[r] = cache.get((c.sem.corner, r))
    plans = [[b for b in c.batches(Path(workdir)) if any(c.requests[r] is None for r in b[2])] for c in checkers]
    flat = [b for bs in plans for b in bs]
    results = run_batches(flat, jobs)
    k = 0
    for c, bs in zip(checkers, plans):
        c.take(bs, results[k:k + len(bs)])
        k += len(bs)
        cache.update({(c.sem.corner, r): fg for r, fg in c.requests.items()})
    return [c.compare() for c in checkers]


# ---------- report and command line ----------

def tree_commit() -> str:
    """The commit the run was made at, as `git describe --always --dirty` gives it (a tree
    with changes not committed says so); 'no git' where there is none."""
    try:
        p = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=REPO,
                           capture_output=True, text=True)
    except OSError:
        return "no git"
    return p.stdout.strip() if p.returncode == 0 and p.stdout.strip() else "no git"


def report(results: Sequence[Result], title: str, commit: Optional[str] = None) -> str:
    """Markdown: per corner and entry type, how many entries, the lowest and highest ratio
    Liberty / re-simulation, the rise/fall pairs, and every failure; `commit`, the run's."""
    lines = [f"# {title}", ""] + ([f"Run at commit {commit}.", ""] if commit else []) + [
             "Every sampled Liberty entry beside the independent re-simulation (`sel_weave.verify.resim`),",
             f"on Magic-extracted netlists. Tolerances: delays and transitions {DELAY_TOL:.0%}, power, "
             f"capacitance and leakage {POWER_TOL:.0%} (or, near zero, within a floor: "
             f"{FLOOR['delay'] * 1e12:g} ps, {FLOOR['power'] * 1e15:g} fJ, {FLOOR['cap'] * 1e15:g} fF, "
             f"{FLOOR['leak'] * 1e12:g} pW); max_capacitance {LIMIT_TOL:.1%} of the load at which the largest "
             "transition at the largest table slew reaches max_transition (the table's last load if it never "
             "does; a value past that load fails). Ratios are Liberty / re-simulation over the entries at "
             "least ten floors from zero; the others (near zero) agree within their floor.",
             "Rise against fall: each pair of entries of one place that differ only in their edge (delays, "
             "transitions, internal power of one arc, capacitances and their ranges' min and max) where the "
             "re-simulated edges differ by more than the floor (\"decided\") must be in the same order in the "
             "Liberty. Passive and disable energies have no such pair (a passive toggle's cycle energy is split "
             "evenly between its edges by definition; a disable group holds the disabling edge alone).",
             "Limits at the tables' edge: each input pin's max_transition must be the largest input slew its "
             "tables hold (the least last index_1 of every table its slew indexes), each output's "
             "min_capacitance the smallest load its tables hold (the greatest first index_2), the library's "
             "default_max_transition and default_max_capacitance the least last slew and load of its templates; "
             f"within {TABLE_LIMIT_TOL:g} of it on either side.", ""]
    for r in results:
        lines += [f"## {r.lib.name} ({r.corner})", "",
                  "| entry type | entries | near zero | lowest ratio | highest ratio |", "|---|---|---|---|---|"]
        for kind, (lo, hi, n, z) in sorted(r.worst().items()):
            ratios = f"{lo:.3f} | {hi:.3f}" if n > z else "- | -"
            lines.append(f"| {kind} | {n} | {z} | {ratios} |")
        lines += ["", "| rise against fall | pairs | decided | in the wrong order |", "|---|---|---|---|"]
        for kind, (n, d, bad) in sorted(r.edge_counts().items()):
            lines.append(f"| {kind} | {n} | {d} | {bad} |")
        lines += ["", "| limit at the tables' edge | judged | tables' edge | off |", "|---|---|---|---|"]
        for attr in ("max_transition", "min_capacitance", "default_max_transition", "default_max_capacitance"):
            xs = [x for x in r.limits if x.attr == attr]
            scale, unit = (1e9, "ns") if attr.endswith("transition") else (1e15, "fF")
            edges = ", ".join(sorted({f"{x.edge * scale:.6g} {unit}" for x in xs})) or "-"
            lines.append(f"| {attr} | {len(xs)} | {edges} | {sum(not x.ok for x in xs)} |")
        lines += ["", f"{len(r.entries)} entries, {len(r.edges)} rise/fall pairs, {len(r.findings)} structural "
                      f"findings, {len(r.failures)} failures.", ""]
        lines += [f"- FAIL {x}" for x in r.failures[:200]]
        if r.failures:
            lines.append("")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sel_weave.verify.resim",
                                 description="Re-simulate a Liberty file's entries on an independent bench.")
    ap.add_argument("libs", nargs="+", type=Path, help="Liberty files (sel_weave_<corner>_...lib)")
    ap.add_argument("--cells", nargs="*", default=None, help="cells (default: every release cell)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--workdir", type=Path, default=REPO / "build" / "resim")
    ap.add_argument("--report", type=Path, help="write the markdown report here")
    a = ap.parse_args(argv)
    commit = tree_commit()        # the tree the run starts from
    try:
        from ..cells import RELEASE
        from .kit import check_selected
        check_selected()          # the kit this bench's models and decks are for
        names = a.cells or list(RELEASE)
        for p in a.libs:
            if not p.is_file():
                raise ResimError(f"{p}: no such Liberty file")
            semantics(p)          # a file the bench cannot read stops here, before any work
        cells = extracted_cells(names, a.workdir, a.jobs)
        results = check(a.libs, cells, a.workdir, a.jobs)
    except SelWeaveError as e:
        print(f"resim: {e}", file=sys.stderr)
        return 2
    text = report(results, "Liberty against an independent re-simulation", commit)
    if a.report:
        tmp = a.report.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(a.report)
    print(text)
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
