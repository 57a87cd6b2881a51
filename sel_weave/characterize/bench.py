"""ngspice test benches: one deck per job, one transient (or operating point) per table
point, all points of a job run in one ngspice process (models load once).

Stimulus: an ideal linear ramp on the toggled input. Its 0-100 % duration is
slew / slew_derate / (upper - lower threshold), so the input's measured 20-80 % time
times the derate equals the table's input transition. Other inputs are DC. The output
under test drives the table load capacitance. Each edge has a window (input ramp + a settle
time growing with the load) at whose end the output must be within SETTLED of its rail,
otherwise the job reruns with longer windows.

Measurements (all in SI units, from the waveforms that ngspice writes, linear interpolation):
  delay       input crossing its 50 % point -> output crossing its 50 % point (thresholds read
              from the kit Liberty), first output crossing in the expected direction after the
              input edge starts;
  transition  output lower->upper slew threshold time, times slew_derate;
  energy      internal energy of an output edge: VDD * (charge drawn from the cell's VDD pin over
              the edge window) minus the energy the supply delivers to the external load, which
              is VDD * C_load * (rise of the output over the window), plus VDD * (charge into
              the weak resistor while it pulls the driven-high output to VSS, three-state
              benches only). The rest is the cell's internal and short-circuit energy -- the
              Liberty internal_power convention (tables almost flat in load). The split
              between rise and fall follows where VDD charge flows (a non-inverting two-stage
              cell draws more on its falling output, when its inner node rises); the kit's
              tables split the cycle energy about evenly, the sum per cycle agrees. External pulls
              run from their own sources, never from the cell's VDD source. Leakage during the
              window is not subtracted (pW * ns = 1e-21 J, below the table resolution).
              Input-pin (passive) energy, when toggling an input switches no output: the whole
              VDD energy of the edge window;
  input cap   the charge the input source delivers over an edge window divided by VDD (so it
              includes the Miller charge of the gate-drain overlap), every side state, at the
              table slew CAP_SLEW_INDEX and the smallest load; rise/fall averages and ranges;
  leakage     VDD * DC current of the VDD source, per input state.
Three-state outputs (Z state held by a weak resistor):
  A weak resistor R_WEAK (100 kOhm, about 20x the on-resistance of a drive-1 transistor
  stack: the driven level moves ~5 % of VDD) pulls the output toward the rail opposite to
  the value the cell will drive.
  enable      related input moves from its floating value to its driving value; the output,
              held at the opposite rail by R_WEAK, is driven to its value: delay, transition
              and energy as above, table load attached.
  disable     related input moves back to its floating value, starting from the driven DC
              state, with R_WEAK and the smallest table load. Delay = input 50 % -> output has
              moved DISABLE_FRACTION (10 %) of VDD from its driven level (measured just before
              the edge) toward the pull rail. Once the driver is off the output moves with the
              RC of whatever is attached, which is not a property of the cell: the delay is
              measured at the smallest load and used for every load of the table (the kit's
              einvn disable tables are flat in load too). It includes about
              0.1 * R_WEAK * (load + own output capacitance), some tens of ps: conservative
              (late) for bus-contention checks, which is the direction that is safe. (A
              10 kOhm pull would cut that term but holds the driven level of a drive-1 einvn
              a third of VDD off the rail: not a weak load any more.)
              0->Z goes in cell_rise, 1->Z in cell_fall (Liberty convention).
"""
import shutil
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from ..verify.sim import SimError, run_ngspice
from .errors import CharError
from .kitlib import Corner
from .logic import ArcState

R_WEAK = 100e3            # holds a floating output; ~20x the on-resistance of a drive-1 stack
DISABLE_FRACTION = 0.10
SETTLE_FIXED = 0.4e-9      # s after an input ramp before the next edge ...
SETTLE_PER_F = 15e3        # ... plus this times the load (s/F): 4.5 ns at 300 fF;
SETTLE_RETRIES = 3         # a job whose output has not settled reruns with windows x2 (up to x8)
T_START = 50e-12           # first edge starts here
SETTLED = 0.05             # output must be within this fraction of VDD of its target rail ...
SETTLED_WEAK = 0.10        # ... or of this where the weak pull shifts a level (~5 % of VDD)
FAR = 1.0                  # s: the last PWL point, beyond any simulation end
AFTER_END = 1e-9           # s: an unused second edge starts this long after the simulation end
TIMEOUT_S = 900
TSTEP_MIN, TSTEP_MAX = 2e-12, 10e-12
TSTEP_PER_F, TSTEP_PER_RAMP = 40.0, 0.003    # + 40 ps per pF of load, + 0.3 % of the input ramp
# ngspice's print step is also its largest internal step; the time-step control refines it
# on edges. 2 ps at the smallest load and fastest input (fast output edges), growing with
# the load and the input ramp (slower output edges) up to 10 ps. Against a 0.5 ps reference
# delays stay within 0.3 % and transitions within 1 %; a flat 10 ps step was 9 % off on a
# 20 ps transition, a flat 2 ps step costs twice the time.


def tstep(load: float, ramp: float = 0.0) -> float:
    return min(TSTEP_MAX, TSTEP_MIN + TSTEP_PER_F * load + TSTEP_PER_RAMP * ramp)


class BenchError(CharError):
    """A bench could not be built or a waveform could not be measured."""


class NotSettled(BenchError):
    """An output had not reached its final level when the window ended."""


# ---------- netlist ports ----------

def subckt_ports(path, subckt: str) -> List[str]:
    """Port names of `.subckt <subckt> ...` in a SPICE file (continuation lines joined)."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as e:
        raise BenchError(f"cannot read netlist {path}: {e}") from e
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            for nxt in lines[k + 1:]:
                s = nxt.strip()
                if s.startswith("+"):
                    words += s[1:].split()
                elif s.startswith("*") or not s:
                    continue
                else:
                    break
            ports = [w for w in words[2:] if "=" not in w and w.lower() not in ("params:",)]
            return ports
    raise BenchError(f"{path}: no .subckt {subckt}")


def port_nodes(ports: Sequence[str], inputs, outputs) -> List[str]:
    """Bench node for each subckt port (header order), matched by name, case-insensitively."""
    ins = {p.upper(): k for k, p in enumerate(inputs)}
    outs = {p.upper(): k for k, p in enumerate(outputs)}
    nodes, seen = [], set()
    for p in ports:
        u = p.upper()
        if u in ins:
            nodes.append(f"in{ins[u]}")
        elif u in outs:
            nodes.append(f"out{outs[u]}")
        elif u == "VDD":
            nodes.append("vdd")
        elif u in ("VSS", "GND"):
            nodes.append("0")
        else:
            raise BenchError(f"subckt port '{p}' is not a pin of the function "
                             f"({', '.join(inputs + outputs)}, VDD, VSS)")
        if u in seen:
            raise BenchError(f"subckt port '{p}' appears twice")
        seen.add(u)
    missing = [p for p in list(inputs) + list(outputs) + ["VDD", "VSS"]
               if p.upper() not in seen and not (p == "VSS" and "GND" in seen)]
    if missing:
        raise BenchError(f"subckt has no port for {', '.join(missing)} (ports: {' '.join(ports)})")
    return nodes


# ---------- jobs ----------

@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    kind: str                               # 'arc' | 'pin' | 'leak'
    netlist: str
    subckt: str
    ports: Tuple[str, ...]
    inputs: Tuple[str, ...]
    outputs: Tuple[str, ...]
    three_state: Tuple[str, ...]            # outputs that can float
    workdir: str
    arc: Optional[ArcState] = None
    pin: str = ""
    states: Tuple[Tuple[Tuple[str, int], ...], ...] = ()   # pin: side states; leak: full states
    passive: Tuple[Tuple[Tuple[str, int], ...], ...] = ()  # pin: side states that switch no output
    points: Tuple[Tuple[float, float], ...] = ()            # (slew s, load F)
    settle_scale: float = 1.0

    @property
    def label(self) -> str:
        if self.kind == "arc":
            return f"{self.cell} {self.corner} {self.arc.label}"
        if self.kind == "pin":
            return f"{self.cell} {self.corner} pin {self.pin}"
        return f"{self.cell} {self.corner} leakage"


@dataclass(frozen=True)
class Point:
    """Timing of one transient: first edge at t0 (ramp r1), second at t1 (ramp r2)."""
    t0: float
    r1: float
    t1: float
    r2: float
    tstop: float


def _fmt(x: float) -> str:
    return f"{x:.6e}"


def _settle(load: float, scale: float) -> float:
    return (SETTLE_FIXED + SETTLE_PER_F * load) * scale


def _schedule(c: Corner, slew, load, first: str, two_edges=True, scale=1.0) -> Point:
    second = "fall" if first == "rise" else "rise"
    r1, r2 = c.ramp(slew, first), c.ramp(slew, second)
    t1 = T_START + r1 + _settle(load, scale)
    if not two_edges:     # no second edge inside the simulation: park it after the end
        return Point(T_START, r1, t1 + AFTER_END, r2, t1)
    return Point(T_START, r1, t1, r2, t1 + r2 + _settle(load, scale))


def _disable_schedule(c: Corner, slew, load, direction: str) -> Point:
    r = c.ramp(slew, direction)
    tstop = T_START + r + 1e-9 + 0.35 * R_WEAK * (load + 20e-15) + 2e-9
    return Point(T_START, r, tstop + AFTER_END, r, tstop)


def _pwl(p: Point, v0, v1) -> str:
    pts = [(0.0, v0), (p.t0, v0), (p.t0 + p.r1, v1), (p.t1, v1), (p.t1 + p.r2, v0), (p.t1 + p.r2 + FAR, v0)]
    times = [float(_fmt(t)) for t, _ in pts]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"PWL time points not increasing: {times}")
    return " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in pts)


def _head(job: Job, c: Corner, title: str) -> List[str]:
    nodes = port_nodes(job.ports, job.inputs, job.outputs)
    if any(ch.isspace() for ch in job.netlist):
        raise BenchError(f"netlist path has whitespace: {job.netlist}")
    return [f"* {title}",
            f".lib cornerMOSlv.lib {c.section}",
            f".include {job.netlist}",
            f".temp {c.temp}",
            f"VDD vdd 0 {c.vdd}",
            f"VPULL vpull 0 {c.vdd}",          # weak pulls to VDD: not through the cell's VDD source
            "XDUT " + " ".join(nodes) + f" {job.subckt}"]


def _outputs_block(job: Job, c: Corner, measured: Optional[int], load: float, rail_for_r: Dict[int, str]):
    """Load capacitor per output (the table load on the measured one, the smallest table load
    on others); a weak resistor where requested."""
    lines = []
    for k, _ in enumerate(job.outputs):
        cap = load if k == measured else c.loads[0]
        lines.append(f"CL{k} out{k} 0 {_fmt(cap)}")
        if k in rail_for_r:
            lines.append(f"RT{k} out{k} {rail_for_r[k]} {_fmt(R_WEAK)}")
    return lines


def _control(points_cmds: List[List[str]]) -> List[str]:
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for cmds in points_cmds:
        lines += cmds + ["destroy all"]
    return lines + ["quit", ".endc", ".end"]


# ---------- waveforms and measurements ----------

@dataclass
class Wave:
    t: List[float]
    cols: List[List[float]]


def read_wave(path: Path, ncols: int) -> Wave:
    try:
        rows = path.read_text().splitlines()
    except OSError as e:
        raise BenchError(f"ngspice wrote no {path.name}: {e}") from e
    data = [r.split() for r in rows[1:] if r.strip()]
    if not data or any(len(r) != ncols + 1 for r in data):
        raise BenchError(f"{path}: unexpected wrdata layout")
    t = [float(r[0]) for r in data]
    cols = [[float(r[k + 1]) for r in data] for k in range(ncols)]
    return Wave(t, cols)


def crossing(t, v, level, direction, after) -> Optional[float]:
    """First time after `after` where v crosses level going `direction` ('rise'/'fall')."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if direction == "rise" and a < 0 <= b or direction == "fall" and a > 0 >= b:
            x = t[k] if b == a else t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
            return max(x, after)
    return None


def value_at(t, v, when) -> float:
    for k in range(1, len(t)):
        if t[k] >= when:
            if t[k] == t[k - 1]:
                return v[k]
            return v[k - 1] + (v[k] - v[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])
    return v[-1]


def integral(t, v, a, b, positive_only=False) -> float:
    """Trapezoid integral of v over [a, b], linear interpolation at the window ends."""
    s = 0.0
    n = len(t)
    for k in range(1, n):
        t0, t1 = t[k - 1], t[k]
        if t1 <= a or t0 >= b:
            continue
        v0, v1 = v[k - 1], v[k]
        if t0 < a:
            v0 = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
            t0 = a
        if t1 > b:
            v1 = v0 + (v1 - v0) * (b - t0) / (t1 - t0) if t1 != t0 else v1
            t1 = b
        if positive_only:
            v0, v1 = max(v0, 0.0), max(v1, 0.0)
        s += 0.5 * (v0 + v1) * (t1 - t0)
    return s



def _edge(c: Corner, w: Wave, vout, direction, t_in50, t_start, t_end, ivdd, load, r_to_vss, where,
          settled=SETTLED):
    """delay, transition, energy of one output edge (see the module doc for the energy)."""
    vdd = c.vdd
    th = c.thresholds
    lo, hi = th[f"slew_lower_{direction}"] * vdd, th[f"slew_upper_{direction}"] * vdd
    mid = th[f"output_{direction}"] * vdd
    t_mid = crossing(w.t, vout, mid, direction, t_start)
    first, second = (lo, hi) if direction == "rise" else (hi, lo)
    t_a = crossing(w.t, vout, first, direction, t_start)
    t_b = crossing(w.t, vout, second, direction, t_start)
    if t_mid is None or t_a is None or t_b is None or t_mid > t_end or t_b > t_end:
        raise BenchError(f"{where}: output did not {direction} through its thresholds in the window")
    target = vdd if direction == "rise" else 0.0
    v_end = value_at(w.t, vout, t_end)
    if abs(v_end - target) > settled * vdd:
        raise NotSettled(f"{where}: output at {v_end:.3f} V, not settled to {target} V by "
                         f"{t_end * 1e9:.2f} ns; lengthen the window")
    e_sup = -vdd * integral(w.t, ivdd, t_start, t_end)
    e_load = vdd * load * max(0.0, v_end - value_at(w.t, vout, t_start))
    if r_to_vss:
        e_load += vdd * integral(w.t, vout, t_start, t_end, positive_only=True) / R_WEAK
    return t_mid - t_in50, (t_b - t_a) * c.slew_derate, e_sup - e_load


def _run(job: Job, deck_lines: List[str], name: str) -> Path:
    wd = Path(job.workdir)
    if wd.exists():
        shutil.rmtree(wd)          # never read a stale waveform
    wd.mkdir(parents=True)
    deck = wd / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n")
    try:
        run_ngspice(deck, wd, timeout=TIMEOUT_S)
    except SimError as e:
        raise BenchError(f"{job.label}: {e}") from e
    return wd


def _in50(c: Corner, p_start, ramp, direction):
    return p_start + ramp * c.thresholds[f"input_{direction}"]


# ---------- arc jobs ----------

def run_arc(job: Job, c: Corner) -> Dict:
    """Combinational: per point (slew, load) -> {'rise': (delay, tran, energy), 'fall': (...)}.
    Three-state: {'enable': {point: (delay, tran, energy)}, 'disable': {slew: delay}}."""
    a = job.arc
    k_in = job.inputs.index(a.related)
    k_out = job.outputs.index(a.output)
    side = dict(a.side)
    lines = _head(job, c, job.label)
    vdd = c.vdd
    tri = a.kind == "tri"
    start = a.z_value if tri else 0                # related input's starting value
    for k, pin in enumerate(job.inputs):
        if k != k_in:
            lines.append(f"VI{k} in{k} 0 {_fmt(vdd * side[pin])}")
    p0 = _schedule(c, *job.points[0], "rise" if start == 0 else "fall", two_edges=not tri,
                   scale=job.settle_scale)
    lines.append(f"VI{k_in} in{k_in} 0 pwl({_pwl(p0, vdd * start, vdd * (1 - start))})")
    # Other three-state outputs are held by a weak pull; the measured output only on a
    # three-state bench (on a combinational arc it is driven and carries just its load).
    rails = {k: "0" for k, o in enumerate(job.outputs) if o in job.three_state and k != k_out}
    if tri:
        rails[k_out] = "vpull" if a.driven == 0 else "0"     # hold Z at the opposite rail
    lines += _outputs_block(job, c, k_out, job.points[0][1], rails)
    probes = f"v(in{k_in}) v(out{k_out}) i(vdd)"
    ncols = 3
    cmds, sched = [], []
    first = "rise" if start == 0 else "fall"
    for n, (slew, load) in enumerate(job.points):
        p = _schedule(c, slew, load, first, two_edges=not tri, scale=job.settle_scale)
        sched.append(("e", slew, load, p))
        cmds.append([f"alter @vi{k_in}[pwl] = [ {_pwl(p, vdd * start, vdd * (1 - start))} ]",
                     f"alter cl{k_out} {_fmt(load)}",
                     f"alter rt{k_out} {_fmt(R_WEAK)}" if tri else "",
                     f"tran {_fmt(tstep(load, p.r1))} {_fmt(p.tstop)}",
                     f"wrdata p{n:03d}.txt {probes}"])
    if tri:   # disable points: start driven, one edge back to the floating value, smallest load
        slews = sorted({s for s, _ in job.points})
        back = "rise" if a.z_value == 1 else "fall"
        for m, slew in enumerate(slews):
            p = _disable_schedule(c, slew, c.loads[0], back)
            sched.append(("d", slew, c.loads[0], p))
            cmds.append([f"alter @vi{k_in}[pwl] = [ {_pwl(p, vdd * (1 - a.z_value), vdd * a.z_value)} ]",
                         f"alter cl{k_out} {_fmt(c.loads[0])}",
                         f"alter rt{k_out} {_fmt(R_WEAK)}",
                         f"tran {_fmt(tstep(c.loads[0], p.r1))} {_fmt(p.tstop)}",
                         f"wrdata d{m:03d}.txt {probes}"])
    cmds = [[x for x in cm if x] for cm in cmds]
    wd = _run(job, lines + _control(cmds), "arc")
    out: Dict = {"enable": {}, "disable": {}} if tri else {}
    n_e = n_d = 0
    for kind, slew, load, p in sched:
        fname = f"p{n_e:03d}.txt" if kind == "e" else f"d{n_d:03d}.txt"
        w = read_wave(wd / fname, ncols)
        where = f"{job.label} slew={slew * 1e9:.4g}ns load={load * 1e15:.4g}fF"
        vout, ivdd = w.cols[1], w.cols[2]
        if kind == "e":
            n_e += 1
            if not tri:
                d1 = "rise" if a.sense == "positive_unate" else "fall"
                d2 = "fall" if d1 == "rise" else "rise"
                v0 = 0.0 if d1 == "rise" else vdd
                if abs(value_at(w.t, vout, p.t0) - v0) > SETTLED * vdd:
                    raise BenchError(f"{where}: output does not start at {v0} V")
                r1 = _edge(c, w, vout, d1, _in50(c, p.t0, p.r1, first), p.t0, p.t1, ivdd, load, False, where)
                second = "fall" if first == "rise" else "rise"
                r2 = _edge(c, w, vout, d2, _in50(c, p.t1, p.r2, second), p.t1, p.tstop, ivdd, load, False,
                           where)
                out[(slew, load)] = {d1: r1, d2: r2}
            else:
                d = "rise" if a.driven == 1 else "fall"
                v0 = 0.0 if d == "rise" else vdd
                if abs(value_at(w.t, vout, p.t0) - v0) > SETTLED_WEAK * vdd:
                    raise BenchError(f"{where}: floating output does not start at {v0} V")
                out["enable"][(slew, load)] = _edge(c, w, vout, d, _in50(c, p.t0, p.r1, first), p.t0,
                                                    p.tstop, ivdd, load, a.driven == 1, where,
                                                    settled=SETTLED_WEAK)
        else:
            n_d += 1
            back = "rise" if a.z_value == 1 else "fall"
            v_drv = value_at(w.t, vout, p.t0)
            want = vdd if a.driven == 1 else 0.0
            if abs(v_drv - want) > SETTLED_WEAK * vdd:
                raise BenchError(f"{where}: driven output at {v_drv:.3f} V, expected near {want} V")
            direction = "fall" if a.driven == 1 else "rise"      # toward the pull rail
            level = v_drv - DISABLE_FRACTION * vdd if a.driven == 1 else v_drv + DISABLE_FRACTION * vdd
            tx = crossing(w.t, vout, level, direction, p.t0)
            if tx is None:
                raise BenchError(f"{where}: output never moved {DISABLE_FRACTION:.0%} of VDD after disable")
            out["disable"][slew] = tx - _in50(c, p.t0, p.r1, back)
    return out


# ---------- input pin jobs (capacitance, passive energy) ----------

CAP_SLEW_INDEX = 1   # input capacitance is measured at this table slew (0.0966 ns in the kit grid)


def run_pin(job: Job, c: Corner) -> Dict:
    """Per (side state, slew): {'rise': (cap F, energy J), 'fall': (...)} for input job.pin.
    Every side state is simulated at the capacitance slew (c.slews[CAP_SLEW_INDEX]); the
    passive states (no output switches) also at every table slew, for their energy."""
    k_in = job.inputs.index(job.pin)
    vdd = c.vdd
    load = c.loads[0]
    lines = _head(job, c, job.label)
    for k, pin in enumerate(job.inputs):
        if k != k_in:
            lines.append(f"VI{k} in{k} 0 0")
    p0 = _schedule(c, job.points[0][0], load, "rise", scale=job.settle_scale)
    lines.append(f"VI{k_in} in{k_in} 0 pwl({_pwl(p0, 0.0, vdd)})")
    rails = {k: "0" for k, o in enumerate(job.outputs) if o in job.three_state}
    lines += _outputs_block(job, c, None, load, rails)
    probes = f"v(in{k_in}) i(vi{k_in}) i(vdd)"
    ncols = 3
    cmds, sched = [], []
    cap_slew = c.slews[CAP_SLEW_INDEX]
    for side in job.states:
        for slew in (sorted({s for s, _ in job.points}) if side in job.passive else [cap_slew]):
            p = _schedule(c, slew, load, "rise", scale=job.settle_scale)
            cm = [f"alter vi{job.inputs.index(pin)} {_fmt(vdd * v)}" for pin, v in side]
            cm += [f"alter @vi{k_in}[pwl] = [ {_pwl(p, 0.0, vdd)} ]",
                   f"tran {_fmt(tstep(load, p.r1))} {_fmt(p.tstop)}",
                   f"wrdata q{len(sched):03d}.txt {probes}"]
            cmds.append(cm)
            sched.append((side, slew, p))
    wd = _run(job, lines + _control(cmds), "pin")
    out = {}
    for n, (side, slew, p) in enumerate(sched):
        w = read_wave(wd / f"q{n:03d}.txt", ncols)
        iin, ivdd = w.cols[1], w.cols[2]
        res = {}
        for direction, a, b in (("rise", p.t0, p.t1), ("fall", p.t1, p.tstop)):
            q = integral(w.t, iin, a, b)
            cap = (-q if direction == "rise" else q) / vdd
            res[direction] = (cap, -vdd * integral(w.t, ivdd, a, b))
        out[(side, slew)] = res
    return out


# ---------- leakage ----------

def run_leak(job: Job, c: Corner) -> Dict:
    """Per full input state: leakage power (W) = VDD * DC current of the VDD source. Outputs
    carry only the smallest table load (no resistor: a pull would draw current through a
    driven output); a floating output settles where the cell's own leakage puts it."""
    vdd = c.vdd
    lines = _head(job, c, job.label)
    for k, _ in enumerate(job.inputs):
        lines.append(f"VI{k} in{k} 0 0")
    lines += _outputs_block(job, c, None, c.loads[0], {})
    cmds = []
    for n, state in enumerate(job.states):
        cmds.append([f"alter vi{job.inputs.index(pin)} {_fmt(vdd * v)}" for pin, v in state]
                    + ["op", f"wrdata l{n:03d}.txt i(vdd)"])
    wd = _run(job, lines + _control(cmds), "leak")
    out = {}
    for n, state in enumerate(job.states):
        rows = [r.split() for r in (wd / f"l{n:03d}.txt").read_text().splitlines() if r.strip()]
        try:
            i = float(rows[1][-1])
        except (IndexError, ValueError) as e:
            raise BenchError(f"{job.label}: unreadable operating point for {state}") from e
        out[state] = -i * vdd
    return out


def run_job(job: Job, c: Corner):
    if job.kind == "arc":
        for attempt in range(SETTLE_RETRIES + 1):
            try:
                return run_arc(replace(job, settle_scale=2.0 ** attempt), c)
            except NotSettled:
                if attempt == SETTLE_RETRIES:
                    raise
    if job.kind == "pin":
        return run_pin(job, c)
    if job.kind == "leak":
        return run_leak(job, c)
    raise BenchError(f"unknown job kind {job.kind}")
