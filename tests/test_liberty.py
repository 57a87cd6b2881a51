"""Committed Liberty files (libs/): OpenSTA reads them, they are reproducible, and their
delays agree with a fresh simulation (the check catches a damaged table)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sel_weave.characterize import ArcSpec, check_arc, characterize
from sel_weave.characterize.extracted import extracted_netlists
from sel_weave.characterize.libparse import parse_file, table
from sel_weave.characterize.logic import TruthTable, arc_states, function_expr, three_state_expr
from sel_weave.views.liberty import render

REPO = Path(__file__).resolve().parents[1]
LIBS = {"typ": REPO / "libs" / "sel_weave_typ_1p20V_25C.lib",
        "slow": REPO / "libs" / "sel_weave_slow_1p08V_125C.lib"}
WORK = REPO / "build" / "test_liberty"
DETERMINISM_CELL = "sw_einvn_cm_1"
TOL = 0.10
FULL = os.environ.get("SEL_WEAVE_LIBERTY_FULL") == "1"


def _sta(lib: Path, tmp: Path) -> str:
    sta = shutil.which("sta")
    if not sta:
        pytest.skip("OpenSTA (sta) is not on PATH")
    script = tmp / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=120)
    return f"rc={p.returncode}\n{p.stdout}\n{p.stderr}"


def _problems(out: str):
    return [l for l in out.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]


def _cells(lib: Path):
    return [g.args[0] for g in parse_file(lib).groups("cell")]


def _first_arc(lib: Path, cell: str):
    """The first timing group of the cell's first output with timing: (spec, i, j) at the
    middle of its first delay table."""
    c = parse_file(lib).group("cell", cell)
    for pin in c.groups("pin"):
        if pin.attr("direction") == "output" and pin.groups("timing"):
            g = pin.groups("timing")[0]
            name = next(n for n in ("cell_rise", "cell_fall") if g.groups(n))
            rows = table(g.groups(name)[0])
            spec = ArcSpec(g.attr("related_pin"), pin.args[0], g.attr("timing_type"), name, g.attr("when") or None)
            return spec, len(rows) // 2, len(rows[0]) // 2
    raise AssertionError(f"{cell} has no timing arc in {lib}")


def _cell_block(text: str, cell: str) -> str:
    start = text.index(f"  cell ({cell}) {{\n")
    end = text.index("\n  }\n", start)
    return text[start:end]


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


# ---------------------------------------------------------------- (b) determinism

def _extracted(*cells):
    """The committed Liberty is characterized on Magic extractions: so are the checks."""
    return extracted_netlists(cells, WORK / "pex")


def test_regenerated_cell_matches_committed_tables():
    """One cell's typ data regenerated now gives exactly the committed text."""
    data = characterize([DETERMINISM_CELL], "typ", netlists=_extracted(DETERMINISM_CELL),
                        progress=False)
    fresh = _cell_block(render(data, "typ"), DETERMINISM_CELL)
    committed = _cell_block(LIBS["typ"].read_text(), DETERMINISM_CELL)
    assert fresh == committed, "regenerated tables differ from libs/ (stale Liberty or a non-deterministic bench)"


@pytest.mark.skipif(not FULL, reason="full regeneration of both libraries: set SEL_WEAVE_LIBERTY_FULL=1")
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_full_regeneration_is_byte_identical(corner, tmp_path):
    """What `make views` does, into a temporary file, byte for byte."""
    from sel_weave.characterize.__main__ import main
    out = tmp_path / LIBS[corner].name
    assert main(["--extracted", "--corner", corner, "--out", str(out)]) == 0
    assert out.read_bytes() == LIBS[corner].read_bytes()


# ---------------------------------------------------------------- (c, d) trust

def _halve_entry(src: Path, dst: Path, cell: str, spec: ArcSpec, i: int, j: int):
    """Copy src to dst with entry [i][j] of the spec's table in the cell's first timing group halved."""
    text = src.read_text()
    start = text.index(f"  cell ({cell}) {{\n")
    pos = text.index("      timing () {\n", start)
    pos = text.index(f"        {spec.table} (", pos)
    pos = text.index("values ( \\\n", pos) + len("values ( \\\n")
    lines = text[pos:].split("\n")
    row = lines[i]
    head, body = row.split('"', 1)
    body, tail = body.rsplit('"', 1)
    vals = body.split(", ")
    vals[j] = f"{float(vals[j]) / 2:.6g}"
    lines[i] = f'{head}"{", ".join(vals)}"{tail}'
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text[:pos] + "\n".join(lines))
    return float(body.split(", ")[j])


def test_halved_delay_is_caught():
    cell = _cells(LIBS["typ"])[0]
    spec, i, j = _first_arc(LIBS["typ"], cell)
    damaged = WORK / "damaged_typ.lib"
    before = _halve_entry(LIBS["typ"], damaged, cell, spec, i, j)
    lib_d = parse_file(damaged).group("cell", cell)
    assert lib_d is not None
    net = _extracted(cell)[cell]
    good = check_arc(LIBS["typ"], cell, "typ", spec, i, j, netlist=net, tol=TOL)
    bad = check_arc(damaged, cell, "typ", spec, i, j, netlist=net, tol=TOL)
    assert good.ok, good.describe()
    assert abs(bad.liberty - before * 0.5e-9) < 1e-15      # the damaged entry was read
    assert not bad.ok, f"halved entry passed the trust check: {bad.describe()}"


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
    from sel_weave.characterize.bench import _schedule, integral, read_wave, run_job, value_at
    from sel_weave.characterize.kitlib import corner_info

    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    c = corner_info("typ")
    t = _power_target()
    grid = [(c.slews[i], c.loads[j]) for i in (0, 3, 6) for j in (0, 3, 6)]
    with engine._private_root("typ", f"power-{POWER_CELL}") as run_dir:
        jobs = [j for j in engine._jobs(t, c, run_dir) if j.kind == "pin" and j.pin == "A"]
        jobs += engine._jobs(t, c, run_dir, only_arcs=arc_states(t.tt), points=grid)
        with ThreadPoolExecutor(max_workers=max(1, min(4, os.cpu_count() or 1))) as ex:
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
        negative = [(k, v) for k, v in entries if v < 0]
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
