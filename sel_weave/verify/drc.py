"""The kit's KLayout DRC (run_drc.py, full deck, --no_density) on a GDS.

The verdict is the number of items in the report database, counted per rule; the
runner's exit code is only cross-checked. By default run_drc.py runs unsplit (--mp 1: the
tables in one KLayout process, then the maximal deck): about 9 CPU-s, nearly all of it the
deck's start-up (deriving the kit's layers), on one lone cell or on the whole library alike,
which is why the library is checked in one run (verify.library). Split (--mp N: each of its 38
table decks a process of its own, N at once) a run repeats that start-up 38 times: 90 CPU-s
on one cell. Every process here runs KLayout on one thread (--density_thr, which run_drc.py
passes as every deck's thread count): KLayout 0.30.8's threaded deep mode crashed (signal 11)
on the routed block's sg13g2_maximal deck, or spun without end. A deck that crashes is a
failed run: split, run_drc.py only logs it and merges the other decks' reports; unsplit, it
stops before the merged report.
"""
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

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


def markers(lyrdb: Path):
    """(rule, value text) of every item of a KLayout report database; the value is where,
    e.g. 'edge-pair: (x,y;x,y)|(x,y;x,y)' in um."""
    root = ET.parse(lyrdb).getroot()
    for item in root.iter("item"):
        yield (item.findtext("category").strip("'"),
               " ".join(v.text or "" for v in item.iter("value")))


def count_items(lyrdb: Path) -> Counter:
    return Counter(rule for rule, _ in markers(lyrdb))


def crashed_decks(log_text: str) -> list:
    """Decks that run_drc.py reports as having raised (it logs '<deck> generated an exception'
    and goes on with the others)."""
    return sorted({line.split("|")[-1].split(" generated an exception")[0].strip()
                   for line in log_text.splitlines() if "generated an exception" in line})


def run_drc(gds: Path, cell: str, run_dir: Path, mode: str = "flat",
            parts: Optional[int] = None) -> DrcResult:
    """The kit's full deck on `cell` of `gds`. parts None: as run_drc.py runs by default
    (unsplit, KLayout's thread count the machine's cores); parts N: `--mp=N` (1: unsplit),
    each process on one KLayout thread."""
    runner = kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run_drc.log"
    split = [] if parts is None else [f"--mp={parts}", "--density_thr=1"]
    rc = run([kit_python(), runner, f"--path={gds}", f"--topcell={cell}", "--no_density",
              f"--run_mode={mode}", *split, f"--run_dir={run_dir}"], log)
    crashed = crashed_decks(log.read_text(errors="replace"))
    if crashed:
        raise KitError(f"{cell}: DRC deck(s) {', '.join(crashed)} crashed, so their rules were "
                       f"not checked; see {log}")
    # The merged report is written only once every deck has finished: unsplit (--mp=1), a
    # deck that raises stops the runner before it, leaving the other deck's report alone.
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise KitError(f"{cell}: run_drc.py wrote no merged report (exit {rc}); see {log}")
    by_rule = Counter()
    for rep in reports:
        by_rule += count_items(rep)
    errors = sum(by_rule.values())
    if (errors == 0) != (rc == 0):
        raise KitError(f"{cell}: DRC report counts {errors} error(s) but the runner exited {rc}; see {log}")
    return DrcResult(cell, errors, dict(by_rule), reports[0], log)
