"""The kit's KLayout DRC (run_drc.py, full deck, --no_density) on a GDS.

The verdict is the number of items in the report database, counted per rule; the
runner's exit code is only cross-checked.
"""
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .kit import KitError, kit_python, kit_root, run


@dataclass
class DrcResult:
    cell: str
    errors: int
    by_rule: dict
    report: Path
    log: Path

    @property
    def clean(self) -> bool:
        return self.errors == 0

    def summary(self) -> str:
        rules = ", ".join(f"{r}: {n}" for r, n in sorted(self.by_rule.items()))
        return f"{self.cell}: DRC {self.errors} error(s)" + (f" ({rules})" if rules else "")


def count_items(lyrdb: Path) -> Counter:
    root = ET.parse(lyrdb).getroot()
    return Counter(item.findtext("category").strip("'") for item in root.iter("item"))


def run_drc(gds: Path, cell: str, run_dir: Path, mode: str = "flat", parts: int = 1) -> DrcResult:
    """Flat mode is fastest on a lone cell; a routed block wants deep mode split in parts."""
    runner = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run_drc.log"
    rc = run([kit_python(), runner, f"--path={gds}", f"--topcell={cell}", "--no_density",
              f"--run_mode={mode}", *([f"--mp={parts}"] if parts > 1 else []),
              f"--run_dir={run_dir}"], log)
    reports = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise KitError(f"{cell}: run_drc.py wrote no report (exit {rc}); see {log}")
    by_rule = Counter()
    for rep in reports:
        by_rule += count_items(rep)
    errors = sum(by_rule.values())
    if (errors == 0) != (rc == 0):
        raise KitError(f"{cell}: DRC report counts {errors} error(s) but the runner exited {rc}; see {log}")
    return DrcResult(cell, errors, dict(by_rule), reports[0], log)
