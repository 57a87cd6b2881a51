"""Characterization time per cell and per corner, from the progress logs of
`python -m sel_weave.characterize` (one line per job: "[k/n] CELL CORNER ARC (T s)").

    python scripts/char_time_report.py LOG [LOG ...] --wall typ=SECONDS slow=SECONDS > docs/characterization-time.md
"""
import argparse
import os
import re
import sys
from collections import defaultdict

JOB = re.compile(r"^\[\d+/\d+\] (\S+) (\S+) .* \(([0-9.]+) s\)$")
HEAD = re.compile(r"^characterize (\S+): (\d+) cells, (\d+) jobs, (\d+) workers")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("logs", nargs="+")
    ap.add_argument("--wall", nargs="*", default=[], help="CORNER=SECONDS, the run's wall time")
    a = ap.parse_args(argv)
    wall = dict(w.split("=") for w in a.wall)
    per = defaultdict(dict)          # cell -> corner -> seconds
    runs = {}
    for path in a.logs:
        for line in open(path):
            line = line.rstrip()
            m = HEAD.match(line)
            if m:
                runs[m.group(1)] = (int(m.group(3)), int(m.group(4)))
            m = JOB.match(line)
            if m:
                cell, corner, dt = m.group(1), m.group(2), float(m.group(3))
                per[cell][corner] = per[cell].get(corner, 0.0) + dt
    if not per:
        print("no job lines found", file=sys.stderr)
        return 1
    corners = sorted({c for v in per.values() for c in v}, key=lambda c: c != "typ")
    out = ["# Characterization time (extracted netlists, our ngspice bench)", "",
           f"Machine: {os.cpu_count()} cores. Per corner: jobs and workers, wall time, and the sum of",
           "ngspice seconds over its jobs (what one core would take). Per cell: ngspice seconds summed over",
           "its jobs (7 x 7 slew x load grid per arc, plus pin and leakage jobs).", "",
           "| corner | jobs | workers | wall (s) | ngspice, summed (s) |", "|---|---|---|---|---|"]
    for c in corners:
        jobs, workers = runs.get(c, (0, 0))
        tot = sum(v.get(c, 0.0) for v in per.values())
        w = f"{float(wall[c]):.0f}" if c in wall else "-"
        out.append(f"| {c} | {jobs} | {workers} | {w} | {tot:.0f} |")
    if all(c in wall for c in corners) and len(corners) > 1:
        out.append(f"| all | {sum(runs.get(c, (0, 0))[0] for c in corners)} | | "
                   f"{sum(float(wall[c]) for c in corners):.0f} | "
                   f"{sum(v.get(c, 0.0) for v in per.values() for c in corners):.0f} |")
    missing = [c for c in ("typ", "slow") if c not in corners]
    if missing:
        out += ["", f"Not in these logs (not characterized on extracted netlists by this run): {', '.join(missing)}."]
    out += ["", "| cell | " + " | ".join(f"{c} (s)" for c in corners) + " |", "|---|" + "---|" * len(corners)]
    for cell in sorted(per):
        out.append(f"| {cell} | " + " | ".join(f"{per[cell].get(c, 0):.0f}" for c in corners) + " |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
