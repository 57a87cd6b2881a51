"""Inputs for OpenROAD-flow-scripts (platform ihp-sg13g2) and the run itself.

Everything generated goes to ``<build>/flow``:

    design/   sw_block.v, sw_block.sdc, config.mk, sel_weave.gds (our cells merged),
              cells.cdl (kit CDL + ours), per-stage make logs
    work/     ORFS WORK_HOME (results/, logs/, reports/, objects/)
    rcx/      one SPEF per RC corner (OpenRCX on 6_final.odb) and its log

The committed inputs are ``flow/spec.yaml`` (every constraint and floor-plan value; the SDC
and the numbers of config.mk are written from it), ``flow/config.mk.in`` (the template
filled here), ``flow/preserve.tcl`` (PRE_FLOORPLAN_TCL) and ``flow/extract_rc.tcl``.
"""
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional

from ..build import REPO, build_cell
from ..cells import RELEASE
from . import block as blk
from . import spec as specmod
from .errors import FlowError
from ..fileio import write_layout
from .. import nproc

FLOW_SRC = REPO / "flow"
LIBS = REPO / "libs"
LEF = LIBS / "sel_weave.lef"
PLATFORM = "ihp-sg13g2"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


def flow_home() -> Path:
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (p / "Makefile").is_file() or not (p / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"OpenROAD-flow-scripts with platform {PLATFORM} not found at {p} "
                        f"(set FLOW_HOME)")
    return p


def kit_stdcell() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not root.is_dir():
        raise FlowError(f"kit standard cells not found at {root} (set PDK_ROOT)")
    return root


def liberty_cells(path: Path) -> set:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", path.read_text(), re.M))


def lef_macros(path: Path) -> set:
    return set(re.findall(r"^MACRO\s+(\S+)", path.read_text(), re.M))


def check_views(cells, liberty: List[Path]) -> None:
    """Every cell of the block must be in our LEF and in each of our Liberty files."""
    problems = []
    for path, read in [(LEF, lef_macros)] + [(p, liberty_cells) for p in liberty]:
        if not path.is_file():
            problems.append(f"{path.relative_to(REPO)} does not exist")
            continue
        missing = sorted(set(cells) - read(path))
        if missing:
            problems.append(f"{path.relative_to(REPO)} lacks {len(missing)} cell(s): {', '.join(missing)}")
    if problems:
        raise FlowError("library views are not complete for the block: " + "; ".join(problems))


def merge_gds(gds: Dict[str, Path], out: Path) -> Path:
    """One GDS holding each of our cells (each per-cell GDS has the cell as its only top)."""
    import klayout.db as kdb
    merged = kdb.Layout()
    merged.dbu = 0.001
    for name, path in gds.items():
        src = kdb.Layout()
        src.read(str(path))
        if abs(src.dbu - merged.dbu) > 1e-12:
            raise FlowError(f"{path}: dbu {src.dbu}, expected {merged.dbu}")
        top = src.cell(name)
        if top is None:
            raise FlowError(f"{path} has no cell {name}")
        merged.create_cell(name).copy_tree(top)
    return write_layout(merged, out)


def merge_cdl(cdls: Dict[str, Path], out: Path) -> Path:
    """The kit's stdcell CDL followed by each of our cells' CDL."""
    parts = [kit_stdcell().joinpath("cdl", "sg13g2_stdcell.cdl").read_text()]
    for name, path in cdls.items():
        text = path.read_text()
        if not re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s", text, re.M | re.I):
            raise FlowError(f"{path}: no .SUBCKT {name}")
        parts.append(f"* ---- sel_weave {name} ({path.name})\n{text}")
    out.write_text("\n".join(parts) + "\n")
    return out


def _fill(template: str, values: Dict[str, str]) -> str:
    def sub(m):
        if m.group(1) not in values:
            raise FlowError(f"config template field @{m.group(1)}@ has no value")
        return values[m.group(1)]
    return re.sub(r"@([A-Z_]+)@", sub, template)


def config_text(spec: specmod.Spec, fields: Dict[str, str]) -> str:
    """flow/config.mk.in filled: the spec's values, and `fields` for the rest (paths, top)."""
    return _fill((FLOW_SRC / "config.mk.in").read_text(), {**fields, **specmod.config_values(spec)})


@dataclass
class Design:
    dir: Path
    work: Path
    config: Path
    verilog: Path
    sdc: Path
    gds: Path
    cdl: Path
    block: blk.Block
    top: str
    spec: specmod.Spec

    @property
    def results(self) -> Path:
        return self.work / "results" / PLATFORM / self.top / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / PLATFORM / self.top / "base"

    @property
    def reports(self) -> Path:
        return self.work / "reports" / PLATFORM / self.top / "base"


def prepare(flow_dir: Path, cells=None, jobs=None, spec: Optional[specmod.Spec] = None) -> Design:
    """Build our cells, merge their GDS/CDL, write the block, and its SDC and config.mk
    from the spec (flow/spec.yaml)."""
    cells = list(RELEASE if cells is None else cells)
    spec = spec or specmod.load()
    check_views(cells, specmod.liberty_files(spec))
    flow_dir = Path(flow_dir).resolve()
    d = flow_dir / "design"
    d.mkdir(parents=True, exist_ok=True)
    builds = {n: build_cell(n, flow_dir.parent) for n in cells}
    b = blk.make_block(cells)
    v = d / f"{b.top}.v"
    v.write_text(blk.verilog(b))
    s = d / f"{b.top}.sdc"
    s.write_text(specmod.write_sdc(spec, b.top))
    gds = merge_gds({n: x.gds for n, x in builds.items()}, d / "sel_weave.gds")
    cdl = merge_cdl({n: x.cdl for n, x in builds.items()}, d / "cells.cdl")
    jobs = jobs or nproc() or 2
    values = {
        "TOP": b.top, "VERILOG": str(v), "SDC": str(s), "LEF": str(LEF), "GDS": str(gds),
        "CDL": str(cdl), "FLOW_DIR": str(FLOW_SRC), "BUS_NETS": " ".join(b.buses),
        "NUM_CORES": str(jobs),
    }
    config = d / "config.mk"
    config.write_text(config_text(spec, values))
    return Design(d, flow_dir / "work", config, v, s, gds, cdl, b, b.top, spec)


def flow_env() -> Dict[str, str]:
    env = dict(os.environ)
    env.update({"TMPDIR": "/tmp", "PDK": "ihp-sg13g2", "FLOW_HOME": str(flow_home())})
    env.setdefault("TERM", "xterm")
    return env


def make(design: Design, target: str, log: Path) -> float:
    """Run one ORFS make target; its whole output goes to `log`. Returns seconds."""
    fh = flow_home()
    args = ["make", "-f", str(fh / "Makefile"), "-C", str(fh),
            f"DESIGN_CONFIG={design.config}", f"WORK_HOME={design.work}", target]
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(log, "w") as f:
        try:
            proc = subprocess.run(args, stdout=f, stderr=subprocess.STDOUT, env=flow_env())
        except FileNotFoundError as e:
            raise FlowError(f"make not found: {e}") from e
    if proc.returncode != 0:
        text = log.read_text(errors="replace")
        errors = [ln for ln in text.splitlines() if ln.startswith("[ERROR")]
        detail = ("\n".join(errors[:40]) + (f"\n... {len(errors) - 40} more" if len(errors) > 40 else "")
                  if errors else "".join(text.splitlines(True)[-25:]))
        raise FlowError(f"ORFS '{target}' failed (exit {proc.returncode}); see {log}\n{detail}")
    return time.monotonic() - t0


def run_flow(design: Design, stages=STAGES, clean=True) -> Dict[str, float]:
    """Synthesis to finished GDS, one make target per stage; wall seconds per stage."""
    if clean:
        shutil.rmtree(design.work, ignore_errors=True)
    times = {}
    for st in stages:
        times[st] = make(design, st, design.dir / "logs" / f"make_{st}.log")
    if "finish" not in stages:
        return times
    for need in ("6_final.gds", "6_final.v", "6_final.odb", "6_final.sdc"):
        if not (design.results / need).is_file():
            raise FlowError(f"ORFS finished but {design.results / need} is missing")
    return times


def openroad(script: Path, log: Path, env_extra: Dict[str, str]) -> None:
    exe = shutil.which("openroad")
    if exe is None:
        raise FlowError("openroad not found on PATH")
    env = {**flow_env(), **env_extra}
    with open(log, "w") as f:
        proc = subprocess.run([exe, "-exit", "-no_init", "-no_splash", str(script)], stdout=f,
                              stderr=subprocess.STDOUT, env=env)
    if proc.returncode != 0:
        raise FlowError(f"openroad {script.name} failed (exit {proc.returncode}); see {log}")


_SUBCKT_HEAD = re.compile(r"^(\.SUBCKT[ \t]+)(\S+)((?:[ \t]+[^\n]*)?(?:\n\+[^\n]*)*)", re.M | re.I)


def pin_order_masters(cells_cdl: Path, out: Path) -> Path:
    """The .SUBCKT lines by which write_cdl orders each instance's pins: the kit's cells as
    the kit's CDL gives them, each of ours (a name sw_<function>_<style>_<drive>) in its
    description's order (the Verilog port list, then VDD VSS), never its CDL header's -- so
    a header with two ports exchanged connects the wrong nets in the block's LVS netlist,
    and the LVS fails."""
    from ..cells import describe, parse_name
    from ..cells.model import DescriptionError
    text = Path(cells_cdl).read_text()

    def head(m):
        name = m.group(2)
        try:
            parse_name(name)
        except DescriptionError:
            return m.group(0)
        header = m.group(3).replace("\n+", " ").split()
        pins = describe(name).circuit.pins
        if sorted(p.upper() for p in header) != sorted(p.upper() for p in pins):
            raise FlowError(f"{cells_cdl}: .SUBCKT {name} ports {' '.join(header)} are not its "
                            f"description's ({' '.join(pins)})")
        return m.group(1) + name + " " + " ".join(pins)
    masters = _SUBCKT_HEAD.sub(head, text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(masters)
    return out


def write_cdl(design: Design, out: Path) -> Path:
    """The routed block's LVS netlist (write_block_cdl of its final database)."""
    return write_block_cdl(design.results / "6_final.odb", design.cdl, design.top, out)


def write_block_cdl(odb: Path, cells_cdl: Path, top: str, out: Path) -> Path:
    """The routed block as CDL (OpenROAD write_cdl from `odb`, instance pin order from
    pin_order_masters: our cells' descriptions, the kit's CDL), followed by the cell
    definitions of `cells_cdl`: one self-contained LVS netlist."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    body = out.with_suffix(".top.cdl")
    masters = pin_order_masters(cells_cdl, out.with_suffix(".masters.cdl"))
    openroad(FLOW_SRC / "write_cdl.tcl", out.parent / "write_cdl.log",
             {"SW_ODB": str(odb), "SW_CDL_MASTERS": str(masters), "SW_CDL_OUT": str(body)})
    text = body.read_text()
    if not re.search(rf"^\.SUBCKT\s+{top}\b", text, re.M | re.I):
        raise FlowError(f"{body}: write_cdl wrote no .SUBCKT {top}")
    out.write_text(Path(cells_cdl).read_text() + "\n* ---- routed block\n" + text)
    return out


def extract_spef(design: Design, rc: str, out_dir: Path) -> Path:
    """OpenRCX on 6_final.odb with the rules of RC corner `rc` (from the spec), written to
    <out_dir>/<top>_<rc>.spef; the OpenROAD log is <out_dir>/<rc>.log."""
    rules = design.spec.rules_file(rc)
    out_dir.mkdir(parents=True, exist_ok=True)
    spef = out_dir / f"{design.top}_{rc}.spef"
    spef.unlink(missing_ok=True)
    log = out_dir / f"{rc}.log"
    openroad(FLOW_SRC / "extract_rc.tcl", log,
             {"SW_ODB": str(design.results / "6_final.odb"), "SW_RC_CORNER": rc,
              "SW_RC_RULES": str(rules), "SW_SPEF": str(spef)})
    if not spef.is_file() or f"SW_RCX {rc} {rules} {spef}" not in log.read_text(errors="replace"):
        raise FlowError(f"OpenRCX ({rc}) wrote no {spef}; see {log}")
    return spef
