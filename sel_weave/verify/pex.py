"""Parasitic extraction of a cell's GDS with Magic (kit tech file), for post-layout simulation.

Magic runs in batch: read the GDS, load the cell, extract with parasitic capacitance and
write an ngspice netlist with `ext2spice cthresh 0` (default style: devices are `X` calls of
the kit's sg13_lv_nmos/pmos subcircuits, ready for ngspice). No `port makeall`: the ports are
what Magic's GDS reader makes of the layout as any user reads it (a label inside a rectangular
Metal1 pin shape; the compactor draws pin shapes as rectangles), and check() below fails if a
pin is not one.

The result is checked against the schematic (device count per kind, every pin in the .subckt
header) and summarised: total extracted capacitance per net.
"""
import json
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Dict, Optional, Tuple

from .. import SelWeaveError

REPO = Path(__file__).resolve().parents[2]
DEFAULT_BUILD = REPO / "build" / "pex"
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
_UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}   # -> fF


class PexError(SelWeaveError):
    """Magic failed, or the extracted netlist does not match the schematic."""


@dataclass
class PexSummary:
    cell: str
    netlist: str
    ports: Tuple[str, ...]                  # in .subckt header order
    devices: Dict[str, int]                 # kind -> count (one per finger)
    net_caps_ff: Dict[str, float]           # net -> sum of every C element touching it
    total_cap_ff: float                     # sum of all C elements (each counted once)
    n_caps: int = 0
    nets: Tuple[str, ...] = field(default_factory=tuple)

    def describe(self) -> str:
        caps = ", ".join(f"{n}={c:.3f}" for n, c in sorted(self.net_caps_ff.items(),
                                                            key=lambda kv: -kv[1]))
        return (f"{self.cell}: {sum(self.devices.values())} devices {self.devices}, "
                f"{self.n_caps} caps, total {self.total_cap_ff:.3f} fF; per net (fF): {caps}")


def _kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PexError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    rc = kit / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise PexError(f"{rc} does not exist")
    return kit


def _script(name: str, gds: Path, out: Path) -> str:
    return "\n".join([
        f"gds read {{{gds}}}",
        f"load {name}",
        "select top cell",
        "extract do capacitance",
        "extract do local",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice subcircuit top on",   # the cell itself as a .subckt with its ports
        "ext2spice cthresh 0",
        f"ext2spice -o {{{out}}}",
        "quit -noprompt",
        ""])


def _value_ff(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)F?", text, flags=re.I)
    if not m:
        raise PexError(f"cannot read capacitance '{text}'")
    return float(m.group(1)) * _UNITS.get(m.group(2).lower(), 1e15 if not m.group(2) else 1.0)


def _logical_lines(text: str):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return [l for l in out if l and not l.startswith("*")]


def summarize(netlist: Path, name: str) -> PexSummary:
    """Parse an extracted netlist: subckt ports, MOS devices per kind, capacitance per net."""
    netlist = Path(netlist)
    lines = _logical_lines(netlist.read_text())
    ports = None
    devices: Counter = Counter()
    caps: Dict[str, float] = {}
    nets = set()
    total, n_caps, inside = 0.0, 0, False
    for line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if len(tok) < 2 or tok[1] != name:
                raise PexError(f"{netlist}: unexpected subckt '{line}' (wanted {name})")
            ports, inside = tuple(tok[2:]), True
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            model = next((t for t in tok[1:] if "=" not in t and t in MOS_MODELS), None)
            if model is None:
                raise PexError(f"{netlist}: unknown device '{line}'")
            devices[MOS_MODELS[model]] += 1
            nets.update(tok[1:5])
        elif inside and head[0] == "c":
            if len(tok) < 4:
                raise PexError(f"{netlist}: malformed capacitor '{line}'")
            a, b, v = tok[1], tok[2], _value_ff(tok[3])
            total += v
            n_caps += 1
            for n in {a, b}:
                caps[n] = caps.get(n, 0.0) + v
        elif inside and head[0] in "mrld":
            raise PexError(f"{netlist}: unexpected element '{line}'")
    if ports is None:
        raise PexError(f"{netlist}: no .subckt {name}")
    return PexSummary(name, str(netlist), ports, dict(devices),
                      {n: round(c, 6) for n, c in caps.items()}, round(total, 6), n_caps,
                      tuple(sorted(nets)))


def check(summary: PexSummary, circuit) -> None:
    """Raise PexError unless the extraction has the schematic's devices and every pin as a port."""
    want = Counter()
    for d in circuit.devices:
        want[d.kind] += d.ng                 # Magic extracts one device per finger
    got = Counter(summary.devices)
    problems = []
    if sum(got.values()) != sum(want.values()) or got != want:
        problems.append(f"extracted {sum(got.values())} devices {dict(got)}, "
                        f"schematic has {sum(want.values())} {dict(want)}")
    missing = [p for p in circuit.pins if p not in summary.ports]
    if missing:
        problems.append(f"pins {missing} are not ports of the extracted subckt "
                        f"(header: {' '.join(summary.ports)})")
    extra = [p for p in summary.ports if p not in circuit.pins]
    if extra:
        problems.append(f"extracted subckt has ports {extra} that are not pins of the cell")
    if problems:
        raise PexError(f"{circuit.name}: " + "; ".join(problems))


def canonical_order(text: str) -> str:
    """The same extraction in one order. Magic numbers its parasitic capacitors in a varying
    order from run to run; ngspice then sums the same matrix in another order, and a Liberty
    value at the edge of its 6th digit flips (a full regeneration differed in 4 numbers).
    It also writes a capacitor's two nodes either way round. Inside each .subckt the element
    statements (with their '+' continuation lines) get their C/R nodes sorted, are sorted by
    everything but their name and renamed <letter>0, <letter>1, ... in that order."""
    out, body, inside = [], [], False

    def flush():
        keyed = []
        for stmt in body:
            head, _, rest = stmt[0].partition(" ")
            words = rest.split(" ")
            if head[0].upper() in "CR" and len(words) >= 3:   # two-terminal, symmetric:
                words[:2] = sorted(words[:2])                 # Magic writes either way round
                rest = " ".join(words)
            keyed.append(((head[0].upper(), rest, tuple(stmt[1:])), stmt))
        keyed.sort(key=lambda kv: kv[0])
        count = Counter()
        for (letter, rest, cont), stmt in keyed:
            out.append(f"{stmt[0][0]}{count[letter]} {rest}")
            out.extend(cont)
            count[letter] += 1
        body.clear()

    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = True
            out.append(line)
        elif low.startswith(".ends"):
            flush()
            inside = False
            out.append(line)
        elif inside and line.startswith("+") and body:
            body[-1].append(line)
        elif inside and line.strip() and not line.startswith("*") and not line.startswith("."):
            body.append([line])
        else:
            if inside:
                flush()
            out.append(line)
    flush()
    return "\n".join(out) + "\n"


def run_magic(name: str, gds: Path, outdir: Path) -> Path:
    """Run the Magic extraction only; return the netlist path (unchecked)."""
    kit = _kit()
    exe = shutil.which("magic")
    if not exe:
        raise PexError("magic is not on PATH")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"{gds} does not exist")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{name}.pex.spice"
    for stale in (out, outdir / f"{name}.ext"):
        if stale.exists():
            stale.unlink()
    script = outdir / "extract.tcl"
    script.write_text(_script(name, gds, out))
    log = outdir / "magic.log"
    with open(log, "w") as f:    # the script ends in quit; stdin closed, so Magic never waits
        proc = subprocess.run(
            [exe, "-dnull", "-noconsole", "-rcfile", str(kit / "libs.tech/magic/ihp-sg13g2.magicrc"),
             str(script)], cwd=outdir, stdin=subprocess.DEVNULL, stdout=f,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent)))
    text = log.read_text(errors="replace")
    if proc.returncode != 0 or not out.is_file():
        raise PexError(f"magic failed on {gds} (exit {proc.returncode}, netlist "
                       f"{'written' if out.is_file() else 'missing'}); see {log}:\n"
                       + "\n".join(text.splitlines()[-15:]))
    if re.search(rf"Cell {re.escape(name)} couldn't be read|No cell named|not found", text):
        raise PexError(f"magic could not load cell {name} from {gds}; see {log}")
    out.write_text(canonical_order(out.read_text()))
    return out


def extract(name: str, gds, outdir=None, circuit=None) -> Path:
    """Extract cell `name` from `gds` into outdir; return the ngspice-ready netlist.

    Checks device counts and ports against the schematic (circuit, default describe(name))
    and writes <name>.pex.json, the PexSummary, next to the netlist. Raises PexError.
    """
    if circuit is None:
        from ..cells import describe
        circuit = describe(name).circuit
    outdir = Path(outdir) if outdir else DEFAULT_BUILD / name
    out = run_magic(name, gds, outdir)
    summary = summarize(out, name)
    check(summary, circuit)
    (out.parent / f"{name}.pex.json").write_text(json.dumps(asdict(summary), indent=1))
    return out


def load_summary(netlist: Path) -> PexSummary:
    """The PexSummary that extract() wrote next to netlist."""
    netlist = Path(netlist)
    path = netlist.with_name(netlist.name.replace(".pex.spice", ".pex.json"))
    d = json.loads(path.read_text())
    d["ports"], d["nets"] = tuple(d["ports"]), tuple(d["nets"])
    return PexSummary(**d)
