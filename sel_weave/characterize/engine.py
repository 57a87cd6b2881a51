"""Characterize cells on ngspice: jobs from the function, a process pool, tables out.

A cell is a Target: a name, a truth table (from a sel_weave Function, or any object with
.inputs/.outputs/.logic), a SPICE netlist and the subckt to call in it, and an area.
Jobs, one ngspice process each:
  arc   one (output, input, side state): the whole slew x load grid;
  pin   one input: every side state x every slew (capacitance, passive energy);
  leak  every input state (operating points).
Benches run in a private directory per run under <build>/char (SEL_WEAVE_BUILD or build/),
removed when the run succeeds; a failing job's bench stays there for inspection.
"""
import contextlib
import hashlib
import itertools
import os
import pickle
import re
import resource
import shutil
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path
from statistics import mean
from typing import Dict, Iterable, List, Mapping, Optional, Tuple, Union

from . import bench as bench_module
from .bench import CAP_SLEW_INDEX, Job, run_job, subckt_ports
from .data import CellData, InputPin, LibraryData, OutputPin, PinCapacitance, PowerGroup, TimingGroup
from .errors import CharError
from .kitlib import Corner, corner_info
from .logic import (ArcState, TruthTable, arc_states, function_expr, passive_sides,
                    three_state_expr, when_expr)
from .. import nproc
from ..verify import sim as sim_module

REPO = Path(__file__).resolve().parents[2]


def _build_root() -> Path:
    return Path(os.environ.get("SEL_WEAVE_BUILD", REPO / "build"))


@dataclass(frozen=True)
class Target:
    name: str
    tt: TruthTable
    netlist: str
    subckt: str
    area: float
    source: str = "schematic"
    footprint: Optional[str] = None     # Liberty cell_footprint: one per function


def make_target(name: str, function=None, netlist=None, subckt: Optional[str] = None,
                area: Optional[float] = None) -> Target:
    """A cell to characterize. Without `function`, `name` is a sel_weave cell (describe());
    without `netlist`, its schematic SPICE from build_cell(). Kit or foreign cells: pass the
    function (anything with .inputs, .outputs, .logic), the netlist and the subckt name."""
    source = "schematic" if netlist is None else f"netlist {Path(netlist).name}"
    footprint = None
    if function is None or netlist is None or area is None:
        from ..cells import describe
        from ..build import build_cell
        spec = describe(name)
        footprint = f"sw_{spec.function.name}"      # the drives and styles of one function swap freely
        function = function or spec.function
        if netlist is None or area is None:
            b = build_cell(name)
            netlist = netlist or b.spice
            if area is None:
                from ..tech import load
                site = load().data["site"]
                area = round(b.width_sites * site["width"] * site["height"], 6)
    path = Path(netlist).resolve()
    if not path.is_file():
        raise CharError(f"{name}: netlist {path} does not exist")
    tt = TruthTable.from_logic(tuple(function.inputs), tuple(function.outputs), function.logic)
    return Target(name, tt, str(path), subckt or name, float(area), source, footprint)


def _slug(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", text.replace("!", "n").replace("&", "_"))


def _jobs(t: Target, c: Corner, run_dir: Path, only_arcs=None, points=None) -> List[Job]:
    ports = tuple(subckt_ports(t.netlist, t.subckt))
    tri = tuple(o for o in t.tt.outputs if t.tt.three_state(o))
    grid = tuple(points) if points else tuple((s, l) for s in c.slews for l in c.loads)
    base = dict(cell=t.name, corner=c.name, netlist=t.netlist, subckt=t.subckt, ports=ports,
                inputs=t.tt.inputs, outputs=t.tt.outputs, three_state=tri)
    d = run_dir / _slug(t.name)
    jobs = []
    for a in (only_arcs if only_arcs is not None else arc_states(t.tt)):
        wd = d / _slug(f"arc_{a.related}_{a.output}_{a.when or 'all'}")
        jobs.append(Job(kind="arc", workdir=str(wd), arc=a, points=grid, **base))
    if only_arcs is None:
        for pin in t.tt.inputs:
            others = [i for i in t.tt.inputs if i != pin]
            states = tuple(tuple(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others)))
            pull_up = tuple(tuple(o for o in tri if 0 in (t.tt.value({**dict(st), pin: 0}, o),
                                                          t.tt.value({**dict(st), pin: 1}, o)))
                            for st in states)
            jobs.append(Job(kind="pin", workdir=str(d / f"pin_{_slug(pin)}"), pin=pin, states=states,
                            passive=tuple(passive_sides(t.tt, pin)), pull_up=pull_up,
                            points=tuple((s, c.loads[0]) for s in c.slews), **base))
        full = tuple(tuple(zip(t.tt.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(t.tt.inputs)))
        jobs.append(Job(kind="leak", workdir=str(d / "leak"), states=full, **base))
        for o in tri:
            floating = tuple(s for s in full if t.tt.value(dict(s), o) == "z")
            jobs.append(Job(kind="zpin", workdir=str(d / f"zpin_{_slug(o)}"), pin=o, states=floating, **base))
    return jobs


def _cache_key(job: Job) -> str:
    """What decides a job's result: the job without its paths, the netlist's lines and the
    bench's source. A changed bench or netlist never hits an old entry."""
    h = hashlib.sha256()
    h.update(repr(replace(job, workdir="", netlist="")).encode())
    # run_magic writes one canonical order; sorting also keeps any other netlist's key
    # (a hand-given --netlist) independent of element order.
    h.update(b"\n".join(sorted(Path(job.netlist).read_bytes().splitlines())))
    h.update(Path(bench_module.__file__).read_bytes())
    h.update(Path(sim_module.__file__).read_bytes())     # how ngspice is run (threads, .spiceinit)
    return h.hexdigest()


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _work(job: Job, cache_dir: Optional[str] = None):
    """Run one job: (result, wall seconds, ngspice CPU seconds). Its bench directory (decks,
    logs, waveforms: megabytes) is removed once the waveforms are measured, and kept for
    inspection when the job fails. With cache_dir (opt-in, `--resume`: a long run interrupted
    part-way picks up where it stopped), a job whose key is there is read back instead of
    simulated (0 s)."""
    t0, c0 = time.monotonic(), _child_cpu()
    path = Path(cache_dir) / f"{_cache_key(job)}.pickle" if cache_dir else None
    if path is not None and path.is_file():
        return pickle.loads(path.read_bytes()), 0.0, 0.0
    r = run_job(job, corner_info(job.corner))
    shutil.rmtree(job.workdir, ignore_errors=True)
    if path is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_bytes(pickle.dumps(r))
        tmp.replace(path)
    return r, time.monotonic() - t0, _child_cpu() - c0


@contextlib.contextmanager
def _private_root(corner: str, label: str):
    """A fresh directory under <build>/char for one run: concurrent runs (other processes,
    other threads) never share a bench directory. Removed when the run succeeds."""
    base = _build_root() / "char"
    base.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=f"{corner}-{_slug(label)}-", dir=base))
    yield d
    shutil.rmtree(d, ignore_errors=True)


def default_jobs() -> int:
    return max(1, (nproc() or 2) // 2)


def _run_all(jobs: List[Job], n_workers: int, progress=True, cache_dir=None,
             cpu: Optional[List[float]] = None) -> List:
    """Results in job order; `cpu` (if given) receives each job's ngspice CPU time (with one
    worker the jobs run in this process, and it then counts any other child process that ends
    meanwhile, e.g. another thread's)."""
    results = [None] * len(jobs)
    cpu = cpu if cpu is not None else [0.0] * len(jobs)
    if n_workers <= 1:
        for k, j in enumerate(jobs):
            results[k], dt, cpu[k] = _work(j, cache_dir)
            if progress:
                print(f"[{k + 1}/{len(jobs)}] {j.label} ({dt:.1f} s)", flush=True)
        return results
    with ProcessPoolExecutor(max_workers=n_workers) as ex:
        futs = {ex.submit(_work, j, cache_dir): k for k, j in enumerate(jobs)}
        done = 0
        for f in as_completed(futs):
            k = futs[f]
            try:
                results[k], dt, cpu[k] = f.result()
            except CharError:
                for other in futs:
                    other.cancel()
                raise
            done += 1
            if progress:
                print(f"[{done}/{len(jobs)}] {jobs[k].label} ({dt:.1f} s)", flush=True)
    return results


# ---------- assembly ----------

def _tbl2(c: Corner, data: Dict, pick) -> Tuple[Tuple[float, ...], ...]:
    return tuple(tuple(pick(data[(s, l)]) for l in c.loads) for s in c.slews)


def _elementwise(tables, fn):
    return tuple(tuple(fn(vals) for vals in zip(*rows)) for rows in zip(*tables))


def _combine_sense(senses):
    s = set(senses)
    return s.pop() if len(s) == 1 else "non_unate"


def _sdf(side):
    return " && ".join(f"{p} == 1'b{v}" for p, v in side)


def _assemble(t: Target, c: Corner, jobs: List[Job], results: List) -> CellData:
    tu, cu, eu, lu = c.time_unit, c.cap_unit, c.energy_unit, c.leak_unit
    by_arc = {j.arc: r for j, r in zip(jobs, results) if j.kind == "arc"}
    by_pin = {j.pin: r for j, r in zip(jobs, results) if j.kind == "pin"}
    leak = next(r for j, r in zip(jobs, results) if j.kind == "leak")
    by_zpin = {j.pin: r for j, r in zip(jobs, results) if j.kind == "zpin"}
    outputs = []
    for o in t.tt.outputs:
        timing, power = [], []
        for i in t.tt.inputs:
            comb = [a for a in by_arc if a.output == o and a.related == i and a.kind == "comb"]
            tri = [a for a in by_arc if a.output == o and a.related == i and a.kind == "tri"]
            if comb:
                groups = []
                for a in comb:
                    r = by_arc[a]
                    tabs = (("cell_rise", _tbl2(c, r, lambda x: x["rise"][0] / tu)),
                            ("rise_transition", _tbl2(c, r, lambda x: x["rise"][1] / tu)),
                            ("cell_fall", _tbl2(c, r, lambda x: x["fall"][0] / tu)),
                            ("fall_transition", _tbl2(c, r, lambda x: x["fall"][1] / tu)))
                    pw = (_tbl2(c, r, lambda x: x["rise"][2] / eu), _tbl2(c, r, lambda x: x["fall"][2] / eu))
                    groups.append((a, tabs, pw))
                multi = len(groups) > 1
                for a, tabs, pw in groups:
                    timing.append(TimingGroup(i, "combinational", a.sense, a.when if multi else None, tabs))
                    power.append(PowerGroup(i, a.when if multi else None, pw[0], pw[1]))
                if multi:   # default arc: worst case over the conditions (as the kit does for mux2 S)
                    names = [n for n, _ in groups[0][1]]
                    timing.append(TimingGroup(i, "combinational", _combine_sense(a.sense for a, _, _ in groups),
                                              None, tuple((n, _elementwise([dict(g[1])[n] for g in groups], max))
                                                          for n in names)))
                    power.append(PowerGroup(i, None, _elementwise([g[2][0] for g in groups], mean),
                                            _elementwise([g[2][1] for g in groups], mean)))
            if tri:
                timing += _tri_groups(c, i, tri, by_arc, power)
        outputs.append(OutputPin(o, function_expr(t.tt, o), three_state_expr(t.tt, o),
                                 c.delay_template.indices[1][0], _max_capacitance(c, t.name, o, timing),
                                 tuple(timing), tuple(power),
                                 _pin_capacitance(by_zpin[o].values(), cu) if o in by_zpin else None))
    inputs = []
    for i in t.tt.inputs:
        r = by_pin[i]
        cap_slew = c.slews[CAP_SLEW_INDEX]
        caps = [{d: v[d][0] for d in ("rise", "fall")} for (side, s), v in r.items() if s == cap_slew]
        # Passive power: only in the side states where toggling the pin switches no output (in
        # the others the output arc's energy holds all of it), so each group carries its state
        # as `when` and there is no unconditioned group, which tools would also apply there.
        pgroups = []
        for side in passive_sides(t.tt, i):
            rt = tuple(r[(side, s)]["rise"][1] / eu for s in c.slews)
            ft = tuple(r[(side, s)]["fall"][1] / eu for s in c.slews)
            pgroups.append(PowerGroup(None, when_expr(side) or None, (rt,), (ft,)))
        # A three-state enable pin: its disabling edge's energy (the enabling edge's is the
        # output's three-state power group), per side state.
        for a in (a for a in by_arc if a.related == i and a.kind == "tri"):
            row = (tuple(by_arc[a]["disable_energy"][s] / eu for s in c.slews),)
            rising = a.z_value == 1
            pgroups.append(PowerGroup(None, a.when or None, row if rising else None, None if rising else row))
        inputs.append(InputPin(i, _pin_capacitance(caps, cu), c.delay_template.indices[0][-1], tuple(pgroups)))
    leakage = tuple((when_expr(state), leak[state] / lu) for state in leak)
    return CellData(t.name, t.area, mean(v for _, v in leakage), leakage, tuple(outputs), tuple(inputs),
                    t.source, t.footprint)


def _pin_capacitance(measured, cu: float) -> PinCapacitance:
    """Liberty capacitances (capacitance units) from per-state {'rise': F, 'fall': F}."""
    rise = [m["rise"] / cu for m in measured]
    fall = [m["fall"] / cu for m in measured]
    return PinCapacitance(mean(rise), mean(fall), (min(rise), max(rise)), (min(fall), max(fall)))


def _max_capacitance(c: Corner, cell: str, output: str, timing) -> float:
    """The largest load (capacitance units) at which every output transition of the pin, at
    the largest table input slew, stays within max_transition (the largest table slew, the
    input pins' limit): the table's largest load unless a transition crosses the limit
    before it (linear between table loads)."""
    limit = c.delay_template.indices[0][-1]
    loads = c.delay_template.indices[1]
    best = loads[-1]
    for g in timing:
        if g.timing_type == "three_state_disable":     # a floating output has no transition
            continue
        for name, tab in g.tables:
            if not name.endswith("_transition"):
                continue
            row = tab[-1]
            if row[0] > limit:
                raise CharError(f"{cell}: {output} {name} from {g.related_pin} is {row[0]:.4g} at the smallest "
                                f"load, beyond max_transition {limit:.4g}")
            for k in range(1, len(loads)):
                if row[k] > limit:
                    x = loads[k - 1] + (loads[k] - loads[k - 1]) * (limit - row[k - 1]) / (row[k] - row[k - 1])
                    best = min(best, x)
                    break
    return best


def _tri_groups(c: Corner, pin, tri: List[ArcState], by_arc, power: list) -> List[TimingGroup]:
    """Enable (Z->1 cell_rise, Z->0 cell_fall) and disable (0->Z cell_rise, 1->Z cell_fall) groups."""
    tu, eu = c.time_unit, c.energy_unit
    enable_sense = lambda a: "negative_unate" if a.z_value == 1 else "positive_unate"   # noqa: E731
    disable_sense = lambda a: "positive_unate" if a.z_value == 1 else "negative_unate"  # noqa: E731
    ones = [a for a in tri if a.driven == 1]
    zeros = [a for a in tri if a.driven == 0]
    en = {a: (_tbl2(c, by_arc[a]["enable"], lambda x: x[0] / tu), _tbl2(c, by_arc[a]["enable"], lambda x: x[1] / tu),
              _tbl2(c, by_arc[a]["enable"], lambda x: x[2] / eu)) for a in tri}
    dis = {a: tuple(tuple(by_arc[a]["disable"][s] / tu for _ in c.loads) for s in c.slews) for a in tri}

    def enable_tabs(a):
        d, tr, _ = en[a]
        return (("cell_rise", d), ("rise_transition", tr)) if a.driven == 1 else \
            (("cell_fall", d), ("fall_transition", tr))

    def disable_tabs(a):
        # A floating output has no transition; readers (OpenSTA) want one next to each delay.
        # As the kit does for its einvn, the delay is repeated there (negative values -> 0).
        tr = tuple(tuple(max(0.0, v) for v in row) for row in dis[a])
        return (("cell_rise", dis[a]), ("rise_transition", tr)) if a.driven == 0 else \
            (("cell_fall", dis[a]), ("fall_transition", tr))

    groups = []
    if len(ones) <= 1 and len(zeros) <= 1:
        groups.append(TimingGroup(pin, "three_state_enable", _combine_sense(map(enable_sense, tri)), None,
                                  sum((enable_tabs(a) for a in ones + zeros), ())))
        groups.append(TimingGroup(pin, "three_state_disable", _combine_sense(map(disable_sense, tri)), None,
                                  sum((disable_tabs(a) for a in zeros + ones), ())))
        power.append(PowerGroup(pin, None, en[ones[0]][2] if ones else None, en[zeros[0]][2] if zeros else None))
        return groups
    for a in tri:
        groups.append(TimingGroup(pin, "three_state_enable", enable_sense(a), a.when, enable_tabs(a)))
        groups.append(TimingGroup(pin, "three_state_disable", disable_sense(a), a.when, disable_tabs(a)))
        power.append(PowerGroup(pin, a.when, en[a][2] if a.driven == 1 else None,
                                en[a][2] if a.driven == 0 else None))
    for ttype, fn, sense in (("three_state_enable", enable_tabs, enable_sense),
                             ("three_state_disable", disable_tabs, disable_sense)):
        merged: Dict[str, list] = {}
        for a in tri:
            for name, tab in fn(a):
                merged.setdefault(name, []).append(tab)
        order = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        groups.append(TimingGroup(pin, ttype, _combine_sense(map(sense, tri)), None,
                                  tuple((n, _elementwise(merged[n], max)) for n in order if n in merged)))
    return groups


# ---------- public API ----------

TargetLike = Union[str, Target]


def characterize(names: Iterable[TargetLike], corner: str, netlists: Optional[Mapping[str, str]] = None,
                 jobs: Optional[int] = None, progress: bool = True,
                 cache_dir: Optional[Path] = None, timing: Optional[dict] = None) -> LibraryData:
    """Characterize cells at one corner. `names`: sel_weave cell names or Targets (make_target).
    `netlists`: cell name -> SPICE netlist to use instead of the schematic (its .subckt header
    gives the port order). `jobs`: ngspice workers (default: half the cores). `cache_dir`:
    keep each job's result there and reuse it (resumable runs; never used by the checks).
    `timing` (a dict, if given) receives 'wall' (s, the whole run), 'cpu' (cell -> ngspice CPU-s
    summed over its jobs) and 'jobs' (cell -> number of ngspice runs)."""
    c = corner_info(corner)
    netlists = dict(netlists or {})
    targets = []
    for n in names:
        if not isinstance(n, Target):
            t = make_target(n, netlist=netlists.get(n))
        elif n.name in netlists:
            t = replace(make_target(n.name, function=_FunctionOf(n.tt), netlist=netlists[n.name],
                                    subckt=n.subckt, area=n.area), footprint=n.footprint)
        else:
            t = n
        targets.append(t)
    if not targets:
        raise CharError("no cells to characterize")
    if len({t.name for t in targets}) != len(targets):
        raise CharError("a cell is listed twice")
    n_workers = default_jobs() if jobs is None else int(jobs)
    if n_workers < 1:
        raise CharError("jobs must be 1 or more")
    with _private_root(corner, targets[0].name if len(targets) == 1 else "lib") as run_dir:
        all_jobs, owner = [], []
        for t in targets:
            js = _jobs(t, c, run_dir)
            all_jobs += js
            owner += [t.name] * len(js)
        if progress:
            print(f"characterize {corner}: {len(targets)} cells, {len(all_jobs)} jobs, {n_workers} workers",
                  flush=True)
        cpu = [0.0] * len(all_jobs)
        t_run = time.monotonic()
        results = _run_all(all_jobs, n_workers, progress, str(cache_dir) if cache_dir else None, cpu)
        wall = time.monotonic() - t_run
        per_cell = {t.name: sum(d for d, o in zip(cpu, owner) if o == t.name) for t in targets}
        if timing is not None:
            timing.update(wall=wall, cpu=per_cell, jobs={t.name: owner.count(t.name) for t in targets})
        if progress:    # characterization time: per cell (ngspice CPU summed over its jobs) and wall
            print(f"characterize {corner}: wall {wall:.0f} s with {n_workers} workers; "
                  "ngspice CPU-s per cell (cached jobs count 0): "
                  + ", ".join(f"{n} {v:.0f}" for n, v in per_cell.items()), flush=True)
    cells = []
    for t in targets:
        idx = [k for k, o in enumerate(owner) if o == t.name]
        cells.append(_assemble(t, c, [all_jobs[k] for k in idx], [results[k] for k in idx]))
    return LibraryData(corner, tuple(cells))


@dataclass(frozen=True)
class _FunctionOf:
    tt: TruthTable

    @property
    def inputs(self):
        return self.tt.inputs

    @property
    def outputs(self):
        return self.tt.outputs

    def logic(self, v):
        bits = tuple(v[i] for i in self.tt.inputs)
        return dict(zip(self.tt.outputs, dict(self.tt.rows)[bits]))


def kit_target(cell: str, function, corner: str = "typ") -> Target:
    """A kit standard cell (e.g. sg13g2_mux2_1) as a Target: the kit's schematic SPICE, the
    area from the kit Liberty, and a logic function supplied by the caller (pins by name)."""
    from .kitlib import kit_library
    lib = kit_library(corner)
    g = lib.group("cell", cell)
    if g is None:
        raise CharError(f"the kit Liberty has no cell {cell}")
    spice = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    t = make_target(cell, function=function, netlist=str(spice), subckt=cell, area=float(g.attr("area")))
    return replace(t, source="kit schematic")
