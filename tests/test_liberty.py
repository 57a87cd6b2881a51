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
    return extracted_netlists(cells, WORK / "pex")


def test_regenerated_cell_matches_committed_tables():
    """One cell's typ data regenerated now gives exactly the committed text."""
    # The committed Liberty is still characterized on schematic netlists (see make views).
    data = characterize([DETERMINISM_CELL], "typ", progress=False)
    fresh = _cell_block(render(data, "typ"), DETERMINISM_CELL)
    committed = _cell_block(LIBS["typ"].read_text(), DETERMINISM_CELL)
    assert fresh == committed, "regenerated tables differ from libs/ (stale Liberty or a non-deterministic bench)"


@pytest.mark.skipif(not FULL, reason="full regeneration of both libraries: set SEL_WEAVE_LIBERTY_FULL=1")
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_full_regeneration_is_byte_identical(corner, tmp_path):
    """What `make views` does, into a temporary file, byte for byte."""
    from sel_weave.characterize.__main__ import main
    out = tmp_path / LIBS[corner].name
    assert main(["--corner", corner, "--out", str(out)]) == 0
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
