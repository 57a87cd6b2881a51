"""Arc time points against a reference run: a measurement, not a test (docs/characterization-time.md).

    PDK=ihp-sg13g2 python docs/experiments/time-points-against-reference.py [--jobs N] [CELL ...]

Every arc job (combinational and three-state: delays, transitions, energies, disable delays and
energies) of the listed cells at typ and slow, on each cell's Magic extraction, run three ways
with the characterizer's own bench (sel_weave.characterize.bench):
  committed   as committed: time points by truncation-error control up to ARC_TMAX, crossings on
              a monotone cubic;
  print step  the bench before that change (8315cae and earlier): every transient held to its
              print step with ngspice's default tolerances, crossings linear between points;
  reference   every transient with print step and largest step 4x finer than the print step,
              ngspice's default tolerances, crossings on the monotone cubic.
Printed: per quantity, the largest deviation of `committed` and of `print step` from `reference`
(relative; near zero against a floor: 0.2 ps, 1 fs of transition, 0.05 fJ), where it is, and the
ngspice CPU seconds of each way. The two bench variants are patches applied here to the imported
module, never switches of the product.
"""
import argparse
import collections
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from sel_weave.characterize import bench, engine                       # noqa: E402
from sel_weave.characterize.kitlib import corner_info                 # noqa: E402

CELLS = ["sw_mux2_cm_1", "sw_mux2_tg_2", "sw_mux2i_cm_2", "sw_mux2i_tg_4",
         "sw_einvn_cm_1", "sw_einvn_tg_2", "sw_einv_cm_4", "sw_einv_tg_1"]   # every function and style
CORNERS = ["typ", "slow"]
FLOORS = {"delay": 0.2e-12, "transition": 1e-15, "energy": 0.05e-15}


def _linear(t, v, level, direction, after):
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if direction == "rise" and a < 0 <= b or direction == "fall" and a > 0 >= b:
            x = t[k] if b == a else t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
            return max(x, after)
    return None


def _fine(step, stop):
    return [f"option chgtol={bench.DEFAULT_CHGTOL:g} trtol={bench.DEFAULT_TRTOL:g}",
            f"tran {bench._fmt(step / 4)} {bench._fmt(stop)} 0 {bench._fmt(step / 4)}"]


def _patch(way):
    if way == "print step":
        bench.arc_tran = bench.print_step_tran
        bench.crossing = _linear
    elif way == "reference":
        bench.arc_tran = _fine
        bench.print_step_tran = _fine


def _one(arg):
    way, corner, job = arg
    _patch(way)
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    r = bench.run_job(job, corner_info(corner))
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (way, corner, job.label), r, c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime


def _flat(r):
    """(quantity, where) -> value of one arc job's result."""
    if "enable" in r:
        for pt, (d, tr, e) in r["enable"].items():
            yield ("delay", ("enable", pt)), d
            yield ("transition", ("enable", pt)), tr
            yield ("energy", ("enable", pt)), e
        for s, d in r["disable"].items():
            yield ("delay", ("disable", s)), d
        for s, e in r["disable_energy"].items():
            yield ("energy", ("disable", s)), e
        return
    for pt, edges in r.items():
        for edge, (d, tr, e) in edges.items():
            yield ("delay", (edge, pt)), d
            yield ("transition", (edge, pt)), tr
            yield ("energy", (edge, pt)), e


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=6)
    ap.add_argument("--work", type=Path, default=REPO / "build" / "time-points")
    ap.add_argument("cells", nargs="*", default=CELLS)
    a = ap.parse_args(argv)
    from sel_weave.characterize.extracted import extracted_netlists
    nets = extracted_netlists(a.cells, a.work / "pex")
    work = []
    for way in ("committed", "print step", "reference"):
        for corner in CORNERS:
            for name in a.cells:
                t = engine.make_target(name, netlist=nets[name])
                for j in engine._jobs(t, corner_info(corner), a.work / way.replace(" ", "_") / corner):
                    if j.kind == "arc":
                        work.append((way, corner, j))
    t0 = time.monotonic()
    with ProcessPoolExecutor(a.jobs) as ex:
        out = list(ex.map(_one, work))
    res = {k: r for k, r, _ in out}
    cpu = collections.Counter()
    for (way, _, _), _, s in out:
        cpu[way] += s
    print(f"{len(a.cells)} cells x {len(CORNERS)} corners, {len(work) // 3} arc jobs each way, "
          f"{time.monotonic() - t0:.0f} s wall on {a.jobs} workers")
    print("| way | ngspice CPU-s | quantity | largest deviation from the reference | where |")
    print("|---|---|---|---|---|")
    for way in ("committed", "print step"):
        worst = {}
        for (w, corner, label), r in res.items():
            if w != way:
                continue
            ref = dict(_flat(res[("reference", corner, label)]))
            for key, v in _flat(r):
                q = key[0]
                x = ref[key]
                dev = abs(v - x) / max(abs(x), FLOORS[q])
                if dev >= worst.get(q, (-1,))[0]:
                    worst[q] = (dev, f"{label} {key[1]}: {v:.5g} against {x:.5g}")
        for q in ("delay", "transition", "energy"):
            dev, where = worst[q]
            print(f"| {way} | {cpu[way]:.0f} | {q} | {dev * 100:.2f} % | {where} |")
    print(f"| reference | {cpu['reference']:.0f} | | | |")


if __name__ == "__main__":
    main()
