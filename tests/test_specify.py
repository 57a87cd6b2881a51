"""The Verilog view's specify delays against the Liberty tables (sel_weave.verify.specify), which
reads them apart from the view generator: the shared case c-r1-specify (the table point's two
values exchanged), every delay of the committed file just past and just inside the tolerance
on each side, each polarity, rise and fall exchanged, the Liberty's tables moved around the
point and away from it, the generator given deliberate test bugs in a copy of the tree, and
every input removed or garbled. No simulator: the committed files are read as text."""
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

import minmax
from sel_weave.views import libread
from sel_weave.views import point as P
from sel_weave.verify import specify as S

REPO = Path(__file__).resolve().parents[1]
LIBS = REPO / "libs"
VLOG = LIBS / "sel_weave.v"
POINT = P.load()
LIB = LIBS / POINT.liberty
CASE = REPO.parent / "shared" / "cases" / "c-r1-specify"
WORK = REPO / "build" / "test_specify"
STEP = 1e-6                        # ns: 0.001 ps past or short of the tolerance


@pytest.fixture(scope="module")
def lib():
    return libread.parse_file(LIB)


@pytest.fixture(scope="module")
def at_point():
    return {}


def judge(text, lib, at_point, point=POINT):
    return S.judge(text, lib, S.Result(VLOG, LIB, point), at_point)


@pytest.fixture(scope="module")
def committed(lib, at_point):
    res = judge(VLOG.read_text(), lib, at_point)
    assert res.ok, res.failures()[:5]
    return res


def _module_span(text, cell):
    a = text.index(f"module {cell} (")
    return a, text.index("endmodule", a)


def set_statement(text, cell, statement, new):
    """The Verilog text with one specify statement of one module replaced by `new`."""
    a, b = _module_span(text, cell)
    body = text[a:b]
    assert body.count(statement) == 1, (cell, statement)
    return text[:a] + body.replace(statement, new) + text[b:]


def with_values(statement, values):
    head = statement[:statement.rindex("= (")]
    return f"{head}= ({', '.join(f'{v:.7f}' for v in values)});"


def failing(res):
    return [(p.cell, p.statement, tuple(p.off()), p.polarity != p.expected_polarity)
            for p in res.paths if not p.ok]


# ---------------------------------------------------------------- the shared case
def _case_expectations():
    """The example values the case's README gives: {(cell, statement head): {field: ns}}."""
    text = (CASE / "README.md").read_text()
    mux = re.search(r"sw_mux2_cm_1, `(if \(!S\) \(A0 \+=> X\))`: ([\d.]+) / ([\d.]+) ns", text)
    en = re.search(r"sw_einvn_cm_1, `\((TE_B => Z)\)` six values.*?z1 ([\d.]+) and z0 ([\d.]+) from"
                   r".*?0z ([\d.]+) and 1z ([\d.]+) from", text, re.S)
    assert mux and en, "the case's README no longer gives its two example paths"
    return {("sw_mux2_cm_1", mux.group(1)): {"rise": float(mux.group(2)), "fall": float(mux.group(3))},
            ("sw_einvn_cm_1", f"({en.group(1)})"): {"z1": float(en.group(2)), "z0": float(en.group(3)),
                                                    "0z": float(en.group(4)), "1z": float(en.group(5))}}


def test_case_specify(lib, at_point, committed):
    """../shared/cases/c-r1-specify: the Verilog written with the table point's two values
    exchanged fails on every one of its 120 paths, each of its delays off by more than 1 ps,
    with nothing unread; the references of the case's two example paths are its values (to
    the 1 ps they are printed to); the committed Verilog passes in the same run, every path."""
    damaged = CASE / "sel_weave_damaged.v"
    res = judge(damaged.read_text(), lib, at_point)
    assert res.findings == [] and len(res.paths) == 120, res.findings[:5]
    assert not res.ok and all(not p.ok for p in res.paths)
    assert all(abs(w - r) > 0.001 for p in res.paths for w, r in zip(p.written, p.reference))
    refs = {(p.cell, p.statement.split(" = ")[0]): dict(zip(p.fields, p.reference)) for p in res.paths}
    for key, want in _case_expectations().items():
        assert {f: refs[key][f] for f in want} == {f: pytest.approx(v, abs=0.0005) for f, v in want.items()}, key
    assert len(committed.paths) == 120 and committed.findings == []
    out = subprocess.run([sys.executable, "-m", "sel_weave.verify.specify", "--verilog", str(damaged),
                          "--liberty", str(LIB)], capture_output=True, text=True, cwd=REPO)
    assert out.returncode == 1 and out.stdout.count("\nFAIL ") == 120, out.stdout[-500:] + out.stderr
    assert out.stdout.rstrip().endswith("120 specify paths judged, 120 off; 0 findings: FAIL")
    ok = subprocess.run([sys.executable, "-m", "sel_weave.verify.specify"], capture_output=True,
                        text=True, cwd=REPO)
    assert ok.returncode == 0 and ok.stdout.rstrip().endswith("120 specify paths judged, 0 off; "
                                                             "0 findings: ok"), ok.stdout + ok.stderr


# ---------------------------------------------------------------- each value, each side
def test_every_delay_just_past_each_side(lib, at_point, committed):
    """Every delay of every path (2 of a data path, 6 of an enable path: 288), alone in a copy,
    at its reference plus or minus the tolerance (half the 1 ps precision) and 0.001 ps: exactly
    that path fails, on exactly that field, and every other path passes; at the tolerance less
    0.001 ps, on either side, the file passes."""
    text = VLOG.read_text()
    assert committed.tol_ns == pytest.approx(0.0005)
    n = 0
    for p in committed.paths:
        for k, f in enumerate(p.fields):
            for sign in (+1, -1):
                for step, fails in ((+STEP, True), (-STEP, False)):
                    vals = list(p.written)
                    vals[k] = p.reference[k] + sign * (committed.tol_ns + step)
                    res = judge(set_statement(text, p.cell, p.statement, with_values(p.statement, vals)),
                                lib, at_point)
                    assert res.findings == [], res.findings
                    got = failing(res)
                    want = [(p.cell, with_values(p.statement, vals), (f,), False)] if fails else []
                    assert got == want, (p.cell, p.statement, f, sign, step, got)
                    n += 1
    assert n == 288 * 4


def test_every_polarity_changed(lib, at_point, committed):
    """Each path with each other polarity (+=>, -=>, =>), alone in a copy: exactly that path
    fails, on its polarity only (the Liberty's timing_sense of every group it reads)."""
    text = VLOG.read_text()
    ops = {"+": "+=>", "-": "-=>", "": "=>"}
    n = 0
    for p in committed.paths:
        m = re.search(r"\(\w+ ([+-]?)=> \w+\)", p.statement)
        for pol, op in ops.items():
            if pol == m.group(1):
                continue
            new = p.statement[:m.start()] + m.group(0).replace(ops[m.group(1)], op) + p.statement[m.end():]
            res = judge(set_statement(text, p.cell, p.statement, new), lib, at_point)
            assert res.findings == [] and failing(res) == [(p.cell, new, (), True)], (p.statement, new)
            n += 1
    assert n == 240


def test_rise_and_fall_exchanged(lib, at_point, committed):
    """Each data path's rise and fall exchanged, and each enable path's enable and disable
    fields exchanged (z1 with 0z, z0 with 1z), alone in a copy: the path fails wherever the two
    references differ by more than 1.5 ps (three times the tolerance), and passes where the two
    written values are equal."""
    text = VLOG.read_text()
    caught = 0
    for p in committed.paths:
        pairs = [(0, 1)] if len(p.fields) == 2 else [(3, 2), (5, 4)]
        for a, b in pairs:
            vals = list(p.written)
            vals[a], vals[b] = vals[b], vals[a]
            res = judge(set_statement(text, p.cell, p.statement, with_values(p.statement, vals)), lib, at_point)
            if abs(p.reference[a] - p.reference[b]) > 3 * committed.tol_ns:
                assert failing(res), (p.statement, a, b)
                caught += 1
            elif p.written[a] == p.written[b]:
                assert not failing(res), (p.statement, a, b)
    assert caught >= 100, caught


# ---------------------------------------------------------------- the Liberty's side
def _group_span(text, cell, pin, related, when, table):
    """(start, end) of the values(...) of one table of one timing group in the Liberty text."""
    a = text.index(f"cell ({cell})")
    a = text.index(f"pin ({pin})", a)
    while True:
        a = text.index("timing ()", a + 1)
        head = text[a:text.index("{", text.index(f"{table} (", a))]
        if f'related_pin : "{related}";' in head and (f'when : "{when}";' in head if when else "when" not in head):
            break
    v = text.index("values (", text.index(f"{table} (", a))
    return v, text.index(");", v) + 2


def _edit_rows(text, span, fn):
    v, e = span
    rows = re.findall(r'"([^"]*)"', text[v:e])
    grid = [[float(x) for x in r.split(",")] for r in rows]
    new = fn(grid)
    body = "values (" + ", \\\n".join('"' + ", ".join(f"{x:.6g}" for x in r) + '"' for r in new) + ");"
    return text[:v] + body + text[e:]


@pytest.mark.parametrize("where, moved", [("around the point", True), ("away from the point", False)])
def test_liberty_table_moved(lib, at_point, committed, where, moved):
    """One `when` group's cell_rise (sw_mux2_cm_1, A0 -> X when !A1&!S) raised by 50 ps at the
    four grid points around the point (slews 2 and 3, loads 1 and 2 of the 7 x 7 grid): the two
    paths that read that state (if (!S) and ifnone) fail, on rise alone, every other path
    passes. Raised everywhere else instead: nothing fails (the interpolation reads only the
    four points around the point)."""
    text = LIB.read_text()
    span = _group_span(text, "sw_mux2_cm_1", "X", "A0", "!A1&!S", "cell_rise")
    near = {(1, 0), (1, 1), (2, 0), (2, 1)}
    edited = _edit_rows(text, span, lambda g: [[x + 0.05 if ((i, j) in near) == moved else x
                                                for j, x in enumerate(r)] for i, r in enumerate(g)])
    res = judge(VLOG.read_text(), libread.parse_text(edited, "edited"), {})
    assert res.findings == []
    got = failing(res)
    if moved:
        assert [(c, s.split(" = ")[0], f) for c, s, f, _ in got] == [
            ("sw_mux2_cm_1", "if (!S) (A0 +=> X)", ("rise",)),
            ("sw_mux2_cm_1", "ifnone (A0 +=> X)", ("rise",))], got
    else:
        assert got == []


def test_point_just_outside_the_grid_and_elsewhere(lib, at_point):
    """The spec's point moved: 0.2 ns (every path reads other figures: the committed file
    fails), a slew below the tables' first index or a load past their last (no extrapolation:
    a finding naming the table), and the spec's own point passes."""
    text = VLOG.read_text()
    assert judge(text, lib, {}).ok
    moved = judge(text, lib, {}, dataclasses.replace(POINT, slew_ns=0.2))
    assert not moved.ok and moved.findings == [] and len(failing(moved)) == 120
    for change in ({"slew_ns": 0.0185}, {"load_pf": 0.30001}):
        res = judge(text, lib, {}, dataclasses.replace(POINT, **change))
        assert not res.ok and res.findings and all("lies outside the table's" in f for f in res.findings), \
            res.findings[:2]


# ---------------------------------------------------------------- deliberate test bugs in the generator
REGENERATE = """
import sys
from pathlib import Path
from sel_weave.cells import RELEASE
from sel_weave.views.delays import liberty_delays
from sel_weave.views.verilog import write_library_verilog
write_library_verilog(RELEASE, Path(sys.argv[1]), delays=liberty_delays(Path("libs"), RELEASE))
"""

# Deliberate test bugs: each is applied by this test to a COPY of the tree (never to the
# product); the Verilog that copy writes from the committed Liberty must fail the check.
# (name, file, text, replacement, paths that must fail at least: as measured on the committed
# Liberty, where some references of the two tables exchanged lie within 1 ps of each other)
PLANTED = [
    ("the point's two values exchanged (the case c-r1-specify)", "sel_weave/views/delays.py",
     "at(p.slew_ns, p.load_pf)", "at(p.load_pf, p.slew_ns)", 120),
    ("the load read in fF", "sel_weave/views/delays.py",
     "at(p.slew_ns, p.load_pf)", "at(p.slew_ns, p.load_pf * 1000)", 120),
    ("rise read from cell_fall and fall from cell_rise", "sel_weave/views/delays.py",
     '{"rise": at(t, "cell_rise"), "fall": at(t, "cell_fall")}',
     '{"rise": at(t, "cell_fall"), "fall": at(t, "cell_rise")}', 80),
    ("0z read from the enable group", "sel_weave/views/delays.py",
     '"0z": at(dis, "cell_rise")', '"0z": at(en, "cell_rise")', 11),
    ("ifnone the least conditional delay", "sel_weave/views/verilog.py",
     "tuple(max(c[k] for c in cond)", "tuple(min(c[k] for c in cond)", 12),
    ("every condition inverted", "sel_weave/views/verilog.py",
     'terms = [n if v else f"!{n}"', 'terms = [f"!{n}" if v else n', 72),
]


@pytest.mark.parametrize("name, path, old, new, least", PLANTED, ids=[p[0] for p in PLANTED])
def test_generator_bug_caught(name, path, old, new, least, lib):
    """A deliberate test bug in the view generator, in a copy of the tree: the Verilog the copy
    writes from the committed Liberty fails the check on at least `least` paths (a path off,
    or a condition naming states the Liberty does not time there); the copy without the bug
    writes the committed file."""
    root = minmax.copy_tree(WORK / re.sub(r"\W+", "-", name))
    f = root / path
    src = f.read_text()
    assert src.count(old) == 1, (path, old)
    out = root / "out.v"
    env = {"PYTHONPATH": str(root), "PATH": "/usr/bin:/bin", "PYTHONDONTWRITEBYTECODE": "1"}
    clean = subprocess.run([sys.executable, "-c", REGENERATE, str(out)], cwd=root, env=env,
                           capture_output=True, text=True)
    assert clean.returncode == 0 and out.read_bytes() == VLOG.read_bytes(), clean.stderr[-2000:]
    f.write_text(src.replace(old, new))
    r = subprocess.run([sys.executable, "-c", REGENERATE, str(out)], cwd=root, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    res = judge(out.read_text(), lib, {})
    assert not res.ok and len(failing(res)) + len(res.findings) >= least, \
        (name, len(failing(res)), res.findings[:3])


# ---------------------------------------------------------------- inputs removed or garbled
def _first(text, cell, startswith):
    a, b = _module_span(text, cell)
    line = next(l.strip() for l in text[a:b].splitlines() if l.strip().startswith(startswith))
    return line


VERILOG_DAMAGE = [
    ("timescale removed", lambda t: t.replace("`timescale 1ns/1ps\n", ""), "0 `timescale directives"),
    ("timescale 1ns/10ps", lambda t: t.replace("`timescale 1ns/1ps", "`timescale 1ns/10ps"),
     "`timescale precision 10 ps, the spec's 1 ps"),
    ("timescale garbled", lambda t: t.replace("`timescale 1ns/1ps", "`timescale 1 nsec/1ps"), "not read here"),
    ("timescale twice", lambda t: t.replace("`timescale 1ns/1ps", "`timescale 1ns/1ps\n`timescale 1ns/1ps"),
     "2 `timescale directives"),
    ("a statement garbled", lambda t: set_statement(t, "sw_mux2_cm_1", _first(t, "sw_mux2_cm_1", "if (!S)"),
                                                    "if (!S) (A0 +=> X = (0.157, 0.166);"),
     "sw_mux2_cm_1: cannot read the specify statement 'if (!S) (A0 +=> X = (0.157, 0.166);'"),
    ("the last statement's ';' removed", lambda t: set_statement(t, "sw_einvn_cm_1", "0.137);\n  endspecify", "0.137)\n  endspecify"),
     "sw_einvn_cm_1: specify text without its ';': '(TE_B => Z) = (0.131, 0.137, 0.126, 0.131, 0.086, 0.137)'"),
    ("a delay not a number", lambda t: set_statement(t, "sw_mux2_cm_1", _first(t, "sw_mux2_cm_1", "if (!S)"),
                                                     "if (!S) (A0 +=> X) = (0.157, x);"),
     "sw_mux2_cm_1: delays of 'if (!S) (A0 +=> X) = (0.157, x);' are not all numbers"),
    ("three delays", lambda t: set_statement(t, "sw_mux2_cm_1", _first(t, "sw_mux2_cm_1", "if (!S)"),
                                             "if (!S) (A0 +=> X) = (0.157, 0.166, 0.1);"),
     "has 3 delays"),
    ("a condition naming a pin the cell lacks",
     lambda t: set_statement(t, "sw_mux2_cm_1", "if (!S) (A0", "if (!Q) (A0"), "names 'Q'"),
    ("a condition garbled", lambda t: set_statement(t, "sw_mux2_cm_1", "if (!S) (A0", "if (!S &) (A0"),
     "ends early"),
    ("a condition inverted", lambda t: set_statement(t, "sw_mux2_cm_1", "if (!S) (A0", "if (S) (A0"),
     "sw_mux2_cm_1: 'if (S) (A0 +=> X) = (0.157, 0.166);': its condition holds where no `when` group of "
     "the arc does: A1=0&S=1, A1=1&S=1"),
    ("a condition inverted (its states unnamed)", lambda t: set_statement(t, "sw_mux2_cm_1", "if (!S) (A0", "if (S) (A0"),
     "sw_mux2_cm_1: the Liberty's `when` states of A0 -> X A1=0&S=0, A1=1&S=0 have no conditional path"),
    ("a conditional path removed", lambda t: set_statement(t, "sw_mux2_cm_1", _first(t, "sw_mux2_cm_1", "if (A0 & !A1)"), ""),
     "sw_mux2_cm_1: the Liberty's `when` states of S -> X A0=1&A1=0 have no conditional path"),
    ("a path duplicated", lambda t: set_statement(t, "sw_einvn_cm_1", "    (TE_B => Z)",
                                                  "    (TE_B => Z) = (0.1, 0.1, 0.1, 0.1, 0.1, 0.1);\n    (TE_B => Z)"),
     "states a path already stated"),
    ("an arc's only path removed", lambda t: set_statement(t, "sw_einvn_cm_1", _first(t, "sw_einvn_cm_1", "(TE_B => Z)"), ""),
     "sw_einvn_cm_1: the Liberty's enable arc TE_B -> Z has no specify path"),
    ("a path the Liberty does not time", lambda t: set_statement(t, "sw_einvn_cm_1", "    (TE_B => Z)",
                                                                 "    (A => TE_B) = (0.1, 0.1);\n    (TE_B => Z)"),
     "the Liberty has no data timing from A to TE_B"),
    ("a module removed", lambda t: t[:t.index("`celldefine\n// sw_einv_tg_4")], "sw_einv_tg_4: in"),
    ("a module renamed", lambda t: t.replace("module sw_einv_tg_4 (", "module sw_einv_tg_5 ("),
     "sw_einv_tg_5: a module of"),
    ("a port renamed", lambda t: t.replace("module sw_einv_tg_4 (Z, A, TE);\n  output Z;\n  input A, TE;",
                                           "module sw_einv_tg_4 (Z, A, EN);\n  output Z;\n  input A, EN;"),
     "sw_einv_tg_4: Verilog inputs"),
    ("every module removed", lambda t: t[:t.index("`celldefine")], "no module in the Verilog"),
]


@pytest.mark.parametrize("what, damage, finding", VERILOG_DAMAGE, ids=[d[0] for d in VERILOG_DAMAGE])
def test_verilog_damaged_is_a_finding(lib, at_point, what, damage, finding):
    """The committed Verilog removed in part or garbled: a finding that names it, never a pass."""
    text = VLOG.read_text()
    bad = damage(text)
    assert bad != text
    res = judge(bad, lib, at_point)
    assert not res.ok and any(finding in f for f in res.findings), (what, res.findings[:4])


def _sub_once(pattern, repl):
    def f(t):
        new, n = re.subn(pattern, repl, t, count=1)
        assert n == 1, pattern
        return new
    return f


LIBERTY_DAMAGE = [
    ("time_unit 1ps", _sub_once(r'time_unit : "1ns";', 'time_unit : "1ps";'), "lies outside the table's"),
    ("time_unit garbled", _sub_once(r'time_unit : "1ns";', 'time_unit : "one ns";'), "time_unit"),
    ("capacitive_load_unit ff", _sub_once(r"capacitive_load_unit \(1, *pf\);", "capacitive_load_unit (1, ff);"),
     "lies outside the table's"),
    ("capacitive_load_unit garbled", _sub_once(r"capacitive_load_unit \(1, *pf\);", "capacitive_load_unit (1, pfarad);"),
     "capacitive_load_unit"),
    ("the template's variables exchanged",
     _sub_once(r"(lu_table_template \(TIMING_DELAY_7x7ds1\) \{\s*)variable_1 : input_net_transition;\s*"
               r"variable_2 : total_output_net_capacitance;",
               r"\1variable_1 : total_output_net_capacitance; variable_2 : input_net_transition;"),
     "lies outside the table's"),
    ("the template's variable_1 removed",
     _sub_once(r"(lu_table_template \(TIMING_DELAY_7x7ds1\) \{\s*)variable_1 : input_net_transition;", r"\1"),
     "index_1 without variable"),
    ("a variable neither slew nor load",
     _sub_once(r"(lu_table_template \(TIMING_DELAY_7x7ds1\) \{\s*)variable_1 : input_net_transition;",
               r"\1variable_1 : related_pin_transition;"), "neither the input slew nor the load"),
    ("a table's values removed", lambda t: _edit_span(t, lambda body: ""), "no values"),
    ("a table's values garbled", lambda t: _edit_span(t, lambda body: body.replace(",", " x", 1)),
     "not a list of numbers"),
    ("a table's row removed", lambda t: _edit_span(t, lambda body: re.sub(r'"[^"]*", \\\s*', "", body, count=1)),
     "values are 6 rows"),
    ("a table's index_1 garbled", lambda t: _edit_index(t), "does not increase"),
    ("a when garbled", _sub_once(r'when : "!A1&!S";', 'when : "!A1&&&!S";'), "condition '!A1&&&!S'"),
    ("a timing group's type unknown", _sub_once(r"timing_type : three_state_enable;", "timing_type : rising_edge;"),
     "timing_type rising_edge"),
    ("a template removed", _sub_once(r"lu_table_template \(TIMING_DELAY_7x7ds1\)", "lu_table_template (OTHER)"),
     "template 'TIMING_DELAY_7x7ds1' is not in the library"),
]


def _edit_span(text, fn):
    v, e = _group_span(text, "sw_mux2_cm_1", "X", "A0", "!A1&!S", "cell_rise")
    body = text[v:e]
    inner = body[len("values ("):-2]
    new = fn(inner)
    return text[:v] + (f"values ({new});" if new else "") + text[e:]


def _edit_index(text):
    a = text.index("cell_rise (", text.index("cell (sw_mux2_cm_1)"))
    i = text.index("index_1 (", a)
    e = text.index(");", i)
    return text[:i] + 'index_1 ("0.0186, 0.174, 0.0966, 0.3294, 0.6408, 1.263, 2.5074"' + text[e:]


@pytest.mark.parametrize("what, damage, finding", LIBERTY_DAMAGE, ids=[d[0] for d in LIBERTY_DAMAGE])
def test_liberty_damaged_is_a_finding(what, damage, finding):
    """The Liberty's units, templates, tables or conditions removed or garbled: the committed
    Verilog fails, with a finding that names what could not be read (or, for a unit that reads
    but is wrong, the point outside every table), never a pass or a crash."""
    text = LIB.read_text()
    bad = damage(text)
    assert bad != text
    res = judge(VLOG.read_text(), libread.parse_text(bad, "damaged"), {})
    assert not res.ok and any(finding in f for f in res.findings), (what, res.findings[:4])


def test_files_missing_or_unreadable(tmp_path):
    """The Verilog or the Liberty missing, or the Liberty not a Liberty: a finding, never a
    pass; the command exits 1 with it."""
    missing = S.check(tmp_path / "none.v", LIB)
    assert not missing.ok and missing.findings[0].startswith("cannot read") and "none.v" in missing.findings[0]
    nolib = S.check(VLOG, tmp_path / "none.lib")
    assert not nolib.ok and nolib.findings[0].startswith("cannot read") and "none.lib" in nolib.findings[0]
    (tmp_path / "bad.lib").write_text("library (x) { cell (a) { ")
    bad = S.check(VLOG, tmp_path / "bad.lib")
    assert not bad.ok and bad.findings[0].startswith("cannot read")
    out = subprocess.run([sys.executable, "-m", "sel_weave.verify.specify", "--verilog", str(tmp_path / "none.v")],
                         capture_output=True, text=True, cwd=REPO)
    assert out.returncode == 1 and "FAIL cannot read" in out.stdout, out.stdout + out.stderr


POINT_DAMAGE = [
    ("missing", None, "cannot read the specify operating point"),
    ("not YAML", "liberty: [\n", "cannot read the specify operating point"),
    ("not a mapping", "- 1\n", "not a mapping"),
    ("a key missing", "liberty: a.lib\ninput_slew_ns: 0.1\noutput_load_pf: 0.01\ninterpolation: bilinear\n", "keys"),
    ("slew negative", "liberty: a.lib\ninput_slew_ns: -0.1\noutput_load_pf: 0.01\ninterpolation: bilinear\n"
                      "precision_ps: 1\n", "input_slew_ns must be a positive number"),
    ("load text", "liberty: a.lib\ninput_slew_ns: 0.1\noutput_load_pf: ten\ninterpolation: bilinear\n"
                  "precision_ps: 1\n", "output_load_pf must be a positive number"),
    ("interpolation unknown", "liberty: a.lib\ninput_slew_ns: 0.1\noutput_load_pf: 0.01\ninterpolation: cubic\n"
                              "precision_ps: 1\n", "interpolation 'cubic'"),
    ("liberty a path", "liberty: ../a.lib\ninput_slew_ns: 0.1\noutput_load_pf: 0.01\ninterpolation: bilinear\n"
                       "precision_ps: 1\n", "liberty must be a .lib file name"),
]


@pytest.mark.parametrize("what, text, message", POINT_DAMAGE, ids=[d[0] for d in POINT_DAMAGE])
def test_point_spec_damaged_is_one_line_error(tmp_path, what, text, message):
    """The spec of the point missing, garbled or holding a bad value: one PointError line
    naming the file, for the generator and the check alike."""
    f = tmp_path / "specify.yaml"
    if text is not None:
        f.write_text(text)
    with pytest.raises(P.PointError) as e:
        P.load(f)
    assert message in str(e.value) and str(f) in str(e.value) and "\n" not in str(e.value), str(e.value)


def test_spec_is_the_committed_point():
    """The spec file reads whole (the committed point); its Liberty is the typical corner's of
    the block's spec (the one ORFS synthesizes with); both the generator and the check take the
    point from there."""
    from sel_weave.flow import spec as flow_spec
    p = P.load()
    assert (p.liberty, p.interpolation) == (LIB.name, "bilinear") and p.slew_ns > 0 and p.load_pf > 0
    assert p.liberty == Path(flow_spec.load().corners["typ"].our_liberty).name
    src = (REPO / "sel_weave/views/delays.py").read_text()
    assert "P.load()" in src and "0.1" not in src.replace("0.1 ns", "")
