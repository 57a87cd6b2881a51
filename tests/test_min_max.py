"""Min against max, over the whole product: every place that takes a least or greatest value
feeding a verdict, a report or a view is a site with unit tests on unequal inputs in both
orders (tests/test_min_max_char.py, _verify.py, _flow.py; the layout's extents in
_layout.py, by unit tests and by every cell built and judged: LEF equal to the committed one,
kit DRC and LVS clean); each site's min and max exchanged
in a COPY of the tree must make its tests fail; every `min`/`max` in the package's code is
either a site or exempt here with its reason; and the characterizer with its default timing
group turned from the worst case into the best (tests/patches/default-group-min.patch) is
caught by what CI runs."""
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import minmax
import test_min_max_char
import test_min_max_flow
import test_min_max_layout
import test_min_max_verify
from sel_weave import nproc

REPO = minmax.REPO
WORK = REPO / "build" / "test_min_max"
SITES = (test_min_max_char.SITES + test_min_max_verify.SITES + test_min_max_flow.SITES
         + test_min_max_layout.SITES)
PATCH = Path(__file__).resolve().parent / "patches" / "default-group-min.patch"

_WORKERS = "worker count of a pool (how many at once, not a value of the product)"
# (file, a snippet of the line or None for every line of the file, why it is not a site)
EXEMPT = [
    ("sel_weave/characterize/bench.py", "return min(TSTEP_MAX",
     "the simulator's print step, bounded above; no figure is taken from it"),
    ("sel_weave/characterize/engine.py", "return max(1, (nproc() or 2) // 2)", _WORKERS),
    ("sel_weave/signoff.py", "return max(1, nproc() or 2)", _WORKERS),
    ("sel_weave/reports/bench_signoff.py", "ThreadPoolExecutor(max(1, cores // 2))", _WORKERS),
    ("sel_weave/reports/bench_signoff.py", "ThreadPoolExecutor(max(1, cores))", _WORKERS),
    ("sel_weave/reports/compare.py", "max_workers=min(len(KIT_CELLS), nproc())", _WORKERS),
    ("sel_weave/verify/figures.py", "max_workers=max(1, min(jobs, 4))", _WORKERS),
    ("sel_weave/verify/resim.py", "max_workers=max(1, jobs)", _WORKERS),
    ("sel_weave/verify/resim.py", "step = min(10e-12,",
     "the simulator's largest time step, bounded above; no figure is taken from it"),
    ("sel_weave/fileio.py", "at = min((i for i, c in enumerate(data)",
     "which digit a damaged copy changes (the one nearest the middle); any digit is one byte"),
    ("sel_weave/flow/block.py", "n_sel = max(2, 2 * len(groups))",
     "a floor on the generated block's select flops; the block's structural test checks the result"),
    ("sel_weave/flow/block.py", "n_data = max(MIN_DATA,",
     "a floor on the generated block's data flops; its fanout is checked against the spec (a site)"),
    ("sel_weave/flow/block.py", '[("mo", max(len(comb), 1))',
     "the width of an output bus, at least 1; every release cell placed is checked in the block"),
    ("sel_weave/sticks/model.py", "w = [max(map(len, col)) + 1",
     "column padding of the stick diagram's text print"),
    ("sel_weave/views/libread.py", "toks[max(0, i - 5):i + 5]",
     "the tokens an error message quotes around a parse error"),
    ("sel_weave/verify/damage.py", None,
     "fault code: which shape or entry a damaged copy changes; each damage's own test shows it "
     "lands and is caught"),
    ("sel_weave/compact/compactor.py", 'w = min(strap_w[("n", x)], strap_w[("p", x)])',
     "the two straps joined are equal by construction (one net in one column: a strap's width "
     "depends on the net and the column's bridge flag only), so no input makes them differ"),
]


def _lines_of(path: str, snippet: str) -> range:
    text = (REPO / path).read_text()
    at = text.index(snippet)
    first = text.count("\n", 0, at) + 1
    return range(first, first + snippet.count("\n") + 1)


def test_every_site_is_found_once():
    """Each site's snippet occurs exactly once in its file, and names at least one test."""
    for s in SITES:
        n = (REPO / s.path).read_text().count(s.snippet)
        assert n == 1, f"{s.path}: {s.snippet!r} found {n} times"
        assert s.tests and all(t.startswith("tests/test_min_max_") for t in s.tests), s


def test_every_min_and_max_is_a_site_or_exempt():
    """Every use of min/max in the package's code (tokenized: not in comments or strings but
    in f-string fields) is covered by a site or by an exemption with its reason; an
    exemption that covers nothing is stale and fails too."""
    paths = sorted((REPO / "sel_weave").rglob("*.py"))
    found = minmax.inventory(paths)
    covered = {}
    for s in SITES:
        if s.path.endswith(".py"):
            for n in _lines_of(s.path, s.snippet):
                covered[(s.path, n)] = "site"
    used = set()
    for k, (path, snippet, why) in enumerate(EXEMPT):
        assert why, (path, snippet)
        for (p, n), line in found.items():
            if p == path and (snippet is None or snippet in line):
                covered.setdefault((p, n), why)
                used.add(k)
    missing = [f"{p}:{n}: {found[(p, n)].strip()}" for p, n in sorted(found) if (p, n) not in covered]
    assert not missing, "min/max that is neither a site nor exempt:\n" + "\n".join(missing)
    stale = [EXEMPT[k][:2] for k in range(len(EXEMPT)) if k not in used]
    assert not stale, f"exemptions that match no line: {stale}"


def test_inventory_sees_a_new_min_and_a_fstring_max(tmp_path):
    """The inventory is not blind: a min in code and a max in an f-string field are found,
    the same words in a comment, a string or as a keyword argument are not."""
    f = tmp_path / "m.py"
    f.write_text('a = min(1, 2)\nb = f"{max(x)}"\n# min(3)\nc = "max(4)"\nd = g(max=5)\n')
    got = minmax.extremes(f)
    assert [n for n, _ in got] == [1, 2], got


@pytest.fixture(scope="module")
def control():
    """The unswapped copy of the tree passes every site's tests (so a failure after a swap is
    the swap's)."""
    root = minmax.copy_tree(WORK / "control")
    tests = sorted({t for s in SITES for t in s.tests})
    r = minmax.run_tests(root, tests)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-2000:]
    return r


def test_each_swap_fails_its_tests(control):
    """Each site's min and max exchanged in its own copy of the tree: its tests fail
    (pytest exit 1: a test failed, not a collection or usage error)."""
    def one(k):
        r = minmax.run_swapped(SITES[k], WORK / f"site{k}")
        shutil.rmtree(WORK / f"site{k}", ignore_errors=True)
        return k, r

    with ThreadPoolExecutor(max(1, nproc() or 2)) as ex:
        results = list(ex.map(one, range(len(SITES))))
    missed = [f"{SITES[k].path}: {SITES[k].snippet!r} -> exit {r.returncode}: "
              f"{(r.stdout.strip().splitlines() or [''])[-1]}" for k, r in results if r.returncode != 1]
    assert not missed, "swaps not caught:\n" + "\n".join(missed)
    (WORK / "swaps.txt").write_text("".join(
        f"{SITES[k].path}: {SITES[k].snippet!r}: {(r.stdout.strip().splitlines() or [''])[-1]}\n"
        for k, r in results))


def test_default_group_turned_to_min_is_caught(control):
    """The characterizer's default timing group (the worst case over its `when` groups) made
    the best case by a patch applied to a copy: the unit test CI runs on the engine fails on
    it, and the copy's default group is then the least, where the tree's is the greatest."""
    root = minmax.copy_tree(WORK / "default-group-min")
    p = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)], cwd=root,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    patched = (root / "sel_weave/characterize/engine.py").read_text()
    assert patched != (REPO / "sel_weave/characterize/engine.py").read_text()
    r = minmax.run_tests(root, ["tests/test_min_max_char.py::test_default_group_is_elementwise_max"])
    assert r.returncode == 1, r.stdout[-3000:] + r.stderr[-2000:]
    assert "test_default_group_is_elementwise_max" in r.stdout and "failed" in r.stdout, r.stdout[-2000:]
