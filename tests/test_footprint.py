"""Cell footprints against the cells' own pins and functions (sel_weave.verify.footprint).

A footprint may hold two cells only when they have the same pins and the same function, read
from each cell's `function` and `three_state` as truth tables; each function has one footprint;
a cell's footprint is the same in every corner's file. Each case edits a COPY of a committed
Liberty text (tests/liberty_edits.py) and the check must name exactly the cells the edit moved,
while the committed files pass in the same run.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import minmax
from liberty_edits import drop_cell, edit_cell
from sel_weave.cells import RELEASE
from sel_weave.verify import footprint as F

REPO = Path(__file__).resolve().parents[1]
TYP = REPO / "libs" / "sel_weave_typ_1p20V_25C.lib"
SLOW = REPO / "libs" / "sel_weave_slow_1p08V_125C.lib"
CASE = REPO.parent / "shared" / "cases" / "c-r1-footprint"
WORK = REPO / "build" / "test_footprint"

MUX2 = [n for n in RELEASE if n.startswith("sw_mux2_")]
MUX2I = [n for n in RELEASE if n.startswith("sw_mux2i_")]
EINVN = [n for n in RELEASE if n.startswith("sw_einvn_")]
EINV = [n for n in RELEASE if n.startswith("sw_einv_")]


@pytest.fixture(scope="module")
def typ():
    return TYP.read_text()


@pytest.fixture(scope="module")
def slow():
    return SLOW.read_text()


def judge(tmp_path, *texts, kit=None):
    """The check over one corner per text (its copy written under tmp_path), each alone or
    with the kit file `kit` beside it."""
    corners = []
    for i, t in enumerate(texts):
        p = tmp_path / f"corner{i}.lib"
        p.write_text(t)
        corners.append((p, kit))
    return F.check(corners)


def only(res, cells, *words):
    """The check failed, named exactly `cells`, and every finding says each of `words`."""
    assert not res.ok and res.named == set(cells), (sorted(res.named), res.failures()[:3])
    for w in words:
        assert all(w in f for f in res.failures()), (w, res.failures()[:3])


# ---------------------------------------------------------------- the committed files
def test_committed_pass_with_the_kit():
    """The flow spec's corners (each of our files with the kit's file of its corner, as a block
    loads them): 24 cells, 4 footprints, nothing found; README names the same four."""
    res = F.check()
    assert res.ok and res.cells == len(RELEASE) == 24, res.failures()[:5]
    assert [k is not None for _, k in res.corners] == [True, True]
    fps = set(res.footprints.values())
    assert fps == {"sw_mux2", "sw_mux2i", "sw_einvn", "sw_einv"}
    line = re.search(r"\*\*cell_footprint\*\* is one per function \(([^)]*)\)",
                     (REPO / "README.md").read_text().replace("\n", " "))
    assert line and set(re.findall(r"`(\w+)`", line.group(1))) == fps
    out = subprocess.run([sys.executable, "-m", "sel_weave.verify.footprint"], capture_output=True,
                         text=True, cwd=REPO)
    assert out.returncode == 0 and out.stdout.rstrip().endswith(
        "24 cells of ours judged under 4 footprints (sw_einv, sw_einvn, sw_mux2, sw_mux2i); "
        "0 findings: ok"), out.stdout + out.stderr


def _case():
    text = (CASE / "README.md").read_text()
    m = re.search(r"cell `(\w+)` has\s+`cell_footprint : \"(\w+)\";` instead of `\"(\w+)\"`", text)
    assert m, "the case's README no longer states its input"
    return m.groups()


def test_case_footprint(tmp_path, typ):
    """../shared/cases/c-r1-footprint: the typical Liberty with sw_mux2i_cm_1 under "sw_mux2"
    fails and names sw_mux2i_cm_1 (beside it the sw_mux2 cells it would swap with, and its own
    function's other cells, now under another footprint); the committed file passes in the same
    run; the command exits 1 and 0."""
    cell, new, old = _case()
    damaged = edit_cell(typ, cell, f'cell_footprint : "{old}";', f'cell_footprint : "{new}";')
    res = judge(tmp_path, damaged)
    assert cell in res.named and res.named == {cell, *MUX2, *MUX2I}, sorted(res.named)
    own = [f for f in res.failures() if f.startswith(f"{cell}: cell_footprint")]
    assert len(own) == 1 and "shared with " + ", ".join(MUX2) in own[0], own
    assert judge(tmp_path, typ).ok
    p = tmp_path / "damaged.lib"
    p.write_text(damaged)
    out = subprocess.run([sys.executable, "-m", "sel_weave.verify.footprint", "--liberty", str(p)],
                         capture_output=True, text=True, cwd=REPO)
    assert out.returncode == 1 and f"FAIL {cell}: cell_footprint \"{new}\"" in out.stdout, out.stdout[-800:]
    ok = subprocess.run([sys.executable, "-m", "sel_weave.verify.footprint", "--liberty", str(TYP)],
                        capture_output=True, text=True, cwd=REPO)
    assert ok.returncode == 0, ok.stdout + ok.stderr


def test_case_einvn_under_einv(tmp_path, typ):
    """The case's second input: every sw_einvn cell under "sw_einv" (TE_B against TE): every
    einv and einvn cell is named, on its pins; nothing else."""
    res = judge(tmp_path, typ.replace('cell_footprint : "sw_einvn";', 'cell_footprint : "sw_einv";'))
    only(res, EINVN + EINV, "shared with", "TE_B:input")


# A deliberate test bug, applied by this test to a COPY of the tree (never to the product): the
# characterizer cuts the function's name to four letters for the footprint (the input of the
# fault this check was written for), so mux2i cells get "sw_mux2" and einvn cells "sw_einv".
FOUR_LETTERS = ('footprint = f"sw_{spec.function.name}"', 'footprint = f"sw_{spec.function.name[:4]}"')

FOOTPRINTS = """
import sys
from sel_weave.cells import RELEASE
from sel_weave.characterize.engine import make_target
for n in RELEASE:
    print(n, make_target(n, netlist=sys.argv[1], area=1.0).footprint)
"""


def _generator_footprints(root):
    env = {"PYTHONPATH": str(root), "PATH": "/usr/bin:/bin", "PYTHONDONTWRITEBYTECODE": "1"}
    r = subprocess.run([sys.executable, "-c", FOOTPRINTS, str(root / "pyproject.toml")], cwd=root,
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    return dict(line.split() for line in r.stdout.splitlines())


def _with_footprints(text, fps):
    for n, fp in fps.items():
        text = re.sub(rf'(  cell \({n}\) \{{\n(?:    [^\n]*\n)*?    cell_footprint : )"[^"]*";',
                      rf'\1"{fp}";', text, count=1)
    return text


def test_generator_bug_caught(tmp_path, typ, slow):
    """The deliberate test bug above in a copy of the tree: both committed files, each cell's
    footprint the one the copy's characterizer gives, fail in both corners on every cell (mux2
    with mux2i, einv with einvn); the copy without the bug gives the committed footprints."""
    root = minmax.copy_tree(WORK / "four-letters")
    clean = _generator_footprints(root)
    assert _with_footprints(typ, clean) == typ and _with_footprints(slow, clean) == slow
    f = root / "sel_weave/characterize/engine.py"
    src = f.read_text()
    assert src.count(FOUR_LETTERS[0]) == 1
    f.write_text(src.replace(*FOUR_LETTERS))
    bad = _generator_footprints(root)
    assert {bad[n] for n in MUX2I} == {"sw_mux2"} and {bad[n] for n in EINVN} == {"sw_einv"}
    res = judge(tmp_path, _with_footprints(typ, bad), _with_footprints(slow, bad))
    only(res, RELEASE)
    assert all(any(f"{n}: cell_footprint" in x and "corner0.lib" in x for x in res.failures())
               and any(f"{n}: cell_footprint" in x and "corner1.lib" in x for x in res.failures())
               for n in RELEASE)


# ---------------------------------------------------------------- each term, just past each side
FUNCTION_SAME = ["(S&A1)|(!S&A0)", "!(!(A0&!S)&!(A1&S))", "(A0*S')+(A1*S)", "(A0&!S)|(A1&S)|(A0&A1)"]
FUNCTION_ONE_STATE = [("(A0&!S)|(A1&S)|(!A0&!A1&!S)", "A0=0 A1=0 S=0"),
                      ("(A0&!S)|(A1&S&!A0)", "A0=1 A1=1 S=1"),
                      ("(A0&!S&!A1)|(A1&S)", "A0=1 A1=1 S=0")]


@pytest.mark.parametrize("expr", FUNCTION_SAME)
def test_function_written_otherwise_passes(tmp_path, typ, expr):
    """One mux2 cell's function written otherwise, the same in every state: nothing found."""
    res = judge(tmp_path, edit_cell(typ, "sw_mux2_tg_4", '"(A0&!S)|(A1&S)"', f'"{expr}"'))
    assert res.ok, res.failures()[:3]


@pytest.mark.parametrize("expr, state", FUNCTION_ONE_STATE)
@pytest.mark.parametrize("cell", ["sw_mux2_cm_1", "sw_mux2_tg_4"])
def test_function_one_state_off(tmp_path, typ, cell, expr, state):
    """One mux2 cell's function off in one input state only (pins unchanged): every mux2 cell
    is named, the changed one against the others in that state; nothing else."""
    res = judge(tmp_path, edit_cell(typ, cell, '"(A0&!S)|(A1&S)"', f'"{expr}"'))
    only(res, MUX2, "in state")
    own = [f for f in res.failures() if f.startswith(cell + ":")]
    assert len(own) == 1 and f"in state {state} X is " in own[0], own


THREE_STATE = [("sw_einv_cm_2", '"!TE"', '"!(TE)"', '"!TE&A"', "A=0 TE=0", EINV),
               ("sw_einvn_tg_1", '"TE_B"', '"(TE_B)|(TE_B&A)"', '"TE_B&A"', "A=0 TE_B=1", EINVN)]


@pytest.mark.parametrize("cell, old, same, off, state, named", THREE_STATE)
def test_three_state_one_state_off(tmp_path, typ, cell, old, same, off, state, named):
    """One tri-state cell's three_state written otherwise (passes), or off in one input state
    only (its function's cells named, the changed one in that state)."""
    assert judge(tmp_path, edit_cell(typ, cell, f"three_state : {old}", f"three_state : {same}")).ok
    res = judge(tmp_path, edit_cell(typ, cell, f"three_state : {old}", f"three_state : {off}"))
    only(res, named, "in state")
    own = [f for f in res.failures() if f.startswith(cell + ":")]
    assert len(own) == 1 and f"in state {state} Z is " in own[0], own


def test_one_pin_renamed(tmp_path, typ):
    """One mux2 cell's input A0 named D0 (its function too, so it still reads): the mux2 cells
    are named on their pins."""
    t = edit_cell(typ, "sw_mux2_cm_2", "pin (A0) {", "pin (D0) {")
    t = edit_cell(t, "sw_mux2_cm_2", '"(A0&!S)|(A1&S)"', '"(D0&!S)|(A1&S)"')
    only(judge(tmp_path, t), MUX2, "pins ")


def test_one_pin_direction(tmp_path, typ):
    """One einv cell's output Z stated inout: the einv cells are named on their pins."""
    t = edit_cell(typ, "sw_einv_tg_2", "pin (Z) {\n      direction : output;", "pin (Z) {\n      direction : inout;")
    only(judge(tmp_path, t), EINV, "Z:inout")


PG = "    pg_pin (VDD) {\n      pg_type : primary_power;\n    }\n    pg_pin (VSS) {\n      pg_type : primary_ground;\n    }\n"


def _with_pg(text):
    return re.sub(r"(  cell \(\w+\) \{\n)", lambda m: m.group(1) + PG, text)


def test_pg_pins(tmp_path, typ):
    """pg_pins added to every cell: nothing found; one cell's VDD of another pg_type, or its
    VSS removed: its function's cells are named on their pg_pins."""
    t = _with_pg(typ)
    assert judge(tmp_path, t).ok
    one = edit_cell(t, "sw_mux2i_tg_2", "pg_type : primary_power;", "pg_type : backup_power;")
    only(judge(tmp_path, one), MUX2I, "pg_pins")
    gone = edit_cell(t, "sw_einvn_cm_4", "    pg_pin (VSS) {\n      pg_type : primary_ground;\n    }\n", "")
    only(judge(tmp_path, gone), EINVN, "pg_pins")


# ---------------------------------------------------------------- one footprint per function
@pytest.mark.parametrize("cell", ["sw_mux2_cm_1", "sw_einv_tg_4"])
def test_one_cell_under_a_footprint_of_its_own(tmp_path, typ, cell):
    """One cell under a new footprint of its own (no other function shares it): its function's
    cells are named, one function under two footprints."""
    fam = MUX2 if cell.startswith("sw_mux2_") else EINV
    fp = "sw_mux2" if fam is MUX2 else "sw_einv"
    res = judge(tmp_path, edit_cell(typ, cell, f'cell_footprint : "{fp}";', f'cell_footprint : "{fp}x";'))
    only(res, fam, "one function under 2 footprints")


def test_no_footprint(tmp_path, typ):
    """One cell without cell_footprint, another with an empty one: both named."""
    t = edit_cell(typ, "sw_mux2i_cm_4", '    cell_footprint : "sw_mux2i";\n', "")
    t = edit_cell(t, "sw_einvn_cm_2", 'cell_footprint : "sw_einvn";', 'cell_footprint : "";')
    res = judge(tmp_path, t)
    assert not res.ok and res.named == {"sw_mux2i_cm_4", "sw_einvn_cm_2"}, res.failures()
    assert all("no cell_footprint" in f for f in res.failures())


# ---------------------------------------------------------------- each corner
@pytest.mark.parametrize("where", [0, 1])
def test_one_corner_only(tmp_path, typ, slow, where):
    """The case's edit in one corner's file only (each corner): named in that file alone."""
    cell, new, old = _case()
    texts = [typ, slow]
    texts[where] = edit_cell(texts[where], cell, f'cell_footprint : "{old}";', f'cell_footprint : "{new}";')
    res = judge(tmp_path, *texts)
    assert cell in res.named and not res.ok
    assert all(f"corner{where}.lib" in f for f in res.failures()), res.failures()[:3]
    assert judge(tmp_path, typ, slow).ok


@pytest.mark.parametrize("where", [0, 1])
def test_footprints_differ_between_corners(tmp_path, typ, slow, where):
    """Every mux2 cell under "sw_mux2b" in one corner's file only (each corner): each file alone
    passes; together every mux2 cell is named, its footprint differing between the files."""
    texts = [typ, slow]
    texts[where] = texts[where].replace('cell_footprint : "sw_mux2";', 'cell_footprint : "sw_mux2b";')
    assert judge(tmp_path, texts[where]).ok
    only(judge(tmp_path, *texts), MUX2, '"sw_mux2b" in corner' if where == 0 else '"sw_mux2" in corner0')


@pytest.mark.parametrize("where", [0, 1])
def test_function_differs_between_corners(tmp_path, typ, slow, where):
    """Every mux2i cell's function off in one state in one corner's file only: each file alone
    passes; together every mux2i cell is named."""
    texts = [typ, slow]
    texts[where] = texts[where].replace('"(!A0&!S)|(!A1&S)"', '"(!A0&!S)|(!A1&S)|(A0&A1&S)"')
    assert texts[where] != [typ, slow][where] and judge(tmp_path, texts[where]).ok
    only(judge(tmp_path, *texts), MUX2I, "another function or pins in")


@pytest.mark.parametrize("where", [0, 1])
def test_cell_missing_from_one_corner(tmp_path, typ, slow, where):
    texts = [typ, slow]
    texts[where] = drop_cell(texts[where], "sw_einvn_tg_4")
    only(judge(tmp_path, *texts), ["sw_einvn_tg_4"], f"not in corner{where}.lib")


# ---------------------------------------------------------------- the kit's cells beside ours
KIT = Path(F.spec_corners()[0][1])      # the kit's typical Liberty, loaded with ours


def test_kit_footprint_same_function(tmp_path, typ):
    """Our mux2 cells under the kit's own "mux2" (pins A0 A1 S X, X = (!S*A0)+(S*A1)): the same
    function, nothing found; under the kit's "einvn": every mux2 cell named, with the kit's
    einvn cells."""
    assert judge(tmp_path, typ.replace('cell_footprint : "sw_mux2";', 'cell_footprint : "mux2";'), kit=KIT).ok
    res = judge(tmp_path, typ.replace('cell_footprint : "sw_mux2";', 'cell_footprint : "einvn";'), kit=KIT)
    only(res, MUX2, "sg13g2_einvn_2")


def test_kit_footprint_other_function(tmp_path, typ):
    """Our mux2i cells under the kit's "mux2" (same pin names but for Y, another function): named."""
    res = judge(tmp_path, typ.replace('cell_footprint : "sw_mux2i";', 'cell_footprint : "mux2";'), kit=KIT)
    only(res, MUX2I, "sg13g2_mux2_1")


# ---------------------------------------------------------------- inputs removed or garbled
GARBLED = [
    ("function unreadable", lambda t: edit_cell(t, "sw_mux2_cm_4", '"(A0&!S)|(A1&S)"', '"(A0&!S)|(A1&S"'),
     {"sw_mux2_cm_4"}, "unbalanced"),
    ("function names no pin", lambda t: edit_cell(t, "sw_mux2_cm_4", '"(A0&!S)|(A1&S)"', '"(A0&!S)|(A2&S)"'),
     {"sw_mux2_cm_4"}, "names 'A2'"),
    ("function removed", lambda t: edit_cell(t, "sw_mux2i_tg_1", '      function : "(!A0&!S)|(!A1&S)";\n', ""),
     {"sw_mux2i_tg_1"}, "no function"),
    ("three_state unreadable", lambda t: edit_cell(t, "sw_einv_cm_1", 'three_state : "!TE";', 'three_state : "!TE?";'),
     {"sw_einv_cm_1"}, "cannot read"),
    ("direction removed", lambda t: edit_cell(t, "sw_einvn_cm_1", "pin (A) {\n      direction : input;\n", "pin (A) {\n"),
     {"sw_einvn_cm_1"}, "direction None"),
]


@pytest.mark.parametrize("name, damage, named, words", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled(tmp_path, typ, name, damage, named, words):
    res = judge(tmp_path, damage(typ))
    assert not res.ok and named <= res.named and any(words in f for f in res.failures()), res.failures()[:3]


def test_files_missing_or_truncated(tmp_path, typ):
    """Our file or the kit's missing, ours cut short or holding no cell: a finding, never a pass;
    kit files not one per our file: the command exits 2."""
    res = F.check([(tmp_path / "none.lib", None)])
    assert not res.ok and res.cells == 0 and "none.lib" in res.failures()[0]
    res = F.check([(TYP, tmp_path / "nokit.lib")])
    assert not res.ok and any("nokit.lib" in f for f in res.failures())
    res = judge(tmp_path, typ[:len(typ) // 2])
    assert not res.ok and res.cells == 0
    res = judge(tmp_path, 'library (empty) {\n}\n')
    assert not res.ok and res.failures() == ["no cell of ours read"]
    out = subprocess.run([sys.executable, "-m", "sel_weave.verify.footprint", "--liberty", str(TYP),
                          "--liberty", str(SLOW), "--kit", str(TYP)], capture_output=True, text=True, cwd=REPO)
    assert out.returncode == 2 and out.stderr.startswith("error: 1 --kit files for 2 --liberty files")
