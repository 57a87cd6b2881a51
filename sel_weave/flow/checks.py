"""Checks on the routed block: cells present, kit DRC, kit LVS (deep), OpenSTA per corner."""
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional

from .errors import FlowError
from .orfs import FLOW_SRC, kit_stdcell, openroad
from .spec import Corner

_NOT_INST = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0",
             "supply1", "tri", "wand", "wor"}


def netlist_masters(verilog: Path) -> Counter:
    """Instances per master in a flat structural Verilog netlist (e.g. ORFS 6_final.v)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", verilog.read_text(), flags=re.S)
    out = Counter()
    for stmt in text.split(";"):
        m = re.match(r"\s*(?:\(\*.*?\*\)\s*)?([A-Za-z_][\w$]*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\(",
                     stmt, re.S)
        if m and m.group(1) not in _NOT_INST:
            out[m.group(1)] += 1
    return out


# ----------------------------------------------------------------------------- DRC
@dataclass
class BlockDrc:
    errors: int
    by_rule: Dict[str, int]
    reports: List[Path]
    log: Path
    exit_code: int


def run_block_drc(gds: Path, top: str, run_dir: Path) -> BlockDrc:
    """The kit's full deck on the block: the shared runner, flat and unsplit (--mp=1, one
    KLayout thread). Measured on this block on 2 cores: deep mode split in 2 parts took
    135 CPU-s (75 s), flat unsplit 27 CPU-s (28 s), with the same report; the split repeats
    the deck's layer derivations in each of its 38 processes."""
    from ..verify.drc import run_drc
    from ..verify.kit import KitError
    try:
        r = run_drc(gds, top, run_dir, mode="flat", parts=1)
    except KitError as e:
        raise FlowError(str(e)) from e
    return BlockDrc(r.errors, r.by_rule, [r.report], r.log, 0 if r.clean else 1)


# ----------------------------------------------------------------------------- router DRC, antennas
_VIOLATION = re.compile(r"^violation type: (.+)\n\s*srcs:(.*)\n\s*bbox = \(([^)]*)\) - \(([^)]*)\) on Layer (\S+)\s*$",
                        re.M)


@dataclass
class RouterDrc:
    violations: List[dict]      # type, srcs, bbox (um: x0 y0 x1 y1), layer
    report: Path


def router_drc(report: Path) -> RouterDrc:
    """The violations the detailed router left, from its own report (detailed_route
    -output_drc: ORFS's 5_route_drc.rpt, empty when there are none). A report that is
    missing, or holds a violation not in the router's three-line form, raises FlowError."""
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"router DRC report {report} not found")
    text = report.read_text(errors="replace")
    found = [{"type": m.group(1).strip(), "srcs": m.group(2).split(),
              "bbox": [float(v) for v in (m.group(3) + "," + m.group(4)).split(",")], "layer": m.group(5)}
             for m in _VIOLATION.finditer(text)]
    if len(found) != text.count("violation type:"):
        raise FlowError(f"router DRC report {report}: {text.count('violation type:')} violations, "
                        f"{len(found)} of them readable")
    return RouterDrc(found, report)


@dataclass
class AntennaCheck:
    nets: int                   # nets with a violation
    pins: int                   # gate pins with a violation
    violating: List[str]        # the nets the report names
    report: Path
    log: Path


def run_antenna_check(odb: Path, run_dir: Path) -> AntennaCheck:
    """OpenROAD's check_antennas on a routed database, against the antenna rules of the
    kit's tech LEF that the database carries (flow/antenna.tcl)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    report, log = run_dir / "antenna.rpt", run_dir / "antenna.log"
    report.unlink(missing_ok=True)
    openroad(FLOW_SRC / "antenna.tcl", log, {"SW_ODB": str(odb), "SW_REPORT": str(report)})
    text = log.read_text(errors="replace")
    nets = re.search(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.search(r"ANT-0001\] Found (\d+) pin violations", text)
    if nets is None or pins is None or f"SW_ANTENNA_DONE {odb}" not in text:
        raise FlowError(f"check_antennas gave no violation counts; see {log}")
    named = re.findall(r"^Net: (\S+)", report.read_text(errors="replace"), re.M) if report.is_file() else []
    if len(named) != int(nets.group(1)):
        raise FlowError(f"check_antennas counts {nets.group(1)} violating nets, its report names "
                        f"{len(named)}; see {log}")
    return AntennaCheck(int(nets.group(1)), int(pins.group(1)), named, report, log)


# ----------------------------------------------------------------------------- STA
LIMITS = ("max_slew", "max_capacitance", "max_fanout")


def _kept(slack: Optional[float]) -> bool:
    return slack is not None and slack >= 0          # None or NaN: not kept


def constraint_failures(wns: Optional[float], whs: Optional[float], limit_slack: Dict[str, list]) -> List[str]:
    """The terms of the slack gate that fail: 'setup' (WNS < 0), 'hold' (WHS < 0), and each
    design-rule limit of the SDC (max_slew, max_capacitance, max_fanout) whose worst slack is
    negative or that was not reported; a limit kind the gate does not know fails too."""
    bad = [] if _kept(wns) else ["setup"]
    bad += [] if _kept(whs) else ["hold"]
    bad += [k for k in LIMITS if k not in limit_slack or not _kept(limit_slack[k][0])]
    bad += [f"unknown limit {k}" for k in limit_slack if k not in LIMITS]
    return bad


def constraints_met(wns: Optional[float], whs: Optional[float], limit_slack: Dict[str, list]) -> bool:
    """The slack gate: setup and hold slack >= 0 and every design-rule limit of the SDC kept."""
    return not constraint_failures(wns, whs, limit_slack)


@dataclass
class StaResult:
    corner: str
    wns: Optional[float]                 # worst setup slack, ns
    whs: Optional[float]                 # worst hold slack, ns
    tns: Optional[float]
    unlinked: List[str]
    ours: Dict[str, dict]                # instance -> {master, library, slack, untimed_pins}
    untimed: List[str]                   # our instances with a pin no timed path goes through
    spef: Optional[str]                  # the SPEF the run read (from its log)
    unannotated: List[str]               # drivers without parasitics (unconnected pins too)
    unannotated_ours: List[str]          # ... of which on our instances
    limit_slack: Dict[str, List[float]]  # max_slew/_capacitance/_fanout -> [worst slack, its limit]
    warnings: List[str]
    log: Path

    @property
    def met(self) -> bool:
        """Setup and hold slack non-negative, no pin over a limit of the SDC."""
        return constraints_met(self.wns, self.whs, self.limit_slack)

    @property
    def ok(self) -> bool:
        """Everything linked, every instance of ours timed (and annotated when a SPEF was
        read), and the constraints met."""
        return not self.unlinked and not self.untimed and not self.unannotated_ours and self.met


def corner_liberty(corner: Corner) -> List[Path]:
    """The kit's Liberty of the corner, then ours."""
    libs = [kit_stdcell() / "lib" / corner.kit_liberty, corner.our_liberty]
    for p in libs:
        if not p.is_file():
            raise FlowError(f"Liberty {p} of corner {corner.name} not found")
    return libs


def run_sta(corner: Corner, netlist: Path, sdc: Path, spef: Optional[Path], top: str,
            ours: List[str], run_dir: Path) -> StaResult:
    """OpenSTA at one corner: the kit Liberty and our Liberty of that corner, the routed
    netlist, the SDC (clocks propagated) and (if given) the SPEF."""
    exe = shutil.which("sta")
    if exe is None:
        raise FlowError("OpenSTA (sta) not found on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / f"sta_{corner.name}.log"
    env = {"SW_LIBS": " ".join(map(str, corner_liberty(corner))), "SW_NETLIST": str(netlist),
           "SW_TOP": top, "SW_SDC": str(sdc), "SW_SPEF": str(spef) if spef else "",
           "SW_OURS": " ".join(ours)}
    with open(log, "w") as f:
        proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(FLOW_SRC / "sta.tcl")],
                              stdout=f, stderr=subprocess.STDOUT, env={**os.environ, **env})
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise FlowError(f"sta ({corner.name}) failed (exit {proc.returncode}); see {log}")
    return parse_sta(corner.name, text, log, spef is not None)


def _num(pattern, text):
    m = re.search(pattern, text, re.M)
    return float(m.group(1)) if m else None


def parse_sta(corner, text, log, spef) -> StaResult:
    m = re.search(r"^SW_UNLINKED (\d+) ?(.*)$", text, re.M)
    if m is None:
        raise FlowError(f"sta ({corner}): no SW_UNLINKED line; see {log}")
    unlinked = m.group(2).split() if int(m.group(1)) else []
    ours, untimed = {}, []
    for name, ref, lib, slack, bad in re.findall(r"^SW_OURS (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        ok = bad == "-" and re.fullmatch(r"-?[\d.]+(?:[eE][+-]?\d+)?", slack) is not None
        ours[name] = {"master": ref, "library": lib, "slack": float(slack) if ok else None,
                      "untimed_pins": [] if bad == "-" else bad.split(",")}
        if not ok:
            untimed.append(name if bad in ("-", "MISSING") else f"{name}/{{{bad}}}")
    warnings = [ln for ln in text.splitlines() if re.match(r"(Warning|Error)", ln)]
    # Verilog reader/linker complaints count as unlinked too.
    for ln in warnings:
        if re.search(r"module (\S+) not found|cell '?(\S+?)'? not found", ln):
            unlinked.append(ln)
    unannotated = []
    m = re.search(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if m:
        unannotated = m.group(1).split()
    elif spef:
        raise FlowError(f"sta ({corner}): SPEF read but no annotation report; see {log}")
    mine = [d for d in unannotated if d.split("/")[0] in ours]
    read = re.search(r"^SW_SPEF read (\S+)$", text, re.M)
    if spef and read is None:
        raise FlowError(f"sta ({corner}): a SPEF was given but the log states none read; see {log}")
    limits = {k: [float(slack), float(limit)]
              for k, slack, limit in re.findall(r"^SW_LIMIT (\S+) (\S+) (\S+)$", text, re.M)}
    return StaResult(corner, _num(r"^worst slack max (\S+)", text), _num(r"^worst slack min (\S+)", text),
                     _num(r"^tns max (\S+)", text), unlinked, ours, untimed,
                     read.group(1) if read else None, unannotated, mine, limits, warnings, log)
