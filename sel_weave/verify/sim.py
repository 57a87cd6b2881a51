"""Functional check of a cell's SPICE netlist in ngspice, every input vector at DC.

All vectors go into one deck as separate copies of the cell (inputs tied to VDD/VSS),
so a cell costs one ngspice run and one operating point. Each vector is simulated twice,
with a weak load (R_LOAD) to VSS and to VDD: a driven output ignores the load, a
three-state ('z') output follows it both ways.

The netlist is the cell's Hdl21 SPICE by default, or any SPICE file that defines the
cell's subckt (functional_check(netlist=...)), connected by its own port order. The level
classing here (HI/LO, classify) is also the extracted-netlist check's (extracted_sim).
No run is limited in seconds: every deck states ngspice's iteration limits, so a run that
cannot converge stops with an error by count.
"""
import itertools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Tuple

from .. import SelWeaveError
from ..netlist import write_views

CORNERS = {  # corner -> (model section, VDD, temperature)
    "tt": ("mos_tt", 1.20, 25.0),
    "ss": ("mos_ss", 1.08, 125.0),
}
R_LOAD = "100k"
LOADS = ("lo", "hi")          # weak pull to VSS, then to VDD
HI, LO = 0.8, 0.2             # fractions of VDD for a logic 1 / 0
# ngspice's own defaults, stated in every deck: Newton iterations for the operating point
# (itl1), for each gmin/source step and DC sweep point (itl2), and per transient time point
# (itl4) before the step is cut; ngspice raises any of them below 100 to 100. A run that
# cannot converge ends with an error ("no convergence", "timestep too small").
ITERATION_LIMITS = ".options itl1=100 itl2=50 itl4=10"

REPO = Path(__file__).resolve().parents[2]
DEFAULT_BUILD = REPO / "build" / "sim"


class SimError(SelWeaveError):
    """ngspice failed, or the cell does not implement its function."""


@dataclass
class VectorResult:
    vector: Dict[str, int]
    expected: Dict[str, object]                 # output -> 0 / 1 / 'z'
    observed: Dict[str, object]                 # output -> 0 / 1 / 'z' / 'x'
    volts: Dict[str, Tuple[float, float]] = field(default_factory=dict)  # (pull-down, pull-up)

    @property
    def ok(self) -> bool:
        return self.observed == self.expected

    def describe(self) -> str:
        vec = " ".join(f"{k}={v}" for k, v in self.vector.items())
        outs = ", ".join(f"{o}: expected {self.expected[o]} got {self.observed[o]} "
                         f"(V={self.volts[o][0]:.3f}/{self.volts[o][1]:.3f} with pull down/up)"
                         for o in self.expected)
        return f"[{vec}] {outs}"


def _pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimError(f"{kit} does not exist")
    return Path(root)


def level(v: float, vdd: float) -> Optional[int]:
    """1 above HI*vdd, 0 below LO*vdd, None between (not a logic level)."""
    if v > HI * vdd:
        return 1
    if v < LO * vdd:
        return 0
    return None


def classify(v_lo: float, v_hi: float, vdd: float):
    """One output seen with a weak pull to VSS (v_lo) and to VDD (v_hi): 0/1 if both
    agree, 'z' if it follows the pull, 'x' otherwise."""
    a, b = level(v_lo, vdd), level(v_hi, vdd)
    if a is not None and a == b:
        return a
    if a == 0 and b == 1:
        return "z"
    return "x"   # mid-rail or moves against the pull: neither driven nor floating


def subckt_ports(netlist, name: str) -> Tuple[str, ...]:
    """Port names of `.subckt <name> ...` in a SPICE file (continuation lines joined)."""
    path = Path(netlist)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise SimError(f"cannot read netlist {path}: {e}") from e
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, flags=re.M | re.I)
    if not m:
        raise SimError(f"{path}: no .subckt {name}")
    return tuple(m.group(1).split())


def vectors(inputs) -> List[Dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def _node(i, load, out_idx):
    return f"o_{i}_{load}_{out_idx}"   # lower case: ngspice folds node names


def cell_ports(circuit, netlist: Path) -> Tuple[str, ...]:
    """The subckt's ports in the netlist's order; they must be exactly the circuit's pins."""
    ports = subckt_ports(netlist, circuit.name)
    if sorted(ports) != sorted(circuit.pins):
        raise SimError(f"{netlist}: ports {ports} of {circuit.name} do not match pins {circuit.pins}")
    return ports


def _deck(circuit, netlist: Path, vecs, corner):
    section, vdd, temp = CORNERS[corner]
    ports = cell_ports(circuit, netlist)
    lines = [f"* functional check of {circuit.name}, corner {corner}",
             f".lib cornerMOSlv.lib {section}",
             f".include {netlist.resolve()}",
             f".temp {temp}",
             ITERATION_LIMITS,
             f"VDD vdd 0 {vdd}"]
    probes = []
    for i, vec in enumerate(vecs):
        for load in LOADS:
            conn = {"VDD": "vdd", "VSS": "0"}
            conn.update({p: "vdd" if vec[p] else "0" for p in circuit.inputs})
            conn.update({o: _node(i, load, k) for k, o in enumerate(circuit.outputs)})
            # The X line in the netlist's own port order.
            lines.append(f"X_{i}_{load} " + " ".join(conn[p] for p in ports) + f" {circuit.name}")
            for k in range(len(circuit.outputs)):
                o = _node(i, load, k)
                lines.append(f"R_{i}_{load}_{k} {o} {'0' if load == 'lo' else 'vdd'} {R_LOAD}")
                probes.append(o)
    lines += [".control", "op", "set wr_singlescale", "set wr_vecnames",
              "wrdata results.txt " + " ".join(f"v({p})" for p in probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, vdd


def _parse(path: Path) -> Dict[str, float]:
    rows = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if len(rows) < 2 or len(rows[0]) != len(rows[1]):
        raise SimError(f"{path}: unexpected wrdata output")
    return {name.lower(): float(val) for name, val in zip(rows[0], rows[1])}


NGSPICE_THREADS = 1


def run_ngspice(deck: Path, workdir: Path) -> Path:
    """Run ngspice in batch in workdir with the kit's .spiceinit; return the log path.
    No limit in seconds: the deck bounds the run by its iteration limits (ITERATION_LIMITS)."""
    root = _pdk_root()
    exe = shutil.which("ngspice")
    if not exe:
        raise SimError("ngspice is not on PATH")
    # ngspice (built with OpenMP) calls omp_set_num_threads itself, 2 unless `num_threads` is
    # set, so OMP_NUM_THREADS is ignored. Two spinning threads per run, with one run per core,
    # made every run 20-50x slower (8 runs of a 4 s deck took 200 s each): one thread per run.
    kit = (root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (workdir / ".spiceinit").write_text(f"set num_threads={NGSPICE_THREADS}\n" + kit)
    # The machine defaults PDK to sky130A; the .spiceinit resolves OSDI models from PDK/PDK_ROOT.
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root))
    log = workdir / (deck.stem + ".log")
    with open(log, "w") as f:
        proc = subprocess.run([exe, "-b", deck.name], cwd=workdir, env=env, stdout=f,
                              stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise SimError(f"ngspice exited {proc.returncode} on {deck}; see {log}:\n{_tail(log)}")
    return log


def _tail(log: Path, n=15):
    return "\n".join(log.read_text(errors="replace").splitlines()[-n:])


def functional_check(spec, corner="tt", workdir=None, netlist=None) -> List[VectorResult]:
    """Simulate every input vector of spec.circuit at DC; one VectorResult per vector.

    spec needs .circuit and .function (a CellSpec, or anything shaped like one). netlist is
    a SPICE file defining the subckt spec.circuit.name (any port order); by default the
    Hdl21 SPICE of spec.circuit, written into workdir.
    """
    if corner not in CORNERS:
        raise SimError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    circuit, func = spec.circuit, spec.function
    if tuple(func.inputs) != tuple(circuit.inputs) or tuple(func.outputs) != tuple(circuit.outputs):
        raise SimError(f"{circuit.name}: circuit pins {circuit.inputs}->{circuit.outputs} do not "
                       f"match function pins {func.inputs}->{func.outputs}")
    workdir = Path(workdir) if workdir else DEFAULT_BUILD / circuit.name
    workdir.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = write_views(circuit, workdir)["spice"]
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"{circuit.name}: netlist {netlist} does not exist")
    vecs = vectors(circuit.inputs)
    text, probes, vdd = _deck(circuit, netlist, vecs, corner)
    deck = workdir / f"func_{corner}.sp"
    deck.write_text(text)
    result_file = workdir / "results.txt"
    if result_file.exists():
        result_file.unlink()   # never read a stale result
    log = run_ngspice(deck, workdir)
    if not result_file.exists():
        raise SimError(f"{circuit.name}: ngspice wrote no results (no operating point?); "
                       f"see {log}:\n{_tail(log)}")
    volts = _parse(result_file)
    missing = [p for p in probes if f"v({p})" not in volts]
    if missing:
        raise SimError(f"{circuit.name}: results lack {missing[:3]}...; see {log}")
    results = []
    for i, vec in enumerate(vecs):
        expected = func.logic(dict(vec))
        observed, vv = {}, {}
        for k, out in enumerate(circuit.outputs):
            v_lo = volts[f"v({_node(i, 'lo', k)})"]
            v_hi = volts[f"v({_node(i, 'hi', k)})"]
            vv[out] = (v_lo, v_hi)
            observed[out] = classify(v_lo, v_hi, vdd)
        results.append(VectorResult(vec, {o: expected[o] for o in circuit.outputs}, observed, vv))
    return results


def assert_functional(spec, corner="tt", workdir=None, netlist=None) -> List[VectorResult]:
    """functional_check, raising SimError that names every failing vector."""
    results = functional_check(spec, corner=corner, workdir=workdir, netlist=netlist)
    bad = [r for r in results if not r.ok]
    if bad:
        raise SimError(f"{spec.circuit.name} ({corner}): {len(bad)}/{len(results)} vectors fail:\n  "
                       + "\n  ".join(r.describe() for r in bad))
    return results
