"""What characterization costs per cell and corner, before and after a change to the
characterizer, and what 80 cells at the kit's six corners would cost (`make bench-char`;
a benchmark, not a timed test; run it on a quiet machine).

    python -m sel_weave.reports.bench_char [--before TREE] [--corners typ,slow] [--cores 8]
                                           [--parallel N] [--cells ...] [--out FILE]

* per cell and corner: `python -m sel_weave.characterize --extracted --jobs 1` on that one
  cell, as a process of its own (its build, Magic extraction and every ngspice run), with
  `--parallel` such processes at once; CPU seconds are the process's and its children's
  (wait4), wall seconds its own;
* the whole library per corner: `--jobs N` on N cores (CPU affinity, as taskset does), for
  each N of `--cores`: the wall a user waits, and the CPU it takes;
* `--before TREE` runs the same on another checkout of this repository (the characterizer
  before a change, e.g. `git worktree add ../before <rev>`), so both sides are measured on
  the same machine, the same way, in the same run.
The projection for 80 cells x 6 corners scales the library runs at each core count by cells
and corners (CPU seconds grow with the load on the machine's cores, so the per-cell figures
of a lone process are not the ones to divide by the cores). The report replaces the section SECTION of
docs/characterization-time.md (the rest of that file is kept).
"""
import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Dict, Optional, Sequence

from ..build import REPO

PROJECT_CELLS, PROJECT_CORNERS = 80, 6
SECTION = "## Measured (make bench-char)"


class BenchError(Exception):
    pass


def _run(tree: Path, args: Sequence[str], cores: Optional[Sequence[int]] = None):
    """(wall s, CPU s of the process and its children) of `python -m sel_weave.characterize
    args` run from `tree`; a failure raises with the process's last lines."""
    env = dict(os.environ, PYTHONPATH=str(tree), PDK="ihp-sg13g2")
    log = tempfile.TemporaryFile()
    t0 = time.monotonic()
    p = subprocess.Popen([sys.executable, "-m", "sel_weave.characterize", *args], cwd=tree, env=env,
                         stdout=log, stderr=subprocess.STDOUT,
                         preexec_fn=(lambda: os.sched_setaffinity(0, set(cores))) if cores else None)
    _, status, ru = os.wait4(p.pid, 0)
    wall = time.monotonic() - t0
    if os.waitstatus_to_exitcode(status) != 0:
        log.seek(0)
        tail = log.read().decode(errors="replace").splitlines()[-5:]
        raise BenchError(f"{tree}: characterize {' '.join(args)} failed:\n" + "\n".join(tail))
    return wall, ru.ru_utime + ru.ru_stime


def per_cell(tree: Path, corners, cells, parallel: int, scratch: Path) -> Dict:
    """{(corner, cell): (wall, cpu)} with `parallel` one-cell processes at once."""
    tasks = [(c, n) for c in corners for n in cells]

    def one(task):
        corner, cell = task
        return task, _run(tree, ["--extracted", "--jobs", "1", "--corner", corner,
                                 "--out", str(scratch / f"{corner}-{cell}.lib"), cell])
    with ThreadPoolExecutor(parallel) as pool:
        return dict(pool.map(one, tasks))


def library(tree: Path, corners, cells, cores: int, scratch: Path) -> Dict:
    """{corner: (wall, cpu)} of the whole list at one corner with --jobs cores on that many cores."""
    avail = sorted(os.sched_getaffinity(0))
    if cores > len(avail):
        raise BenchError(f"{cores} cores asked, {len(avail)} available")
    return {c: _run(tree, ["--extracted", "--jobs", str(cores), "--corner", c,
                           "--out", str(scratch / f"lib-{c}-{cores}.lib"), *cells], avail[:cores])
            for c in corners}


def render(sides: Dict[str, Dict], corners, cells, cores_list, parallel: int, note: str) -> str:
    names = list(sides)
    lines = [SECTION, ""] + ([note, ""] if note else []) + [
             f"Machine: {os.cpu_count()} cores. Per cell and corner: one process "
             "(`python -m sel_weave.characterize --extracted --jobs 1 CELL`: build, Magic extraction and "
             f"every ngspice run of the cell), {parallel} at a time; CPU seconds of the process "
             "and its children, wall seconds of the process. Library: every cell at one corner with "
             "`--jobs N` on N cores.", ""]
    head = "| cell | " + " | ".join(f"{c} CPU-s {s}" for c in corners for s in names) + " |"
    if len(names) == 2:
        head = head[:-2] + " | " + " | ".join(f"{c} {names[0]}/{names[1]}" for c in corners) + " |"
    lines += [head, "|" + "---|" * (head.count("|") - 1)]
    for cell in cells:
        row = [f"{sides[s]['cells'][(c, cell)][1]:.1f}" for c in corners for s in names]
        if len(names) == 2:
            row += [f"{sides[names[0]]['cells'][(c, cell)][1] / sides[names[1]]['cells'][(c, cell)][1]:.2f}x"
                    for c in corners]
        lines.append(f"| {cell} | " + " | ".join(row) + " |")
    tot = {s: {c: sum(sides[s]["cells"][(c, n)][1] for n in cells) for c in corners} for s in names}
    walls = {s: {c: sum(sides[s]["cells"][(c, n)][0] for n in cells) for c in corners} for s in names}
    row = [f"{tot[s][c]:.0f}" for c in corners for s in names]
    if len(names) == 2:
        row += [f"{tot[names[0]][c] / tot[names[1]][c]:.2f}x" for c in corners]
    lines += [f"| **all {len(cells)}** | " + " | ".join(row) + " |", ""]
    lines += ["| side | corner | CPU-s per cell and corner (mean) | wall per cell, one process (mean s) |",
              "|---|---|---|---|"]
    for s in names:
        for c in corners:
            lines.append(f"| {s} | {c} | {tot[s][c] / len(cells):.1f} | {walls[s][c] / len(cells):.1f} |")
    lines += ["", "Library, every cell at one corner:", "",
              "| side | corner | cores | wall (s) | CPU-s | efficiency (CPU / wall x cores) |", "|---|---|---|---|---|---|"]
    for s in names:
        for n in cores_list:
            for c in corners:
                wall, cpu = sides[s]["library"][n][c]
                lines.append(f"| {s} | {c} | {n} | {wall:.0f} | {cpu:.0f} | {cpu / (wall * n):.2f} |")
    scale = PROJECT_CELLS / len(cells) * PROJECT_CORNERS / len(corners)
    lines += ["", f"Projection for {PROJECT_CELLS} cells x {PROJECT_CORNERS} corners: the library runs above scaled by "
              f"cells and corners (x{scale:.1f}; every corner costing what the measured ones cost on average, "
              "jobs per cell as in the measured list):", "",
              "| side | cores | CPU-s | wall (min) |", "|---|---|---|---|"]
    for s in names:
        for n in cores_list:
            runs = sides[s]["library"][n].values()
            lines.append(f"| {s} | {n} | {sum(cpu for _, cpu in runs) * scale:.0f} | "
                         f"{sum(wall for wall, _ in runs) * scale / 60:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    from ..cells import RELEASE
    ap = argparse.ArgumentParser(prog="python -m sel_weave.reports.bench_char", description=__doc__.split("\n")[0])
    ap.add_argument("--before", help="another checkout of this repository to measure the same way")
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--cores", default="2,8", help="core counts for the library runs")
    ap.add_argument("--parallel", type=int, default=os.cpu_count() or 2, help="one-cell processes at once")
    ap.add_argument("--cells", nargs="*", default=None, help="default: the release list")
    ap.add_argument("--out", default=str(REPO / "docs" / "characterization-time.md"))
    ap.add_argument("--note", default="", help="a line for the report's head (commits measured)")
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    cores_list = [int(x) for x in a.cores.split(",")]
    cells = a.cells or list(RELEASE)
    trees = {"now": REPO}
    if a.before:
        before = Path(a.before).resolve()
        if not (before / "sel_weave" / "characterize").is_dir():
            print(f"error: {before} is not a checkout of sel-weave", file=sys.stderr)
            return 2
        trees = {"before": before, "after": REPO}
    sides = {}
    try:
        for name, tree in trees.items():
            with tempfile.TemporaryDirectory(prefix=f"bench-char-{name}-") as scratch:
                sides[name] = {"cells": per_cell(tree, corners, cells, a.parallel, Path(scratch)),
                               "library": {n: library(tree, corners, cells, n, Path(scratch)) for n in cores_list}}
            print(f"{name}: " + ", ".join(f"{c} {sum(v[1] for k, v in sides[name]['cells'].items() if k[0] == c):.0f} CPU-s"
                                          for c in corners), flush=True)
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    old = out.read_text() if out.is_file() else "# Characterization time\n"
    head, sep, tail = old.partition(SECTION)
    rest = tail[tail.find("\n## "):] if sep and "\n## " in tail else ""
    out.write_text(head.rstrip("\n") + "\n\n" + render(sides, corners, cells, cores_list, a.parallel, a.note) + rest)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
