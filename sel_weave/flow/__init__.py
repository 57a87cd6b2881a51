"""A routed block of our cells among kit cells: ORFS (ihp-sg13g2) from structural Verilog
to a finished GDS, then the kit's DRC, the kit's LVS (deep) and OpenSTA at typ and slow.

    from sel_weave.flow import run_block
    rep = run_block(Path("build"), jobs=8)      # -> BlockReport, also build/flow/block_report.json

Tool failures (a stage that exits non-zero, a missing report) raise FlowError; check
verdicts (DRC errors, LVS mismatch, unlinked or untimed cells) are recorded in the report.
"""
import json
import os
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Dict, List, Optional

from .errors import FlowError
from .. import nproc

__all__ = ["BlockReport", "FlowError", "run_block"]

CORNERS = ("typ", "slow")


@dataclass
class BlockReport:
    top: str = ""
    release: List[str] = field(default_factory=list)
    cells_in_block: Dict[str, int] = field(default_factory=dict)      # our masters in 6_final.v
    missing_cells: List[str] = field(default_factory=list)            # release cells not in it
    masters: Dict[str, int] = field(default_factory=dict)             # every master in 6_final.v
    instances: int = 0                                               # in 6_final.v (no fill)
    fill_cells: int = 0
    die_um: List[float] = field(default_factory=list)                # x0 y0 x1 y1
    core_area_um2: float = 0.0
    stdcell_area_um2: float = 0.0
    utilization: float = 0.0
    buses: Dict[str, List[str]] = field(default_factory=dict)
    router_drc_errors: Optional[int] = None
    antenna_violating_nets: Optional[int] = None
    drc_errors: Dict[str, int] = field(default_factory=dict)         # kit DRC, by rule
    drc_total: Optional[int] = None
    lvs_match: bool = False
    lvs_detail: str = ""
    sta_wns: Dict[str, Optional[float]] = field(default_factory=dict)  # ns, per corner
    sta_whs: Dict[str, Optional[float]] = field(default_factory=dict)
    sta_unlinked: Dict[str, List[str]] = field(default_factory=dict)
    sta_untimed: Dict[str, List[str]] = field(default_factory=dict)
    sta_unannotated_ours: Dict[str, List[str]] = field(default_factory=dict)
    sta_ours: Dict[str, Dict[str, dict]] = field(default_factory=dict)
    sta_spef: bool = False
    seconds: Dict[str, float] = field(default_factory=dict)          # wall time per stage
    paths: Dict[str, str] = field(default_factory=dict)
    error: str = ""                                                  # a stage that failed

    @property
    def ok(self) -> bool:
        return (not self.error and not self.missing_cells and self.drc_total == 0 and self.lvs_match
                and all(not self.sta_unlinked.get(c) and not self.sta_untimed.get(c)
                        and not self.sta_unannotated_ours.get(c) and self.sta_wns.get(c) is not None
                        for c in CORNERS))

    def _die(self) -> str:
        if len(self.die_um) != 4:
            return "?"
        return f"{self.die_um[2] - self.die_um[0]:g} x {self.die_um[3] - self.die_um[1]:g}"

    def summary(self) -> str:
        lines = [
            f"{self.top}: {self.instances} instances ({len(self.cells_in_block)}/{len(self.release)} "
            f"release cells) + {self.fill_cells} fill, die {self._die()} um, core {self.core_area_um2:.0f} um^2, "
            f"util {self.utilization:.1%}",
            f"  missing cells: {', '.join(self.missing_cells) or 'none'}",
            f"  router DRC {self.router_drc_errors}, antenna nets {self.antenna_violating_nets}",
            f"  kit DRC: {self.drc_total} error(s)"
            + (f" {self.drc_errors}" if self.drc_errors else ""),
            f"  kit LVS (deep): {'MATCH' if self.lvs_match else 'MISMATCH'} ({self.lvs_detail})",
        ]
        for c in CORNERS:
            lines.append(f"  STA {c}: WNS {self.sta_wns.get(c)} ns, WHS {self.sta_whs.get(c)} ns, "
                         f"unlinked {len(self.sta_unlinked.get(c, []))}, untimed ours "
                         f"{len(self.sta_untimed.get(c, []))}, unannotated ours "
                         f"{len(self.sta_unannotated_ours.get(c, []))}")
        lines.append("  seconds: " + ", ".join(f"{k} {v:.0f}" for k, v in self.seconds.items()))
        lines.append(f"  {'PASS' if self.ok else 'FAIL'}")
        return "\n".join(lines)

    def to_json(self) -> str:
        return json.dumps({**asdict(self), "ok": self.ok}, indent=2, sort_keys=False)


def _metrics(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return {}


def run_block(build_dir=None, jobs: Optional[int] = None, cells=None, progress=None) -> BlockReport:
    """Generate the block, run ORFS to a finished GDS, and check it. Writes
    <build_dir>/flow/block_report.json (also when a stage fails: then with `error` set,
    and the FlowError is raised) and returns the report."""
    from ..build import BUILD
    from ..cells import RELEASE
    from .. import SelWeaveError

    build_dir = Path(build_dir or BUILD).resolve()
    flow_dir = build_dir / "flow"
    flow_dir.mkdir(parents=True, exist_ok=True)
    release = list(RELEASE if cells is None else cells)
    rep = BlockReport(release=release)
    out = flow_dir / "block_report.json"
    rep.paths["report"] = str(out)
    try:
        _run(rep, flow_dir, jobs or nproc() or 2, release, progress or (lambda msg: None))
    except SelWeaveError as e:
        rep.error = f"{type(e).__name__}: {e}"
        out.write_text(rep.to_json())
        raise
    out.write_text(rep.to_json())
    return rep


def _run(rep: BlockReport, flow_dir: Path, jobs: int, release: List[str], say) -> None:
    from ..verify.lvs import run_lvs
    from . import checks, orfs

    t_all = time.monotonic()

    def timed(stage, fn, *a, **kw):
        say(f"[flow] {stage} ...")
        t0 = time.monotonic()
        try:
            return fn(*a, **kw)
        finally:
            rep.seconds[stage] = round(time.monotonic() - t0, 1)
            say(f"[flow] {stage}: {rep.seconds[stage]:.0f} s")

    design = timed("prepare", orfs.prepare, flow_dir, release, jobs)
    rep.top, rep.buses = design.top, design.block.buses
    for st in orfs.STAGES:
        timed(st, orfs.run_flow, design, (st,), clean=(st == orfs.STAGES[0]))
    res = design.results
    rep.paths.update(gds=str(res / "6_final.gds"), netlist=str(res / "6_final.v"),
                     config=str(design.config), work=str(design.work))

    # (a) our cells in the routed netlist
    masters = checks.netlist_masters(res / "6_final.v")
    rep.masters = dict(sorted(masters.items()))
    rep.instances = sum(masters.values())
    rep.cells_in_block = {n: masters[n] for n in release if masters.get(n)}
    rep.missing_cells = [n for n in release if not masters.get(n)]
    fin = _metrics(design.logs / "6_report.json")
    route = _metrics(design.logs / "5_2_route.json")
    rep.fill_cells = int(fin.get("finish__design__instance__count__class:fill_cell", 0))
    rep.core_area_um2 = float(fin.get("finish__design__core__area", 0.0))
    rep.stdcell_area_um2 = float(fin.get("finish__design__instance__area__stdcell", 0.0))
    rep.utilization = float(fin.get("finish__design__instance__utilization__stdcell", 0.0))
    rep.router_drc_errors = route.get("detailedroute__route__drc_errors")
    rep.antenna_violating_nets = route.get("detailedroute__antenna__violating__nets")
    rep.die_um = [float(v) for v in orfs.DIE]

    # (b) kit DRC
    drc = timed("drc", checks.run_block_drc, res / "6_final.gds", design.top, flow_dir / "drc", jobs)
    rep.drc_errors, rep.drc_total = drc.by_rule, drc.errors
    rep.paths["drc"] = str(drc.reports[0])

    # (c) kit LVS, deep, against the routed netlist as CDL + kit CDL + ours
    def lvs():
        net = orfs.write_cdl(design, flow_dir / "lvs_netlist" / f"{design.top}.cdl")
        return net, run_lvs(res / "6_final.gds", net, design.top, flow_dir / "lvs", mode="deep")
    net, lv = timed("lvs", lvs)
    rep.lvs_match, rep.lvs_detail = lv.match, lv.detail
    rep.paths.update(lvs_netlist=str(net), lvsdb=str(lv.lvsdb))

    # (d) OpenSTA at typ and slow
    spef = res / "6_final.spef"
    rep.sta_spef = spef.is_file()
    for corner in CORNERS:
        st = timed(f"sta_{corner}", checks.run_sta, corner, res / "6_final.v", res / "6_final.sdc",
                   spef if rep.sta_spef else None, design.top, design.block.ours, flow_dir / "sta")
        rep.sta_wns[corner], rep.sta_whs[corner] = st.wns, st.whs
        rep.sta_unlinked[corner], rep.sta_untimed[corner] = st.unlinked, st.untimed
        rep.sta_unannotated_ours[corner] = st.unannotated_ours
        rep.sta_ours[corner] = st.ours
        rep.paths[f"sta_{corner}"] = str(st.log)

    rep.seconds["total"] = round(time.monotonic() - t_all, 1)
