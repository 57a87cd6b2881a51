"""The committed Liberty files against the independent re-simulation (sel_weave.verify.resim):
a fixed sample of cells covering every function, both corners, every entry type; and damaged
copies that it must catch, beside their original in the same run."""
import subprocess
import sys
from pathlib import Path

import pytest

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
    results = resim.check(LIBS, cells, WORK / "sim", jobs, full=False, cache=cache)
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
    r = resim.check([dst], cells, WORK / "sim", jobs, full=False, cache=cache)[0]
    assert not r.ok, f"{what}: not caught"
    assert all(DAMAGED[kind] in f for f in r.failures), r.failures[:5]


# (entry, multiple of the re-simulated value, caught): just past each tolerance on both sides,
# and just inside it. Tables are scaled whole: the multiple applies to the Liberty values, which
# agree with the bench to 0.5 % there (asserted), so 1.055 lands past 5 % and 1.045 inside.
MARGINS = [("delay", 1.055, True), ("delay", 0.945, True), ("delay", 1.045, False), ("delay", 0.955, False),
           ("power", 1.16, True), ("power", 0.84, True), ("power", 1.14, False), ("power", 0.86, False),
           ("capacitance", 1.155, True), ("capacitance", 0.845, True),
           ("capacitance", 1.145, False), ("capacitance", 0.855, False)]
MARGIN_CELL = "sw_einvn_cm_1"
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
        assert all(abs(e.ratio - 1) < 0.005 for e in orig if "rise" in e.where or entry == "delay"), \
            [e.describe() for e in orig]
        factor = multiple
    dst = WORK / "margin" / f"{entry}-{multiple}" / LIBS[0].name
    damage_liberty(LIBS[0], dst, MARGIN_CELL, "scale", factor=factor, entry=entry)
    r = resim.check([dst], cells, WORK / "sim", jobs, full=False, cache=cache)[0]
    assert r.ok is not caught, "\n".join(r.failures[:5]) or "passed"


def test_wrong_library_name_is_one_line(tmp_path):
    bad = tmp_path / "nokit_typ.lib"
    bad.write_text(LIBS[0].read_text().replace("library (sel_weave_typ_1p20V_25C)", "library (nokit_typ)"))
    p = subprocess.run([sys.executable, "-m", "sel_weave.verify.resim", str(bad), "--cells", "sw_einvn_cm_1",
                        "--workdir", str(tmp_path / "w")], capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 2
    assert p.stderr.count("\n") == 1 and "does not give a corner" in p.stderr, p.stderr
