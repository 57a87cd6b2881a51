"""ngspice test benches: one deck per job, one transient (or operating point) per table
point, all points of a job run in one ngspice process (models load once).

Stimulus: an ideal linear ramp on the toggled input. Its 0-100 % duration is
slew * slew_derate / (upper - lower threshold), so the input's measured 20-80 % time
divided by the derate equals the table's input transition (Liberty's slew_derate_from_library:
table value * derate = time between the slew thresholds; the kit's derate is 1).
Other inputs are DC. The output under test drives the table load capacitance. Each edge has
a window (input ramp + a settle time growing with the load) at whose end the output must be
within SETTLED (1 %) of VDD of its final level, otherwise the job reruns with longer windows:
an edge's energy is then all inside its own window (with 5 %, the slow corner's drive-1
outputs at 300 fF put up to 0.4x of an edge's energy into the other edge).

Measurements (all in SI units, from the waveforms that ngspice writes: threshold crossings on a
monotone cubic through the time points, other values between points linear, integrals by trapezoid):
  delay       input crossing its 50 % point -> output crossing its 50 % point (thresholds read
              from the kit Liberty), first output crossing in the expected direction after the
              input edge starts;
  transition  output lower->upper slew threshold time, divided by slew_derate;
  energy      internal energy of an output edge (Liberty internal_power: the energy of the
              transition less the switching energy of the external load, which the tools add
              from the net capacitance; energy_unit = cap unit * voltage unit^2). The cell's
              VSS pin goes through a 0 V source, so both rail charges are measured.
              Rail-mean energy of a window: the mean of the VDD-pin and VSS-pin energies,
              VDD * (Q_vdd + Q_vss) / 2, less half of VDD times the charge the cell passes to
              the load capacitor (0.5 * VDD * C_load * |dV|).
              Combinational arcs: the bench makes a full cycle (output edge, then back). The
              cycle's internal energy is the sum of the two windows' rail-mean energies, which
              equals the VDD energy of the cycle less C_load * VDD^2 (checked to 0.05 %:
              whatever charge the inputs and the load take on one edge they return on the
              other). It is split between the two edges in proportion to what each edge
              dissipates in the cell: the channel power sum(ids * vds) of every transistor
              (ngspice saves the PSP devices' ids and vds; conduction current only) integrated
              over the window, less the part of it that charges or discharges the load
              (load_dissipation: 0.5 * C_load * VDD^2 for a full swing, exact for a partial
              one; a share below zero would count as zero). So each entry is
              >= 0 whenever the cycle energy is (a cycle cannot give energy back to the
              supply), and rise + fall is the cycle energy exactly.
              Why not the energy at the pins of each window on its own: part of the charge
              that flows through a rail during an edge is displacement charge that the input's
              swing pushes through the gate, junction and overlap capacitances of the nodes it
              drives (the PMOS gate to VDD, a pass-gate's internal node to both rails) and that
              comes back on the opposite edge. It dissipates nothing in the cell but moves
              energy from one edge to the other. VDD alone (the former measurement) put
              -Cgp * VDD^2 on one edge and +Cgp * VDD^2 on the other: sw_einvn_cm_2 A->Z fall
              was -0.8 to -2.3 fJ and rise too large by as much. The rail mean cancels most of it
              but keeps VDD^2 * (Cn - Cp) / 2 of a node's capacitance to VSS and VDD: still
              -0.1 fJ on sw_mux2i_tg_1 A0->Y, whose input charges a pass-gate node. The
              channel dissipation contains no displacement term. It is not used as the energy
              itself because it includes energy that the input driver delivers (Miller charge,
              pass-gate current), which Liberty charges to the driver's net through this pin's
              capacitance; scaling the cycle energy by the shares removes that double count.
              On the kit's own sg13g2_einvn_2 A->Z and sg13g2_mux2_1 A0/A1->X this bench
              gives both edges within 16 % of the kit Liberty entries, most within 10 % (the
              kit splits the cycle about evenly too; the VDD-only split was off by 2-3x, or < 0).
              Three-state enable arcs: one edge, no partner edge in the tables; the entry is
              the rail-mean energy of the enable window, the weak pull's charge counted with
              the load's (> 2.5 fJ on every cell; the VDD-only energy of the edge was -0.5 fJ
              on sw_einv_tg_1 TE->Z fall, and carried the full charge of nodes that the
              disable discharges). The disable edge has its own internal energy (the
              other half of those nodes, the enable logic's short-circuit current): the
              rail-mean energy of the disable window with the pull off (the output keeps its
              level, so no charge leaves through it; with the pull the output's own capacitance
              discharges through the pin, charge the rails never gave), per input slew. Liberty has no output transition to hang it on, so it goes on the
              enable pin's own internal_power, on its disabling edge, with the side state
              as `when` (the enabling edge's energy is the output's three-state arc).
              External pulls run from their own sources, never from the cell's VDD source.
              Leakage in an edge window is not subtracted
              (at most ~2 nW over < 10 ns, 0.02 fJ: under 1 % of the smallest arc entry).
              Input-pin (passive) energy, when toggling an input switches no output: the input
              makes PASSIVE_WARMUP + 1 cycles (floating internal nodes leave their DC start
              values), and each edge gets half of the VDD energy of the last cycle less the
              leakage of the two states over their windows (leakage from operating points).
              The VDD charge of one such edge is mostly the displacement charge above (+-0.9 fJ
              on einvn A with the output off) and only the cycle's sum is dissipated, hence the
              even split. A cycle in which nothing switches dissipates almost nothing, and
              its measured value carries the charge-conservation error of the transient
              (reltol 1e-3 of the ~1 fJ displacement energy that each edge moves):
              entries down to about -0.002 fJ (-2e-6 pJ) are that noise;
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

from ..verify.sim import ITERATION_LIMITS, SimError, run_ngspice
from ..verify.sim import subckt_ports as sim_subckt_ports
from .errors import CharError
from .kitlib import Corner
from .logic import ArcState

R_WEAK = 100e3            # holds a floating output; ~20x the on-resistance of a drive-1 stack
R_OPEN = 1e12             # a pull switched off
DISABLE_FRACTION = 0.10
DISABLE_ENERGY_AFTER = 10e-9   # s: a disabling edge's energy is counted from the edge's start until this
                           # long after its input ramp ends (the Liberty header states it; verify.resim
                           # reads it there). The nodes the edge pushes past the rails relax for
                           # microseconds after it, by sub-threshold conduction: that tail (about 0.3 fJ
                           # on sw_einv_cm_4 TE at typ) is not counted (docs/unmet.md)
SETTLE_FIXED = 1.5e-9      # s after an input ramp before the next edge (internal nodes of the
                           # drive-4 mux2 at the slow corner need ~1 ns: with 0.4 ns its S->X
                           # rise after a fast edge was 6 % short, found by verify.resim) ...
SETTLE_PER_F = 60e3        # ... plus this times the load (s/F): 18 ns at 300 fF, 4.6 time
                           # constants of a drive-1 output at the slow corner (1 % of VDD left)
SETTLE_RETRIES = 3         # a job whose output has not settled reruns with windows x2 (up to x8)
T_START = 50e-12           # first edge starts here
SETTLED = 0.01             # at a window's end the output is within this fraction of VDD of its
                           # final level: the energy of the edge is all inside its own window
SETTLED_WEAK = 0.10        # a three-state output's start (held by the weak pull) is this near its rail
FAR = 1.0                  # s: the last PWL point, beyond any simulation end
AFTER_END = 1e-9           # s: an unused second edge starts this long after the simulation end
TSTEP_MIN, TSTEP_MAX = 2e-12, 10e-12
TSTEP_PER_F, TSTEP_PER_RAMP = 40.0, 0.003    # + 40 ps per pF of load, + 0.3 % of the input ramp
# The print step: ngspice's first step and, where no largest step is given, its largest. 2 ps
# at the smallest load and fastest input (fast output edges), growing with the load and the
# input ramp (slower output edges) up to 10 ps.
#
# Time points of an arc's (and an enable's) transients: ngspice's truncation-error control
# takes them where the waveforms need them, up to ARC_TMAX on the flat parts. Its charge
# tolerance is reltol * max(|q|, chgtol) / step; ngspice's default chgtol (1e-14 C) is larger
# than most node charges of these cells, so with it the control never cuts a step and only a
# largest step as small as the print step held the edges (which left 70-83 % of the time
# points after the output had settled). ARC_CHGTOL and ARC_TRTOL make the control work; ARC_TMAX
# bounds the flat parts. Measured against a reference run of the same bench with print step and
# largest step both 4x finer (docs/characterization-time.md): 3.2x fewer ngspice CPU-s on the
# arcs, delays within 0.15 %, transitions within 0.5 % (the print-step-only points were 3.6 % off
# on a 1 fF edge at the slowest input), energies within 0.8 %. Crossings are read on a monotone
# cubic through the accepted points (crossing()), as linear interpolation between points this
# far apart puts transitions 1-2 % off. The disable transients keep ngspice's defaults and the
# print step as largest step: a disable delay near zero (-8.5 ps) moves 2-3 % with the larger steps.
ARC_CHGTOL, ARC_TRTOL, ARC_TMAX = 1e-18, 0.25, 50e-12
DEFAULT_CHGTOL, DEFAULT_TRTOL = 1e-14, 7      # ngspice's own defaults, restated for the disable runs


def tstep(load: float, ramp: float = 0.0) -> float:
    return min(TSTEP_MAX, TSTEP_MIN + TSTEP_PER_F * load + TSTEP_PER_RAMP * ramp)


def arc_tran(step: float, stop: float) -> List[str]:
    """An arc's or enable's transient: time points by truncation-error control, up to ARC_TMAX."""
    return [f"option chgtol={ARC_CHGTOL:g} trtol={ARC_TRTOL:g}", f"tran {_fmt(step)} {_fmt(stop)} 0 {_fmt(ARC_TMAX)}"]


def print_step_tran(step: float, stop: float) -> List[str]:
    """A transient held to its print step (ngspice's default tolerances)."""
    return [f"option chgtol={DEFAULT_CHGTOL:g} trtol={DEFAULT_TRTOL:g}", f"tran {_fmt(step)} {_fmt(stop)}"]


class BenchError(CharError):
    """A bench could not be built or a waveform could not be measured."""


class NotSettled(BenchError):
    """An output had not reached its final level when the window ended."""


# ---------- netlist ports ----------

def subckt_ports(path, subckt: str) -> List[str]:
    """Port names of `.subckt <subckt> ...` in a SPICE file (the functional check's reader)."""
    try:
        return list(sim_subckt_ports(path, subckt))
    except SimError as e:
        raise BenchError(str(e)) from e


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
            nodes.append("vss")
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


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def mos_devices(path, subckt: str) -> List[str]:
    """ngspice names of the PSP transistors inside `.subckt <subckt>`, as instantiated from
    the bench (XDUT): '@n.xdut.<instance>.n<model>'. The kit's model subckts wrap one PSP
    device named N<model>. Flat cells only: an instance of anything else is an error."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as e:
        raise BenchError(f"cannot read netlist {path}: {e}") from e
    joined: List[str] = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, devs = False, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
        elif key.startswith(".ends"):
            inside = False
        elif inside and key[0] == "x":
            model = [w.lower() for w in words[1:] if "=" not in w]
            model = model[-1] if model else ""
            if model not in MOS_MODELS:
                raise BenchError(f"{path}: {words[0]} in {subckt} is a '{model}', not one of {MOS_MODELS}: "
                                 "the dissipation probe wants a flat transistor netlist")
            devs.append(f"@n.xdut.{key}.n{model}")
    if not devs:
        raise BenchError(f"{path}: no transistors found in .subckt {subckt}")
    return devs


def _dissipation_cmds(devs: Sequence[str]) -> List[str]:
    """ngspice commands (after a tran) that build vector pdiss = sum of ids * vds: the power the
    transistor channels dissipate (conduction current only, never a capacitive one)."""
    cmds = [f"let pdiss = {devs[0]}[ids] * {devs[0]}[vds]"]
    cmds += [f"let pdiss = pdiss + {d}[ids] * {d}[vds]" for d in devs[1:]]
    return cmds


# ---------- jobs ----------

@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    kind: str                               # 'arc' | 'pin' | 'leak' | 'zpin'
    netlist: str
    subckt: str
    ports: Tuple[str, ...]
    inputs: Tuple[str, ...]
    outputs: Tuple[str, ...]
    three_state: Tuple[str, ...]            # outputs that can float
    workdir: str
    arc: Optional[ArcState] = None
    pin: str = ""
    states: Tuple[Tuple[Tuple[str, int], ...], ...] = ()   # pin: side states; leak, zpin: full states
    passive: Tuple[Tuple[Tuple[str, int], ...], ...] = ()  # pin: side states that switch no output
    pull_up: Tuple[Tuple[str, ...], ...] = ()              # pin: per side state, the three-state
                                                            # outputs held at VDD (driven to 0 there)
    points: Tuple[Tuple[float, float], ...] = ()            # (slew s, load F)
    settle_scale: float = 1.0

    @property
    def label(self) -> str:
        if self.kind == "arc":
            return f"{self.cell} {self.corner} {self.arc.label}"
        if self.kind == "pin":
            return f"{self.cell} {self.corner} pin {self.pin}"
        if self.kind == "zpin":
            return f"{self.cell} {self.corner} floating output {self.pin}"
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


def _disable_energy_schedule(c: Corner, slew, direction: str) -> Point:
    r = c.ramp(slew, direction)
    tstop = T_START + r + DISABLE_ENERGY_AFTER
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
            ITERATION_LIMITS,
            f"VDD vdd 0 {c.vdd}",
            "VSS vss 0 0",                     # ammeter: the cell's VSS charge (energy measure)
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


def _hermite_slope(t, v, k) -> float:
    """dv/dt at point k of a monotone piecewise cubic through (t, v) (Fritsch-Butland: the
    weighted harmonic mean of the two neighbouring secants, 0 at a local extremum; one-sided at
    the ends). Monotone data give a monotone curve: no overshoot between points."""
    n = len(t)
    if k == 0 or k == n - 1:
        j = 1 if k == 0 else n - 1
        h = t[j] - t[j - 1]
        return (v[j] - v[j - 1]) / h if h > 0 else 0.0
    h0, h1 = t[k] - t[k - 1], t[k + 1] - t[k]
    if h0 <= 0 or h1 <= 0:
        return 0.0
    d0, d1 = (v[k] - v[k - 1]) / h0, (v[k + 1] - v[k]) / h1
    if d0 * d1 <= 0:
        return 0.0
    return 3 * (h0 + h1) / ((2 * h1 + h0) / d0 + (h1 + 2 * h0) / d1)


CROSSING_BISECTIONS = 50    # halvings of the interval: 2^-50 of a time step


def _cubic_crossing(t, v, k, level) -> float:
    """Where the monotone cubic through the points crosses `level` between t[k-1] and t[k]
    (v[k-1] and v[k] on either side of it), by bisection."""
    h = t[k] - t[k - 1]
    v0, v1 = v[k - 1] - level, v[k] - level
    m0, m1 = _hermite_slope(t, v, k - 1) * h, _hermite_slope(t, v, k) * h

    def f(x):
        return ((2 * x ** 3 - 3 * x ** 2 + 1) * v0 + (x ** 3 - 2 * x ** 2 + x) * m0
                + (3 * x ** 2 - 2 * x ** 3) * v1 + (x ** 3 - x ** 2) * m1)
    lo, hi, below = 0.0, 1.0, v0 < 0
    for _ in range(CROSSING_BISECTIONS):
        mid = 0.5 * (lo + hi)
        if (f(mid) < 0) == below:
            lo = mid
        else:
            hi = mid
    return t[k - 1] + h * 0.5 * (lo + hi)


def crossing(t, v, level, direction, after) -> Optional[float]:
    """First time after `after` where v crosses level going `direction` ('rise'/'fall'), on a
    monotone cubic through the points (the arcs' time points are up to ARC_TMAX apart on slow
    edges, where a straight line between two points misplaces the crossing)."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if direction == "rise" and a < 0 <= b or direction == "fall" and a > 0 >= b:
            x = t[k] if b == a else _cubic_crossing(t, v, k, level)
            return max(x, after)
    return None


def value_at(t, v, when) -> float:
    for k in range(1, len(t)):
        if t[k] >= when:
            if t[k] == t[k - 1]:
                return v[k]
            return v[k - 1] + (v[k] - v[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])
    return v[-1]


def integral(t, v, a, b) -> float:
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
        s += 0.5 * (v0 + v1) * (t1 - t0)
    return s



def rail_mean_energy(c: Corner, w: Wave, ivdd, ivss, t_start, t_end, vout, load,
                     pull: Optional[str] = None) -> float:
    """Rail-mean energy of the window [t_start, t_end] (see the module doc): the mean of the
    energies through the VDD and VSS pins, less half of VDD times the net charge the cell passes
    through its output to the bench -- the load capacitor and, on three-state benches, the weak
    pull ('vss': resistor to VSS; 'vdd': resistor from the separate pull source). That charge
    comes from VDD (sourced) or goes to VSS (sunk), and the mean counts VDD / 2 per coulomb."""
    vdd = c.vdd
    q_vdd = -integral(w.t, ivdd, t_start, t_end)      # charge the cell draws from VDD
    q_vss = integral(w.t, ivss, t_start, t_end)       # charge the cell returns to VSS
    q_out = load * (value_at(w.t, vout, t_end) - value_at(w.t, vout, t_start))
    if pull == "vss":
        q_out += integral(w.t, vout, t_start, t_end) / R_WEAK
    elif pull == "vdd":
        q_out -= integral(w.t, [vdd - v for v in vout], t_start, t_end) / R_WEAK
    return 0.5 * vdd * (q_vdd + q_vss - abs(q_out))


def apportion(e_cycle: float, d1: float, d2: float) -> Tuple[float, float]:
    """Split the cycle's internal energy between its two edges in proportion to what each edge
    dissipates in the cell (d1, d2: channel dissipation less the load's share; a value below
    zero counts as zero; two zeros split evenly)."""
    d1, d2 = max(d1, 0.0), max(d2, 0.0)
    if d1 + d2 <= 0.0:
        return 0.5 * e_cycle, 0.5 * e_cycle
    return e_cycle * d1 / (d1 + d2), e_cycle * d2 / (d1 + d2)


def _edge(c: Corner, w: Wave, vout, direction, t_in50, t_start, t_end, where, final=None):
    """delay and transition of one output edge, which must have settled by t_end to within
    SETTLED of its final level (`final`: the rail, unless a weak pull shifts it)."""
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
    target = (vdd if direction == "rise" else 0.0) if final is None else final
    v_end = value_at(w.t, vout, t_end)
    if abs(v_end - target) > SETTLED * vdd:
        raise NotSettled(f"{where}: output at {v_end:.3f} V, not settled to {target:.3f} V by "
                         f"{t_end * 1e9:.2f} ns; lengthen the window")
    return t_mid - t_in50, (t_b - t_a) / c.slew_derate


def _run(job: Job, deck_lines: List[str], name: str) -> Path:
    wd = Path(job.workdir)
    if wd.exists():
        shutil.rmtree(wd)          # never read a stale waveform
    wd.mkdir(parents=True)
    deck = wd / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n")
    try:
        run_ngspice(deck, wd)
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
    probes = f"v(in{k_in}) v(out{k_out}) i(vdd) i(vss)" + ("" if tri else " pdiss")
    ncols = 4 if tri else 5
    devs = [] if tri else mos_devices(job.netlist, job.subckt)
    diss = _dissipation_cmds(devs) if devs else []
    cmds, sched = [], []
    first = "rise" if start == 0 else "fall"
    for n, (slew, load) in enumerate(job.points):
        p = _schedule(c, slew, load, first, two_edges=not tri, scale=job.settle_scale)
        sched.append(("e", slew, load, p))
        cmds.append([f"alter @vi{k_in}[pwl] = [ {_pwl(p, vdd * start, vdd * (1 - start))} ]",
                     f"alter cl{k_out} {_fmt(load)}",
                     f"alter rt{k_out} {_fmt(R_WEAK)}" if tri else "",
                     *arc_tran(tstep(load, p.r1), p.tstop)] + diss +
                    [f"wrdata p{n:03d}.txt {probes}"])
    if tri:   # disable points: start driven, one edge back to the floating value, smallest load
        slews = sorted({s for s, _ in job.points})
        back = "rise" if a.z_value == 1 else "fall"
        for m, slew in enumerate(slews):
            p = _disable_schedule(c, slew, c.loads[0], back)
            sched.append(("d", slew, c.loads[0], p))
            cmds.append([f"alter @vi{k_in}[pwl] = [ {_pwl(p, vdd * (1 - a.z_value), vdd * a.z_value)} ]",
                         f"alter cl{k_out} {_fmt(c.loads[0])}",
                         f"alter rt{k_out} {_fmt(R_WEAK)}",
                         *print_step_tran(tstep(c.loads[0], p.r1), p.tstop),
                         f"wrdata d{m:03d}.txt {probes}"])
            # the same edge without the pull, for its energy: the output keeps its level, so no
            # charge leaves through it (with the pull, the output's own capacitance discharges
            # through the pin, charge the rails never gave: -8 fJ on a drive-4 einvn)
            # (its window: DISABLE_ENERGY_AFTER past the ramp, the same edge in the PWL)
            q = _disable_energy_schedule(c, slew, back)
            sched.append(("q", slew, c.loads[0], q))
            cmds.append([f"alter @vi{k_in}[pwl] = [ {_pwl(q, vdd * (1 - a.z_value), vdd * a.z_value)} ]",
                         f"alter rt{k_out} {_fmt(R_OPEN)}",
                         *print_step_tran(tstep(c.loads[0], q.r1), q.tstop),
                         f"wrdata q{m:03d}.txt {probes}"])
    cmds = [[x for x in cm if x] for cm in cmds]
    if devs:   # keep everything ngspice keeps by default, and the transistors' ids and vds
        cmds[0].insert(0, "save all " + " ".join(f"{d}[ids] {d}[vds]" for d in devs))
    wd = _run(job, lines + _control(cmds), "arc")
    pull = "vss" if a.driven == 1 else "vdd"        # three-state benches: where the weak pull goes
    out: Dict = {"enable": {}, "disable": {}, "disable_energy": {}} if tri else {}
    v_driven = None     # three-state: the driven level with the weak pull (a disable bench's start)
    for slew, load, p, w, where in _waves(wd, sched, "d", ncols, job.label):
        vout, ivdd, ivss = w.cols[1], w.cols[2], w.cols[3]
        back = "rise" if a.z_value == 1 else "fall"
        v_drv = value_at(w.t, vout, p.t0)
        want = vdd if a.driven == 1 else 0.0
        if abs(v_drv - want) > SETTLED_WEAK * vdd:
            raise BenchError(f"{where}: driven output at {v_drv:.3f} V, expected near {want} V")
        v_driven = v_drv
        direction = "fall" if a.driven == 1 else "rise"      # toward the pull rail
        level = v_drv - DISABLE_FRACTION * vdd if a.driven == 1 else v_drv + DISABLE_FRACTION * vdd
        tx = crossing(w.t, vout, level, direction, p.t0)
        if tx is None:
            raise BenchError(f"{where}: output never moved {DISABLE_FRACTION:.0%} of VDD after disable")
        out["disable"][slew] = tx - _in50(c, p.t0, p.r1, back)
    for slew, load, p, w, where in _waves(wd, sched, "q", ncols, job.label):
        # The disable edge's own energy: the enable logic switching back, and the driver's
        # short-circuit current while it turns off.
        out["disable_energy"][slew] = rail_mean_energy(c, w, w.cols[2], w.cols[3], p.t0, p.tstop, w.cols[1], load)
    for slew, load, p, w, where in _waves(wd, sched, "e", ncols, job.label):
        vout, ivdd, ivss = w.cols[1], w.cols[2], w.cols[3]
        if not tri:
            d1 = "rise" if a.sense == "positive_unate" else "fall"
            d2 = "fall" if d1 == "rise" else "rise"
            v0 = 0.0 if d1 == "rise" else vdd
            if abs(value_at(w.t, vout, p.t0) - v0) > SETTLED * vdd:
                raise BenchError(f"{where}: output does not start at {v0} V")
            r1 = _edge(c, w, vout, d1, _in50(c, p.t0, p.r1, first), p.t0, p.t1, where)
            second = "fall" if first == "rise" else "rise"
            r2 = _edge(c, w, vout, d2, _in50(c, p.t1, p.r2, second), p.t1, p.tstop, where)
            pdiss = w.cols[4]
            e_cycle, dis = 0.0, []
            for t_a, t_b in ((p.t0, p.t1), (p.t1, p.tstop)):
                e_cycle += rail_mean_energy(c, w, ivdd, ivss, t_a, t_b, vout, load)
                dis.append(integral(w.t, pdiss, t_a, t_b)
                           - load_dissipation(vdd, load, value_at(w.t, vout, t_a), value_at(w.t, vout, t_b)))
            e1, e2 = apportion(e_cycle, *dis)
            out[(slew, load)] = {d1: r1 + (e1,), d2: r2 + (e2,)}
        else:
            d = "rise" if a.driven == 1 else "fall"
            v0 = 0.0 if d == "rise" else vdd
            if abs(value_at(w.t, vout, p.t0) - v0) > SETTLED_WEAK * vdd:
                raise BenchError(f"{where}: floating output does not start at {v0} V")
            out["enable"][(slew, load)] = _edge(c, w, vout, d, _in50(c, p.t0, p.r1, first), p.t0,
                                                p.tstop, where, final=v_driven) + \
                (rail_mean_energy(c, w, ivdd, ivss, p.t0, p.tstop, vout, load, pull),)
    return out


def _waves(wd: Path, sched, want: str, ncols: int, label: str):
    """(slew, load, point, waveform, where) of the `want` points of an arc bench's schedule:
    enable or combinational points ('e') wrote p000.txt, p001.txt ..., disable points ('d')
    d000.txt ..., the disable edges without the pull ('q') q000.txt ..."""
    n = {"e": 0, "d": 0, "q": 0}
    for kind, slew, load, p in sched:
        name = f"{'p' if kind == 'e' else kind}{n[kind]:03d}.txt"
        n[kind] += 1
        if kind == want:
            where = f"{label} slew={slew * 1e9:.4g}ns" + (f" load={load * 1e15:.4g}fF" if kind == "e" else f" {kind} disable")
            yield slew, load, p, read_wave(wd / name, ncols), where


def load_dissipation(vdd: float, load: float, v_start: float, v_end: float) -> float:
    """Energy the cell's channels dissipate moving the load capacitor from v_start to v_end:
    charging from VDD, C * VDD * dV less what the capacitor stores; discharging to VSS, what
    it gave up. (0.5 * C * VDD^2 for a full swing either way; exact for a partial one.)"""
    if v_end >= v_start:
        return load * (vdd * (v_end - v_start) - 0.5 * (v_end ** 2 - v_start ** 2))
    return 0.5 * load * (v_start ** 2 - v_end ** 2)


# ---------- input pin jobs (capacitance, passive energy) ----------

CAP_SLEW_INDEX = 1   # input capacitance is measured at this table slew (0.0966 ns in the kit grid)


PASSIVE_WARMUP = 1   # input cycles before the measured one on a passive-energy bench
PASSIVE_RESOLUTION = 2e-18   # J: a passive entry this close to zero is the transient's charge noise
                             # (reltol 1e-3 of the ~1 fJ of displacement energy an edge moves)


def _pwl_cycles(p: Point, v0, v1, n: int) -> str:
    """n input cycles (rise at t0, fall at t1, the next rise at tstop, ...), period tstop - t0."""
    per = p.tstop - p.t0
    pts = [(0.0, v0)]
    for k in range(n):
        o = k * per
        pts += [(p.t0 + o, v0), (p.t0 + p.r1 + o, v1), (p.t1 + o, v1), (p.t1 + p.r2 + o, v0)]
    pts.append((pts[-1][0] + FAR, v0))
    times = [float(_fmt(t)) for t, _ in pts]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"PWL time points not increasing: {times}")
    return " ".join(f"{_fmt(t)} {_fmt(v)}" for t, v in pts)


def passive_energy(c: Corner, w: Wave, ivdd, p: Point, cycle: int, leak_low: float, leak_high: float):
    """(rise, fall) internal energy of a passive input toggle (see the module doc): half of the
    VDD energy of input cycle `cycle` (0 = the first), less the leakage of the input-high state
    over the rise window and of the input-low state over the fall window, to each edge."""
    o = cycle * (p.tstop - p.t0)
    rise_a, rise_b, fall_b = p.t0 + o, p.t1 + o, p.tstop + o
    e = -c.vdd * integral(w.t, ivdd, rise_a, fall_b)
    e -= leak_high * (rise_b - rise_a) + leak_low * (fall_b - rise_b)
    return 0.5 * e, 0.5 * e


def run_pin(job: Job, c: Corner) -> Dict:
    """Per (side state, slew): {'rise': (cap F, energy J or None), 'fall': (...)} for input
    job.pin. Every side state is simulated at the capacitance slew (c.slews[CAP_SLEW_INDEX]);
    the passive states (no output switches) also at every table slew, for their energy. The
    capacitance is measured on the first input cycle; on a passive state the input then toggles
    again (PASSIVE_WARMUP + 1 cycles in all) and the energy is measured on the last cycle, once
    floating internal nodes have left the values of the DC start; an operating point with the
    input high gives that state's leakage."""
    k_in = job.inputs.index(job.pin)
    vdd = c.vdd
    load = c.loads[0]
    ncyc = PASSIVE_WARMUP + 1
    lines = _head(job, c, job.label)
    for k, pin in enumerate(job.inputs):
        if k != k_in:
            lines.append(f"VI{k} in{k} 0 0")
    p0 = _schedule(c, job.points[0][0], load, "rise", scale=job.settle_scale)
    lines.append(f"VI{k_in} in{k_in} 0 pwl({_pwl_cycles(p0, 0.0, vdd, ncyc)})")
    rails = {k: "0" for k, o in enumerate(job.outputs) if o in job.three_state}
    lines += _outputs_block(job, c, None, load, rails)
    # A three-state output is held at the rail opposite the value the toggled pin lets it be
    # driven to (the Liberty's stated three-state hold), so an enable edge swings it as in use:
    # RT to VSS or RU to the pull source, the other one open.
    lines += [f"RU{k} out{k} vpull {_fmt(R_OPEN)}" for k in rails]
    probes = f"v(in{k_in}) i(vi{k_in}) i(vdd)"
    ncols = 3
    cmds, sched = [], []
    cap_slew = c.slews[CAP_SLEW_INDEX]
    for side in job.states:
        passive = side in job.passive
        for slew in (sorted({s for s, _ in job.points}) if passive else [cap_slew]):
            p = _schedule(c, slew, load, "rise", scale=job.settle_scale)
            n = len(sched)
            cm = [f"alter vi{job.inputs.index(pin)} {_fmt(vdd * v)}" for pin, v in side]
            ups = dict(zip(job.states, job.pull_up)).get(side, ())
            for k in rails:
                up = job.outputs[k] in ups
                cm += [f"alter rt{k} {_fmt(R_OPEN if up else R_WEAK)}", f"alter ru{k} {_fmt(R_WEAK if up else R_OPEN)}"]
            if passive:      # the input-high operating point: leakage of that state
                cm += [f"alter @vi{k_in}[pwl] = [ {_pwl_cycles(p, vdd, vdd, ncyc)} ]", "op",
                       f"wrdata h{n:03d}.txt i(vdd)"]
            tstop = p.tstop + (ncyc - 1) * (p.tstop - p.t0) if passive else p.tstop
            cm += [f"alter @vi{k_in}[pwl] = [ {_pwl_cycles(p, 0.0, vdd, ncyc)} ]",
                   f"tran {_fmt(tstep(load, p.r1))} {_fmt(tstop)}",
                   f"wrdata q{n:03d}.txt {probes}"]
            cmds.append(cm)
            sched.append((side, slew, p, passive))
    wd = _run(job, lines + _control(cmds), "pin")
    out = {}
    for n, (side, slew, p, passive) in enumerate(sched):
        w = read_wave(wd / f"q{n:03d}.txt", ncols)
        iin, ivdd = w.cols[1], w.cols[2]
        energy = {"rise": None, "fall": None}
        if passive:
            leak_low = -vdd * ivdd[0]                  # the transient starts at its operating point
            leak_high = -vdd * _op_value(wd / f"h{n:03d}.txt", job.label)
            energy["rise"], energy["fall"] = passive_energy(c, w, ivdd, p, ncyc - 1, leak_low, leak_high)
        res = {}
        for direction, a, b in (("rise", p.t0, p.t1), ("fall", p.t1, p.tstop)):
            q = integral(w.t, iin, a, b)
            cap = (-q if direction == "rise" else q) / vdd
            res[direction] = (cap, energy[direction])
        out[(side, slew)] = res
    return out


def run_zpin(job: Job, c: Corner) -> Dict:
    """Capacitance of three-state output job.pin while it floats: per floating input state
    (job.states), {'rise': F, 'fall': F}, the charge that a source ramping the output up (and
    back down) by VDD at the capacitance slew delivers, divided by VDD -- the load a disabled
    driver puts on its bus. Other outputs carry the smallest table load."""
    k_out = job.outputs.index(job.pin)
    vdd = c.vdd
    lines = _head(job, c, job.label)
    for k, _ in enumerate(job.inputs):
        lines.append(f"VI{k} in{k} 0 0")
    lines += [f"CL{k} out{k} 0 {_fmt(c.loads[0])}" for k, _ in enumerate(job.outputs) if k != k_out]
    p = _schedule(c, c.slews[CAP_SLEW_INDEX], c.loads[0], "rise", scale=job.settle_scale)
    lines.append(f"VZ out{k_out} 0 pwl({_pwl(p, 0.0, vdd)})")
    cmds = [[f"alter vi{job.inputs.index(pin)} {_fmt(vdd * v)}" for pin, v in state]
            + [f"tran {_fmt(tstep(c.loads[0], p.r1))} {_fmt(p.tstop)}", f"wrdata z{n:03d}.txt v(out{k_out}) i(vz)"]
            for n, state in enumerate(job.states)]
    wd = _run(job, lines + _control(cmds), "zpin")
    out = {}
    for n, state in enumerate(job.states):
        w = read_wave(wd / f"z{n:03d}.txt", 2)
        iz = w.cols[1]
        out[state] = {"rise": -integral(w.t, iz, p.t0, p.t1) / vdd, "fall": integral(w.t, iz, p.t1, p.tstop) / vdd}
    return out


def _op_value(path: Path, label: str) -> float:
    rows = [r.split() for r in path.read_text().splitlines() if r.strip()]
    try:
        return float(rows[1][-1])
    except (IndexError, ValueError) as e:
        raise BenchError(f"{label}: unreadable operating point in {path.name}") from e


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
    if job.kind == "zpin":
        return run_zpin(job, c)
    raise BenchError(f"unknown job kind {job.kind}")
