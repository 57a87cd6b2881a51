"""Checks on the routed block: cells present, kit DRC, kit LVS (deep), OpenSTA per corner."""
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional

from ..verify.drc import count_items
from ..verify.kit import kit_python, kit_root, run
from .errors import FlowError
from .orfs import FLOW_SRC, SLOW_LIB, TYP_LIB, kit_stdcell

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


def run_block_drc(gds: Path, top: str, run_dir: Path, mp: int) -> BlockDrc:
    """The kit's full deck on the block: the shared runner in deep mode, split in `mp`
    parts (same verdict rules: item count of the reports, exit code must agree)."""
    from ..verify.drc import run_drc
    from ..verify.kit import KitError
    try:
        r = run_drc(gds, top, run_dir, mode="deep", parts=max(1, mp), timeout=3600)
    except KitError as e:
        raise FlowError(str(e)) from e
    return BlockDrc(r.errors, r.by_rule, [r.report], r.log, 0 if r.clean else 1)


# ----------------------------------------------------------------------------- STA
@dataclass
class StaResult:
    corner: str
    wns: Optional[float]                 # worst setup slack, ns
    whs: Optional[float]                 # worst hold slack, ns
    tns: Optional[float]
    unlinked: List[str]
    ours: Dict[str, dict]                # instance -> {master, library, slack, untimed_pins}
    untimed: List[str]                   # our instances with a pin no timed path goes through
    spef: bool
    unannotated: List[str]               # drivers without parasitics (unconnected pins too)
    unannotated_ours: List[str]          # ... of which on our instances
    warnings: List[str]
    log: Path

    @property
    def ok(self) -> bool:
        """Everything linked, every instance of ours timed (and annotated when a SPEF was read)."""
        return (not self.unlinked and not self.untimed and not self.unannotated_ours
                and self.wns is not None)


def kit_liberty(corner: str) -> Path:
    name = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}[corner]
    p = kit_stdcell() / "lib" / name
    if not p.is_file():
        raise FlowError(f"kit Liberty {p} not found")
    return p


def run_sta(corner: str, netlist: Path, sdc: Path, spef: Optional[Path], top: str, ours: List[str],
            run_dir: Path) -> StaResult:
    """OpenSTA at one corner: the kit Liberty and our Liberty of that corner, the routed
    netlist, the SDC and (if given) the SPEF."""
    exe = shutil.which("sta")
    if exe is None:
        raise FlowError("OpenSTA (sta) not found on PATH")
    ours_lib = {"typ": TYP_LIB, "slow": SLOW_LIB}[corner]
    libs = [kit_liberty(corner), ours_lib]
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / f"sta_{corner}.log"
    env = {"SW_LIBS": " ".join(map(str, libs)), "SW_NETLIST": str(netlist), "SW_TOP": top,
           "SW_SDC": str(sdc), "SW_SPEF": str(spef) if spef else "", "SW_OURS": " ".join(ours)}
    with open(log, "w") as f:
        proc = subprocess.run([exe, "-no_splash", "-exit", str(FLOW_SRC / "sta.tcl")], stdout=f,
                              stderr=subprocess.STDOUT, env={**os.environ, **env}, timeout=1800)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise FlowError(f"sta ({corner}) failed (exit {proc.returncode}); see {log}")
    return parse_sta(corner, text, log, spef is not None)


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
    return StaResult(corner, _num(r"^worst slack max (\S+)", text), _num(r"^worst slack min (\S+)", text),
                     _num(r"^tns max (\S+)", text), unlinked, ours, untimed, spef, unannotated, mine,
                     warnings, log)
