"""Run the deciding checks over many cells in parallel (nproc aware).

Per cell: build -> kit DRC -> kit LVS against the Hdl21 netlist -> ngspice functional
check of the schematic. Kit runners are subprocesses, so threads suffice.
"""
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import SelWeaveError
from ..build import BUILD, build_cell
from ..cells import describe


def default_jobs() -> int:
    # The kit DRC runs several threads of its own: one cell per two cores.
    return max(1, (os.cpu_count() or 2) // 2)


@dataclass
class CellReport:
    name: str
    width_sites: int = 0
    drc_errors: int = -1
    drc_rules: dict = field(default_factory=dict)
    lvs_match: bool = False
    lvs_detail: str = ""
    functional: bool = False
    functional_detail: str = ""
    error: str = ""
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.error and self.drc_errors == 0 and self.lvs_match and self.functional

    def line(self) -> str:
        if self.error:
            return f"{self.name:16s} FAIL  {self.error}"
        return (f"{self.name:16s} {'PASS' if self.ok else 'FAIL'}  {self.width_sites:2d} sites  "
                f"DRC {self.drc_errors}  LVS {'match' if self.lvs_match else 'MISMATCH'}  "
                f"sim {'ok' if self.functional else 'FAIL'}  ({self.seconds:.0f} s)")


def verify_cell(name: str, build=None) -> CellReport:
    from .drc import run_drc
    from .lvs import run_lvs
    from .sim import functional_check
    b_dir = Path(build or BUILD)
    rep = CellReport(name)
    t0 = time.time()
    try:
        b = build_cell(name, b_dir)
        rep.width_sites = b.width_sites
        drc = run_drc(b.gds, name, b_dir / "drc" / name)
        rep.drc_errors, rep.drc_rules = drc.errors, drc.by_rule
        lvs = run_lvs(b.gds, b.cdl, name, b_dir / "lvs" / name)
        rep.lvs_match, rep.lvs_detail = lvs.match, lvs.detail
        results = functional_check(describe(name), "tt", b_dir / "sim" / name)
        bad = [r for r in results if not r.ok]
        rep.functional = not bad
        rep.functional_detail = "; ".join(r.describe() for r in bad[:3])
    except SelWeaveError as e:
        rep.error = str(e)
    rep.seconds = time.time() - t0
    return rep


def verify_cells(names, jobs=None, build=None, progress=print):
    jobs = jobs or default_jobs()
    reports = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(verify_cell, n, build): n for n in names}
        for i, fut in enumerate(as_completed(futs), 1):
            rep = fut.result()
            reports[rep.name] = rep
            if progress:
                progress(f"[{i}/{len(names)}] {rep.line()}")
    return [reports[n] for n in names]
