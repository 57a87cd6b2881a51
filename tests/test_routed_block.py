"""The routed block: every release cell placed and routed among kit cells by ORFS
(ihp-sg13g2), then the kit's DRC, the kit's LVS (deep), the router's own DRC report, the
antenna check and OpenSTA at each corner of flow/spec.yaml on the SPEF of its paired RC
corner, each gated.

The block is the session's sign-off run (build/signoff/flow). Its just-past cases damage
COPIES under build/signoff/flow/just_past/ and run the same check on them: one Metal1 bar a
grid step under M1.a (kit DRC); two nets swapped on one of our instances (kit LVS); the
clock period cut by WNS +- 0.01 ns (setup) and a hold uncertainty of WHS +- 0.01 ns (hold) at
each corner; each design-rule limit one step under and over the largest value on any pin;
one router violation; an antenna rule 0.01 under and over the worst ratio. Every term of the
block's verdict is then shown failing alone (BlockReport.failures names it and no other),
each corner failing while the other passes. The originals' verdicts are the sign-off's own."""
import copy
import json
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from sel_weave import nproc
from sel_weave.cells import RELEASE, describe
from sel_weave.flow import FlowError, checks, faults, record_netlist, record_sta, sta_again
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


def _note(just_past, line):
    """What a just-past case printed, kept in just_past/cases.txt (for the sign-off summary)."""
    with open(just_past / "cases.txt", "a") as f:
        f.write(line + "\n")


def _with(block, **changes):
    """A COPY of the block's report with some fields replaced."""
    rep = copy.deepcopy(block)
    for k, v in changes.items():
        setattr(rep, k, v)
    return rep


def _with_sta(block, st):
    """A COPY of the block's report with one corner's STA result replaced by `st` (a run on a
    changed copy)."""
    rep = copy.deepcopy(block)
    record_sta(rep, st)
    return rep


@pytest.fixture(scope="module")
def drc_copy(block, just_past):
    """One Metal1 bar a grid step narrower than M1.a, clear of everything, in a copy of the
    block's GDS, through the block's DRC."""
    copy_gds = just_past / "drc" / f"{block.top}.gds"
    rule, bar = faults.narrow_metal1(Path(block.paths["gds"]), block.top, copy_gds)
    return rule, bar, checks.run_block_drc(copy_gds, block.top, just_past / "drc" / "run")


def test_just_past_kit_drc(block, drc_copy):
    """The block DRC flags exactly that rule once; the original (the sign-off's run) has no
    error."""
    rule, bar, drc = drc_copy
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


@pytest.fixture(scope="module")
def lvs_copy(block, just_past):
    """The block's LVS netlist with two nets swapped on the inputs of one of our cells,
    through the kit LVS (deep)."""
    inst, pin_a, pin_b = _two_inputs_of_ours(block)
    copy_cdl = just_past / "lvs" / f"{block.top}.cdl"
    nets = faults.swap_instance_nets(Path(block.paths["lvs_netlist"]), inst, pin_a, pin_b, copy_cdl)
    lv = run_lvs(Path(block.paths["gds"]), copy_cdl, block.top, just_past / "lvs" / "run", mode="deep")
    return (inst, pin_a, pin_b, nets), lv


def test_just_past_kit_lvs(block, lvs_copy):
    """The kit LVS (deep) reports a mismatch naming the swapped nets; the original matched in
    the sign-off."""
    what, lv = lvs_copy
    assert not lv.match, (what, lv.detail)
    assert all(n.upper() in lv.detail.upper() for n in what[3]), (what, lv.detail)   # and names them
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


# STA on copies: the spec's SDC written again with one value moved just past the block's own
# worst (fails) and just inside it (passes), one corner at a time. A limit's worst value is
# found by a probe: the limit set far below every pin's value, so its slack is the limit minus
# the largest value on any pin.
NEAR_LIMIT = {"max_slew": ("max_transition_ns", 1e-4, 0.001),        # field, probe, step (ns)
              "max_capacitance": ("max_capacitance_pf", 1e-5, 0.0001),  # pF: 0.1 fF
              "max_fanout": ("max_fanout", 0, 1)}                    # loads


def _sdc(**spec_changes):
    return specmod.write_sdc(replace(SPEC, **spec_changes), SPEC_TOP)


SPEC_TOP = "sw_block"


@pytest.fixture(scope="module")
def sta_cases(block, just_past):
    """{(corner, check, side): StaResult} for check setup (the period cut by WNS +- 0.01 ns),
    hold (a hold uncertainty of WHS +- 0.01 ns) and each design-rule limit (set at the largest
    value on any pin -+ one step), side 'fail' (just past) and 'pass' (just inside); every
    run is its own sta process on the routed netlist and the corner's SPEF."""
    assert block.top == SPEC_TOP, block.top
    base = specmod.write_sdc(SPEC, block.top)
    jobs = {}
    for c in CORNERS:
        wns, whs = block.sta_wns[c], block.sta_whs[c]
        assert whs > NEAR, f"{c}: WHS {whs} leaves no room for a just-inside hold case"
        for side, cut in (("fail", wns + NEAR), ("pass", wns - NEAR)):
            jobs[(c, "setup", side)] = specmod.write_sdc(SPEC, block.top, SPEC.period_ns - cut)
        for side, x in (("fail", whs + NEAR), ("pass", whs - NEAR)):
            jobs[(c, "hold", side)] = base + f"set_clock_uncertainty -hold {x:.6f} [all_clocks]\n"
        for kind, (field, probe, _) in NEAR_LIMIT.items():
            jobs[(c, kind, "probe")] = _sdc(**{field: probe})

    def run(jobs):
        with ThreadPoolExecutor(max(1, nproc() or 2)) as ex:
            futs = {k: ex.submit(sta_again, block, k[0], just_past / "sta" / "_".join(k), sdc=v)
                    for k, v in jobs.items()}
            return {k: f.result() for k, f in futs.items()}

    out = run(jobs)
    jobs = {}
    for c in CORNERS:
        for kind, (field, probe, step) in NEAR_LIMIT.items():
            slack, limit = out[(c, kind, "probe")].limit_slack[kind]
            assert limit == pytest.approx(probe, rel=1e-6, abs=1e-12), (c, kind, limit)
            worst = limit - slack                      # the largest value on any pin
            if kind == "max_fanout":
                worst = round(worst)
            out[(c, kind, "worst")] = worst
            jobs[(c, kind, "fail")] = _sdc(**{field: worst - step})
            jobs[(c, kind, "pass")] = _sdc(**{field: worst + step if kind != "max_fanout" else worst})
    out.update(run(jobs))
    return out


# setup: the period cut, which moves WNS and leaves WHS; hold: the hold uncertainty, the reverse
SLACKS = {"setup": ("sta_wns", "wns", "the clock period cut by"),
          "hold": ("sta_whs", "whs", "a hold uncertainty of")}


@pytest.mark.parametrize("check", list(SLACKS))
@pytest.mark.parametrize("corner", CORNERS)
def test_just_past_slack(block, sta_cases, just_past, corner, check):
    """Setup: the clock period cut by WNS + 0.01 ns; hold: a hold uncertainty of WHS + 0.01 ns.
    Either fails the corner's gate on that check alone; by the slack - 0.01 ns it passes; the
    slack moves by exactly that much and the other check's slack not at all."""
    field, attr, how = SLACKS[check]
    other_field, other_attr, _ = SLACKS["hold" if check == "setup" else "setup"]
    slack = getattr(block, field)[corner]
    for side, x in (("fail", slack + NEAR), ("pass", slack - NEAR)):
        st = sta_cases[(corner, check, side)]
        assert st.spef == block.sta_spef[corner]
        assert getattr(st, attr) == pytest.approx(slack - x, abs=SHIFT_TOL), (side, st, slack, x)
        assert getattr(st, other_attr) == pytest.approx(getattr(block, other_field)[corner], abs=SHIFT_TOL)
    fail, ok = sta_cases[(corner, check, "fail")], sta_cases[(corner, check, "pass")]
    _note(just_past, f"{corner} {check}: {attr.upper()} {slack} ns; {how} {attr.upper()}+0.01 -> "
                     f"{getattr(fail, attr)} (fails), {attr.upper()}-0.01 -> {getattr(ok, attr)} (passes)")
    assert _with_sta(block, fail).failures() == [f"{corner} {check}"]
    assert _with_sta(block, ok).failures() == []


@pytest.mark.parametrize("kind", list(NEAR_LIMIT))
@pytest.mark.parametrize("corner", CORNERS)
def test_just_past_limit(block, sta_cases, just_past, corner, kind):
    """Each design-rule limit set one step under the largest value on any pin (0.001 ns of
    slew, 0.1 fF, one load) fails the corner's gate on that limit alone, the other limits, setup
    and hold kept; one step over it (for fanout: at it) passes. The limit the spec sets is above
    that largest value (the sign-off's own slack)."""
    field, _, step = NEAR_LIMIT[kind]
    worst = sta_cases[(corner, kind, "worst")]
    assert getattr(SPEC, field) >= worst and block.sta_limit_slack[corner][kind][0] >= 0
    fail, ok = sta_cases[(corner, kind, "fail")], sta_cases[(corner, kind, "pass")]
    assert fail.limit_slack[kind][0] == pytest.approx(-step, rel=0.02, abs=1e-9 if kind != "max_fanout" else 0)
    assert ok.limit_slack[kind][0] >= 0, ok.limit_slack
    _note(just_past, f"{corner} {kind}: largest on any pin {worst:.6g} (spec limit {getattr(SPEC, field)}); "
                     f"limit {worst - step:.6g} -> slack {fail.limit_slack[kind][0]:.4g} (fails), "
                     f"limit {worst + step if kind != 'max_fanout' else worst:.6g} -> slack "
                     f"{ok.limit_slack[kind][0]:.4g} (passes)")
    assert _with_sta(block, fail).failures() == [f"{corner} {kind}"], fail.limit_slack
    assert _with_sta(block, ok).failures() == [], ok.limit_slack


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_one_corner_fails_while_the_other_passes(block, sta_cases, check):
    """For setup and for hold, each corner in turn just past while every other corner keeps
    the sign-off's passing run: the block fails, naming that corner alone; the others stay met."""
    for c in CORNERS:
        rep = copy.deepcopy(block)
        record_sta(rep, sta_cases[(c, check, "fail")])
        assert not rep.ok and not rep.sta_met(c)
        assert rep.failures() == [f"{c} {check}"]
        assert all(rep.sta_met(o) for o in CORNERS if o != c)


# Router DRC and antennas, gated at 0.
ROUTE_FIXTURES = Path(__file__).resolve().parent / "fixtures" / "route"


def test_router_drc_report_is_read_as_the_router_counts():
    """The router's own report of a run stopped early (tests/fixtures/route) holds as many
    violations as the router's metric of that run; each with its type, layer and box."""
    drt = checks.router_drc(ROUTE_FIXTURES / "5_route_drc_iter2.rpt")
    said = json.loads((ROUTE_FIXTURES / "5_2_route_iter2.json").read_text())["detailedroute__route__drc_errors"]
    assert len(drt.violations) == said == 5
    assert drt.violations[0] == {"type": "Metal Spacing", "srcs": ["net:q7"],
                                 "bbox": [96.87, 68.665, 96.92, 69.22], "layer": "Metal2"}
    assert {v["type"] for v in drt.violations} == {"Metal Spacing", "Short"}


@pytest.fixture(scope="module")
def router_copy(block, just_past):
    """The sign-off's router report with one violation (the router's own, from the fixture)."""
    one = (ROUTE_FIXTURES / "5_route_drc_iter2.rpt").read_text().split("violation type:")[1]
    copy_rpt = just_past / "route" / "5_route_drc.rpt"
    copy_rpt.parent.mkdir(parents=True, exist_ok=True)
    copy_rpt.write_text(Path(block.paths["router_drc"]).read_text() + "violation type:" + one)
    return checks.router_drc(copy_rpt)


def test_just_past_router_drc(block, router_copy, just_past):
    """Router DRC is gated at 0: the sign-off's report holds none; with one violation the
    block fails on router DRC alone; a report that holds an unreadable violation raises."""
    assert checks.router_drc(Path(block.paths["router_drc"])).violations == [] and block.router_drc_errors == 0
    assert len(router_copy.violations) == 1
    _note(just_past, f"router DRC: sign-off 0; copy with one of the router's own violations -> "
                     f"{len(router_copy.violations)} (fails)")
    assert _with(block, router_drc_errors=len(router_copy.violations)).failures() == ["router DRC"]
    bad = router_copy.report.with_name("garbled.rpt")
    bad.write_text(router_copy.report.read_text().replace("bbox = ", "box "))
    with pytest.raises(FlowError, match="1 violations, 0 of them readable"):
        checks.router_drc(bad)


_ANT_RULE = {"Gate area": "setPAR", "Cumulative area": "setCAR", "Side area": "setPSR",
             "Cumulative side area": "setCSR"}


def _antenna_entries(text):
    """(ratio, required, kind, layer, net) of every checked ratio with a limit in a verbose
    check_antennas report."""
    out, net, layer = [], None, None
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        m = re.match(r"Net: (\S+)", ln)
        net = m.group(1) if m else net
        m = re.match(r"\s+Layer: (\S+)", ln)
        layer = m.group(1) if m else layer
        m = re.match(r"\s+(?:Partial|Cumulative) (?:side )?area ratio:\s+([\d.]+)", ln)
        if m:
            r = re.match(r"\s+Required ratio:\s+([\d.]+) \(([^)]*)\)", lines[i + 1])
            if float(r.group(1)) > 0:
                out.append((float(m.group(1)), float(r.group(1)), r.group(2), layer, net))
    return out


def _openroad(script: Path, log: Path):
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    assert p.returncode == 0, log


@pytest.fixture(scope="module")
def antenna_copies(block, just_past):
    """The block's worst antenna ratio against its limit (check_antennas -verbose on the
    finished database), and two copies of the database whose rule for that layer and ratio
    is set 0.01 under that ratio (just past) and 0.01 over it (just inside), each through
    the block's antenna check."""
    d = just_past / "antenna"
    d.mkdir(parents=True, exist_ok=True)
    odb = Path(block.paths["odb"])
    (d / "verbose.tcl").write_text(f"read_db {odb}\ncheck_antennas -verbose -report_file {d / 'verbose.rpt'}\n")
    _openroad(d / "verbose.tcl", d / "verbose.log")
    entries = [e for e in _antenna_entries((d / "verbose.rpt").read_text()) if e[2] in _ANT_RULE]
    ratio, required, kind, layer, net = max(entries, key=lambda e: e[0] / e[1])
    runs = {}
    for side, limit in (("fail", ratio - 0.01), ("pass", ratio + 0.01)):
        out = d / f"{side}.odb"
        (d / f"{side}.tcl").write_text(
            f"read_db {odb}\nset rule [[[ord::get_db_tech] findLayer {layer}] getDefaultAntennaRule]\n"
            f"$rule {_ANT_RULE[kind]} {limit:.4f}\nwrite_db {out}\n")
        _openroad(d / f"{side}.tcl", d / f"{side}.log")
        runs[side] = checks.run_antenna_check(out, d / side)
    return (ratio, required, kind, layer, net), runs


def test_just_past_antenna(block, antenna_copies, just_past):
    """Antennas are gated at 0: the sign-off's database has no violation; with the rule of
    the worst ratio set just under it, exactly that net violates and the block fails on
    antennas alone; just over it, none does."""
    (ratio, required, kind, layer, net), runs = antenna_copies
    assert block.antenna_violating_nets == 0 and ratio < required, (ratio, required, kind, layer, net)
    assert runs["fail"].nets == 1 and runs["fail"].violating == [net], runs["fail"]
    assert runs["pass"].nets == 0 and runs["pass"].violating == [], runs["pass"]
    _note(just_past, f"antenna: worst {kind} ratio {ratio} on {layer} (net {net}, limit {required}); rule "
                     f"{ratio - 0.01:.2f} -> {runs['fail'].nets} net (fails), {ratio + 0.01:.2f} -> "
                     f"{runs['pass'].nets} (passes)")
    assert _with(block, antenna_violating_nets=runs["fail"].nets).failures() == ["antenna"]
    assert _with(block, antenna_violating_nets=runs["pass"].nets).failures() == []


# Every term of the block's verdict, failing alone.
TERMS = (["error", "missing cells", "kit DRC", "kit LVS", "router DRC", "antenna", "no corner"]
         + [f"{c} {t}" for c in CORNERS for t in ("unlinked", "untimed", "unannotated", "setup", "hold",
                                                    "max_slew", "max_capacitance", "max_fanout", "SPEF")])


def _netlist_copy(block, out: Path, old: str, new: str) -> Path:
    text = Path(block.paths["netlist"]).read_text()
    assert text.count(old) == 1, old
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(old, new))
    return out


def _one_of_ours(block):
    """An instance of ours with two inputs, its master, first input and the net on it, as
    the routed netlist writes them."""
    inst, pin, _ = _two_inputs_of_ours(block)
    m = re.search(rf"^ (\S+) {re.escape(inst)} \((.*?)\);", Path(block.paths["netlist"]).read_text(), re.M | re.S)
    net = re.search(rf"\.{pin}\(([^)]*)\)", m.group(2)).group(1)
    return m.group(0), inst, pin, net


def _damaged(block, term, just_past, drc_copy, lvs_copy, router_copy, antenna_copies, sta_cases):
    """A copy of the block's report with one term taken from a run on a damaged copy."""
    d = just_past / "terms" / term.replace(" ", "_")
    corner, _, what = term.partition(" ")
    if term == "error":
        try:
            checks.run_antenna_check(d / "missing.odb", d)
        except FlowError as e:
            rep = copy.deepcopy(block)
            rep.error = f"FlowError: {e}"
            return rep
        raise AssertionError("the antenna check ran on a database that does not exist")
    if term == "missing cells":
        text, inst, _, _ = _one_of_ours(block)
        rep = copy.deepcopy(block)
        record_netlist(rep, _netlist_copy(block, d / "6_final.v", text + "\n", ""))
        return rep
    if term == "kit DRC":
        drc = drc_copy[2]
        return _with(block, drc_errors=drc.by_rule, drc_total=drc.errors)
    if term == "kit LVS":
        return _with(block, lvs_match=lvs_copy[1].match, lvs_detail=lvs_copy[1].detail)
    if term == "router DRC":
        return _with(block, router_drc_errors=len(router_copy.violations))
    if term == "antenna":
        return _with(block, antenna_violating_nets=antenna_copies[1]["fail"].nets)
    if term == "no corner":
        return _with(block, corners=[])
    if what in ("setup", "hold", *NEAR_LIMIT):
        return _with_sta(block, sta_cases[(corner, what, "fail")])
    if what == "unlinked":       # a kit input buffer (no path of ours through it) left without a cell
        m = re.search(r"^ sg13g2_buf_1 (input\d+) \(", Path(block.paths["netlist"]).read_text(), re.M)
        net = _netlist_copy(block, d / "6_final.v", m.group(0), m.group(0).replace("sg13g2_buf_1", "sg13g2_nocell_1"))
        return _with_sta(block, sta_again(block, corner, d, netlist=net))
    if what == "untimed":        # one input of ours on a net nothing drives
        text, inst, pin, was = _one_of_ours(block)
        net = _netlist_copy(block, d / "6_final.v", text, text.replace(f".{pin}({was})", f".{pin}(sw_floating)"))
        return _with_sta(block, sta_again(block, corner, d, netlist=net))
    if what == "unannotated":    # the corner's SPEF without the parasitics of a net one of ours drives
        spef = Path(block.sta_spef[corner]).read_text()
        names = dict(re.findall(r"^\*(\d+) (\S+)$", spef, re.M))
        text, inst, _, _ = _one_of_ours(block)
        out_pin = describe(text.split()[0]).circuit.outputs[0]
        driven = re.search(rf"\.{out_pin}\(([^)]*)\)", text).group(1)
        key = [k for k, v in names.items() if v == driven][0]
        dnet = re.search(rf"^\*D_NET \*{key} .*?^\*END\n", spef, re.M | re.S).group(0)
        d.mkdir(parents=True, exist_ok=True)
        (d / "cut.spef").write_text(spef.replace(dnet, "", 1))
        rep = _with_sta(block, sta_again(block, corner, d, spef=d / "cut.spef"))
        rep.rc_spef = {**rep.rc_spef, rep.sta_rc[corner]: str(d / "cut.spef")}   # as OpenRCX wrote it
        return rep
    if what == "SPEF":           # the SPEF of another RC corner
        other = next(s for rc, s in block.rc_spef.items() if rc != block.sta_rc[corner])
        return _with_sta(block, sta_again(block, corner, d, spef=Path(other)))
    raise AssertionError(f"no damage for term {term}")


@pytest.mark.parametrize("term", TERMS)
def test_each_verdict_term_fails_alone(block, term, just_past, drc_copy, lvs_copy, router_copy,
                                       antenna_copies, sta_cases):
    """The block's verdict (BlockReport.failures) with one term taken from a run on a damaged
    copy and every other from the sign-off: the block fails, naming that term alone; the
    sign-off's report names none."""
    assert block.failures() == [] and block.ok
    rep = _damaged(block, term, just_past, drc_copy, lvs_copy, router_copy, antenna_copies, sta_cases)
    got = rep.failures()
    _note(just_past, f"verdict with {term} damaged: FAIL {got}")
    assert not rep.ok
    if term == "error":
        assert len(got) == 1 and got[0].startswith("error: FlowError"), got
    else:
        assert got == [term], got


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
