"""A routed block of our cells among kit cells: ORFS (ihp-sg13g2) from structural Verilog
to a finished GDS, then the detailed router's own DRC report and OpenROAD's antenna check
(each gated at 0), the kit's DRC, the kit's LVS (deep), OpenRCX per RC corner and OpenSTA
per Liberty corner, each corner reading the SPEF of the RC corner it pairs with. Every
constraint, floor-plan value and corner pairing comes from flow/spec.yaml (.spec).
BlockReport.failures() names every failing term of the verdict.

    from sel_weave.flow import run_block
    rep = run_block(Path("build"), jobs=8)      # -> BlockReport, also build/flow/block_report.json

Tool failures (a stage that exits non-zero, a missing report) raise FlowError; check
verdicts (DRC errors, LVS mismatch, unlinked or untimed cells, negative slack) are recorded
in the report.
"""
import json
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Dict, List, Optional

from . import spec as specmod
from .errors import FlowError
from .. import nproc

__all__ = ["BlockReport", "FlowError", "record_netlist", "record_sta", "run_block", "sta_again"]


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
    router_drc_errors: Optional[int] = None                           # left by the detailed router
    antenna_violating_nets: Optional[int] = None                      # check_antennas on 6_final.odb
    drc_errors: Dict[str, int] = field(default_factory=dict)         # kit DRC, by rule
    drc_total: Optional[int] = None
    lvs_match: bool = False
    lvs_detail: str = ""
    corners: List[str] = field(default_factory=list)                # Liberty corners of the spec
    rc_rules: Dict[str, str] = field(default_factory=dict)           # RC corner -> OpenRCX rules
    rc_spef: Dict[str, str] = field(default_factory=dict)            # RC corner -> SPEF written
    sta_rc: Dict[str, str] = field(default_factory=dict)             # corner -> its RC corner
    sta_spef: Dict[str, Optional[str]] = field(default_factory=dict)  # corner -> SPEF its STA read
    sta_sdc: str = ""                                                # SDC every STA corner read
    sta_wns: Dict[str, Optional[float]] = field(default_factory=dict)  # ns, per corner
    sta_whs: Dict[str, Optional[float]] = field(default_factory=dict)
    sta_limit_slack: Dict[str, Dict[str, List[float]]] = field(default_factory=dict)
    sta_unlinked: Dict[str, List[str]] = field(default_factory=dict)
    sta_untimed: Dict[str, List[str]] = field(default_factory=dict)
    sta_unannotated_ours: Dict[str, List[str]] = field(default_factory=dict)
    sta_ours: Dict[str, Dict[str, dict]] = field(default_factory=dict)
    seconds: Dict[str, float] = field(default_factory=dict)          # wall time per stage
    paths: Dict[str, str] = field(default_factory=dict)
    error: str = ""                                                  # a stage that failed

    def corner_failures(self, corner: str) -> List[str]:
        """The failing terms of one corner's timing gate: unlinked, untimed or unannotated
        cells of ours, setup, hold, each design-rule limit of the SDC (checks.constraint_failures),
        and 'SPEF' when its STA did not read the SPEF of its paired RC corner."""
        from .checks import constraint_failures
        bad = [t for t, v in (("unlinked", self.sta_unlinked.get(corner, [])),
                              ("untimed", self.sta_untimed.get(corner, [])),
                              ("unannotated", self.sta_unannotated_ours.get(corner, []))) if v]
        bad += constraint_failures(self.sta_wns.get(corner), self.sta_whs.get(corner),
                                   self.sta_limit_slack.get(corner, {}))
        rc = self.sta_rc.get(corner)
        if rc is None or self.sta_spef.get(corner) is None or self.sta_spef.get(corner) != self.rc_spef.get(rc):
            bad.append("SPEF")
        return bad

    def sta_met(self, corner: str) -> bool:
        """The timing gate of one corner: setup and hold slack >= 0, every design-rule limit
        of the SDC kept, the SPEF of its paired RC corner read."""
        return not [t for t in self.corner_failures(corner) if t not in ("unlinked", "untimed", "unannotated")]

    def failures(self) -> List[str]:
        """Every failing term of the block's verdict, by name: a stage that failed, release
        cells missing, kit DRC errors, kit LVS mismatch, router DRC violations, antenna
        violations (each gated at 0; an unknown count fails), no corner timed, and per corner
        '<corner> <term>' (corner_failures)."""
        bad = [f"error: {self.error}"] if self.error else []
        bad += ["missing cells"] if self.missing_cells else []
        bad += [] if self.drc_total == 0 else ["kit DRC"]
        bad += [] if self.lvs_match else ["kit LVS"]
        bad += [] if self.router_drc_errors == 0 else ["router DRC"]
        bad += [] if self.antenna_violating_nets == 0 else ["antenna"]
        bad += [] if self.corners else ["no corner"]
        bad += [f"{c} {t}" for c in self.corners for t in self.corner_failures(c)]
        return bad

    @property
    def ok(self) -> bool:
        return not self.failures()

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
        for c in self.corners:
            spef = self.sta_spef.get(c)
            lines.append(f"  STA {c} (RC {self.sta_rc.get(c)}, {Path(spef).name if spef else 'no SPEF'}): "
                         f"WNS {self.sta_wns.get(c)} ns, WHS {self.sta_whs.get(c)} ns, limit slack "
                         + ", ".join(f"{k} {v[0]:.3g}" for k, v in self.sta_limit_slack.get(c, {}).items())
                         + f", {'met' if self.sta_met(c) else 'NOT MET'}; "
                         f"unlinked {len(self.sta_unlinked.get(c, []))}, untimed ours "
                         f"{len(self.sta_untimed.get(c, []))}, unannotated ours "
                         f"{len(self.sta_unannotated_ours.get(c, []))}")
        lines.append("  seconds: " + ", ".join(f"{k} {v:.0f}" for k, v in self.seconds.items()))
        lines.append(f"  {'PASS' if self.ok else 'FAIL: ' + ', '.join(self.failures())}")
        return "\n".join(lines)

    def to_json(self) -> str:
        return json.dumps({**asdict(self), "ok": self.ok, "failures": self.failures()}, indent=2, sort_keys=False)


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

    spec = specmod.load()
    design = timed("prepare", orfs.prepare, flow_dir, release, jobs, spec)
    rep.top, rep.buses = design.top, design.block.buses
    for st in orfs.STAGES:
        timed(st, orfs.run_flow, design, (st,), clean=(st == orfs.STAGES[0]))
    res = design.results
    rep.paths.update(gds=str(res / "6_final.gds"), netlist=str(res / "6_final.v"),
                     config=str(design.config), sdc=str(design.sdc), verilog=str(design.verilog),
                     cells_cdl=str(design.cdl), odb=str(res / "6_final.odb"),
                     spec=str(spec.path), work=str(design.work), results=str(res),
                     logs=str(design.logs))

    # (a) our cells in the routed netlist
    record_netlist(rep, res / "6_final.v")
    fin = _metrics(design.logs / "6_report.json")
    route = _metrics(design.logs / "5_2_route.json")
    rep.fill_cells = int(fin.get("finish__design__instance__count__class:fill_cell", 0))
    rep.core_area_um2 = float(fin.get("finish__design__core__area", 0.0))
    rep.stdcell_area_um2 = float(fin.get("finish__design__instance__area__stdcell", 0.0))
    rep.utilization = float(fin.get("finish__design__instance__utilization__stdcell", 0.0))
    rep.die_um = list(spec.die_um)

    # (a') what the detailed router left (its own report, which must agree with its metric)
    # and the antenna check on the finished database
    drt = checks.router_drc(design.reports / "5_route_drc.rpt")
    said = route.get("detailedroute__route__drc_errors")
    if said != len(drt.violations):
        raise FlowError(f"the detailed router's metric says {said} violations, its report "
                        f"{drt.report} holds {len(drt.violations)}")
    rep.router_drc_errors = len(drt.violations)
    ant = timed("antenna", checks.run_antenna_check, res / "6_final.odb", flow_dir / "antenna")
    rep.antenna_violating_nets = ant.nets
    rep.paths.update(router_drc=str(drt.report), antenna=str(ant.report))

    # (b) kit DRC
    drc = timed("drc", checks.run_block_drc, res / "6_final.gds", design.top, flow_dir / "drc")
    rep.drc_errors, rep.drc_total = drc.by_rule, drc.errors
    rep.paths["drc"] = str(drc.reports[0])

    # (c) kit LVS, deep, against the routed netlist as CDL + kit CDL + ours
    def lvs():
        net = orfs.write_cdl(design, flow_dir / "lvs_netlist" / f"{design.top}.cdl")
        return net, run_lvs(res / "6_final.gds", net, design.top, flow_dir / "lvs", mode="deep")
    net, lv = timed("lvs", lvs)
    rep.lvs_match, rep.lvs_detail = lv.match, lv.detail
    rep.paths.update(lvs_netlist=str(net), lvsdb=str(lv.lvsdb))

    # (d) OpenRCX: one SPEF per RC corner of the spec
    for rc in spec.rc_rules:
        rep.rc_rules[rc] = str(spec.rules_file(rc))
        rep.rc_spef[rc] = str(timed(f"rcx_{rc}", orfs.extract_spef, design, rc, flow_dir / "rcx"))

    # (e) OpenSTA per Liberty corner, on the SPEF of the RC corner it pairs with
    rep.corners, rep.sta_sdc = list(spec.corners), str(design.sdc)
    for corner in spec.corners.values():
        rep.sta_rc[corner.name] = corner.rc
        st = timed(f"sta_{corner.name}", checks.run_sta, corner, res / "6_final.v", design.sdc,
                   Path(rep.rc_spef[corner.rc]), design.top, design.block.ours, flow_dir / "sta")
        record_sta(rep, st)
        rep.paths[f"sta_{corner.name}"] = str(st.log)

    rep.seconds["total"] = round(time.monotonic() - t_all, 1)


def record_netlist(rep: BlockReport, verilog: Path) -> None:
    """The masters of a routed netlist into the report: every master's count, and the
    release cells (rep.release) it holds and misses."""
    from .checks import netlist_masters
    masters = netlist_masters(verilog)
    rep.masters = dict(sorted(masters.items()))
    rep.instances = sum(masters.values())
    rep.cells_in_block = {n: masters[n] for n in rep.release if masters.get(n)}
    rep.missing_cells = [n for n in rep.release if not masters.get(n)]


def record_sta(rep: BlockReport, st) -> None:
    """One corner's STA result (checks.StaResult) into the report."""
    c = st.corner
    rep.sta_spef[c] = st.spef
    rep.sta_wns[c], rep.sta_whs[c] = st.wns, st.whs
    rep.sta_limit_slack[c] = st.limit_slack
    rep.sta_unlinked[c], rep.sta_untimed[c] = st.unlinked, st.untimed
    rep.sta_unannotated_ours[c] = st.unannotated_ours
    rep.sta_ours[c] = st.ours


def sta_again(rep: BlockReport, corner: str, run_dir: Path, sdc: Optional[str] = None,
              netlist: Optional[Path] = None, spef: Optional[Path] = None):
    """OpenSTA alone on a finished block at one corner: its routed netlist, the SPEF its
    corner read and the spec's SDC, or in their place the netlist, SPEF and SDC text given
    (copies a test has changed); -> checks.StaResult, from the same script and parser as the
    sign-off's."""
    from . import checks
    spec = specmod.load()
    if corner not in spec.corners or not rep.sta_spef.get(corner):
        raise FlowError(f"corner {corner} was not timed in the block report {rep.paths.get('report')}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sdc_file = run_dir / f"{rep.top}.sdc"
    sdc_file.write_text(specmod.write_sdc(spec, rep.top) if sdc is None else sdc)
    return checks.run_sta(spec.corners[corner], Path(netlist or rep.paths["netlist"]), sdc_file,
                          Path(spef or rep.sta_spef[corner]), rep.top, list(rep.sta_ours[corner]), run_dir)
