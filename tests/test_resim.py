"""The committed Liberty files against the independent re-simulation (sel_weave.verify.resim):
a fixed sample of cells covering every function, both corners, every entry type; and damaged
copies that it must catch, beside their original in the same run: values just past each
tolerance, a table transposed, its index axes exchanged, a table of another `when` that keeps
the diagonal, a damage in one corner's file only, the Z pin's capacitance alone, max_capacitance
on both sides of its limit, every capacitance range with its min and max exchanged, rise and
fall exchanged, and every input pin's max_transition (and the library's default) just past its
tables' last slew on each side, removed or garbled."""
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from liberty_edits import (cells_of, edge_table_pairs, edit_attr, edit_index, edit_rows, pins_with, rows_of,
                           swap_attrs, swap_index_lines, swap_range, swap_tables, tables_of)
from sel_weave import nproc
from sel_weave.verify import resim
from sel_weave.verify.damage import LIBERTY_DAMAGES, damage_liberty

REPO = Path(__file__).resolve().parents[1]
LIBS = [REPO / "libs" / "sel_weave_typ_1p20V_25C.lib", REPO / "libs" / "sel_weave_slow_1p08V_125C.lib"]
WORK = REPO / "build" / "test_resim"
# One cell of each function, both styles, drives 1, 2 and 4: conditional groups and their
# default (mux2 S), inverting and tri-state arcs, tg and cm passive power.
SAMPLE = ("sw_mux2_cm_1", "sw_mux2i_tg_2", "sw_einvn_cm_1", "sw_einv_tg_4")
ENTRY_TYPES = {
    "combinational cell_rise", "combinational cell_fall", "combinational rise_transition",
    "combinational fall_transition", "three_state_enable cell_rise", "three_state_enable cell_fall",
    "three_state_enable rise_transition", "three_state_enable fall_transition",
    "three_state_disable cell_rise", "three_state_disable cell_fall",
    "input capacitance", "input rise_capacitance", "input fall_capacitance",
    "output capacitance", "output rise_capacitance", "output fall_capacitance",
    "input rise_capacitance_range min", "input rise_capacitance_range max",
    "input fall_capacitance_range min", "input fall_capacitance_range max",
    "output rise_capacitance_range min", "output rise_capacitance_range max",
    "output fall_capacitance_range min", "output fall_capacitance_range max",
    "internal_power arc", "internal_power enable", "internal_power passive", "internal_power disable",
    "leakage_power", "cell_leakage_power", "max_capacitance"}
# Which damaged cell shows each damage (the first group the damage edits must be one whose
# change is visible: rise and fall delays that differ, a family with a default group, ...).
DAMAGED = {"scale-x2": "sw_einvn_cm_1", "scale-x0.5": "sw_einvn_cm_1", "swap-rise-fall": "sw_mux2i_tg_2",
           "default-min": "sw_mux2_cm_1", "three-state-inverted": "sw_einvn_cm_1",
           "sense-flipped": "sw_einvn_cm_1", "disable-as-enable": "sw_einv_tg_4"}


@pytest.fixture(scope="module")
def bench(signoff):
    """The sample's cells as the sign-off extracted and re-simulated them (its Liberty stage
    runs this bench on every cell): the committed files' check here reads the sign-off's
    simulations, and a damaged copy simulates only what it changes."""
    jobs = nproc() or 2
    cells, cache = {}, {}
    for name in SAMPLE:
        cell, sims = signoff.resim_runs[name]
        cells[name] = cell
        cache.update(sims)
    results = resim.check(LIBS, cells, WORK / "sim", jobs, cache=cache)
    return cells, cache, results, jobs


def test_bench_imports_nothing_of_the_characterizer():
    code = ("import sys, sel_weave.verify.resim; "
            "print([m for m in sys.modules if m.startswith('sel_weave.characterize')])")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    assert out.strip() == "[]", out


@pytest.mark.parametrize("k", range(len(LIBS)), ids=[p.stem for p in LIBS])
def test_committed_liberty_agrees(bench, k):
    _, _, results, _ = bench
    r = results[k]
    assert r.ok, "\n".join(r.failures[:40])
    kinds = {e.kind for e in r.entries}
    assert ENTRY_TYPES <= kinds, f"entry types not sampled: {sorted(ENTRY_TYPES - kinds)}"
    assert len(r.entries) > 300


@pytest.mark.parametrize("kind", LIBERTY_DAMAGES)
def test_damaged_copy_is_caught(bench, kind):
    cells, cache, results, jobs = bench
    assert all(r.ok for r in results)          # the originals, same run
    dst = WORK / "damaged" / kind / LIBS[0].name
    what = damage_liberty(LIBS[0], dst, DAMAGED[kind], kind)
    r = resim.check([dst], cells, WORK / "sim", jobs, cache=cache)[0]
    assert not r.ok, f"{what}: not caught"
    assert all(DAMAGED[kind] in f for f in r.failures), r.failures[:5]


# (entry, multiple of the re-simulated value, caught): just past each tolerance on both sides,
# and just inside it. Tables are scaled whole: the multiple applies to the Liberty values, which
# agree with the bench closely enough there (asserted), so 1.055 lands past 5 % and 1.045 inside.
# What is judged is the entries' term of the verdict: a rise table scaled alone may also put
# rise and fall in the wrong order (power x1.14: A->Z rise_power 2.29 fJ above fall 2.12 fJ at
# the first point, re-simulated 2.01 below 2.12), the edge pairs' own term, tested apart.
MARGINS = [("delay", 1.055, True), ("delay", 0.945, True), ("delay", 1.045, False), ("delay", 0.955, False),
           ("power", 1.16, True), ("power", 0.84, True), ("power", 1.14, False), ("power", 0.86, False),
           ("capacitance", 1.155, True), ("capacitance", 0.845, True),
           ("capacitance", 1.145, False), ("capacitance", 0.855, False)]
MARGIN_CELL = "sw_einvn_cm_1"
# how many sampled points of the scaled table then hold rise and fall in the wrong order:
# A->Z cell_rise and cell_fall differ by 3-4 % at (0.3294 ns, 1 fF) and (0.174 ns, 1 fF)
CROSSED = {("delay", 1.055): 1, ("delay", 0.945): 1, ("delay", 1.045): 1, ("delay", 0.955): 1,
           ("power", 1.16): 8, ("power", 0.84): 0, ("power", 1.14): 8, ("power", 0.86): 0,
           ("capacitance", 1.155): 0, ("capacitance", 0.845): 0, ("capacitance", 1.145): 0,
           ("capacitance", 0.855): 0}
MARGIN_ENTRIES = {"delay": ("combinational cell_rise", "A->Z"), "power": ("internal_power arc", "A->Z"),
                  "capacitance": ("input capacitance", "A")}


@pytest.mark.parametrize("entry, multiple, caught", MARGINS, ids=[f"{e}-x{m}" for e, m, _ in MARGINS])
def test_tolerance_just_past(bench, entry, multiple, caught):
    cells, cache, results, jobs = bench
    kind, where = MARGIN_ENTRIES[entry]
    orig = [e for e in results[0].entries if e.cell == MARGIN_CELL and e.kind == kind and e.where.startswith(where)]
    assert orig
    if entry == "capacitance":        # one number: set it to the multiple of the re-simulated value
        factor = multiple * orig[0].simulated / orig[0].liberty
    else:
        # x1.055 past 5 % and x1.045 inside need every ratio within 0.45 % of 1; x1.16 past
        # 15 % and x1.14 inside, within 0.85 % (the power table's [1][1] agrees to 0.53 %)
        assert all(abs(e.ratio - 1) < {"delay": 0.0045, "power": 0.0085}[entry]
                   for e in orig if "rise" in e.where or entry == "delay"), [e.describe() for e in orig]
        factor = multiple
    dst = WORK / "margin" / f"{entry}-{multiple}" / LIBS[0].name
    damage_liberty(LIBS[0], dst, MARGIN_CELL, "scale", factor=factor, entry=entry)
    r = resim.check([dst], cells, WORK / "sim", jobs, cache=cache)[0]
    assert not r.findings, r.findings
    assert bool(_off(r)) is caught, "\n".join(e.describe() for e in _off(r)[:5]) or "no entry off"
    # the rise entries scaled alone: the pair term fails exactly where the scaled rise now
    # stands on the other side of its fall from the re-simulated order (power x1.14 and x1.16:
    # eight of the 14 points; delay: one, where rise and fall differ by less than the multiple)
    scaled = {(e.cell, e.kind, e.where) for e in orig if entry == "delay" or "rise_power" in e.where}
    crossed = {(p.rise.cell, p.rise.kind, p.rise.where) for p in results[0].edges
               if (p.rise.cell, p.rise.kind, p.rise.where) in scaled
               and p.decided and (factor * p.rise.liberty - p.fall.liberty) * p.simulated <= 0}
    assert _failing_edges(r) == crossed, r.failures[:5]
    assert len(crossed) == CROSSED[entry, multiple], crossed


def test_wrong_library_name_is_one_line(tmp_path):
    bad = tmp_path / "nokit_typ.lib"
    bad.write_text(LIBS[0].read_text().replace("library (sel_weave_typ_1p20V_25C)", "library (nokit_typ)"))
    p = subprocess.run([sys.executable, "-m", "sel_weave.verify.resim", str(bad), "--cells", "sw_einvn_cm_1",
                        "--workdir", str(tmp_path / "w")], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 2
    assert p.stderr.count("\n") == 1 and "does not give a corner" in p.stderr, p.stderr


# ---------------------------------------------------------------- read across, one corner, one pin

def _table(text, cell, kind, **attrs):
    for t in tables_of(text, cell):
        if t.kind == kind and all(t.attr(k) == v for k, v in attrs.items()):
            return t
    raise AssertionError(f"{cell} has no {kind} table with {attrs}")


def _check_copy(bench, name, k, text):
    """The re-simulation of a damaged copy of LIBS[k] (text) beside the other corner's committed
    file, in one call: (result of the copy, result of the other file)."""
    cells, cache, _, jobs = bench
    dst = WORK / "damaged" / name / LIBS[k].name
    dst.parent.mkdir(parents=True, exist_ok=True)
    assert text != LIBS[k].read_text(), f"{name}: the damage changed nothing"
    dst.write_text(text)
    res = resim.check([dst, LIBS[1 - k]], cells, WORK / "sim", jobs, cache=cache)
    return res[0], res[1]


def _off(r):
    return [e for e in r.entries if not e.ok]


def test_transposed_table_is_caught(bench):
    """sw_mux2_cm_1 A0->X cell_rise [!A1&!S] transposed (the diagonal is unchanged): caught at
    every sampled point off the diagonal, (first slew, last load) and the first load's column."""
    text = LIBS[0].read_text()
    t = _table(text, "sw_mux2_cm_1", "cell_rise", related_pin="A0", when="!A1&!S")
    rows = rows_of(text, t)
    tr = [list(r) for r in zip(*rows)]
    assert [tr[i][i] for i in range(7)] == [rows[i][i] for i in range(7)]
    r, other = _check_copy(bench, "transposed", 0, edit_rows(text, t, lambda _: tr))
    assert other.ok, other.failures[:5]
    off = {e.where for e in _off(r) if e.kind == "combinational cell_rise"}
    assert off == {"A0->X when '!A1&!S' [0][6]"} | {f"A0->X when '!A1&!S' [{i}][0]" for i in range(1, 7)}, \
        r.failures[:8]
    assert all("sw_mux2_cm_1" in f for f in r.failures), r.failures[:8]


def test_index_axes_exchanged_is_caught(bench):
    """sw_mux2_cm_1 A0->X cell_fall [!A1&!S] with its index_1 (slews) and index_2 (loads)
    lines exchanged, the values untouched: the bench reads the table at the points the file
    now names and finds other delays."""
    text = LIBS[0].read_text()
    t = _table(text, "sw_mux2_cm_1", "cell_fall", related_pin="A0", when="!A1&!S")
    r, other = _check_copy(bench, "axes-exchanged", 0, swap_index_lines(text, t))
    assert other.ok, other.failures[:5]
    off = {e.where for e in _off(r)}
    assert {e.kind for e in _off(r)} == {"combinational cell_fall"}, r.failures[:8]
    assert off and all(w.startswith("A0->X when '!A1&!S' [") for w in off), off


def test_table_of_another_when_keeping_the_diagonal_is_caught(bench):
    """sw_mux2_cm_1 S->X rise_transition [!A0&A1] replaced by the table of [A0&!A1] everywhere
    but on its diagonal, which it keeps: the diagonal agrees, the points off it do not."""
    text = LIBS[0].read_text()
    a = _table(text, "sw_mux2_cm_1", "rise_transition", related_pin="S", when="!A0&A1")
    b = _table(text, "sw_mux2_cm_1", "rise_transition", related_pin="S", when="A0&!A1")
    ra, rb = rows_of(text, a), rows_of(text, b)
    mixed = [[ra[i][j] if i == j else rb[i][j] for j in range(7)] for i in range(7)]
    r, other = _check_copy(bench, "other-when", 0, edit_rows(text, a, lambda _: mixed))
    assert other.ok, other.failures[:5]
    off = {e.where for e in _off(r) if e.kind == "combinational rise_transition"}
    assert "S->X when '!A0&A1' [6][0]" in off, r.failures[:8]
    assert not any(w.endswith(("[0][0]", "[3][3]", "[6][6]")) for w in off), off


@pytest.mark.parametrize("k", range(len(LIBS)), ids=[p.stem for p in LIBS])
def test_damage_in_one_corner_only_is_caught_there(bench, k):
    """sw_einvn_cm_1 A->Z cell_rise x1.06 in ONE corner's file: that file fails on that table
    alone, the other corner's committed file passes in the same call."""
    text = LIBS[k].read_text()
    t = _table(text, "sw_einvn_cm_1", "cell_rise", related_pin="A")
    r, other = _check_copy(bench, f"one-corner-{k}", k, edit_rows(text, t, lambda rows: [[1.06 * v for v in row]
                                                                                         for row in rows]))
    assert other.ok, other.failures[:5]
    assert _off(r) and {(e.cell, e.kind) for e in _off(r)} == {("sw_einvn_cm_1", "combinational cell_rise")}, \
        r.failures[:8]
    assert not r.findings, r.findings


def _entry(results, k, cell, kind, where=None):
    (e,) = [e for e in results[k].entries if e.cell == cell and e.kind == kind and (where is None or e.where == where)]
    return e


@pytest.mark.parametrize("multiple, caught", [(1.155, True), (0.845, True), (1.145, False), (0.855, False)])
def test_z_pin_capacitance_alone(bench, multiple, caught):
    """sw_einvn_cm_1 Z `capacitance` alone set to a multiple of its re-simulated value (its rise
    and fall capacitances and every other pin right): past 15 % on either side it fails, on
    that entry alone; inside it passes."""
    _, _, results, _ = bench
    e = _entry(results, 0, "sw_einvn_cm_1", "output capacitance")
    sem = resim.semantics(LIBS[0])
    text = edit_attr(LIBS[0].read_text(), "sw_einvn_cm_1", "Z", "capacitance",
                     lambda _: f"{multiple * e.simulated / sem.cap:.6g}")
    r, other = _check_copy(bench, f"zcap-{multiple}", 0, text)
    assert other.ok
    if caught:
        assert [(x.cell, x.kind, x.where) for x in _off(r)] == [("sw_einvn_cm_1", "output capacitance", "Z")], \
            r.failures[:5]
    else:
        assert r.ok, r.failures[:5]


# (cell, pin, what bounds its max_capacitance in the typ file)
MAXCAP = [("sw_einvn_cm_1", "Z", "limit"), ("sw_mux2_cm_1", "X", "table")]


@pytest.mark.parametrize("cell, pin, bound", MAXCAP, ids=[f"{c}-{b}" for c, _, b in MAXCAP])
@pytest.mark.parametrize("multiple", [0.95, 0.97, 0.98, 1.02, 1.03, 1.05])
def test_max_capacitance_both_sides(bench, cell, pin, bound, multiple):
    """max_capacitance set to a multiple of the load the re-simulation finds (where the
    largest transition at the largest slew reaches max_transition, or the table's last load):
    x0.95 and x1.05 fail, and x0.97 and x1.03 just past the 2.5 % tolerance; x0.98 passes, and
    x1.02 where the transition bounds it (where the table does, x1.02 is past its last load and
    fails)."""
    _, _, results, _ = bench
    e = _entry(results, 0, cell, "max_capacitance")
    sem = resim.semantics(LIBS[0])
    last = 0.3e-12
    assert (abs(e.simulated - last) < 1e-18) == (bound == "table"), e.describe()
    assert e.ok and abs(e.ratio - 1) < 0.01, e.describe()
    text = edit_attr(LIBS[0].read_text(), cell, pin, "max_capacitance",
                     lambda _: f"{multiple * e.simulated / sem.cap:.6g}")
    r, other = _check_copy(bench, f"maxcap-{cell}-{multiple}", 0, text)
    assert other.ok
    past = bound == "table" and multiple > 1
    if abs(multiple - 1) > resim.LIMIT_TOL or past:
        assert _off(r) or r.findings, f"{cell} max_capacitance x{multiple}: not caught"
        assert {(x.cell, x.kind) for x in _off(r)} <= {(cell, "max_capacitance")}, r.failures[:5]
        assert any(x.kind == "max_capacitance" for x in _off(r)) or past, r.failures[:5]
        if past:
            assert [f.what for f in r.findings] == [f"{pin}: max_capacitance {multiple * 300:.4g} fF is past the "
                                                    "table's last load 300 fF"], r.findings
    else:
        assert r.ok, r.failures[:5]


def _range_findings(job):
    """The structural findings (no simulation) on a copy of a Liberty file with one pin's
    range exchanged."""
    src, cell, pin, attr, bench_cell, out = job
    text = swap_range(Path(src).read_text(), cell, pin, attr)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return [f.describe() for f in resim.Checker(out, {cell: bench_cell}).plan().findings]


@pytest.mark.parametrize("k", range(len(LIBS)), ids=[p.stem for p in LIBS])
def test_every_capacitance_range_exchanged_is_caught(signoff, k):
    """Every rise/fall capacitance range of every input pin of every cell, each exchanged
    (max, min) in a copy of its own: the re-simulation's reading of the file names exactly
    that pin and range, whatever the spread (the committed file has none)."""
    text = LIBS[k].read_text()
    cells = {n: c for n, (c, _) in signoff.resim_runs.items()}
    assert resim.Checker(LIBS[k], cells).plan().findings == []
    jobs = [(str(LIBS[k]), cell, pin, attr, cells[cell], str(WORK / "ranges" / f"{k}-{cell}-{pin}-{attr}.lib"))
            for cell in cells_of(text) for attr in ("rise_capacitance_range", "fall_capacitance_range")
            for pin in pins_with(text, cell, attr)]
    assert len(jobs) == 144
    with ProcessPoolExecutor(max(1, nproc() or 2)) as pool:
        found = list(pool.map(_range_findings, jobs))
    missed = []
    for (_, cell, pin, attr, _, _), fs in zip(jobs, found):
        if len(fs) != 1 or not fs[0].startswith(f"{cell}: {pin}: {attr} ("):
            missed.append((cell, pin, attr, fs))
    assert not missed, missed[:5]


def test_load_limit_takes_the_largest_transition_in_either_order():
    """The load where the LARGEST transition (of every arc, side and edge) reaches the limit,
    whatever order the requests come in; a min in its place gives another load."""
    def req(arc, load):
        return resim.Request("c", "comb", arc, "X", (), 1e-9, load)
    a = {1.0: (1.0, 0.9), 2.0: (2.0, 1.5), 3.0: (4.0, 3.9)}    # arc A: (rise, fall) transitions
    b = {1.0: (0.5, 0.4), 2.0: (2.5, 1.0), 3.0: (3.5, 3.6)}    # arc B: larger at load 2 only
    items = [(req(n, c), {"rise": {"transition": t[0]}, "fall": {"transition": t[1]}})
             for n, arc in (("A", a), ("B", b)) for c, t in arc.items()]
    want = 2.0 + (3.0 - 2.5) / (4.0 - 2.5)
    for order in (items, items[::-1]):
        reqs, figs = [r for r, _ in order], [f for _, f in order]
        assert resim._load_limit(reqs, figs, 3.0) == pytest.approx(want)
    reqs, figs = [r for r, _ in items], [f for _, f in items]
    assert resim._load_limit(reqs, figs, 10.0) == 3.0          # never reached: the last load
    assert resim._load_limit(reqs, figs, 0.5) == 1.0           # past already at the first load


# ---------------------------------------------------------------- rise against fall

def test_edge_pair_order_just_past_each_side():
    """An EdgePair fails where the re-simulated edges differ by more than the floor (decided)
    and the Liberty orders them the other way or writes them equal; each edge larger in turn
    (both orders), the simulated difference one hundredth of the floor past and short of it,
    the Liberty difference just past zero on either side."""
    floor = resim.FLOOR["cap"]

    def pair(lib_rise, lib_fall, sim_rise, sim_fall):
        e = [resim.Entry("c", f"input {d}_capacitance", "A", lib, sim, resim.POWER_TOL, floor)
             for d, lib, sim in (("rise", lib_rise, sim_rise), ("fall", lib_fall, sim_fall))]
        return resim.EdgePair(*e)
    c, past, short, tiny = 3e-15, 1.01 * floor, 0.99 * floor, 1e-21
    for sign in (1, -1):                       # rise above fall, then fall above rise
        # decided (just past the floor): the Liberty's order must be the simulation's
        assert pair(c + sign * tiny, c, c + sign * past, c).ok
        assert not pair(c - sign * tiny, c, c + sign * past, c).ok
        assert not pair(c, c, c + sign * past, c).ok                 # written equal
        # undecided (just short of the floor): any order passes
        assert pair(c - sign * tiny, c, c + sign * short, c).ok
        assert pair(c, c, c + sign * short, c).ok
        assert pair(c - sign * past, c, c + sign * short, c).decided is False


def test_result_fails_on_each_term_alone():
    """A Result fails on a structural finding alone, on one entry alone, on one edge pair
    alone and on one max_transition limit alone; each failure is named."""
    good = resim.Entry("c", "input rise_capacitance", "A", 3.2e-15, 3.2e-15, 0.15, 0.02e-15)
    fall = resim.Entry("c", "input fall_capacitance", "A", 3.0e-15, 3.0e-15, 0.15, 0.02e-15)
    off = resim.Entry("c", "input capacitance", "A", 4.0e-15, 3.1e-15, 0.15, 0.02e-15)
    swapped = resim.EdgePair(resim.Entry("c", "input rise_capacitance", "A", 3.0e-15, 3.2e-15, 0.15, 0.02e-15),
                             resim.Entry("c", "input fall_capacitance", "A", 3.2e-15, 3.0e-15, 0.15, 0.02e-15))
    base = dict(lib=Path("x.lib"), corner="typ")
    limit = resim.TableLimit("c", "A", "max_transition", 2.5e-9, 2.5e-9, 3)
    past = resim.TableLimit("c", "A", "max_transition", 5e-9, 2.5e-9, 3)
    assert resim.Result(entries=[good, fall], findings=[], edges=[resim.EdgePair(good, fall)], **base).ok
    assert resim.Result(entries=[good, fall], findings=[], edges=[], limits=[limit], **base).ok
    alone = {"finding": resim.Result(entries=[good, fall], findings=[resim.Finding("c", "X: no group")],
                                     edges=[resim.EdgePair(good, fall)], **base),
             "entry": resim.Result(entries=[good, fall, off], findings=[], edges=[resim.EdgePair(good, fall)], **base),
             "edge": resim.Result(entries=[good, fall], findings=[], edges=[swapped], **base),
             "limit": resim.Result(entries=[good, fall], findings=[], edges=[resim.EdgePair(good, fall)],
                                   limits=[limit, past], **base)}
    for term, r in alone.items():
        assert not r.ok and len(r.failures) == 1, (term, r.failures)
    assert "rise and fall in the wrong order" in alone["edge"].failures[0]
    assert alone["edge"].failures[0].startswith("c input rise_capacitance A against input fall_capacitance A")
    assert alone["limit"].failures == ["c A: max_transition 5 ns is past the largest input slew its 3 tables hold, "
                                       "2.5 ns (ratio 2.00000, tolerance 1e-05)"]


CASES = REPO.parent / "shared" / "cases"


@pytest.fixture(scope="module")
def library(signoff):
    """Every cell as the sign-off extracted and re-simulated it, and the committed files
    checked on all of them: (cells, simulations, [typ result, slow result]). Damaged copies
    simulate nothing new (their tables keep their axes)."""
    cells, cache = {}, {}
    for name, (cell, sims) in signoff.resim_runs.items():
        cells[name] = cell
        cache.update(sims)
    return cells, cache, resim.check(LIBS, cells, WORK / "sim", 1, cache=cache)


def _failing_edges(r):
    return {(p.rise.cell, p.rise.kind, p.rise.where) for p in r.edges if not p.ok}


def _check_case(library, case, name):
    """A shared case: its before.txt replaced by its after.txt in a copy of the committed typ
    file, re-simulated on cell `name` beside both committed files in one run, which must pass;
    the copy's result."""
    d = CASES / case
    before, after = (d / "before.txt").read_text(), (d / "after.txt").read_text()
    text = LIBS[0].read_text()
    assert text.count(before) == 1, f"{case}: its lines are not in the committed typ Liberty"
    dst = WORK / case / LIBS[0].name
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text.replace(before, after))
    cells, cache, _ = library
    r, *originals = resim.check([dst, *LIBS], {name: cells[name]}, WORK / "sim", 1, cache=cache)
    assert all(o.ok for o in originals), [o.failures[:3] for o in originals]
    return r


def test_case_cap_edge(library):
    """../shared/cases/c-r1-cap-edge: the committed typ file with sw_einv_cm_2 Z's rise and
    fall capacitance (and their ranges) exchanged, as its before.txt and after.txt give them:
    the copy fails on that pin's rise/fall pairs alone, and the committed files pass in the
    same run."""
    name = "sw_einv_cm_2"
    r = _check_case(library, "c-r1-cap-edge", name)
    assert not r.ok
    assert _failing_edges(r) == {(name, "output rise_capacitance", "Z"),
                                 (name, "output rise_capacitance_range max", "Z")}, r.failures
    assert len(r.failures) == 2 and all(f.startswith(f"{name} output rise_capacitance") and " Z against " in f
                                        for f in r.failures), r.failures


def _exchanged(text, family):
    """The text with every pair of one family exchanged in every cell: rise and fall
    capacitance with their ranges on every pin ('capacitance'), or the two tables of every
    group that holds both ('delay', 'transition', 'power')."""
    pairs = []
    for cell in cells_of(text):
        if family == "capacitance":
            for pin in pins_with(text, cell, "rise_capacitance"):
                text = swap_attrs(text, cell, pin, "rise_capacitance", "fall_capacitance")
                text = swap_attrs(text, cell, pin, "rise_capacitance_range", "fall_capacitance_range")
        else:
            pairs += edge_table_pairs(text, cell, family)
    return swap_tables(text, pairs)


# Which pairs each family's exchange reaches (by the rise entry's type).
FAMILY_KINDS = {"capacitance": ("input rise_capacitance", "output rise_capacitance"),
                "delay": ("combinational cell_rise", "three_state_enable cell_rise", "three_state_disable cell_rise"),
                "transition": ("combinational rise_transition", "three_state_enable rise_transition",
                               "three_state_disable rise_transition"),
                "power": ("internal_power arc", "internal_power enable")}


@pytest.mark.parametrize("family", sorted(FAMILY_KINDS))
@pytest.mark.parametrize("k", range(len(LIBS)), ids=[p.stem for p in LIBS])
def test_every_edge_pair_exchanged_is_caught(library, k, family):
    """Every pair of one family exchanged in every cell of one file: the re-simulation names
    every pair whose re-simulated edges differ by more than the bench's floor (read from
    the entries, not from EdgePair), and no pair of another family; the committed file has
    no pair in the wrong order."""
    cells, cache, results = library
    committed = results[k]
    assert committed.ok, committed.failures[:5]
    text = LIBS[k].read_text()
    dst = WORK / "edges" / family / LIBS[k].name
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(_exchanged(text, family))
    r = resim.check([dst], cells, WORK / "sim", 1, cache=cache)[0]
    want = {(p.rise.cell, p.rise.kind, p.rise.where) for p in committed.edges
            if p.rise.kind.startswith(FAMILY_KINDS[family])
            and abs(p.rise.simulated - p.fall.simulated) > resim.FLOOR[{"delay": "delay", "transition": "delay",
                                                                        "power": "power"}.get(family, "cap")]}
    assert len(want) > 20, want
    assert _failing_edges(r) == want, sorted(_failing_edges(r) ^ want)[:5]
    if family == "capacitance":      # every value within its own 15 %: the order alone catches it
        assert all(e.ok for e in r.entries) and not r.findings, r.failures[:5]


def test_one_power_group_exchanged_alone(library):
    """rise_power and fall_power of ONE internal_power group exchanged (sw_mux2_cm_1 A0->X
    when !A1&!S, 8.80 against 8.53 fJ at 96.6 ps and 23.4 fF): that group's decided points
    fail and nothing else; the other corner's committed file passes in the same call."""
    text = LIBS[0].read_text()
    (t, u), = [(t, u) for t, u in edge_table_pairs(text, "sw_mux2_cm_1", "power")
               if t.attr("related_pin") == "A0" and t.attr("when") == "!A1&!S"]
    cells, cache, _ = library
    r, other = _check_copy((cells, cache, None, 1), "one-power-group", 0, swap_tables(text, [(t, u)]))
    assert other.ok, other.failures[:5]
    bad = _failing_edges(r)
    assert bad and all(c == "sw_mux2_cm_1" and w.startswith("A0->X when '!A1&!S' rise_power")
                       for c, _, w in bad), r.failures[:5]
    assert not _off(r) and not r.findings, r.failures[:5]


# The header's three-state definition, each item removed or garbled: (what, old, new)
DEFINITION = [("the pull garbled", "held by a 100 kohm pull", "held by a strong pull"),
              ("the disable fraction removed", "has moved 10 % of VDD", "has moved"),
              ("the energy window removed", "until\n 10 ns after its input ramp ends", "until its end"),
              ("the energy window garbled", "10 ns after its input ramp ends", "ten ns after its input ramp ends")]


def test_three_state_definition_is_read_from_the_header():
    """The committed files state the pull, the disable fraction and the window a disabling
    edge's energy counts (10 ns after its ramp), and the bench reads them there."""
    for lib in LIBS:
        sem = resim.semantics(lib)
        assert (sem.pull, sem.disable_fraction, sem.disable_window) == (100e3, 0.10, pytest.approx(10e-9)), sem


@pytest.mark.parametrize("what, old, new", DEFINITION, ids=[d[0] for d in DEFINITION])
def test_three_state_definition_unstated_is_one_line(tmp_path, what, old, new):
    """A header without one item of the three-state definition: the bench plans no three-state
    run on it, one line naming what the header must state (a combinational run still plans)."""
    text = LIBS[0].read_text()
    head = text[:text.find("library (")]
    assert head.count(old) == 1, (what, old)
    dst = tmp_path / LIBS[0].name
    dst.write_text(head.replace(old, new) + text[len(head):])
    sem = resim.semantics(dst)
    cell = resim.Cell("sw_einvn_x", ("A", "TE_B"), ("Z",), (((0, 0), (1,)), ((0, 1), ("z",)), ((1, 0), (0,)),
                                                             ((1, 1), ("z",))), "x.spice", ("A", "TE_B", "Z"))
    for kind, pin in (("disable", "TE_B"), ("enable", "TE_B")):
        with pytest.raises(resim.ResimError) as e:
            resim._plan(cell, sem, resim.Request(cell.name, kind, pin, "Z", (("A", 0),), 1e-10, 1e-15), 1.0)
        assert str(e.value).count("\n") == 0 and "does not state the three-state definition" in str(e.value)
    assert resim._plan(cell, sem, resim.Request(cell.name, "comb", "A", "Z", (("TE_B", 0),), 1e-10, 1e-15), 1.0)


# ---------------------------------------------------------------- every row and column read

def _table_key(cell, t):
    """The re-simulation's name of table t of `cell` (liberty_edits.Table): (cell, entry type,
    place), as _entry_key reads it off an entry."""
    pin, when = t.path[0][len("pin("):-1], t.attr("when") or "-"
    if t.path[1].startswith("timing"):
        return cell, f"{t.attr('timing_type') or 'combinational'} {t.kind}", f"{t.attr('related_pin')}->{pin} when '{when}'"
    if t.attr("related_pin"):
        return cell, "internal_power", f"{t.attr('related_pin')}->{pin} when '{when}' {t.kind}"
    return cell, "internal_power", f"{pin} when '{when}' {t.kind}"


def _entry_key(e):
    kind = "internal_power" if e.kind.startswith("internal_power") else e.kind
    return e.cell, kind, re.sub(r" (\[\d+\])+$", "", e.where)


def _caught_tables(r, changed):
    """The tables a result names: those of its failing entries, and of each failing rise/fall
    pair the tables among `changed` (a pair with neither is named as itself)."""
    out = {_entry_key(e) for e in _off(r)}
    for p in r.edges:
        if not p.ok:
            sides = {_entry_key(p.rise), _entry_key(p.fall)}
            out |= (sides & changed) or {("pair",) + _entry_key(p.rise)}
    return out


def test_case_rows(library):
    """../shared/cases/c-r2-rows: the committed typ file with the rows of the 5th and 6th slew
    (0.6408 and 1.263 ns) of sw_einvn_tg_1 Z's A->Z cell_rise exchanged, as its before.txt and
    after.txt give them: the copy fails on that table alone, at the sampled points of those two
    rows, and the committed files pass in the same run."""
    name = "sw_einvn_tg_1"
    r = _check_case(library, "c-r2-rows", name)
    assert not r.findings, r.findings
    table = (name, "combinational cell_rise", "A->Z when '-'")
    assert _caught_tables(r, {table}) == {table}, r.failures
    assert {e.where for e in _off(r)} == {"A->Z when '-' [4][0]", "A->Z when '-' [4][4]",
                                          "A->Z when '-' [5][0]", "A->Z when '-' [5][5]"}, r.failures
    assert all(re.match(rf"{name} combinational cell_rise A->Z when '-' \[[45]\]\[", f) for f in r.failures), \
        r.failures


def _misplaced(rows, axis, how, p):
    """Rows (a 1-row table: its values, one per slew) with index p of `axis` ('slew' or
    'load') and index p + 1 exchanged, or index p written with p + 1's values ('neighbour')."""
    if len(rows) == 1:
        if axis == "load":
            return rows
        m = [[v] for v in rows[0]]
    else:
        m = [list(r) for r in (rows if axis == "slew" else zip(*rows))]
    if how == "exchanged":
        m[p], m[p + 1] = m[p + 1], m[p]
    else:
        m[p] = list(m[p + 1])
    if len(rows) == 1:
        return [[v for (v,) in m]]
    return m if axis == "slew" else [list(c) for c in zip(*m)]


@pytest.mark.parametrize("how", ["exchanged", "neighbour"])
@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("k", range(len(LIBS)), ids=[p.stem for p in LIBS])
def test_rows_and_columns_misplaced_are_caught(library, k, axis, how):
    """Every table of every cell of one file with two neighbouring rows (slews) or columns
    (loads) exchanged, or one written with its neighbour's values (a result filed under
    another index), the pair moving from table to table so that every neighbouring pair is
    damaged in many tables (one pair for a default group and its `when` groups, so that the
    default stays their worst): the re-simulation names every table where the damage moves a
    value by more than twice the bench's tolerance (and twice its floor), and only tables the
    damage changed; nothing else of the file fails. Nearly every delay table is among them (a
    column pair of a slow arc of a drive-4 cell moves its delays less)."""
    cells, cache, committed = library
    assert committed[k].ok, committed[k].failures[:5]
    sem = resim.semantics(LIBS[k])
    text = LIBS[k].read_text()
    changed, clear, delays, family = set(), set(), set(), {}
    for cell in cells_of(text):
        for t in tables_of(text, cell):
            rows = rows_of(text, t)
            size = len(rows[0]) if (len(rows) == 1) == (axis == "slew") else len(rows)
            if size < 2:
                continue
            fam = family.setdefault((cell, t.path, t.attr("related_pin"), t.attr("timing_type"), t.kind), len(family))
            p = fam % (size - 1)
            new = _misplaced(rows, axis, how, p)
            key = _table_key(cell, t)
            power = key[1] == "internal_power"
            tol, floor = (resim.POWER_TOL, resim.FLOOR["power"] / sem.energy) if power else \
                (resim.DELAY_TOL, resim.FLOOR["delay"] / sem.time)
            moves = [abs(w - v) for rv, rw in zip(rows, new) for v, w in zip(rv, rw)]
            if max(moves) > 0:
                changed.add(key)
                text = edit_rows(text, t, lambda _, new=new: new)
            if any(m > 2 * tol * abs(v) and m > 2 * floor for m, v in zip(moves, (v for rv in rows for v in rv))):
                clear.add(key)
            if key[1].endswith(("cell_rise", "cell_fall")) and not key[1].startswith("three_state_disable"):
                delays.add(key)
    dst = WORK / "misplaced" / f"{axis}-{how}" / LIBS[k].name
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    r = resim.check([dst], cells, WORK / "sim", 1, cache=cache)[0]
    assert not r.findings, r.findings[:5]
    caught = _caught_tables(r, changed)
    assert not caught - changed, sorted(caught - changed)[:5]
    assert not clear - caught, sorted(clear - caught)[:5]
    assert len(delays) == 264 and len(delays & clear) >= 250, (len(delays & clear), sorted(delays - clear)[:5])
    assert not [x for x in r.limits if not x.ok] and all(e.ok for e in r.entries if e.kind == "max_capacitance")


# Garbled tables: (what, edit of the rows of sw_einvn_tg_1's A->Z cell_rise, the finding's end)
SHAPES = [("a row removed", lambda rows: rows[:-1], "values rows of [7, 7, 7, 7, 7, 7] numbers"),
          ("a row added", lambda rows: rows + [rows[-1]], "values rows of [7, 7, 7, 7, 7, 7, 7, 7] numbers"),
          ("a value removed", lambda rows: rows[:3] + [rows[3][:-1]] + rows[4:], "values rows of [7, 7, 7, 6, 7, 7, 7] numbers")]


@pytest.mark.parametrize("what, edit, finding", SHAPES, ids=[s[0] for s in SHAPES])
def test_table_of_another_shape_is_a_finding(library, what, edit, finding):
    """A table whose values are not one number per index point (a row or a value removed, a
    row added), read by position, would put a row under another slew: a finding naming the
    table, not a crash or a pass; its other tables are still judged."""
    cells, _, _ = library
    name = "sw_einvn_tg_1"
    text = LIBS[0].read_text()
    t = _table(text, name, "cell_rise", related_pin="A")
    lines = text.split("\n")
    rows = edit(rows_of(text, t))
    body = [f'{lines[t.rows[0]].split(chr(34))[0]}"{", ".join(f"{v:g}" for v in row)}"' +
            (", \\" if q < len(rows) - 1 else " \\") for q, row in enumerate(rows)]
    dst = WORK / "shape" / what.replace(" ", "-") / LIBS[0].name
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines[:t.rows[0]] + body + lines[t.rows[1] + 1:]))
    c = resim.Checker(dst, {name: cells[name]}).plan()
    assert [f.describe() for f in c.findings] == [f"{name}: A->Z combinational when '-' cell_rise: {finding}, its "
                                                  "indices (7 slews, 7 loads) give [7, 7, 7, 7, 7, 7, 7]"]
    assert any(w[1] == "combinational cell_fall" for w in c._plans) and \
        not any(w[1] == "combinational cell_rise" and w[2].startswith("A->Z") for w in c._plans)


@pytest.mark.parametrize("what, old, new", [
    ("index_1 garbled", 'index_1 ("0.0186, ', 'index_1 ("0.0186 ns, '),
    ("a value garbled", '"0.0421015, ', '"0.0421O15, ')])
def test_table_unreadable_is_a_finding(library, what, old, new):
    """An index or a value of one table that is not a number: a finding naming the table."""
    cells, _, _ = library
    name = "sw_einvn_tg_1"
    text = LIBS[0].read_text()
    t = _table(text, name, "cell_rise", related_pin="A")
    lines = text.split("\n")
    span = range(t.rows[0] - 3, t.rows[1] + 1)
    hits = [i for i in span if old in lines[i]]
    assert len(hits) == 1, (what, hits)
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    dst = WORK / "shape" / what.replace(" ", "-") / LIBS[0].name
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines))
    c = resim.Checker(dst, {name: cells[name]}).plan()
    fs = [f.describe() for f in c.findings]
    assert len(fs) == 1 and fs[0].startswith(f"{name}: A->Z combinational when '-' cell_rise: not a list of numbers"), fs


# ---------------------------------------------------------------- limits at the tables' edge

def _set_default(text, name, fn):
    """The text with the library's attribute `name` replaced by fn(old value), or the line
    removed where fn gives None."""
    lines = text.split("\n")
    (i,) = [i for i, x in enumerate(lines) if x.startswith(f"  {name} : ")]
    v = fn(lines[i].split(":")[1].strip(" ;"))
    if v is None:
        del lines[i]
    else:
        lines[i] = f"  {name} : {v};"
    return "\n".join(lines)


def _without_pin_attr(text, cell, pin, name):
    """The text with attribute `name` of one pin removed."""
    marker = "@@removed@@"
    return "\n".join(x for x in edit_attr(text, cell, pin, name, lambda _: marker).split("\n")
                     if x != f"      {name} : {marker};")


def _limits(job):
    """The re-simulation's reading (no simulation) of a copy: its failing limits at the tables'
    edge, its structural findings and how many limits it judged."""
    text, out, cells = job
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    c = resim.Checker(out, cells).plan()
    return [x.describe() for x in c.limits if not x.ok], [f.describe() for f in c.findings], len(c.limits)


def _scaled(factor):
    return lambda v: f"{float(v) * factor:.6g}"


TOL = resim.TABLE_LIMIT_TOL
ABOVE, BELOW = 1 + 2 * TOL, 1 - 2 * TOL          # just past the tolerance on each side
INSIDE = (1 + 0.4 * TOL, 1 - 0.4 * TOL)          # written with six digits: within it
# Pin limits: attribute, and which side of the tables' edge a value above it lies on.
PIN_LIMITS = {"max_transition": "past", "min_capacitance": "short of"}
OTHER = {"past": "short of", "short of": "past"}


def _judged(text, cell):
    """How many limits a copy planned on `cell` alone judges: the two library defaults and
    each pin's."""
    return 2 + sum(len(pins_with(text, cell, a)) for a in PIN_LIMITS)


def test_case_maxtran(library):
    """../shared/cases/c-r1-maxtran: the committed typ file with sw_mux2_cm_1 A0's max_transition
    2.5074 written 5.0148: the copy fails on that limit alone, named with its value and the
    tables' last slew, and the committed files pass in the same run (every limit judged)."""
    case = CASES / "c-r1-maxtran"
    assert "max_transition : 5.0148;" in (case / "README.md").read_text()
    cells, cache, committed = library
    name, pin = "sw_mux2_cm_1", "A0"
    text = LIBS[0].read_text()
    assert [x.liberty for x in committed[0].limits if (x.cell, x.pin) == (name, pin)] == [pytest.approx(2.5074e-9)]
    dst = WORK / "case-maxtran" / LIBS[0].name
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(edit_attr(text, name, pin, "max_transition", lambda v: "5.0148" if v == "2.5074" else v))
    r, *originals = resim.check([dst, *LIBS], {name: cells[name]}, WORK / "sim", 1, cache=cache)
    assert all(o.ok for o in originals), [o.failures[:3] for o in originals]
    assert r.failures == [f"{name} A0: max_transition 5.0148 ns is past the largest input slew its 22 tables "
                          "hold, 2.5074 ns (ratio 2.00000, tolerance 1e-05)"], r.failures
    for k, res in enumerate(committed):      # every pin's limit and the two defaults, in both files
        kinds = [x.attr for x in res.limits]
        assert (kinds.count("max_transition"), kinds.count("min_capacitance"), len(kinds)) == (60, 24, 86), kinds
        assert all(x.ok for x in res.limits), (k, [x.describe() for x in res.limits if not x.ok])


@pytest.mark.parametrize("k", range(len(LIBS)), ids=[p.stem for p in LIBS])
def test_every_pin_limit_just_past_each_side(library, k):
    """Every input pin's max_transition and every output's min_capacitance of every cell of one
    file, alone just past the tolerance above and below its tables' edge, each in a copy of its
    own: exactly that limit fails (past the edge, or short of it), and every other limit of the
    cell and the library's defaults pass; inside the tolerance it passes."""
    cells, _, _ = library
    text = LIBS[k].read_text()
    items = [(cell, pin, attr) for cell in cells_of(text) for attr in PIN_LIMITS
             for pin in pins_with(text, cell, attr)]
    assert len(items) == 84
    jobs, want = [], []
    for cell, pin, attr in items:
        for tag, factor, side in (("a", ABOVE, PIN_LIMITS[attr]), ("b", BELOW, OTHER[PIN_LIMITS[attr]])):
            jobs.append((edit_attr(text, cell, pin, attr, _scaled(factor)),
                         str(WORK / "limits" / f"{k}-{cell}-{pin}-{tag}" / LIBS[k].name), {cell: cells[cell]}))
            want.append((cell, pin, attr, side))
    for attr in PIN_LIMITS:                 # one of each kind just inside, each side: passes
        cell, pin, _ = [x for x in items if x[2] == attr][-k]
        for factor in INSIDE:
            jobs.append((edit_attr(text, cell, pin, attr, _scaled(factor)),
                         str(WORK / "limits" / f"{k}-{cell}-{pin}-in{factor}" / LIBS[k].name), {cell: cells[cell]}))
            want.append((cell, pin, attr, None))
    assert {a for _, _, a, s in want if s is None} == set(PIN_LIMITS)
    with ProcessPoolExecutor(max(1, nproc() or 2)) as pool:
        got = list(pool.map(_limits, jobs))
    missed = []
    for (cell, pin, attr, side), (bad, findings, judged) in zip(want, got):
        ok = (not findings and judged == _judged(text, cell)
              and (bad == [] if side is None else
                   len(bad) == 1 and bad[0].startswith(f"{cell} {pin}: {attr} ") and f" is {side} " in bad[0]))
        if not ok:
            missed.append((cell, pin, attr, side, bad, findings, judged))
    assert not missed, missed[:5]


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("attr", sorted(PIN_LIMITS))
def test_pin_limit_is_the_edge_all_its_tables_hold(library, attr, where):
    """The edge a pin's limit is judged against is the one ALL the tables its slew (load)
    indexes hold: one of sw_mux2_cm_1 A0's 22 tables given a last slew of 1.9 ns (one of X's
    54 tables a first load of 2 fF), the first of them in the file or the last, and the
    committed limit fails as past that edge in either order; the same table of A1 changes
    nothing for A0 (and fails A1). The edge taken the other way (max of the last slews, min
    of the first loads) would pass them."""
    cells, _, _ = library
    name = "sw_mux2_cm_1"
    text = LIBS[0].read_text()

    def mine(pin):
        return [t for t in tables_of(text, name) if t.attr("related_pin") == pin or f"pin({pin})" in t.path]
    jobs = []
    if attr == "max_transition":
        tabs, others = mine("A0"), mine("A1")
        edit, want = (lambda xs: xs[:-1] + [1.9]), "past the largest input slew its 22 tables hold, 1.9 ns"
        pins, n = ("A0", "A1"), 22
    else:
        tabs = [t for t in tables_of(text, name) if "pin(X)" in t.path]
        others, n = [], 54
        edit, want = (lambda xs: [0.002] + xs[1:]), "past the smallest load its 54 tables hold, 2 fF"
        pins = ("X",)
    assert len(tabs) == n
    pick = 0 if where == "first" else -1
    axis = 1 if attr == "max_transition" else 2
    jobs.append((edit_index(text, tabs[pick], axis, edit), str(WORK / "limits-edge" / f"{attr}-{where}" /
                                                               LIBS[0].name), {name: cells[name]}))
    if others:
        jobs.append((edit_index(text, others[pick], axis, edit), str(WORK / "limits-edge" / f"{attr}-{where}-A1" /
                                                                     LIBS[0].name), {name: cells[name]}))
    value = "2.5074 ns" if attr == "max_transition" else "1 fF"
    for (bad, findings, _), pin in zip([_limits(j) for j in jobs], pins):
        assert not findings, findings
        assert len(bad) == 1 and bad[0].startswith(f"{name} {pin}: {attr} {value} is {want} (ratio "), bad


DEFAULTS = {"default_max_transition": "the largest input slew the 3 slew templates hold, 2.5074 ns",
            "default_max_capacitance": "the largest load the 2 load templates hold, 300 fF"}


@pytest.mark.parametrize("attr", sorted(DEFAULTS))
@pytest.mark.parametrize("k", range(len(LIBS)), ids=[p.stem for p in LIBS])
def test_default_limit_both_sides(k, attr):
    """The library's default_max_transition and default_max_capacitance, each alone just past
    the tolerance each side, x2 and x0.5: it alone fails (the other default passes); inside
    the tolerance it passes; removed, or not a number, it is a finding (never a pass)."""
    text = LIBS[k].read_text()
    cases = [(ABOVE, "past"), (BELOW, "short of"), (2.0, "past"), (0.5, "short of"), (INSIDE[0], None),
             (INSIDE[1], None)]
    jobs = [(_set_default(text, attr, _scaled(f)), str(WORK / "limits-default" / f"{k}-{attr}-{f}" / LIBS[k].name),
             {}) for f, _ in cases]
    jobs += [(_set_default(text, attr, lambda _: None), str(WORK / "limits-default" / f"{k}-{attr}-gone" /
                                                            LIBS[k].name), {}),
             (_set_default(text, attr, lambda _: "2.5O74"), str(WORK / "limits-default" / f"{k}-{attr}-garbled" /
                                                                LIBS[k].name), {})]
    got = [_limits(j) for j in jobs]
    for (f, side), (bad, findings, judged) in zip(cases, got):
        assert not findings and judged == 2, (f, findings)
        if side is None:
            assert bad == [], (f, bad)
        else:
            assert len(bad) == 1 and bad[0].startswith(f"library {attr} ") \
                and f" is {side} {DEFAULTS[attr]} (ratio " in bad[0], (f, bad)
    assert got[-2] == ([], [f"library: the default limit: no {attr}"], 1), got[-2]
    assert got[-1] == ([], [f"library: the default limit: {attr} '2.5O74' is not a number"], 1), got[-1]


def test_default_max_transition_unreadable_with_a_cell_is_findings_not_a_crash(library):
    """default_max_transition removed while a cell is planned: the max_capacitance check that
    reads it says it cannot judge (one finding an output) beside the default's own finding;
    nothing raises."""
    cells, _, _ = library
    name = "sw_mux2i_cm_2"
    text = _set_default(LIBS[0].read_text(), "default_max_transition", lambda _: None)
    bad, findings, _ = _limits((text, str(WORK / "limits-default" / "gone-with-cell" / LIBS[0].name),
                                {name: cells[name]}))
    assert bad == [] and findings == ["library: the default limit: no default_max_transition",
                                      f"{name}: Y: max_capacitance not judged: the library's default_max_transition "
                                      "could not be read"], findings


@pytest.mark.parametrize("damage", ["removed", "garbled", "zero"])
@pytest.mark.parametrize("attr, pin", [("max_transition", "TE_B"), ("min_capacitance", "Z"), ("max_capacitance", "Z")])
def test_pin_limit_removed_or_garbled_is_a_finding(library, attr, pin, damage):
    """A pin's max_transition, min_capacitance or max_capacitance removed, not a number, or 0:
    a finding naming the pin, never a pass or a crash; the other limits of the cell are still
    judged and pass."""
    cells, _, _ = library
    name = "sw_einvn_cm_1"
    text = LIBS[1].read_text()
    assert pin in pins_with(text, name, attr)
    copy = {"removed": lambda: _without_pin_attr(text, name, pin, attr),
            "garbled": lambda: edit_attr(text, name, pin, attr, lambda _: "2.5074ns"),
            "zero": lambda: edit_attr(text, name, pin, attr, lambda _: "0")}[damage]()
    bad, findings, judged = _limits((copy, str(WORK / "limits-gone" / f"{attr}-{damage}" / LIBS[1].name),
                                     {name: cells[name]}))
    want = {"removed": f"no {attr}", "garbled": f"{attr} '2.5074ns' is not a number",
            "zero": f"{attr} 0 is not positive"}[damage]
    assert (bad, findings) == ([], [f"{name}: {pin}: {want}"]), (bad, findings)
    assert judged == _judged(text, name) - (attr in PIN_LIMITS)
