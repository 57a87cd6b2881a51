"""The routed block: every release cell placed and routed among kit cells by ORFS
(ihp-sg13g2), then the kit's DRC, the kit's LVS (deep) and OpenSTA at each corner of
flow/spec.yaml on the SPEF of its paired RC corner, with a slack gate.

The block is the session's sign-off run (build/signoff/flow). Its just-past gates damage
COPIES under build/signoff/flow/just_past/ and run the same check on them: one Metal1 bar a
grid step under M1.a (kit DRC), two nets swapped on one of our instances (kit LVS), the
clock period cut by WNS + 0.01 ns and WNS - 0.01 ns (STA gate); the originals' verdicts are
the sign-off's own."""
import json
import shutil
from pathlib import Path

import pytest

from sel_weave.cells import RELEASE, describe
from sel_weave.flow import checks, faults, sta_at_period
from sel_weave.flow import spec as specmod
from sel_weave.flow.block import enable_of, make_block
from sel_weave.verify.lvs import run_lvs

SPEC = specmod.load()
CORNERS = tuple(SPEC.corners)
NEAR = 0.01          # ns: the period cut lands this far on each side of zero slack
SHIFT_TOL = 0.002    # ns: the WNS moves by the cut within this (reports have 4 decimals)


def enable_of_or_none(name):
    from sel_weave.cells import describe
    return enable_of(name) if describe(name).function.three_state else None


@pytest.fixture(scope="module")
def block(signoff):
    """The block of the session's sign-off run (build/signoff/flow)."""
    assert not signoff.block_error, signoff.block_error
    return signoff.block


def _kit_gate(master, ins):
    a = ins.get("A")
    b = ins.get("B")
    return {"sg13g2_inv_1": lambda: 1 - a, "sg13g2_buf_1": lambda: a,
            "sg13g2_nor2_1": lambda: 1 - (a | b), "sg13g2_or2_1": lambda: a | b,
            "sg13g2_nand2_1": lambda: 1 - (a & b), "sg13g2_and2_1": lambda: a & b,
            "sg13g2_tiehi": lambda: 1, "sg13g2_tielo": lambda: 0}[master]()


@pytest.mark.parametrize("shared_bus", [False, True])
def test_bus_enables_one_hot(shared_bus):
    """Structural check of the generated block, before any tool: in every enable group
    (on every shared bus) exactly one three-state driver is on for every value of the
    select flops."""
    b = make_block(shared_bus=shared_bus)
    tri = [n for n in RELEASE if enable_of_or_none(n)]
    assert sorted(d for ds in b.groups.values() for d in ds) == sorted(f"u_{n}" for n in tri)
    if shared_bus:
        assert list(b.buses.values()) == list(b.groups.values())
        assert all(len(d) >= 2 for d in b.buses.values())
    else:
        assert all(len(d) == 1 for d in b.buses.values())
    assert set(n for n in RELEASE) <= {i.master for i in b.insts}
    drivers = {i.name: i for i in b.insts}
    logic = [i for i in b.insts if i.master.startswith("sg13g2_") and i.master != "sg13g2_dfrbp_1"]
    n_sel = sum(1 for i in b.insts if i.name.startswith("r_sel"))
    assert n_sel >= 2
    for s_vals in range(2 ** n_sel):
        net = {f"s{k}": (s_vals >> k) & 1 for k in range(n_sel)}
        for _ in range(3):                      # decoders are at most 2 levels deep
            for g in logic:
                out = [p for p in g.pins if p in ("X", "Y", "L_HI", "L_LO")][0]
                ins = {p: net.get(n) for p, n in g.pins.items() if p != out}
                if all(v is not None for v in ins.values()):
                    net[g.pins[out]] = _kit_gate(g.master, ins)
        for group, names in b.groups.items():
            on = []
            for n in names:
                inst = drivers[n]
                en = enable_of(inst.master)
                if net[inst.pins[en.pin]] == en.active:
                    on.append(n)
            assert len(on) == 1, (group, s_vals, on)


def test_every_release_cell_in_routed_netlist(block):
    assert block.missing_cells == [], block.missing_cells
    assert set(block.cells_in_block) == set(RELEASE)


def test_kit_drc_clean(block):
    assert block.drc_total == 0, block.drc_errors


def test_kit_lvs_match(block):
    assert block.lvs_match, block.lvs_detail


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_slack_gate(block, corner):
    """Setup and hold slack non-negative at every corner, every SDC limit kept, on the SPEF
    of the corner's RC pair."""
    assert block.sta_wns[corner] is not None and block.sta_wns[corner] >= 0, block.sta_wns
    assert block.sta_whs[corner] is not None and block.sta_whs[corner] >= 0, block.sta_whs
    limits = block.sta_limit_slack[corner]
    assert set(limits) == set(checks.LIMITS), limits
    assert all(slack >= 0 for slack, _ in limits.values()), limits
    assert block.sta_spef[corner] == block.rc_spef[SPEC.corners[corner].rc]
    assert block.sta_met(corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_links_and_times_every_cell(block, corner):
    assert block.sta_unlinked[corner] == [], block.sta_unlinked[corner]
    assert block.sta_untimed[corner] == [], block.sta_untimed[corner]
    assert block.sta_unannotated_ours[corner] == [], block.sta_unannotated_ours[corner]
    assert block.sta_wns[corner] is not None
    ours = block.sta_ours[corner]
    assert len(ours) == len(RELEASE)
    for inst, info in ours.items():
        assert info["master"] in RELEASE, (inst, info)
        assert not info["library"].startswith("sg13g2_stdcell"), (inst, info)


def test_report_written(block):
    data = json.loads(open(block.paths["report"]).read())
    assert data["missing_cells"] == [] and data["lvs_match"] is True
    assert data["ok"] is True


# ----------------------------------------------------------------------------- just past
@pytest.fixture(scope="module")
def just_past(block):
    """build/signoff/flow/just_past: the damaged copies (never the originals)."""
    out = Path(block.paths["report"]).parent / "just_past"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    return out


def test_just_past_kit_drc(block, just_past):
    """One Metal1 bar a grid step narrower than M1.a, clear of everything: the block DRC
    flags exactly that rule once; the original (the sign-off's run) has no error."""
    copy = just_past / "drc" / f"{block.top}.gds"
    rule, bar = faults.narrow_metal1(Path(block.paths["gds"]), block.top, copy)
    drc = checks.run_block_drc(copy, block.top, just_past / "drc" / "run")
    assert drc.by_rule == {rule: 1}, (bar, drc.by_rule)
    assert block.drc_total == 0 and block.drc_errors == {}, block.drc_errors


def _two_inputs_of_ours(block):
    """An instance of ours in the routed block and two of its signal inputs (the first
    release cell with two or more; no two inputs of our cells are interchangeable)."""
    for name in RELEASE:
        inputs = describe(name).circuit.inputs
        if block.cells_in_block.get(name) and len(inputs) >= 2:
            return f"u_{name}", inputs[0], inputs[1]
    raise AssertionError("no cell of ours with two inputs in the block")


def test_just_past_kit_lvs(block, just_past):
    """The block's LVS netlist with two nets swapped on the inputs of one of our cells:
    the kit LVS (deep) reports a mismatch; the original matched in the sign-off."""
    inst, pin_a, pin_b = _two_inputs_of_ours(block)
    copy = just_past / "lvs" / f"{block.top}.cdl"
    nets = faults.swap_instance_nets(Path(block.paths["lvs_netlist"]), inst, pin_a, pin_b, copy)
    lv = run_lvs(Path(block.paths["gds"]), copy, block.top, just_past / "lvs" / "run", mode="deep")
    assert not lv.match, (inst, pin_a, pin_b, nets, lv.detail)
    assert all(n.upper() in lv.detail.upper() for n in nets), (nets, lv.detail)   # and names them
    assert block.lvs_match, block.lvs_detail


def test_exchanged_subckt_ports_fail_the_block_lvs(block, just_past):
    """Two inputs of one of our cells exchanged on its `.subckt` line in a copy of the cells'
    CDL (every device line untouched), then the block's LVS netlist written again from the
    routed database: write_cdl orders instance pins by the cell's description, not by that
    line, so the kit LVS (deep) fails naming the instance's nets; the same netlist written
    from the undamaged CDL is the sign-off's, which matched."""
    import re
    from sel_weave.flow.orfs import write_block_cdl
    inst, pin_a, pin_b = _two_inputs_of_ours(block)
    cell = inst[2:]
    cells_cdl = Path(block.paths["cells_cdl"])
    text = cells_cdl.read_text()

    def head(m):
        ports = m.group(2).split()
        return m.group(1) + " ".join({pin_a: pin_b, pin_b: pin_a}.get(p, p) for p in ports)
    bad, n = re.subn(rf"^(\.SUBCKT {cell} )(.*)$", head, text, count=1, flags=re.M)
    assert n == 1 and bad != text
    copy = just_past / "ports" / "cells.cdl"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(bad)
    net = write_block_cdl(Path(block.paths["odb"]), copy, block.top, just_past / "ports" / f"{block.top}.cdl")
    body = net.read_text().split("* ---- routed block", 1)[1]
    assert re.search(rf"^X{inst}\b", body, re.M | re.I), f"{inst} not in the block netlist"
    lv = run_lvs(Path(block.paths["gds"]), net, block.top, just_past / "ports" / "run", mode="deep")
    assert not lv.match, (inst, pin_a, pin_b, lv.detail)
    assert block.lvs_match, block.lvs_detail


@pytest.mark.parametrize("corner", CORNERS)
def test_just_past_sta_period(block, just_past, corner):
    """STA alone on the routed netlist and its paired SPEF, with the spec's SDC at a period
    cut by WNS + 0.01 ns (gate must fail) and by WNS - 0.01 ns (gate must pass); the WNS
    moves by the cut. The original passes the gate (test_sta_slack_gate)."""
    wns = block.sta_wns[corner]
    assert wns is not None and wns >= 0 and block.sta_met(corner), block.sta_wns
    seen = {}
    for side, cut in (("fail", wns + NEAR), ("pass", wns - NEAR)):
        st = sta_at_period(block, corner, SPEC.period_ns - cut, just_past / "sta" / f"{corner}_{side}")
        assert st.spef == block.sta_spef[corner]
        assert st.wns == pytest.approx(wns - cut, abs=SHIFT_TOL), (side, st.wns, wns, cut)
        assert st.whs == pytest.approx(block.sta_whs[corner], abs=SHIFT_TOL), (side, st.whs)
        seen[side] = st
    assert seen["fail"].wns < 0 and not seen["fail"].met, seen["fail"].wns
    assert seen["pass"].wns >= 0 and seen["pass"].met, seen["pass"].wns


def test_a_crashed_drc_deck_fails_the_run(tmp_path, monkeypatch):
    """run_drc.py logs a deck that crashed (KLayout's threaded deep mode, signal 11, on the
    block's sg13g2_maximal deck) and merges the other decks' reports as if all were run: the
    runner's log from that CI run must fail our DRC, the same log without that line passes."""
    from sel_weave.verify import drc

    fixtures = Path(__file__).resolve().parent / "fixtures" / "drc"
    crashed = (fixtures / "run_drc_crashed_deck.txt").read_text()
    clean = (fixtures / "run_drc_clean.txt").read_text()
    assert drc.crashed_decks(crashed) == ["sg13g2_maximal"]
    assert drc.crashed_decks(clean) == []

    def fake_runner(text):
        def run(args, log):        # what run_drc.py leaves: its log and a merged, empty report
            run_dir = Path(next(a for a in map(str, args) if a.startswith("--run_dir=")).split("=", 1)[1])
            log.write_text(text)
            (run_dir / "sw_block_full.lyrdb").write_text(
                "<?xml version='1.0' encoding='utf-8'?><report-database><items/></report-database>")
            return 0
        return run

    monkeypatch.setattr(drc, "run", fake_runner(clean))
    assert drc.run_drc(tmp_path / "b.gds", "sw_block", tmp_path / "clean", mode="deep", parts=8).clean
    monkeypatch.setattr(drc, "run", fake_runner(crashed))
    with pytest.raises(drc.KitError, match="sg13g2_maximal crashed"):
        drc.run_drc(tmp_path / "b.gds", "sw_block", tmp_path / "crashed", mode="deep", parts=8)


def test_an_unsplit_run_stopped_by_a_deck_fails(tmp_path, monkeypatch):
    """Unsplit (--mp=1, the library's and the block's runs), a deck that raises stops
    run_drc.py before it merges the reports: what is left is the tables deck's own report,
    with its markers, and exit 1. Counting that report would pass over the maximal deck's
    rules unseen; the run fails instead. With the merged report written, the same markers
    are the verdict."""
    from sel_weave.verify import drc

    item = ("<item><category>'M1.a'</category><cell>sw_block</cell><values><value>"
            "edge-pair: (0,0;1,0)|(0,0.155;1,0.155)</value></values></item>")

    def fake_runner(names):
        def run(args, log):
            run_dir = Path(next(a for a in map(str, args) if a.startswith("--run_dir=")).split("=", 1)[1])
            log.write_text("")
            for name in names:
                (run_dir / name).write_text(f"<?xml version='1.0' encoding='utf-8'?>"
                                            f"<report-database><items>{item}</items></report-database>")
            return 1
        return run

    monkeypatch.setattr(drc, "run", fake_runner(["sw_block_sw_block_main.lyrdb"]))
    with pytest.raises(drc.KitError, match="no merged report"):
        drc.run_drc(tmp_path / "b.gds", "sw_block", tmp_path / "stopped", parts=1)
    monkeypatch.setattr(drc, "run", fake_runner(["sw_block_sw_block_full.lyrdb"]))
    assert drc.run_drc(tmp_path / "b.gds", "sw_block", tmp_path / "merged", parts=1).by_rule == {"M1.a": 1}
