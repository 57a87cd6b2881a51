"""Fault injection: every fault of sel_weave.verify.damage damages a COPY of a cell under
build/damage_test and must be caught by its real check, while the undamaged original passes
the same check in the same run.

Each fault runs on CELLS_PER_FAULT different cells drawn from the eligible release cells by a
generator seeded per run. The seed and the cells are printed (and written to
build/damage_test/last_run.txt); reproduce a run with SEL_WEAVE_FAULT_SEED=<seed>.
"""
import os
import random
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sel_weave.build import BUILD
from sel_weave.cells import RELEASE, STYLES, TARGETS
from sel_weave.verify import damage
from sel_weave.verify.damage import FAULTS, WAITING_BST, FaultWaiting, run_fault
from sel_weave import nproc

OUT = Path(__file__).resolve().parents[1] / "build" / "damage_test"
CELLS_PER_FAULT = 2
WORKERS = max(2, nproc() or 2)
SEED = int(os.environ.get("SEL_WEAVE_FAULT_SEED") or random.SystemRandom().randrange(1_000_000))
WAITING = ("bootstrap-strap",)
RUNNABLE = [f for f in FAULTS if f not in WAITING]

pytestmark = pytest.mark.skipif(
    not all(shutil.which(t) for t in ("magic", "ngspice", "iverilog", "vvp"))
    or not os.environ.get("PDK_ROOT"),
    reason="magic, ngspice, iverilog/vvp and PDK_ROOT are needed")


ALL_DRIVES = os.environ.get("SEL_WEAVE_FAULT_ALL_DRIVES") == "1"


def pick(fault: str):
    """CELLS_PER_FAULT different eligible release cells, from the run's seed. Faults checked
    by the extracted simulation draw from drives 1 and 2 unless SEL_WEAVE_FAULT_ALL_DRIVES=1:
    a drive-4 extracted transient alone costs about a minute of CPU (tests/test_pex.py
    covers those cells' extraction against the Verilog model)."""
    eligible = [c for c in RELEASE if FAULTS[fault].eligible(c)]
    if damage._extracted_sim in FAULTS[fault].checks and not ALL_DRIVES:
        eligible = [c for c in eligible if not c.endswith("_4")]
    rng = random.Random(f"{SEED}:{fault}")
    return sorted(rng.sample(eligible, min(CELLS_PER_FAULT, len(eligible))))


def _say(text):
    print(text)
    sys.__stdout__.write(text + "\n")
    sys.__stdout__.flush()


@pytest.fixture(scope="module")
def outcomes():
    """Every runnable fault on its cells, in parallel threads; {fault: [Outcome]}."""
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    plan = {f: pick(f) for f in RUNNABLE}
    head = [f"fault suite seed {SEED} (reproduce with SEL_WEAVE_FAULT_SEED={SEED})"]
    head += [f"  {f}: {', '.join(cells)}" for f, cells in plan.items()]
    _say("\n".join(head))
    t0 = time.monotonic()
    jobs = [(f, c) for f, cells in plan.items() for c in cells]

    def one(fc):
        try:
            return run_fault(fc[0], fc[1], OUT, SEED)
        except FaultWaiting as e:
            return e

    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(one, jobs))
    res = {f: [] for f in plan}
    for (f, _), o in zip(jobs, done):
        res[f].append(o)
    lines = head + [f"total {time.monotonic() - t0:.0f} s"]
    for f, outs in res.items():
        for o in outs:
            lines.append(str(o) if isinstance(o, Exception) else o.report())
    (OUT / "last_run.txt").write_text("\n".join(lines) + "\n")
    _say("\n".join(lines[len(head):]))
    return res


def _assert_caught(outcomes, fault):
    outs = outcomes[fault]
    for o in outs:
        if isinstance(o, FaultWaiting):
            pytest.fail(f"{fault} (seed {SEED}): {o}")
    assert len({o.cell for o in outs}) >= min(CELLS_PER_FAULT, 2), \
        f"{fault} ran on {[o.cell for o in outs]} only"
    for o in outs:
        assert o.ok, f"seed {SEED}:\n{o.report()}"
        # caught on the damaged copy, by every check the fault names ...
        assert o.caught and all(v.flagged for v in o.damaged if v.required), o.report()
        # ... and every one of those checks passes the undamaged original.
        assert o.original_clean and all(v.clean for v in o.original if v.required), o.report()
    return outs


def _names(o):
    return {v.check for v in o.damaged if v.required and v.flagged}


def test_swap_data(outcomes):
    for o in _assert_caught(outcomes, "swap-data"):
        assert _names(o) == {"kit LVS", "extracted sim"}


def test_delete_break(outcomes):
    for o in _assert_caught(outcomes, "delete-break"):
        assert _names(o) == {"stick validation"}
        assert any("no gate or break" in v.detail for v in o.damaged)


def test_cut_enable(outcomes):
    for o in _assert_caught(outcomes, "cut-enable"):
        assert _names(o) == {"kit LVS"}


def test_bootstrap_strap():
    if not any(n.split("_")[2] == "bst" for n in RELEASE):
        pytest.skip(WAITING_BST)
    # The style exists: the fault must be implemented and demonstrated like the others.
    cells = [c for c in RELEASE if FAULTS["bootstrap-strap"].eligible(c)][:CELLS_PER_FAULT]
    outs = [run_fault("bootstrap-strap", c, OUT, SEED) for c in cells]
    assert len(outs) >= 2 and all(o.ok for o in outs), "\n".join(o.report() for o in outs)


def test_m1_space(outcomes):
    for o in _assert_caught(outcomes, "m1-space"):
        assert _names(o) == {"kit DRC"}
        drc = [v for v in o.damaged if v.check == "kit DRC"][0]
        assert "M1.b" in drc.detail


def test_drop_contact(outcomes):
    for o in _assert_caught(outcomes, "drop-contact"):
        assert _names(o) == {"kit LVS", "extracted sim"}


def test_swap_inputs(outcomes):
    for o in _assert_caught(outcomes, "swap-inputs"):
        assert _names(o) == {"kit LVS", "extracted sim"}


def test_cut_node(outcomes):
    for o in _assert_caught(outcomes, "cut-node"):
        assert _names(o) == {"kit LVS", "extracted sim"}


def test_lef_pin_off(outcomes):
    for o in _assert_caught(outcomes, "lef-pin-off"):
        assert _names(o) == {"LEF vs layout"}


def test_halve_delay(outcomes):
    for o in _assert_caught(outcomes, "halve-delay"):
        assert _names(o) == {"Liberty arc re-simulation"}


# ------------------------------------------------------------------ registry and CLI

def test_registry_names_every_fault():
    assert set(FAULTS) == {"swap-data", "delete-break", "cut-enable", "bootstrap-strap",
                           "m1-space", "drop-contact", "swap-inputs", "cut-node",
                           "lef-pin-off", "halve-delay"}
    for f in FAULTS.values():
        assert f.checks and f.why and f.summary
    assert "bst" in STYLES and not any("_bst_" in n for n in TARGETS)
    with pytest.raises(FaultWaiting, match="Release 2"):
        FAULTS["bootstrap-strap"].apply("sw_mux2_bst_1", OUT / "never")


def test_every_runnable_fault_has_two_cells():
    for f in RUNNABLE:
        assert len([c for c in RELEASE if FAULTS[f].eligible(c)]) >= 2, f


def test_cli_exit_codes(tmp_path):
    cell = pick("lef-pin-off")[0]
    assert damage.main(["--fault", "lef-pin-off", cell, "--out", str(tmp_path)]) == 0
    assert damage.main(["--fault", "bootstrap-strap", cell, "--out", str(tmp_path)]) == 1
    assert damage.main(["--list"]) == 0


def test_apply_never_touches_the_source_tree(tmp_path):
    cell = pick("swap-data")[0]
    art, _ = FAULTS["swap-data"].apply(cell, tmp_path, SEED)
    for p in art.values():
        if isinstance(p, Path):
            assert tmp_path in p.parents, p
    assert BUILD / "gds" / f"{cell}.gds" not in art.values()
