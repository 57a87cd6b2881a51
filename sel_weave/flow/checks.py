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
from .orfs import FLOW_SRC, kit_stdcell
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


# ----------------------------------------------------------------------------- STA
LIMITS = ("max_slew", "max_capacitance", "max_fanout")


def constraints_met(wns: Optional[float], whs: Optional[float], limit_slack: Dict[str, list]) -> bool:
    """The slack gate: setup and hold slack >= 0 and every design-rule limit of the SDC kept."""
    return (wns is not None and wns >= 0 and whs is not None and whs >= 0
            and set(limit_slack) == set(LIMITS) and all(sl >= 0 for sl, _ in limit_slack.values()))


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
