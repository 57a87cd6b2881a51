"""Fault injection: every fault of sel_weave.verify.damage damages a COPY of a cell under
build/damage_test and must be caught by its real check, while the undamaged original passes
the same check in the same run.

The geometric faults sit one grid step (0.005 um) past their gate, and each test measures the
step back from the damaged copy: Metal1 space under M1.b, width under M1.a, Activ enclosure of
a contact under Cnt.c (kit DRC, exactly that rule); a device W, a missing and an extra device
in the CDL (kit LVS); a LEF pin moved (LEF against layout); a cell moved into or away from its
neighbour in the abutment array (boundary check; kit DRC of the array). A halved Liberty delay
is caught by the independent re-simulation (its own tolerances are shown just past on both
sides in tests/test_resim.py).

Cells are drawn from the eligible release cells by the committed SEED (a new seed is a new
commit); faults that share an original draw the same cells, so that original's verdict is
computed once (damage.original_verdict). Each fault runs on CELLS_PER_FAULT cells, except the
abutment faults (one cell each: each kit DRC of the array costs about as much as three cell
DRCs). The plan and the verdicts are written to build/damage_test/last_run.txt.
"""
import random
import re
import shutil
import sys
import time
from pathlib import Path

import pytest

from sel_weave import nproc, tech
from sel_weave.build import BUILD
from sel_weave.cells import RELEASE, STYLES, TARGETS
from sel_weave.verify import damage
from sel_weave.verify.damage import FAULTS, FaultWaiting, cdl_devices, grid_step, run_faults, under_rule
from sel_weave.views.lef import parse_lef

OUT = Path(__file__).resolve().parents[1] / "build" / "damage_test"
SEED = 1729                 # fixed: CI draws the same cells every run
CELLS_PER_FAULT = 2
ONE_CELL = ("abut-into", "abut-away")
SAME_CELLS = {"m1-width": "m1-space", "cont-enclosure": "m1-space",
              "lvs-missing-device": "lvs-w-step", "lvs-extra-device": "lvs-w-step",
              "abut-away": "abut-into"}
WAITING = ("bootstrap-strap",)
RUNNABLE = [f for f in FAULTS if f not in WAITING]
WORKERS = max(2, nproc() or 2)


def pick(fault: str):
    """The fault's cells from SEED (drawn under the name of the fault it shares cells with).
    Faults checked by the extracted simulation draw from drives 1 and 2: a drive-4 extracted
    transient alone costs about a minute of CPU (tests/test_pex.py covers those cells'
    extraction against the Verilog model)."""
    eligible = [c for c in RELEASE if FAULTS[fault].eligible(c)]
    if damage._extracted_sim in FAULTS[fault].checks:
        eligible = [c for c in eligible if not c.endswith("_4")]
    n = 1 if fault in ONE_CELL else CELLS_PER_FAULT
    rng = random.Random(f"{SEED}:{SAME_CELLS.get(fault, fault)}")
    return sorted(rng.sample(eligible, min(n, len(eligible))))


def _say(text):
    print(text)
    sys.__stdout__.write(text + "\n")
    sys.__stdout__.flush()


@pytest.fixture(scope="module")
def suite(signoff):
    """Every runnable fault on its cells: the damaged copies and their originals, with every
    release cell's original, through ONE library kit DRC and LVS run, the other checks in
    parallel threads (damage.run_faults). The Liberty re-simulations of the sign-off, on
    extracted netlists of the same bytes, are not made again."""
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    plan = {f: pick(f) for f in RUNNABLE}
    head = [f"fault suite seed {SEED}"] + [f"  {f}: {', '.join(cells)}" for f, cells in plan.items()]
    _say("\n".join(head))
    t0 = time.monotonic()
    jobs = [(f, c) for f, cells in plan.items() for c in cells]
    run = run_faults(jobs, OUT, SEED, workers=WORKERS, also=tuple(RELEASE), reuse=signoff.resim_runs)
    return plan, jobs, run, time.monotonic() - t0


@pytest.fixture(scope="module")
def outcomes(suite):
    """{fault: [Outcome]}; the plan and the verdicts written to build/damage_test/last_run.txt."""
    plan, jobs, run, seconds = suite
    head = [f"fault suite seed {SEED}"] + [f"  {f}: {', '.join(cells)}" for f, cells in plan.items()]
    res = {f: [] for f in plan}
    for (f, _), o in zip(jobs, run.outcomes):
        res[f].append(o)
    kit = run.kit.run
    lines = head + [f"total {seconds:.0f} s; kit DRC {kit.seconds.get('drc')} s and kit LVS "
                    f"{kit.seconds.get('lvs')} s, one run each over {len(kit.library.entries)} layouts"]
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
    want = 1 if fault in ONE_CELL else min(CELLS_PER_FAULT, 2)
    assert len({o.cell for o in outs}) >= want, f"{fault} ran on {[o.cell for o in outs]} only"
    for o in outs:
        assert o.ok, f"seed {SEED}:\n{o.report()}"
        # caught on the damaged copy, by every check the fault names ...
        assert o.caught and all(v.flagged for v in o.damaged if v.required), o.report()
        # ... and every one of those checks passes the undamaged original.
        assert o.original_clean and all(v.clean for v in o.original if v.required), o.report()
    return outs


def _names(o):
    return {v.check for v in o.damaged if v.required and v.flagged}


def _verdict(verdicts, check):
    (v,) = [v for v in verdicts if v.check == check]
    return v


def _drc_rules(detail: str) -> dict:
    """{rule: count} from a DrcResult summary '<cell>: DRC n error(s) (A: 1, B: 2)'."""
    m = re.search(r"error\(s\)(?: \((.*?)\))?", detail)
    assert m, detail
    return {r: int(n) for r, n in re.findall(r"([\w.]+): (\d+)", m.group(1) or "")}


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


def test_drop_contact(outcomes):
    for o in _assert_caught(outcomes, "drop-contact"):
        assert _names(o) == {"kit LVS", "extracted sim"}


def test_swap_inputs(outcomes):
    for o in _assert_caught(outcomes, "swap-inputs"):
        assert _names(o) == {"kit LVS", "extracted sim"}


def test_cut_node(outcomes):
    for o in _assert_caught(outcomes, "cut-node"):
        assert _names(o) == {"kit LVS", "extracted sim"}


def test_halve_delay(outcomes):
    for o in _assert_caught(outcomes, "halve-delay"):
        assert _names(o) == {"Liberty re-simulation (resim)"}


# ------------------------------------------------------------------ kit DRC, one grid step past

def _assert_one_step_under(outcomes, fault, rule):
    """Caught by the kit DRC with exactly `rule`; the damaged copy measures exactly one grid
    step under the rule, the original nowhere under it."""
    t = tech.load()
    for o in _assert_caught(outcomes, fault):
        assert _names(o) == {"kit DRC"}
        assert set(_drc_rules(_verdict(o.damaged, "kit DRC").detail)) == {rule}, o.report()
        assert _drc_rules(_verdict(o.original, "kit DRC").detail) == {}, o.report()
        assert under_rule(o.artefacts["gds"], o.cell, rule) == [t.rule(rule) - grid_step()], o.report()
        assert under_rule(o.original_artefacts["gds"], o.cell, rule) == [], o.report()


def test_grid_step_is_5nm():
    assert grid_step() == 5 and tech.load().dbu == 1000


def test_m1_space(outcomes):
    _assert_one_step_under(outcomes, "m1-space", "M1.b")


def test_m1_width(outcomes):
    _assert_one_step_under(outcomes, "m1-width", "M1.a")


def test_cont_enclosure(outcomes):
    _assert_one_step_under(outcomes, "cont-enclosure", "Cnt.c")


# ------------------------------------------------------------------ the library run

DRC_RULE = {"m1-space": "M1.b", "m1-width": "M1.a", "cont-enclosure": "Cnt.c"}
LABEL_SWAPS = ("swap-data", "swap-inputs")


def test_library_run_reports_each_damage_on_its_own_layout(suite):
    """The fault run's ONE kit DRC and ONE kit LVS hold every release cell's original beside
    every damaged copy (verify.library): every marker lies in one layout and the library top
    has no finding of its own; every original is DRC-clean and matches; a copy one grid step
    past a DRC rule is reported with exactly that rule, on itself, and still matches in LVS;
    a copy with two pin labels swapped is DRC-clean and fails LVS naming those pins; every
    other copy made for the LVS fails it; the shifted abutment array fails the DRC, the
    others are clean."""
    from sel_weave.verify.damage import library_name
    plan, _, run, _ = suite
    kit = run.kit.run
    assert kit.drc.unattributed == [] and kit.lvs.top_ok, (kit.drc.unattributed, kit.lvs.top_detail)
    for cell in RELEASE:
        assert kit.drc.cells[cell].errors == 0, kit.drc.cells[cell].summary()
        assert kit.lvs.cells[cell].match, kit.lvs.cells[cell].detail
    seen = set()
    for fault, cells in plan.items():
        for cell in cells:
            name = library_name(cell, fault)
            if fault in DRC_RULE:
                assert kit.drc.cells[name].by_rule == {DRC_RULE[fault]: kit.drc.cells[name].errors}, \
                    kit.drc.cells[name].summary()
                assert kit.lvs.cells[name].match, kit.lvs.cells[name].detail
            elif fault in LABEL_SWAPS:
                assert kit.drc.cells[name].errors == 0, kit.drc.cells[name].summary()
                lv = kit.lvs.cells[name]
                pins = re.findall(r"pin (\w+) \(layout\) <-> (\w+) \(schematic\)", lv.detail)
                assert not lv.match and pins and all(a != b for a, b in pins), lv.detail
            elif fault.startswith("lvs-") or fault in ("cut-enable", "drop-contact", "cut-node"):
                lvs = [lv for n, lv in kit.lvs.cells.items() if n.startswith(name)]
                assert len(lvs) == 1 and not lvs[0].match, (name, [lv.detail for lv in lvs])
            elif fault.startswith("abut-"):
                arr = kit.drc.cells[library_name(cell, fault, array=True)]
                assert arr.clean == (fault == "abut-into"), arr.summary()
                assert kit.drc.cells[library_name(cell, array=True)].clean
            else:
                continue
            seen.add(fault)
    assert seen >= set(DRC_RULE) | set(LABEL_SWAPS), seen


# ------------------------------------------------------------------ kit LVS, one device

def _cdl_change(o):
    before, after = cdl_devices(o.original_artefacts["cdl"]), cdl_devices(o.artefacts["cdl"])
    gone = {d: w for d, w in before.items() if d not in after}
    new = {d: w for d, w in after.items() if d not in before}
    changed = {d: (before[d], after[d]) for d in before if d in after and before[d] != after[d]}
    return gone, new, changed, before


def test_lvs_w_step(outcomes):
    """The kit LVS compares MOS W with KLayout's default relative tolerance (1e-6): one
    device narrower by one grid step in the CDL is a mismatch on that device's W."""
    for o in _assert_caught(outcomes, "lvs-w-step"):
        assert _names(o) == {"kit LVS"}
        gone, new, changed, _ = _cdl_change(o)
        assert not gone and not new and len(changed) == 1, o.report()
        (dev, (w0, w1)), = changed.items()
        assert w0 - w1 == grid_step(), o.report()          # nm == dbu here
        assert f"W {w0 / 1000:g} (layout) vs {w1 / 1000:g} (schematic)" in \
            _verdict(o.damaged, "kit LVS").detail, o.report()


def test_lvs_missing_device(outcomes):
    for o in _assert_caught(outcomes, "lvs-missing-device"):
        assert _names(o) == {"kit LVS"}
        gone, new, changed, _ = _cdl_change(o)
        assert len(gone) == 1 and not new and not changed, o.report()
        # a layout device is left without a schematic partner
        assert re.search(r"device \$\d+ <-> -", _verdict(o.damaged, "kit LVS").detail), o.report()


def test_lvs_extra_device(outcomes):
    for o in _assert_caught(outcomes, "lvs-extra-device"):
        assert _names(o) == {"kit LVS"}
        gone, new, changed, before = _cdl_change(o)
        assert not gone and len(new) == 1 and not changed, o.report()
        (extra, w), = new.items()
        assert before[extra[:-1]] == w, o.report()         # a copy of an existing device
        assert "device " in _verdict(o.damaged, "kit LVS").detail, o.report()


# ------------------------------------------------------------------ LEF against layout

def test_lef_pin_off(outcomes):
    t = tech.load()
    for o in _assert_caught(outcomes, "lef-pin-off"):
        assert _names(o) == {"LEF vs layout"}
        a = parse_lef(o.original_artefacts["lef"].read_text())[o.cell]
        b = parse_lef(o.artefacts["lef"].read_text())[o.cell]
        assert a.obs == b.obs and set(a.pins) == set(b.pins)
        moved = [(p, x, y) for p in a.pins for x, y in zip(a.pins[p], b.pins[p]) if x != y]
        assert len(moved) == 1 and all(len(a.pins[p]) == len(b.pins[p]) for p in a.pins), moved
        _, (layer_a, ra), (layer_b, rb) = moved[0]
        d = [t.to_dbu(v1) - t.to_dbu(v0) for v0, v1 in zip(ra, rb)]
        # both corners shifted alike (a move, not a resize), by one grid step along one axis
        assert layer_a == layer_b and (d[0], d[1]) == (d[2], d[3]), moved
        assert sorted(map(abs, d[:2])) == [0, grid_step()], moved


# ------------------------------------------------------------------ abutment gate

def test_abut_into(outcomes):
    """A cell a grid step into its neighbour: the shapes at the edge merge into legal
    geometry, so the gate's boundary check is what catches it (the array's kit DRC verdict
    is shown in the report, informative)."""
    for o in _assert_caught(outcomes, "abut-into"):
        assert _names(o) == {"abutment boundaries"}
        problems = _verdict(o.damaged, "abutment boundaries").detail.split("; ")
        assert len(problems) == 2 and all(p.endswith("by 0.005 um") and "overlaps" in p
                                          for p in problems), o.report()
        assert not _verdict(o.damaged, "abutment kit DRC").required


def test_abut_away(outcomes):
    for o in _assert_caught(outcomes, "abut-away"):
        assert _names(o) == {"abutment boundaries", "abutment kit DRC"}
        problems = _verdict(o.damaged, "abutment boundaries").detail.split("; ")
        assert len(problems) == 2 and all("leaves a gap of 0.005 um" in p for p in problems), o.report()
        assert _drc_rules(_verdict(o.damaged, "abutment kit DRC").detail), o.report()


# ------------------------------------------------------------------ registry and CLI

def test_registry_names_every_fault():
    assert set(FAULTS) == {"swap-data", "delete-break", "cut-enable", "bootstrap-strap",
                           "m1-space", "m1-width", "cont-enclosure", "drop-contact",
                           "swap-inputs", "cut-node", "lvs-w-step", "lvs-missing-device",
                           "lvs-extra-device", "lef-pin-off", "abut-into", "abut-away",
                           "halve-delay"}
    for f in FAULTS.values():
        assert f.checks and f.why and f.summary
    assert FAULTS["bootstrap-strap"].waiting and not any(FAULTS[f].waiting for f in RUNNABLE)
    assert "bst" in STYLES and not any("_bst_" in n for n in TARGETS)
    with pytest.raises(FaultWaiting, match="Release 2"):
        FAULTS["bootstrap-strap"].apply("sw_mux2_bst_1", OUT / "never")


def test_every_runnable_fault_has_its_cells():
    for f in RUNNABLE:
        n = 1 if f in ONE_CELL else 2
        assert len([c for c in RELEASE if FAULTS[f].eligible(c)]) >= n, f
    for f, leader in SAME_CELLS.items():      # shared cells: the same eligible set
        assert [c for c in RELEASE if FAULTS[f].eligible(c)] == \
            [c for c in RELEASE if FAULTS[leader].eligible(c)], f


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
