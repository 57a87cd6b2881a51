"""Committed Liberty files (libs/): OpenSTA reads them and they are reproducible (both files
regenerated whole, byte for byte, with damaged copies that the gate must name); the characterizer's energies keep their invariants. Their
values against an independent simulation: tests/test_resim.py and the sign-off."""
import os
import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sel_weave import nproc
from sel_weave.fileio import change_one_byte
from sel_weave.verify import regen
from sel_weave.characterize.logic import TruthTable, arc_states, function_expr, three_state_expr
from sel_weave.views.libread import parse_file
from sel_weave.views.liberty import render

import minmax

from liberty_edits import edit_attr, edit_rows, rows_of, tables_of

REPO = Path(__file__).resolve().parents[1]
LIBS = {"typ": REPO / "libs" / "sel_weave_typ_1p20V_25C.lib",
        "slow": REPO / "libs" / "sel_weave_slow_1p08V_125C.lib"}
WORK = REPO / "build" / "test_liberty"


def _sta(lib: Path, tmp: Path) -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    return f"rc={p.returncode}\n{p.stdout}\n{p.stderr}"


def _problems(out: str):
    return [l for l in out.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]


def _cells(lib: Path):
    return [g.args[0] for g in parse_file(lib).groups("cell")]


# ---------------------------------------------------------------- (a) OpenSTA

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_liberty_reads_in_opensta(corner, tmp_path):
    lib = LIBS[corner]
    assert lib.is_file(), f"{lib} is missing: make views"
    out = _sta(lib, tmp_path)
    assert out.startswith("rc=0"), out
    assert not _problems(out), out
    m = re.search(r"CELLS (\d+)", out)
    assert m and int(m.group(1)) == len(_cells(lib)) > 0, out


def test_opensta_check_catches_a_broken_file():
    """The OpenSTA check above can fail: a file cut short inside a group is reported."""
    text = LIBS["typ"].read_text()
    broken = text[: len(text) // 2]
    work = REPO / "build" / "liberty_damage"        # damaged copy lives in build/
    work.mkdir(parents=True, exist_ok=True)
    bad = work / "broken.lib"
    bad.write_text(broken)
    assert _problems(_sta(bad, work))


# ---------------------------------------------------------------- (b) every entry regenerated

@pytest.fixture(scope="module")
def regenerated():
    """{corner: the whole Liberty text characterized now} -- every release cell, fresh build and
    Magic extraction, no cache, as `make views` writes it -- once for the module. The
    characterization itself is kept in build/test_liberty/data-<corner>.pkl, for a writer
    in a copy of the tree to render (test_writer_bug_caught)."""
    out = {}
    WORK.mkdir(parents=True, exist_ok=True)
    for corner in LIBS:
        timing: dict = {}
        data = regen.characterize(corner, WORK, jobs=nproc(), timing=timing)
        (WORK / f"data-{corner}.pkl").write_bytes(pickle.dumps(data))
        out[corner] = render(data, corner)
        # what it cost, for the CI wall-time figures (build/test_liberty/timing-<corner>.txt)
        (WORK / f"timing-{corner}.txt").write_text(
            f"wall {timing['wall']:.0f} s, ngspice CPU {sum(timing['cpu'].values()):.0f} s, {nproc()} workers\n")
    return out


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_whole_liberty_regenerates_byte_equal(regenerated, corner):
    """Both committed files are what the characterizer gives now, every entry of every cell,
    byte for byte (`make liberty-regen` is the same check)."""
    diffs = regen.differences(regenerated[corner], LIBS[corner].read_text())
    assert not diffs, f"{LIBS[corner].name} differs from a fresh characterization:\n" + "\n".join(diffs)


def test_differences_name_a_missing_cell_a_header_and_a_comment():
    """The gate's report without a regeneration: the committed text against copies of itself."""
    text = LIBS["typ"].read_text()
    assert regen.differences(text, text) == []
    start = text.index("  cell (sw_einv_tg_1) {\n")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    assert regen.differences(text[:start] + text[end:], text) == ["cell sw_einv_tg_1: only in the committed file"]
    assert regen.differences(text, text[:start] + text[end:]) == ["cell sw_einv_tg_1: only in the regenerated file"]
    unit = text.replace('time_unit : "1ns";', 'time_unit : "1ps";', 1)
    assert unit != text
    assert regen.differences(text, unit) == ['library: committed time_unit : 1ps, regenerated time_unit : 1ns']
    assert regen.differences(text, text + "/* a comment */\n")[0].startswith("text: lengths")
    cut = regen.differences(text, text[: len(text) // 2])
    assert len(cut) == 1 and cut[0].startswith("text: lengths") and "(committed: " in cut[0], cut


def _damaged(regenerated, corner, edit):
    """The regeneration gate's report on a copy of the committed text with one damage
    (tests/liberty_edits.py)."""
    text = LIBS[corner].read_text()
    bad = edit(text)
    assert bad != text, "the damage changed nothing"
    return regen.differences(regenerated[corner], bad)


def _table(text, cell, kind, **attrs):
    for t in tables_of(text, cell):
        if t.kind == kind and all(t.attr(k) == v for k, v in attrs.items()):
            return t
    raise AssertionError(f"{cell} has no {kind} table with {attrs}")


def test_entry_the_sample_skips_x108_is_caught(regenerated):
    """One cell_rise entry x1.08 at (second slew, second-to-last load) of sw_mux2_tg_2 -- a
    point the independent re-simulation's sample does not read -- is caught by the whole
    regeneration."""
    from sel_weave.verify.resim import sampled_points
    text = LIBS["typ"].read_text()
    t = _table(text, "sw_mux2_tg_2", "cell_rise", related_pin="A0", when="!A1&!S")
    rows = rows_of(text, t)
    i, j = 1, len(rows[0]) - 2
    assert (i, j) not in sampled_points(range(len(rows)), range(len(rows[0])))

    def bump(rows):
        rows[i][j] *= 1.08
        return rows
    diffs = _damaged(regenerated, "typ", lambda x: edit_rows(x, t, bump))
    assert len(diffs) == 1 and diffs[0].startswith("cell sw_mux2_tg_2 / pin(X) / timing() [related_pin A0, when !A1&!S")
    assert f"cell_rise(TIMING_DELAY_7x7ds1) / values[{i}][{j}]" in diffs[0], diffs


RENDER = """
import pickle, sys
from pathlib import Path
from sel_weave.views.liberty import render
for src, dst in zip(sys.argv[1::2], sys.argv[2::2]):
    Path(dst).write_text(render(pickle.loads(Path(src).read_bytes())))
"""

# Deliberate test bugs: each is applied by this test to a COPY of the tree (never to the
# product); the Liberty files that copy writes from this run's characterization pass the
# regeneration (it writes them the same way) and must fail the independent re-simulation.
# (name, file, text, replacement, the rows of every two-dimensional table it moves)
WRITER_BUGS = [
    ("the rows of the 5th and 6th slew exchanged (the case c-r2-rows, every table)", "sel_weave/views/liberty.py",
     "    rows = values\n",
     "    rows = values\n"
     "    # DELIBERATE TEST BUG, applied by tests/test_liberty.py to a copy of the tree: the rows of\n"
     "    # the 5th and 6th input slew of every two-dimensional table written in each other's place.\n"
     "    if two_d and len(rows) > 5:\n"
     "        rows = [*rows[:4], rows[5], rows[4], *rows[6:]]\n", {4, 5}),
]


@pytest.mark.parametrize("name, path, old, new, moved", WRITER_BUGS, ids=[b[0] for b in WRITER_BUGS])
def test_writer_bug_caught(regenerated, signoff, name, path, old, new, moved):
    """A deliberate test bug in the Liberty writer, in a copy of the tree: both files that copy
    writes from this run's characterization fail the independent re-simulation (on every
    cell's sign-off extraction and simulations), at the moved rows only, and every delay
    table of every cell among the failures; the copy without the bug writes what the
    regeneration wrote."""
    from sel_weave.verify import resim
    root = minmax.copy_tree(WORK / re.sub(r"\W+", "-", name)[:60])
    f = root / path
    src = f.read_text()
    assert src.count(old) == 1, (path, old)
    out = root / "out"
    out.mkdir()
    args = [x for c in LIBS for x in (str(WORK / f"data-{c}.pkl"), str(out / LIBS[c].name))]
    env = {"PYTHONPATH": str(root), "PATH": "/usr/bin:/bin", "PYTHONDONTWRITEBYTECODE": "1",
           "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "ihp-sg13g2"}
    clean = subprocess.run([sys.executable, "-c", RENDER, *args], cwd=root, env=env, capture_output=True, text=True)
    assert clean.returncode == 0, clean.stderr[-2000:]
    assert all((out / LIBS[c].name).read_text() == regenerated[c] for c in LIBS)
    f.write_text(src.replace(old, new))
    bad = subprocess.run([sys.executable, "-c", RENDER, *args], cwd=root, env=env, capture_output=True, text=True)
    assert bad.returncode == 0, bad.stderr[-2000:]
    cells, cache = {}, {}
    for cell, sims in signoff.resim_runs.values():
        cells[cell.name] = cell
        cache.update(sims)
    files = [out / LIBS[c].name for c in LIBS]
    for r in resim.check(files, cells, WORK / "resim", nproc() or 2, cache=cache):
        off = [e for e in r.entries if not e.ok]
        assert not r.findings and off, (r.lib.name, r.findings[:3])
        rows = {int(m.group(1)) for e in off for m in [re.search(r"\[(\d+)\]\[\d+\]$", e.where)] if m}
        assert rows == moved and all(re.search(r"\[\d+\]\[\d+\]$", e.where) for e in off), \
            (r.lib.name, sorted(rows), [e.describe() for e in off][:3])
        delays = {(e.cell, e.kind, e.where.split(" [")[0]) for e in r.entries
                  if e.kind.endswith(("cell_rise", "cell_fall")) and not e.kind.startswith("three_state_disable")}
        named = {(e.cell, e.kind, e.where.split(" [")[0]) for e in off}
        assert len(delays) == 264 and delays <= named, (r.lib.name, sorted(delays - named)[:5])


def test_three_state_delay_x2_is_caught(regenerated):
    text = LIBS["typ"].read_text()
    t = _table(text, "sw_einvn_cm_1", "cell_rise", timing_type="three_state_enable")
    diffs = _damaged(regenerated, "typ", lambda x: edit_rows(x, t, lambda rows: [[2.0 * v for v in r] for r in rows]))
    assert len(diffs) == 1 and diffs[0].startswith("cell sw_einvn_cm_1 / pin(Z) / timing() [related_pin TE_B, "
                                                   "timing_type three_state_enable]"), diffs
    assert "cell_rise(TIMING_DELAY_7x7ds1) / values[0][0]" in diffs[0], diffs


def test_slow_internal_power_x15_is_caught(regenerated):
    text = LIBS["slow"].read_text()
    t = _table(text, "sw_mux2i_cm_2", "rise_power", related_pin="S", when="A0&!A1")
    diffs = _damaged(regenerated, "slow", lambda x: edit_rows(x, t, lambda rows: [[1.5 * v for v in r] for r in rows]))
    assert len(diffs) == 1 and diffs[0].startswith("cell sw_mux2i_cm_2 / pin(Y) / internal_power() "
                                                   "[related_pin S, when A0&!A1] / rise_power"), diffs


def test_max_capacitance_doubled_is_caught(regenerated):
    diffs = _damaged(regenerated, "typ", lambda x: edit_attr(x, "sw_mux2_tg_2", "X", "max_capacitance",
                                                lambda v: f"{2 * float(v):g}"))
    assert diffs == ["cell sw_mux2_tg_2 / pin(X): committed max_capacitance : 0.6, regenerated max_capacitance : 0.3"], diffs


def test_when_group_table_moved_to_another_group_is_caught(regenerated):
    """The two conditional S->X cell_rise tables of sw_mux2_cm_2 exchanged: each group now
    carries the other state's table."""
    text = LIBS["typ"].read_text()
    a = _table(text, "sw_mux2_cm_2", "cell_rise", related_pin="S", when="!A0&A1")
    b = _table(text, "sw_mux2_cm_2", "cell_rise", related_pin="S", when="A0&!A1")
    ra, rb = rows_of(text, a), rows_of(text, b)
    assert ra != rb
    diffs = _damaged(regenerated, "typ", lambda x: edit_rows(edit_rows(x, a, lambda _: rb), b, lambda _: ra))
    assert len(diffs) == 1 and diffs[0].startswith("cell sw_mux2_cm_2 / pin(X) / timing() [related_pin S, "
                                                   "when !A0&A1"), diffs
    assert "cell_rise(TIMING_DELAY_7x7ds1) / values[0][0]" in diffs[0], diffs


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_one_byte_changed_liberty_is_caught(regenerated, corner):
    """Just past the byte-equality gate: the committed file copied into build/ with one byte
    changed (the digit nearest its middle) is reported."""
    src = LIBS[corner]
    damaged = WORK / "just_past" / src.name
    change_one_byte(src, damaged)
    assert sum(a != b for a, b in zip(damaged.read_bytes(), src.read_bytes())) == 1
    diffs = regen.differences(regenerated[corner], damaged.read_text())
    assert len(diffs) == 1 and diffs[0].startswith(("cell ", "library")), diffs


# ---------------------------------------------------------------- arcs from the function

def test_arcs_and_expressions_from_the_function():
    mux = TruthTable.from_logic(("A0", "A1", "S"), ("X",),
                                lambda v: {"X": v["A1"] if v["S"] else v["A0"]})
    arcs = arc_states(mux)
    s_arcs = {(a.when, a.sense) for a in arcs if a.related == "S"}
    assert s_arcs == {("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")}
    assert {a.when for a in arcs if a.related == "A0"} == {"!A1&!S", "A1&!S"}
    assert function_expr(mux, "X") == "(A0&!S)|(A1&S)"
    assert three_state_expr(mux, "X") is None
    einvn = TruthTable.from_logic(("A", "TE_B"), ("Z",), lambda v: {"Z": "z" if v["TE_B"] else 1 - v["A"]})
    tri = [a for a in arc_states(einvn) if a.kind == "tri"]
    assert {(a.when, a.z_value, a.driven) for a in tri} == {("!A", 1, 1), ("A", 1, 0)}
    assert function_expr(einvn, "Z") == "!A" and three_state_expr(einvn, "Z") == "TE_B"


# ---------------------------------------------------------------- internal power

POWER_CELL = "sw_einvn_cm_2"


def _power_target():
    from sel_weave.characterize import make_target
    spice = REPO / "build" / "netlist" / f"{POWER_CELL}.spice"
    if spice.is_file():     # the schematic netlist `python -m sel_weave build` wrote (area unused here)
        return make_target(POWER_CELL, netlist=str(spice), area=0.0)
    return make_target(POWER_CELL)


def test_internal_power_is_non_negative_and_sums_to_the_cycle_energy(monkeypatch):
    """The internal energies of one cell -- A->Z rise and fall, both TE_B enables (3 x 3 corners
    and middle of the slew x load grid), A's passive power (every slew) -- are all >= 0, and on
    the A->Z arc rise + fall equals the energy the VDD source delivers over the two edges less
    C_load * VDD^2 (the split between the edges must not create or lose energy)."""
    from concurrent.futures import ThreadPoolExecutor
    from sel_weave.characterize import engine
    from sel_weave.characterize.bench import PASSIVE_RESOLUTION, _schedule, integral, read_wave, run_job, value_at
    from sel_weave.characterize.kitlib import corner_info

    c = corner_info("typ")
    t = _power_target()
    grid = [(c.slews[i], c.loads[j]) for i in (0, 3, 6) for j in (0, 3, 6)]
    with engine._private_root("typ", f"power-{POWER_CELL}") as run_dir:
        jobs = [j for j in engine._jobs(t, c, run_dir) if j.kind == "pin" and j.pin == "A"]
        jobs += engine._jobs(t, c, run_dir, only_arcs=arc_states(t.tt), points=grid)
        with ThreadPoolExecutor(max_workers=max(1, min(4, nproc()))) as ex:
            results = list(ex.map(lambda j: run_job(j, c), jobs))

        entries = []
        for job, res in zip(jobs, results):
            if job.kind == "pin":
                entries += [(f"pin A {side} slew {s:.3g} {d}", e[1]) for (side, s), v in res.items()
                            for d, e in v.items() if e[1] is not None]
            elif job.arc.kind == "tri":
                entries += [(f"{job.arc.label} enable {k}", v[2]) for k, v in res["enable"].items()]
            else:
                entries += [(f"{job.arc.label} {k} {d}", e[2]) for k, v in res.items() for d, e in v.items()]
        assert len(entries) == 7 * 2 + 9 * 2 + 9 * 2, len(entries)   # passive, TE_B enables, A->Z
        # Arc and enable energies are >= 0; a passive entry (nothing switches, ~0 here) within
        # the bench's stated charge resolution of zero (bench.PASSIVE_RESOLUTION) is noise.
        negative = [(k, v) for k, v in entries if v < (-PASSIVE_RESOLUTION if k.startswith("pin ") else 0)]
        assert not negative, f"negative internal energy (J): {negative[:5]}"

        (k_arc,) = [k for k, j in enumerate(jobs) if j.kind == "arc" and j.arc.kind == "comb"]
        job, res = jobs[k_arc], results[k_arc]
        for n, (slew, load) in enumerate(job.points):
            w = read_wave(Path(job.workdir) / f"p{n:03d}.txt", 5)    # v(in) v(out) i(vdd) i(vss) pdiss
            p = _schedule(c, slew, load, "rise", scale=job.settle_scale)
            e_vdd = -c.vdd * integral(w.t, w.cols[2], p.t0, p.tstop)
            v0, v1, v2 = (value_at(w.t, w.cols[1], x) for x in (p.t0, p.t1, p.tstop))
            cycle = e_vdd - load * c.vdd * max(v1 - v0, v2 - v1)     # the load charges on the rising edge
            split = res[(slew, load)]["rise"][2] + res[(slew, load)]["fall"][2]
            # They differ by VDD/2 times the charge the inputs do not take back within the cycle and
            # by the load's last few mV of settling: measured <= 0.05 %.
            assert abs(split - cycle) <= 0.005 * cycle, \
                f"slew {slew:.3g} load {load:.3g}: rise+fall {split * 1e15:.3f} fJ, cycle {cycle * 1e15:.3f} fJ"
