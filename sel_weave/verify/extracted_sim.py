"""Post-layout functional check: the extracted netlist against the behavioural Verilog model.

One stimulus sequence per cell walks every directed single-input transition between input
vectors (an Euler circuit of the input hypercube, both directions of every edge, which also
visits every vector). The same sequence drives

* the extracted netlist (pex.extract) in an ngspice transient at a corner, with a load
  capacitance on every output and, in two copies of the cell, a weak pull to VSS and to VDD;
  the settled output at the end of each step is 0/1 if both copies agree, 'z' if it follows
  the pull, 'x' otherwise;
* the behavioural Verilog model in iverilog/vvp, which prints each output (0/1/z/x) per step.

The expected values come only from the Verilog simulation; any step where the two differ is
a mismatch naming the step, the vector and both values. Levels are classed by sim.classify
(the schematic check's). No run is limited in seconds: the transient states ngspice's
iteration limits and stops after a bounded number of time points (MAX_POINTS_PER_TMAX).
"""
import shutil
import subprocess
import time
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

from .. import SelWeaveError
from .pex import extract
from .sim import CORNERS, ITERATION_LIMITS, cell_ports, classify, run_ngspice

REPO = Path(__file__).resolve().parents[2]
DEFAULT_BUILD = REPO / "build" / "extracted_sim"

STEP_NS = 4.0          # one input vector per step
EDGE_PS = 50.0         # input rise/fall time
SAMPLE_BEFORE_NS = 0.1  # sample this long before the end of a step
TSTEP_PS = 10.0
C_LOAD = "5f"
R_PULL = "50k"         # weak: a driven output ignores it, a floating one follows it
PULLS = ("lo", "hi")
# The transient's time points are bounded by count: tstop/TSTEP is the least it takes (the
# largest step is TSTEP); a good run takes about 2 % more (edges, breakpoints). A run that
# keeps cutting its step stops at this multiple and is reported, never waited out.
MAX_POINTS_PER_TMAX = 2
STOP_MARK = "condition met: stop"   # ngspice's log line when `stop after` ends the run


class ExtractedSimError(SelWeaveError):
    """A tool failed, or the extracted netlist disagrees with the Verilog model."""


# ---------------------------------------------------------------- stimulus

def stimulus(inputs: Sequence[str]) -> List[Dict[str, int]]:
    """Vectors, one per step: an Euler circuit over the directed single-bit transitions of
    the n-cube from all-zeros, so every input toggles 0->1 and 1->0 under every combination
    of the other inputs, and every vector is visited. n*2^n + 1 steps."""
    n = len(inputs)
    if n == 0:
        return [{}]
    unused = {v: list(range(n)) for v in range(2 ** n)}   # bits still to flip from v
    stack, path = [0], []
    while stack:                                           # Hierholzer
        v = stack[-1]
        if unused[v]:
            bit = unused[v].pop(0)
            stack.append(v ^ (1 << (n - 1 - bit)))
        else:
            path.append(stack.pop())
    path.reverse()
    return [{p: (v >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)} for v in path]


def transitions_covered(seq: List[Dict[str, int]]):
    """Set of (input, from_vector_of_others, direction) covered by consecutive steps."""
    out = set()
    for a, b in zip(seq, seq[1:]):
        diff = [k for k in a if a[k] != b[k]]
        if len(diff) == 1:
            k = diff[0]
            out.add((k, tuple(sorted((p, v) for p, v in a.items() if p != k)), b[k]))
    return out


# ---------------------------------------------------------------- Verilog side

def model_source(spec, workdir: Path) -> Path:
    """A tiny behavioural module named after the cell, from spec.function.verilog."""
    circuit, func = spec.circuit, spec.function
    if len(circuit.outputs) != 1:
        raise ExtractedSimError(f"{circuit.name}: the generated model handles one output; "
                                f"pass verilog_model= for {circuit.outputs}")
    ports = ", ".join(circuit.outputs + circuit.inputs)
    text = (f"// generated from {circuit.name} spec.function.verilog for the extracted-sim check\n"
            f"module {circuit.name} ({ports});\n"
            f"  output {', '.join(circuit.outputs)};\n"
            f"  input {', '.join(circuit.inputs)};\n"
            f"  assign {circuit.outputs[0]} = {func.verilog};\n"
            f"endmodule\n")
    path = Path(workdir) / f"{circuit.name}_model.v"
    path.write_text(text)
    return path


def _testbench(circuit, seq, step_ns=STEP_NS) -> str:
    ins, outs = circuit.inputs, circuit.outputs
    lines = ["`timescale 1ns/1ps", f"module tb_{circuit.name};",
             f"  reg {', '.join(ins)};" if ins else "",
             f"  wire {', '.join(outs)};",
             f"  {circuit.name} dut (" + ", ".join(f".{p}({p})" for p in outs + ins) + ");",
             "  initial begin"]
    half = step_ns / 2
    for k, vec in enumerate(seq):
        lines.append("    " + " ".join(f"{p} = 1'b{vec[p]};" for p in ins))
        lines.append(f"    #{half:g};")
        fmt = " ".join(f"{o}=%b" for o in outs)
        lines.append(f'    $display("STEP {k} {fmt}", {", ".join(outs)});')
        lines.append(f"    #{half:g};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(l for l in lines if l != "")


def run_verilog(spec, seq, workdir: Path, verilog_model: Optional[Path] = None) -> List[Dict[str, object]]:
    """Simulate seq on the behavioural model; per step, output -> 0/1/'z'/'x'."""
    circuit = spec.circuit
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    model = Path(verilog_model).resolve() if verilog_model else model_source(spec, workdir)
    if not model.is_file():
        raise ExtractedSimError(f"Verilog model {model} does not exist")
    tb = workdir / f"tb_{circuit.name}.v"
    tb.write_text(_testbench(circuit, seq))
    exe_iv, exe_vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not exe_iv or not exe_vvp:
        raise ExtractedSimError("iverilog/vvp are not on PATH")
    vvp_out = workdir / f"tb_{circuit.name}.vvp"
    if vvp_out.exists():
        vvp_out.unlink()
    # No limit in seconds: the testbench is a straight sequence of len(seq) steps and $finish.
    comp = subprocess.run([exe_iv, "-g2005", "-s", f"tb_{circuit.name}", "-o", str(vvp_out),
                           str(tb), str(model)], cwd=workdir, capture_output=True, text=True)
    if comp.returncode != 0:
        raise ExtractedSimError(f"iverilog failed on {tb} + {model}:\n{comp.stdout}{comp.stderr}")
    run = subprocess.run([exe_vvp, "-n", str(vvp_out)], cwd=workdir, capture_output=True,
                         text=True)
    if run.returncode != 0:
        raise ExtractedSimError(f"vvp failed on {vvp_out}:\n{run.stdout}{run.stderr}")
    (workdir / "verilog.log").write_text(run.stdout)
    steps: Dict[int, Dict[str, object]] = {}
    for line in run.stdout.splitlines():
        tok = line.split()
        if not tok or tok[0] != "STEP":
            continue
        vals = {}
        for t in tok[2:]:
            o, v = t.split("=", 1)
            vals[o] = int(v) if v in ("0", "1") else v.lower()
        steps[int(tok[1])] = vals
    if sorted(steps) != list(range(len(seq))) or any(set(v) != set(circuit.outputs)
                                                     for v in steps.values()):
        raise ExtractedSimError(f"{circuit.name}: Verilog simulation printed {len(steps)} of "
                                f"{len(seq)} steps; see {workdir / 'verilog.log'}")
    return [steps[k] for k in range(len(seq))]


# ---------------------------------------------------------------- SPICE side

def _pwl(values: List[int], vdd: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        t0 = k * STEP_NS * 1e-9
        pts.append((t0, values[k - 1] * vdd))
        pts.append((t0 + EDGE_PS * 1e-12, values[k] * vdd))
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def _node(out: str, pull: str) -> str:
    return f"o_{out.lower()}_{pull}"


def max_points(tstop: float) -> int:
    """The most time points the transient may take (ngspice `stop after`)."""
    return int(MAX_POINTS_PER_TMAX * round(tstop / (TSTEP_PS * 1e-12)))


def _deck(circuit, netlist: Path, seq, corner: str) -> Tuple[str, List[str], float, float]:
    section, vdd, temp = CORNERS[corner]
    ports = cell_ports(circuit, netlist)   # SimError (a SelWeaveError) if they differ
    tstop = len(seq) * STEP_NS * 1e-9
    lines = [f"* extracted-netlist transient of {circuit.name}, corner {corner}",
             f".lib cornerMOSlv.lib {section}",
             f".include {netlist.resolve()}",
             f".temp {temp}",
             ITERATION_LIMITS,
             f"VDD vdd 0 {vdd}"]
    for p in circuit.inputs:
        lines.append(f"V_{p} in_{p.lower()} 0 {_pwl([v[p] for v in seq], vdd)}")
    probes = []
    for pull in PULLS:
        conn = {"VDD": "vdd", "VSS": "0"}
        conn.update({p: f"in_{p.lower()}" for p in circuit.inputs})
        conn.update({o: _node(o, pull) for o in circuit.outputs})
        # X line in the extracted header's own port order.
        lines.append(f"X_{pull} " + " ".join(conn[p] for p in ports) + f" {circuit.name}")
        for o in circuit.outputs:
            n = _node(o, pull)
            lines.append(f"C_{o}_{pull} {n} 0 {C_LOAD}")
            lines.append(f"R_{o}_{pull} {n} {'0' if pull == 'lo' else 'vdd'} {R_PULL}")
            probes.append(n)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"stop after {max_points(tstop)}",
              f"tran {TSTEP_PS:g}p {tstop:.6e} 0 {TSTEP_PS:g}p",
              "wrdata waves.txt " + " ".join(f"v({p})" for p in probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, vdd, tstop


def _read_waves(path: Path):
    rows = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if len(rows) < 3:
        raise ExtractedSimError(f"{path}: no transient data")
    names = [n.lower() for n in rows[0]]
    data = [[float(x) for x in r] for r in rows[1:] if len(r) == len(names)]
    cols = {n: [r[i] for r in data] for i, n in enumerate(names)}
    return cols[names[0]], cols


def _at(times, vals, t):
    i = bisect_left(times, t)
    if i <= 0:
        return vals[0]
    if i >= len(times):
        return vals[-1]
    t0, t1 = times[i - 1], times[i]
    return vals[i - 1] + (vals[i] - vals[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else vals[i]


def run_spice(spec, netlist: Path, seq, corner: str, workdir: Path):
    """Per step: (observed output -> 0/1/'z'/'x', volts output -> (pull-down V, pull-up V))."""
    if corner not in CORNERS:
        raise ExtractedSimError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    circuit = spec.circuit
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text, probes, vdd, tstop = _deck(circuit, Path(netlist), seq, corner)
    deck = workdir / f"tran_{corner}.sp"
    deck.write_text(text)
    waves = workdir / "waves.txt"
    if waves.exists():
        waves.unlink()
    log = run_ngspice(deck, workdir)
    if STOP_MARK in log.read_text(errors="replace"):
        raise ExtractedSimError(f"{circuit.name} ({corner}): transient reached its bound of "
                                f"{max_points(tstop)} time points before {tstop:.3e} s; see {log}")
    if not waves.exists():
        raise ExtractedSimError(f"{circuit.name} ({corner}): ngspice wrote no waveforms; see {log}")
    times, cols = _read_waves(waves)
    if times[-1] < tstop * 0.999:
        raise ExtractedSimError(f"{circuit.name} ({corner}): transient stopped at {times[-1]:.3e} s "
                                f"of {tstop:.3e} s; see {log}")
    obs, volts = [], []
    for k in range(len(seq)):
        t = ((k + 1) * STEP_NS - SAMPLE_BEFORE_NS) * 1e-9
        o_step, v_step = {}, {}
        for o in circuit.outputs:
            v_lo = _at(times, cols[f"v({_node(o, 'lo')})"], t)
            v_hi = _at(times, cols[f"v({_node(o, 'hi')})"], t)
            o_step[o] = classify(v_lo, v_hi, vdd)
            v_step[o] = (v_lo, v_hi)
        obs.append(o_step)
        volts.append(v_step)
    return obs, volts


# ---------------------------------------------------------------- comparison

@dataclass
class Step:
    index: int
    vector: Dict[str, int]
    expected: Dict[str, object]     # from the Verilog model
    observed: Dict[str, object]     # from the extracted netlist
    volts: Dict[str, Tuple[float, float]]

    @property
    def ok(self):
        return self.expected == self.observed

    def describe(self):
        vec = " ".join(f"{k}={v}" for k, v in self.vector.items())
        outs = ", ".join(f"{o}: verilog {self.expected[o]} extracted {self.observed[o]} "
                         f"(V={self.volts[o][0]:.3f}/{self.volts[o][1]:.3f} pull down/up)"
                         for o in self.expected)
        return f"step {self.index} [{vec}] {outs}"


@dataclass
class Comparison:
    cell: str
    corner: str
    netlist: Path
    steps: List[Step]
    seconds: float = 0.0
    mismatches: List[Step] = field(default_factory=list)

    @property
    def ok(self):
        return not self.mismatches

    def describe(self, limit=12):
        head = f"{self.cell} ({self.corner}, {self.netlist}): "
        if self.ok:
            return head + f"{len(self.steps)} steps agree"
        return (head + f"{len(self.mismatches)}/{len(self.steps)} steps differ from the Verilog model:\n  "
                + "\n  ".join(s.describe() for s in self.mismatches[:limit]))


def compare(spec, netlist: Path, corner="tt", workdir=None, verilog_model=None) -> Comparison:
    """Run the same stimulus through the extracted netlist and the Verilog model; compare."""
    t0 = time.monotonic()
    circuit = spec.circuit
    workdir = Path(workdir) if workdir else DEFAULT_BUILD / circuit.name / corner
    seq = stimulus(circuit.inputs)
    expected = run_verilog(spec, seq, workdir / "verilog", verilog_model)
    observed, volts = run_spice(spec, netlist, seq, corner, workdir / "spice")
    steps = [Step(k, seq[k], expected[k], observed[k], volts[k]) for k in range(len(seq))]
    return Comparison(circuit.name, corner, Path(netlist), steps, time.monotonic() - t0,
                      [s for s in steps if not s.ok])


def check_cell(name: str, gds=None, corners=("tt", "ss"), workdir=None,
               verilog_model=None) -> List[Comparison]:
    """Extract name (from gds, default build_cell(name)) and compare at each corner.
    Raises ExtractedSimError naming every mismatching step."""
    from ..cells import describe
    spec = describe(name)
    if gds is None:
        from ..build import build_cell
        gds = build_cell(name).gds
    workdir = Path(workdir) if workdir else DEFAULT_BUILD / name
    netlist = extract(name, gds, workdir / "pex", circuit=spec.circuit)
    results = [compare(spec, netlist, c, workdir / c, verilog_model) for c in corners]
    bad = [r for r in results if not r.ok]
    if bad:
        raise ExtractedSimError("\n".join(r.describe() for r in bad))
    return results
