"""What the sign-off's kit DRC and LVS cost, the per-cell way against the library way, on 2
and on 8 cores in one run (`make bench-signoff`; a benchmark, not a timed test).

* per-cell way (the sign-off until the library run): each cell alone through the kit DRC
  (run_drc.py as it runs by default) and the kit LVS, half as many cells at once as there
  are cores, then the abutment array through the kit DRC;
* library way (verify.library): every cell and the abutment array in one GDS, ONE kit DRC
  and ONE kit LVS run;
* the library way again with every cell twice (copies under other names): what each added
  cell costs;
* the per-cell stages that stay per cell (schematic function, Magic extraction, extracted
  simulation at tt and ss, novelty, Liberty re-simulation) on a sample of cells: what each
  added cell costs there.
Each core count is taken with the process's CPU affinity (as taskset does); wall seconds
of the library way are medians of `--runs` runs after one not counted, the per-cell way runs
once; CPU seconds are those of the kit's processes. The figures
replace the "Sign-off cost" section of docs/signoff-summary.md.
"""
import argparse
import os
import resource
import shutil
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..build import REPO, build_cell
from ..cells import RELEASE

SECTION = "## Sign-off cost (make bench-signoff)"
SAMPLE = ("sw_mux2_cm_1", "sw_mux2i_tg_1", "sw_einvn_cm_1", "sw_einv_tg_1")   # one per function


def _children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _measure(fn):
    """(wall s, CPU s of the child processes) of fn()."""
    c0, t0 = _children_cpu(), time.monotonic()
    fn()
    return time.monotonic() - t0, _children_cpu() - c0


def per_cell_way(builds: dict, root: Path, cores: int):
    from ..verify.abut import TOP, build_array
    from ..verify.drc import run_drc
    from ..verify.lvs import run_lvs

    def one(name):
        b = builds[name]
        run_drc(b.gds, name, root / "drc" / name)
        run_lvs(b.gds, b.cdl, name, root / "lvs" / name)

    with ThreadPoolExecutor(max(1, cores // 2)) as pool:
        list(pool.map(one, builds))
    arr = build_array({n: b.gds for n, b in builds.items()}, root / "abut" / f"{TOP}.gds")
    run_drc(arr, TOP, root / "drc" / TOP)


def library_way(builds: dict, root: Path, copies: int = 1):
    from ..verify import library
    from ..verify.abut import TOP, build_array
    entries = [library.Entry(n if k == 0 else f"{n}__copy{k}", b.gds, n, b.cdl)
               for k in range(copies) for n, b in builds.items()]
    arr = build_array({n: b.gds for n, b in builds.items()}, root / "abut" / f"{TOP}.gds")
    run = library.check(entries + [library.Entry(TOP, arr, TOP)], root / "library")
    bad = [n for n, d in run.drc.cells.items() if not d.clean] + \
          [n for n, lv in run.lvs.cells.items() if not lv.match]
    if bad or run.drc.unattributed or not run.lvs.top_ok:
        raise SystemExit(f"bench-signoff: the library run is not clean ({bad}, "
                         f"{run.drc.unattributed}, {run.lvs.top_detail})")


def per_cell_stages(names, root: Path, cores: int) -> dict:
    """Seconds of each cell's own stages (the sign-off's signoff_cell), one cell per core as
    the sign-off runs them."""
    from .. import signoff
    reps = [signoff.build_for_signoff(n, root)[0] for n in names]
    with ThreadPoolExecutor(max(1, cores)) as pool:
        done = list(pool.map(lambda r: signoff.signoff_cell(r, root), reps))
    failed = [r.name for r in done if not r.ok and r.error]
    if failed:
        raise SystemExit(f"bench-signoff: per-cell stages failed on {failed}")
    return {r.name: sum(v for k, v in r.seconds.items() if k != "build") for r in done}


def bench(cores_list, runs: int, out: Path, cells=RELEASE) -> dict:
    shutil.rmtree(out, ignore_errors=True)
    builds = {n: build_cell(n, out / "cells") for n in cells}
    figs = {}
    all_cpus = sorted(os.sched_getaffinity(0))
    try:
        for cores in cores_list:
            if cores > len(all_cpus):
                raise SystemExit(f"bench-signoff: {cores} cores asked, {len(all_cpus)} available")
            os.sched_setaffinity(0, all_cpus[:cores])
            library_way(builds, out / f"{cores}" / "warm-up")      # file caches, not counted
            for way, fn, n in (("per-cell", lambda d: per_cell_way(builds, d, cores), 1),
                               ("library", lambda d: library_way(builds, d), runs),
                               ("library, every cell twice", lambda d: library_way(builds, d, copies=2), runs)):
                samples = []
                for k in range(n):
                    d = out / f"{cores}" / way.replace(", every cell twice", "-twice") / str(k)
                    samples.append(_measure(lambda: fn(d)))
                figs[(way, cores)] = (statistics.median(w for w, _ in samples),
                                      statistics.median(c for _, c in samples))
                print(f"[bench-signoff] {cores} cores, {way}: {figs[(way, cores)][0]:.1f} s wall, "
                      f"{figs[(way, cores)][1]:.1f} CPU-s", flush=True)
            st = per_cell_stages(SAMPLE, out / f"{cores}" / "stages", cores)
            figs[("stages", cores)] = st
            print(f"[bench-signoff] {cores} cores, per-cell stages: {st}", flush=True)
    finally:
        os.sched_setaffinity(0, all_cpus)
    return figs


def markdown(figs, cores_list, ncells: int, runs: int) -> str:
    lines = [SECTION, "",
             f"Kit DRC and kit LVS of the {ncells} release cells and the abutment array, the per-cell "
             f"way (each cell alone: run_drc.py as it runs by default, then run_lvs.py; half as many "
             f"cells at once as cores) against the library way (verify.library: one GDS, one kit DRC "
             f"run flat and unsplit, one kit LVS run); CPU affinity set to the core count; the library "
             f"way the median of {runs} runs after one not counted, the per-cell way one run; "
             f"CPU-s of the kit's processes.", "",
             "| way | cores | layouts | wall s | CPU-s |", "|---|---|---|---|---|"]
    for cores in cores_list:
        for way, n in (("per-cell", ncells + 1), ("library", ncells + 1),
                       ("library, every cell twice", 2 * ncells + 1)):
            w, c = figs[(way, cores)]
            lines.append(f"| {way} | {cores} | {n} | {w:.1f} | {c:.1f} |")
    lines += ["", "Each added cell (the library way: the run with every cell twice less the run with "
                  "each once, per added cell), and the stages that stay per cell (schematic function, "
                  "extraction, extracted simulation tt/ss, novelty, Liberty re-simulation; seconds per "
                  f"cell, median over {', '.join(SAMPLE)}):", "",
              "| cores | kit DRC + LVS s per added cell | per-cell stages s per cell | per-cell way s per cell |",
              "|---|---|---|---|"]
    for cores in cores_list:
        lib1, lib2 = figs[("library", cores)][0], figs[("library, every cell twice", cores)][0]
        slope = (lib2 - lib1) / ncells
        stage = statistics.median(figs[("stages", cores)].values())
        # one cell per core: what a cell adds to the wall time is its stages over the cores
        lines.append(f"| {cores} | {slope:.2f} | {stage:.1f} ({stage / cores:.1f} on {cores} cores) | "
                     f"{figs[('per-cell', cores)][0] / (ncells + 1):.1f} |")
    return "\n".join(lines) + "\n"


def write_section(summary: Path, text: str) -> None:
    """Replace (or append) the section in the sign-off summary."""
    from ..fileio import write_atomic
    old = summary.read_text() if summary.is_file() else ""
    head = old.split(SECTION)[0].rstrip("\n")
    write_atomic(summary, (head + "\n\n" if head else "") + text)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m sel_weave.reports.bench_signoff", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--cores", default="2,8", help="core counts, comma-separated (default 2,8)")
    p.add_argument("--runs", type=int, default=3,
                   help="runs of the library way per core count, median (the per-cell way runs once)")
    p.add_argument("--summary", type=Path, default=REPO / "docs" / "signoff-summary.md")
    p.add_argument("--cells", type=int, default=len(RELEASE),
                   help="the first N release cells (default: all; fewer only to try the bench)")
    a = p.parse_args(argv)
    cores_list = [int(c) for c in a.cores.split(",")]
    cells = RELEASE[:a.cells]
    figs = bench(cores_list, a.runs, REPO / "build" / "bench-signoff", cells)
    text = markdown(figs, cores_list, len(cells), a.runs)
    print(text)
    write_section(a.summary, text)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
