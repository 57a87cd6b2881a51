"""Published figures against the independent bench (issue 12, item 4).

The sampled check (`python -m sel_weave.verify.figures --sample`): every figure of three
datasheets, three rows of every compare table (both netlist kinds, both corners), the compare
headline, the README's widths and the sign-off's widths and Liberty-arc errors of the sampled
cells, each re-simulated by sel_weave.verify.resim at the point it states. In the same run,
copies of one sampled datasheet under build/ with one figure changed: a delay +10.5 % and
-10.5 %, an energy x2; each must fail while the original's figure passes. Then the same
delay set just inside and just outside its tolerance band (5 % + half a printed unit) around the
simulated value, judged on the same simulations. The sample holds the sign-off's Liberty columns
(entries, off, worst) of cells of drive 1, 2 and 4 (figures.SAMPLE_SIGNOFF), on the sign-off's
own simulations where the bench cell is the same (resim.bench_key; tests/test_bench_cell.py).

Without a simulation: the committed full report (docs/figures-check.md) is current -- the
inputs it records (each document's stated figures, both Liberty files, the bench's source) are
the working tree's -- and a figure one printed unit off either way, one byte of a file input,
and a report garbled, partial or of a sample each make it stale.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sel_weave import nproc
from sel_weave.verify import figures as F

REPO = Path(__file__).resolve().parents[1]
WORK = REPO / "build" / "figures" / "test"
SHEET = "sw_einvn_tg_1"
assert SHEET in F.SAMPLE_DATASHEETS
ORIGINAL = REPO / "docs" / "datasheets" / f"{SHEET}.md"
DELAY_ROW, DELAY_LOAD = "| A->Z |  | combinational |", 2     # the third load column (39 fF): "rise / fall (tr r / tr f)"
ENERGY_LINE = "- A->Z rise: "


def _delay_line(text: str):
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(DELAY_ROW))
    return lines, k


def with_delay(text: str, new) -> str:
    """The datasheet with the A->Z cell_rise at 39 fF set to `new` (a function of the old value)."""
    lines, k = _delay_line(text)
    cells = lines[k].split("|")
    col = cells[4 + DELAY_LOAD]
    m = re.fullmatch(r"\s*(\d+)( / .*)", col)
    cells[4 + DELAY_LOAD] = f" {new(int(m.group(1)))}{m.group(2)}"
    lines[k] = "|".join(cells)
    return "\n".join(lines) + "\n"


def with_energy(text: str, factor: float) -> str:
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(ENERGY_LINE))
    v = float(lines[k][len(ENERGY_LINE):])
    lines[k] = f"{ENERGY_LINE}{v * factor:.2f}"
    return "\n".join(lines) + "\n"


def _copy(name: str, text: str) -> Path:
    p = WORK / name / f"{SHEET}.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


COPIES = {
    "plus": lambda t: with_delay(t, lambda v: round(v * 1.105)),
    "minus": lambda t: with_delay(t, lambda v: round(v * 0.895)),
    "energy_x2": lambda t: with_energy(t, 2.0),
}


@pytest.fixture(scope="module")
def run(signoff):
    """The sampled check, and the damaged copies, in one run. The simulations the sign-off's
    Liberty stage made of the same extracted netlists (same bytes) are not made again."""
    text = ORIGINAL.read_text()
    copies = [_copy(name, fn(text)) for name, fn in COPIES.items()]
    return F.check(F.documents() + copies, sample=True, jobs=nproc(), workdir=WORK / "sim", cache=None,
                   reuse=signoff.resim_runs)


def _of(run, doc_dir: str):
    return [f for f in run.figures if Path(f.doc).parent.name == doc_dir]


def _original(run):
    return {(f.line, f.what): f for f in run.figures if f.doc == f"docs/datasheets/{SHEET}.md"}


def _changed(run, name, quantity):
    """The one figure of copy `name` whose text differs from the original's."""
    orig = _original(run)
    copy = _of(run, name)
    assert len(copy) == len(orig) > 50
    diff = [f for f in copy if f.text != orig[(f.line, f.what)].text]
    assert len(diff) == 1, [f.describe() for f in diff]
    f = diff[0]
    assert f.quantity == quantity
    return f, orig[(f.line, f.what)], copy, orig


def test_imports_nothing_of_characterize():
    code = "import sel_weave.verify.figures, sys; print([m for m in sys.modules if 'characterize' in m])"
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    assert out.strip() == "[]"


def test_sampled_figures_agree(run):
    originals = [f for f in run.figures if not f.doc.startswith("build/")]
    kinds = {Path(f.doc).name for f in originals}
    assert {"README.md", "compare-release1.md", "signoff-summary.md"} <= kinds
    assert {f"{n}.md" for n in F.SAMPLE_DATASHEETS} <= kinds
    checked = [f for f in originals if f.checked]
    assert len(checked) > 600
    from sel_weave.cells import describe
    worst = [f for f in checked if f.doc == "docs/signoff-summary.md" and f.quantity == "worst"]
    assert {describe(f.what.split()[0]).drive for f in worst} == {1, 2, 4}, [f.what for f in worst]
    bad = [f.describe() for f in checked if not f.ok]
    assert not bad, f"{len(bad)} of {len(checked)} sampled figures disagree with the bench:\n" + "\n".join(bad)


@pytest.mark.parametrize("name", ["plus", "minus"])
def test_delay_off_by_10_5_percent_fails(run, name):
    f, o, copy, orig = _changed(run, name, "delay")
    assert "cell_rise" in f.what and "39 fF" in f.what
    assert o.ok, o.describe()
    assert f.ok is False, f.describe()
    assert abs(abs(f.stated / o.stated - 1) - 0.105) < 0.01
    # the rest of the copy is judged as the original
    assert [g.ok for g in copy if g is not f] == [orig[(g.line, g.what)].ok for g in copy if g is not f]


def test_energy_doubled_fails(run):
    f, o, copy, orig = _changed(run, "energy_x2", "energy")
    assert o.ok, o.describe()
    assert f.ok is False, f.describe()
    assert [g.ok for g in copy if g is not f] == [orig[(g.line, g.what)].ok for g in copy if g is not f]


def test_delay_tolerance_band_edges(run):
    """The delay printed as the last integer inside 5 % + 0.5 ps of the re-simulation passes,
    the first outside fails, above and below (judged on the run's simulations)."""
    text = ORIGINAL.read_text()
    o = next(f for f in _original(run).values()
             if f.quantity == "delay" and "A->Z when '-' combinational cell_rise" in f.what and "39 fF" in f.what)
    s = o.simulated
    hi_in = math.floor(s * (1 + F.TOL["delay"]) + 0.5 + 1e-9)
    lo_in = math.ceil(s * (1 - F.TOL["delay"]) - 0.5 - 1e-9)
    cases = {"hi_in": (hi_in, True), "hi_out": (hi_in + 1, False), "lo_in": (lo_in, True), "lo_out": (lo_in - 1, False)}
    for name, (value, ok) in cases.items():
        figs = F.read_document(_copy(name, with_delay(text, lambda v, value=value: value)), sample=True)
        f = next(g for g in figs if g.line == o.line and g.what == o.what)
        f.judge(run.results)
        assert f.stated == value and f.ok is ok, f"{name}: {f.describe()}"


def test_reuses_simulations_only_of_the_same_netlist(tmp_path):
    """The sign-off's simulations stand in for the figures' own only where the figures' bench
    cell is the same netlist, byte for byte; a netlist one byte off gets nothing."""
    from dataclasses import replace
    from sel_weave.fileio import change_one_byte
    from sel_weave.verify import resim as R
    net = tmp_path / "a.spice"
    net.write_text(".subckt sw_einv_cm_1 A TE Z VDD VSS\nXM1 Z A VSS VSS sg13_lv_nmos w=0.58u l=0.13u\n.ends\n")
    other = tmp_path / "b.spice"
    change_one_byte(net, other)
    same = tmp_path / "c.spice"
    same.write_bytes(net.read_bytes())
    cell = replace(F.logic("sw_einv_cm_1"), netlist=str(net))
    sims = {("typ", R.Request("sw_einv_cm_1", "leak", "", "", ())): {"leak": 1.0}}
    reuse = {"sw_einv_cm_1": (cell, sims)}
    assert F._reusable(reuse, replace(cell, netlist=str(same))) == sims
    assert F._reusable(reuse, replace(cell, netlist=str(other))) == {}
    assert F._reusable(reuse, replace(cell, name="sw_einv_cm_2", netlist=str(same))) == {}
    assert F._reusable(None, cell) == {}


# ------------------------------------------------------------------------ the committed report is current
# docs/figures-check.md is what `make figures` wrote; it records a digest of each input its
# results follow from (figures.inputs). Judged here without a simulation.

COMMITTED_REPORT = REPO / "docs" / "figures-check.md"


def test_committed_report_is_current():
    """The committed full run's inputs are the working tree's: every document's stated
    figures, both Liberty files, the bench's source (else `make figures` must be run again)."""
    found = F.stale(COMMITTED_REPORT.read_text(), F.inputs())
    assert not found, "docs/figures-check.md is older than what it judges:\n" + "\n".join(found)


def test_committed_report_names_its_commit_and_has_no_disagreement():
    text = COMMITTED_REPORT.read_text()
    assert re.search(r"jobs, at [0-9a-f]{7,40}\)", text.split("\n")[2]), text.split("\n")[2][:300]
    assert "-dirty)" not in text.split("\n")[2]
    assert "## Disagreements (0)" in text


@pytest.fixture(scope="module")
def inputs_now():
    return F.inputs()


def _report(inputs, sample=False):
    return F.report(F.Run([], 0, 0.0, 1, sample, [], {}, "abc1234", dict(inputs)))


def test_fresh_report_is_current(inputs_now):
    assert F.stale(_report(inputs_now), inputs_now) == []


def _doc_copy(tmp_path, text) -> Path:
    p = tmp_path / f"{SHEET}.md"
    p.write_text(text)
    return p


@pytest.mark.parametrize("step", [+1, -1])
def test_one_figure_one_unit_off_makes_the_report_stale(tmp_path, inputs_now, step):
    """A datasheet copy with one delay one printed unit up (or down): its stated digest
    differs, and the report is stale naming that document and nothing else."""
    key = f"docs/datasheets/{SHEET}.md (figures stated)"
    text = ORIGINAL.read_text()
    assert F.stated_digest(_doc_copy(tmp_path, text)) == inputs_now[key]
    now = {**inputs_now, key: F.stated_digest(_doc_copy(tmp_path, with_delay(text, lambda v: v + step)))}
    found = F.stale(_report(inputs_now), now)
    assert len(found) == 1 and found[0].startswith(key + ": changed since the run"), found


def test_prose_edit_leaves_the_report_current(tmp_path, inputs_now):
    key = f"docs/datasheets/{SHEET}.md (figures stated)"
    text = ORIGINAL.read_text().replace("![layout]", "A sentence more.\n\n![layout]", 1)
    assert text != ORIGINAL.read_text()
    assert F.stated_digest(_doc_copy(tmp_path, text)) == inputs_now[key]


@pytest.mark.parametrize("src", ["libs/sel_weave_typ_1p20V_25C.lib", "libs/sel_weave_slow_1p08V_125C.lib",
                                 "sel_weave/verify/resim.py", "sel_weave/verify/figures.py"])
def test_one_byte_of_a_file_input_makes_the_report_stale(tmp_path, inputs_now, src):
    from sel_weave.fileio import change_one_byte
    out = tmp_path / Path(src).name
    change_one_byte(REPO / src, out)
    now = {**inputs_now, src: F._digest(out.read_bytes())}
    found = F.stale(_report(inputs_now), now)
    assert len(found) == 1 and found[0].startswith(src + ": changed since the run"), found


GARBLED = {
    "no section": lambda t: t.replace(F.INPUTS_HEADING, "## Inputs"),
    "no table": lambda t: t.replace("| input | sha256 |\n|---|---|\n", ""),
    "short digest": lambda t: re.sub(r"`([0-9a-f]{16})` \|\n", lambda m: f"`{m.group(1)[:15]}` |\n", t, count=1),
    "row twice": lambda t: t + t.splitlines()[-1] + "\n",
    "row removed": lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("| README.md (figures")) + "\n",
    "row extra": lambda t: t + "| docs/other.md (figures stated) | `0123456789abcdef` |\n",
    "empty table": lambda t: "\n".join(l for l in t.splitlines() if not (l.startswith("| ") and "`" in l)) + "\n",
    "a sample's report": None,
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_garbled_or_partial_report_is_not_current(inputs_now, name):
    text = _report(inputs_now, sample=True) if name == "a sample's report" else GARBLED[name](_report(inputs_now))
    found = F.stale(text, inputs_now)
    assert found, name


def test_report_of_a_run_that_could_not_read_its_inputs_is_not_current(inputs_now):
    assert F.stale(_report({}), inputs_now) == ["the report has no '## Inputs of this run' section"]


def test_inputs_of_a_document_missing_or_unreadable_fail(tmp_path):
    with pytest.raises(OSError):
        F.inputs([tmp_path / "missing.md"])
    bad = tmp_path / "bad.md"
    bad.write_text("# not a document\n")
    with pytest.raises(F.FigureError):
        F.inputs([bad])
