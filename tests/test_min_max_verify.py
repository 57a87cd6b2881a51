"""Min against max in the verification: every place where the re-simulation
(sel_weave.verify.resim), the figure check (sel_weave.verify.figures) and the specify check
(sel_weave.verify.specify) take a least or
greatest value that feeds a verdict, a report or a view, tested on unequal inputs in both
orders (the larger value first, then second), so that min and max changing places fails.

No simulator: each test feeds the function hand-made figures, Entry/Result/Figure objects or a
tiny Liberty text. `SITES` names each source line and the tests that must fail when its min and
max are exchanged (tests/minmax.py applies the swap to a copy of the tree and runs them); the
sign-off's 'worst' column is resim.worst_deviation, covered by its test here.
"""
import math
import re
from pathlib import Path

import pytest

import minmax
from sel_weave.views import libread as L
from sel_weave.verify import figures as F
from sel_weave.verify import resim
from sel_weave.verify import specify

HERE = "tests/test_min_max_verify.py"
RESIM = "sel_weave/verify/resim.py"
FIGURES = "sel_weave/verify/figures.py"
SPECIFY = "sel_weave/verify/specify.py"


def _t(*names):
    return tuple(f"{HERE}::{n}" for n in names)


SAMPLE_TEST = _t("test_sample_reads_every_index_of_each_axis")
SITES = [
    # which table points the bench reads: every column (the last load's index, at least 0 for a
    # one-row table) and the diagonal across the longer axis (3x5 and 5x3: both orders)
    minmax.Site(RESIM, "a, b = len(i1) - 1, max(len(i2) - 1, 0)", SAMPLE_TEST),
    minmax.Site(RESIM, "n = max(a, b)", SAMPLE_TEST),
    minmax.Site(RESIM, 'r.kind == "comb" and min(abs(vend), abs(v - vend)) > SETTLED * v',
                _t("test_settled_output_is_judged_by_its_nearest_rail")),
    minmax.Site(RESIM, 'shares[edge] = max(0.0, need(f"{e}_diss")',
                _t("test_negative_dissipation_share_is_clamped_to_zero")),
    minmax.Site(RESIM, "<= max(self.tol * abs(self.simulated), self.floor)",
                _t("test_entry_agrees_within_the_larger_of_tolerance_and_floor")),
    minmax.Site(RESIM, "at = min(max(cmax, first), last)",
                _t("test_max_capacitance_loads_clamp_the_file_value_into_the_table")),
    minmax.Site(RESIM, "below = max((c * s.cap for c in i2",
                _t("test_max_capacitance_loads_clamp_the_file_value_into_the_table")),
    minmax.Site(RESIM, "return min(slews, key=lambda x: abs(x - CAP_SLEW))",
                _t("test_capacitance_slew_is_the_table_slew_nearest_100ps")),
    minmax.Site(RESIM, "want = [[max(vals) for vals in zip(*rows)] for rows in zip(*others)]",
                _t("test_default_group_must_be_the_elementwise_max")),
    minmax.Site(RESIM, "1e-5 * max(abs(b), 1e-3)",
                _t("test_default_group_compare_scale_is_the_larger_of_value_and_a_thousandth")),
    minmax.Site(RESIM, '"min_cap": min(vals), "max_cap": max(vals)}',
                _t("test_capacitance_range_reduces_to_the_least_and_greatest")),
    minmax.Site(RESIM, 'return max(max(0.0, x[d]["delay"]) for x in figs)',
                _t("test_clamped_disable_delay_is_the_worst_and_never_negative")),
    minmax.Site(RESIM, "return max(x[d][what] for x in figs)",
                _t("test_delay_over_side_states_is_the_worst")),
    minmax.Site(RESIM, 'worst[r.load] = max(worst.get(r.load, -math.inf), max(x[d]["transition"] for d in x))',
                _t("test_load_limit_follows_the_largest_transition_per_load")),
    minmax.Site(RESIM, "out[e.kind] = (min(lo, e.ratio), max(hi, e.ratio), n + 1, z)",
                _t("test_result_worst_gives_lowest_and_highest_ratio")),
    minmax.Site(RESIM, "return max((abs(e.ratio - 1) for r in results",
                _t("test_worst_deviation_is_the_largest")),
    minmax.Site(RESIM, "edge = (max if attr in LOWER_LIMITS else min)(edges) * unit",
                _t("test_pin_limits_take_the_edge_all_their_tables_hold",
                   "test_default_limits_take_the_edge_all_templates_hold")),
    minmax.Site(FIGURES, 'return max(0.0, got[p[1]]["delay"])',
                _t("test_figure_clamped_delay_is_never_negative")),
    minmax.Site(FIGURES, "return max(vals) if node.op",
                _t("test_figure_max_aggregate_is_the_largest")),
    minmax.Site(FIGURES, "a <= min(evaluate(x, results) for x in node.others)",
                _t("test_best_claim_compares_with_the_smallest_other")),
    minmax.Site(FIGURES, "<= max(band, floor)",
                _t("test_figure_agrees_within_the_larger_of_band_and_floor")),
    minmax.Site(FIGURES, 'lo = f"{min(devs):+.1%}"',
                _t("test_figures_report_gives_lowest_and_highest_deviation")),
    minmax.Site(FIGURES, 'hi = f"{max(devs):+.1%}"',
                _t("test_figures_report_gives_lowest_and_highest_deviation")),
    minmax.Site(SPECIFY, "worst = v if worst is None else max(worst, v)",
                _t("test_specify_reference_is_the_slowest_state")),
]


def both_orders(items):
    """The items as given and reversed: the larger value first, then second."""
    items = list(items)
    return [items, items[::-1]]


# ---------------------------------------------------------------- resim: the table points read

@pytest.mark.parametrize("n1, n2", [(7, 7), (3, 5), (5, 3), (7, 1), (2, 2), (1, 1), (7, 0)])
def test_sample_reads_every_index_of_each_axis(n1, n2):
    """Every slew (row) and every load (column) of a table has a sampled point, the whole first
    column among them, and the four corners and the middle: a row or a column written under
    another index cannot lie outside the sample, and two points lie off the diagonal. A table
    of one row (n2 0: an input's passive power) is read at every slew."""
    pts = resim.sampled_points(range(n1), range(n2))
    a, b = n1 - 1, max(n2 - 1, 0)
    assert len(pts) == len(set(pts)) and pts == sorted(pts)
    assert {i for i, _ in pts} == set(range(n1)) and {j for _, j in pts} == set(range(b + 1)), pts
    assert {(i, 0) for i in range(n1)} | {(0, b), (a, 0), (a, b), (a // 2, b // 2)} <= set(pts), pts
    if (n1, n2) == (7, 7):
        assert {(k, k) for k in range(7)} <= set(pts) and len(pts) == 14, pts
        assert {(0, 6), (6, 0)} <= set(pts)


# ---------------------------------------------------------------- resim: one window's figures

V = 1.2
LOAD = 1e-15
SEM = resim.Semantics(
    "t_typ_1p20V_25C", "typ", "mos_tt", V, 25.0, 1e-9, 1e-12, 1e-12,
    {f"{k}_{d}": x for k, x in (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
     for d in ("rise", "fall")},
    1.0, 1e5, 0.1)
BUF = resim.Cell("buf", ("A",), ("X",), (((0,), (0,)), ((1,), (1,))), "buf.sp", ("A", "X", "VDD", "VSS"))
COMB = resim.Request("buf", "comb", "A", "X", (), 1e-10, LOAD)


def _comb(start, vend=None, diss=(2e-15, 2e-15), qvdd=(1e-15, 1e-15)):
    """A buffer's comb run as ngspice would report it: window k's output ends at vend[k]
    (default: on its rail), the transistors dissipate diss[k], VDD delivers qvdd[k]; no
    static current, no charge through the output. Returns (plan, measurements)."""
    wins = [(2e-10, 1.2e-9), (1.2e-9, 2.2e-9)]
    p = resim.Plan(start, 1e-10, 1e-9, 2.22e-9, wins, 1e-9)
    m = {f"dc{x}_{n}": 0.0 for x in (0, 1) for n in ("vdd", "vss", "vo_x")}
    for k in range(2):
        rising = (start == 0) == (k % 2 == 0)
        e = f"w{k}"
        end = (V if rising else 0.0) if vend is None else vend[k]
        m.update({f"{e}_qvdd": -qvdd[k], f"{e}_qvss": 0.0, f"{e}_qo_X": 0.0, f"{e}_diss": diss[k],
                  f"{e}_vend": end, f"{e}_vpre": end, f"{e}_vstart": 0.0 if rising else V,
                  f"{e}_tin": 3e-10 + k * 1e-9, f"{e}_tout": 3.2e-10 + k * 1e-9,
                  f"{e}_tlo": 3.1e-10 + k * 1e-9, f"{e}_thi": 3.3e-10 + k * 1e-9})
    return p, m


def _figures(p, m):
    return resim._figures(BUF, SEM, COMB, p, m, Path("unused"))


@pytest.mark.parametrize("start", (0, 1))
def test_settled_output_is_judged_by_its_nearest_rail(start):
    """An output 1 mV from the rail it ended on is settled (0.2 % of VDD is 2.4 mV): the check
    takes the distance to the NEARER rail, which is |vend| after a falling edge and |VDD - vend|
    after a rising one (each order comes first with one `start`). 12 mV off either rail is not
    settled."""
    near = [V - 1e-3, 1e-3] if start == 0 else [1e-3, V - 1e-3]      # rising edge ends high
    p, m = _comb(start, vend=near)
    out = _figures(p, m)
    assert set(out) == {"rise", "fall"}
    for k in range(2):
        off = list(near)
        off[k] = near[k] - 12e-3 if near[k] > V / 2 else near[k] + 12e-3
        p, m = _comb(start, vend=off)
        with pytest.raises(resim.NotSettled):
            _figures(p, m)


@pytest.mark.parametrize("negative", (0, 1))
def test_negative_dissipation_share_is_clamped_to_zero(negative):
    """The cycle's energy is split by each edge's channel dissipation less the load's loss
    (0.72 fJ for 1 fF at 1.2 V), a share never below zero: an edge whose dissipation is under
    the load's loss gets nothing, the other edge the whole cycle (whichever window it is).
    Both shares positive: split in their proportion."""
    loss = 0.5 * LOAD * V * V
    diss = [loss + 1.0e-15, loss + 1.0e-15]
    diss[negative] = loss - 0.2e-15
    p, m = _comb(0, diss=diss, qvdd=(3e-15, 1e-15))
    out = _figures(p, m)
    cycle = 0.5 * V * 4e-15
    edges = ("rise", "fall")
    assert out[edges[negative]]["energy"] == pytest.approx(0.0, abs=1e-30)
    assert out[edges[1 - negative]]["energy"] == pytest.approx(cycle)
    p, m = _comb(0, diss=(loss + 1.0e-15, loss + 0.5e-15), qvdd=(3e-15, 1e-15))
    out = _figures(p, m)
    assert out["rise"]["energy"] == pytest.approx(cycle * 2 / 3)
    assert out["fall"]["energy"] == pytest.approx(cycle / 3)


# ---------------------------------------------------------------- resim: Entry

def test_entry_agrees_within_the_larger_of_tolerance_and_floor():
    """|Liberty - simulated| within max(tol * |simulated|, floor): near zero the floor decides
    (5 % of 1 fJ is 0.05 fJ, the floor 0.1 fJ), away from it the relative tolerance does (5 %
    of 1 pJ against a 0.1 fJ floor); past the larger of the two disagrees."""
    def entry(lib, sim):
        return resim.Entry("c", "k", "w", lib, sim, 0.05, 0.1e-15)
    assert entry(1.08e-15, 1e-15).ok                   # floor larger: 0.08 fJ within 0.1 fJ
    assert not entry(1.12e-15, 1e-15).ok
    assert entry(1.04e-12, 1e-12).ok                   # tolerance larger: 40 fJ within 50 fJ
    assert not entry(1.06e-12, 1e-12).ok


# ---------------------------------------------------------------- resim: planning from a Liberty text

HEAD = """library (t_typ_1p20V_25C) {
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2; nom_temperature : 25;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  default_max_transition : 1.0; default_max_capacitance : 0.008;
  lu_table_template (T) {
    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("%s");
    index_2 ("0.001, 0.002, 0.004, 0.008");
  }
%s
}
"""


def _checker(tmp_path, body="", slews="0.01, 0.1, 1.0"):
    f = tmp_path / "t_typ_1p20V_25C.lib"
    f.write_text(HEAD % (slews, body))
    return resim.Checker(f, {"buf": BUF})


def _table(kind, rows):
    vals = ", ".join(f'"{", ".join(repr(float(x)) for x in r)}"' for r in rows)
    return f"{kind} (T) {{ values ({vals}); }}"


def _max_cap_loads(tmp_path, cmax_pf):
    pin = f"""cell (buf) {{ pin (X) {{ direction : output; max_capacitance : {cmax_pf};
      timing () {{ related_pin : "A"; timing_type : combinational;
        {_table("rise_transition", [[1, 2, 3, 4], [1, 2, 3, 4]])} }} }} }}"""
    c = _checker(tmp_path, pin)
    c._plan_defaults()                  # default_max_transition, which the check reads
    pg = c.lib.group("cell").group("pin")
    c._plan_max_capacitance(BUF, pg, "X")
    reqs = c._plans[-1][4]
    assert reqs and all(r.slew == pytest.approx(1e-9) for r in reqs)    # the largest table slew
    return sorted({round(r.load * 1e15, 9) for r in reqs}), c.findings


def test_max_capacitance_loads_clamp_the_file_value_into_the_table(tmp_path):
    """max_capacitance is checked at the first and last table loads (1 and 8 fF), the file's
    value held into the table (the larger of it and the first load, then the smaller of that
    and the last) and the largest table load below that; below the file's value the table has
    more than one load (1 and 2 fF under 3 fF), so the largest is not the smallest."""
    assert _max_cap_loads(tmp_path, 0.003) == ([1, 2, 3, 8], [])      # inside: first < 3 fF < last
    assert _max_cap_loads(tmp_path, 0.004) == ([1, 2, 4, 8], [])      # on a table load
    assert _max_cap_loads(tmp_path, 0.0005) == ([1, 8], [])           # under the first load: held there
    loads, findings = _max_cap_loads(tmp_path, 0.010)                 # past the last load: held there
    assert loads == [1, 4, 8]
    assert len(findings) == 1 and "past the table's last load" in findings[0].what


@pytest.mark.parametrize("slews, nearest", [("0.02, 0.05, 0.16, 0.5", 0.05),     # nearest below 100 ps
                                            ("0.02, 0.13, 0.2, 0.5", 0.13)])     # nearest above
def test_capacitance_slew_is_the_table_slew_nearest_100ps(tmp_path, slews, nearest):
    """Capacitances are simulated at the table slew NEAREST 100 ps, whether it lies below or
    above 100 ps; never the farthest (the table's largest slew here)."""
    assert _checker(tmp_path, slews=slews)._cap_slew() == pytest.approx(nearest * 1e-9)


COND_A = [[1, 5], [3, 2]]
COND_B = [[2, 4], [3.5, 1]]       # larger than A in some cells, smaller in others
ELEMENT_MAX = [[2, 5], [3.5, 2]]
ELEMENT_MIN = [[1, 4], [3, 1]]


def _family(tmp_path, conds, default):
    groups = "".join(f"""timing () {{ related_pin : "A"; when : "{w}"; {_table("cell_rise", t)} }}\n"""
                     for w, t in conds)
    groups += f"""timing () {{ related_pin : "A"; {_table("cell_rise", default)} }}"""
    c = _checker(tmp_path, f"cell (buf) {{ pin (X) {{ direction : output; {groups} }} }}")
    c._check_default(BUF, "X", "A", "combinational", c.lib.group("cell").group("pin").groups("timing"))
    return [f.what for f in c.findings]


def test_default_group_must_be_the_elementwise_max(tmp_path):
    """A group without `when` must be the worst (elementwise max) of its conditional groups,
    whichever conditional group holds the larger value at a point and whichever comes first:
    the elementwise max agrees, the elementwise min is a finding."""
    for conds in both_orders([("B", COND_A), ("!B", COND_B)]):
        assert _family(tmp_path, conds, ELEMENT_MAX) == []
        found = _family(tmp_path, conds, ELEMENT_MIN)
        assert len(found) == 1 and "is not the worst (max)" in found[0]


@pytest.mark.parametrize("b, inside, outside", [(100.0, 100.0005, 100.002),     # |b| > 1e-3 decides
                                                (0.0, 5e-9, 2e-8)])              # 1e-3 decides
def test_default_group_compare_scale_is_the_larger_of_value_and_a_thousandth(tmp_path, b, inside, outside):
    """The default agrees with the max of its groups to 1e-5 of the larger of |value| and
    1e-3 (a relative check that does not collapse at zero): within it no finding, past it one."""
    cond = [("B", [[b, 1.0]])]
    assert _family(tmp_path, cond, [[inside, 1.0]]) == []
    assert len(_family(tmp_path, cond, [[outside, 1.0]])) == 1


# ---------------------------------------------------------------- resim: reductions

def _req(n):
    return resim.Request("buf", "comb", "A", "X", (("S", n),), 1e-10, LOAD)


def _reduce(figs, how):
    reqs = [_req(n) for n in range(len(figs))]
    return resim._reduce(dict(zip(reqs, figs)), reqs, how)


def test_capacitance_range_reduces_to_the_least_and_greatest():
    """A capacitance range's min entry is the least, its max entry the greatest capacitance
    over the side states (per edge, or over both edges), in either order of the states."""
    a = {"rise": {"cap": 2e-15}, "fall": {"cap": 3e-15}}
    b = {"rise": {"cap": 1e-15}, "fall": {"cap": 4e-15}}
    for figs in both_orders([a, b]):
        assert _reduce(figs, ("min_cap", "rise")) == 1e-15
        assert _reduce(figs, ("max_cap", "rise")) == 2e-15
        assert _reduce(figs, ("min_cap", "fall")) == 3e-15
        assert _reduce(figs, ("max_cap", "fall")) == 4e-15
        assert _reduce(figs, ("min_cap", "both")) == 1e-15
        assert _reduce(figs, ("max_cap", "both")) == 4e-15
        assert _reduce(figs, ("mean_cap", "both")) == pytest.approx(2.5e-15)


def test_clamped_disable_delay_is_the_worst_and_never_negative():
    """A disable delay (its transition table repeats it) is the worst over the side states,
    0 where it is negative: one negative side and one positive give the positive one, two
    negative give 0, in either order."""
    def figs(*ds):
        return [{"rise": {"delay": d}} for d in ds]
    for f in both_orders(figs(-1e-12, 3e-12)):
        assert _reduce(f, ("max", "rise", "clamped")) == 3e-12
    for f in both_orders(figs(-2e-12, -1e-12)):
        assert _reduce(f, ("max", "rise", "clamped")) == 0.0


def test_delay_over_side_states_is_the_worst():
    """A group's delay or transition is the worst (largest) over the side states it covers."""
    figs = [{"fall": {"delay": 1e-12, "transition": 5e-12}}, {"fall": {"delay": 3e-12, "transition": 4e-12}}]
    for f in both_orders(figs):
        assert _reduce(f, ("max", "fall", "delay")) == 3e-12
        assert _reduce(f, ("max", "fall", "transition")) == 5e-12


def test_load_limit_follows_the_largest_transition_per_load():
    """The load limit is where the LARGEST transition at each load (over arcs and edges)
    reaches max_transition: at 2 fF one side's fall (2.5) is the largest, at 4 fF the other
    side's rise (4.0); either order of the requests gives the crossing between them."""
    rows = [(1e-15, (1.0, 0.5), (0.8, 0.9)),       # load, side 0 (rise, fall), side 1 (rise, fall)
            (2e-15, (1.5, 2.5), (2.0, 1.0)),
            (4e-15, (3.0, 2.0), (4.0, 3.5))]
    items = []
    for load, *sides in rows:
        for n, (rise, fall) in enumerate(sides):
            r = resim.Request("buf", "comb", "A", "X", (("S", n),), 1e-9, load)
            items.append((r, {"rise": {"transition": rise}, "fall": {"transition": fall}}))
    want = 2e-15 + 2e-15 * (3.0 - 2.5) / (4.0 - 2.5)
    for order in both_orders(items):
        reqs, figs = [r for r, _ in order], [f for _, f in order]
        assert resim._load_limit(reqs, figs, 3.0) == pytest.approx(want)
        assert resim._load_limit(reqs, figs, 0.95) == 1e-15     # past already at the first load


def _entry(kind, lib, sim, tol=0.05, floor=1e-3):
    return resim.Entry("c", kind, "w", lib, sim, tol, floor)


def test_result_worst_gives_lowest_and_highest_ratio():
    """Per entry type, (lowest, highest) ratio Liberty / re-simulation over the entries clear of
    the floor, with the count and the near-zero count apart, whatever the entries' order."""
    entries = [_entry("delay", 0.9, 1.0), _entry("delay", 1.1, 1.0), _entry("delay", 5e-3, 1e-3),
               _entry("cap", 0.95, 1.0), _entry("cap", 1.02, 1.0)]
    for es in both_orders(entries):
        w = resim.Result(Path("x.lib"), "typ", es, []).worst()
        assert w["delay"] == (pytest.approx(0.9), pytest.approx(1.1), 3, 1)
        assert w["cap"] == (pytest.approx(0.95), pytest.approx(1.02), 2, 0)


def test_worst_deviation_is_the_largest():
    """The sign-off's 'worst': the LARGEST |ratio - 1| among agreeing entries clear of the
    floor (3 % here, against 2 %), across results and in either order; a failing entry (50 %)
    and one near zero are left out; none at all gives nan."""
    one = [_entry("delay", 1.02, 1.0), _entry("delay", 1.5, 1.0), _entry("delay", 4e-3, 1e-3)]
    two = [_entry("cap", 0.97, 1.0), _entry("cap", 0.99, 1.0)]
    for a, b in both_orders([one, two]):
        for ea, eb in ((a, b), (a[::-1], b[::-1])):
            rs = [resim.Result(Path("a.lib"), "typ", ea, []), resim.Result(Path("b.lib"), "slow", eb, [])]
            assert resim.worst_deviation(rs) == pytest.approx(0.03)
    assert math.isnan(resim.worst_deviation([resim.Result(Path("a.lib"), "typ", [_entry("d", 1.5, 1.0)], [])]))


# ---------------------------------------------------------------- figures

def _sim_delay(d):
    req = resim.Request("buf", "disable", "A", "X", (), 1e-10, LOAD)
    node = F.Sim("extracted", "typ", req, ("clamped", "rise"))
    return F.evaluate(node, {("extracted", "typ", req): {"rise": {"delay": d}}})


def test_figure_clamped_delay_is_never_negative():
    """A disable transition figure repeats the delay, 0 where it is negative: the larger of 0
    and the delay, negative or positive."""
    assert _sim_delay(-1e-12) == 0.0
    assert _sim_delay(2e-12) == 2e-12


def test_figure_max_aggregate_is_the_largest():
    """A worst-over-states figure (Agg max) is the largest of its items in either order; a
    mean is their mean."""
    for items in both_orders([F.Const(1.0), F.Const(3.0), F.Const(2.0)]):
        assert F.evaluate(F.Agg("max", tuple(items)), {}) == 3.0
        assert F.evaluate(F.Agg("mean", tuple(items)), {}) == 2.0


def test_best_claim_compares_with_the_smallest_other():
    """A 'best' claim holds when the named value is within tol of the SMALLEST of the others:
    1.5 is not (the smallest other is 1.0, though the largest is 2.0), 1.04 is within 5 %,
    1.06 is not; in either order of the others."""
    for others in both_orders([F.Const(1.0), F.Const(2.0)]):
        def best(x):
            return F.evaluate(F.Best(F.Const(x), tuple(others), 0.05), {})
        assert best(1.5) == 0.0
        assert best(1.04) == 1.0
        assert best(1.06) == 0.0


def _fig(stated, text, computed, quantity="energy", unit="fJ", doc="docs/datasheets/x.md"):
    f = F.Figure(doc, 1, text, "w", quantity, unit, stated, F._half(text), "bench", node=F.Const(computed))
    f.judge({})
    return f


def test_figure_agrees_within_the_larger_of_band_and_floor():
    """Agreement is within the larger of the band (15 % + half a printed unit) and the bench's
    floor (0.05 fJ): near zero the floor decides (0.05 stated, 0.01 computed: band 0.0065,
    agreeing by the floor only), away from it the band (11.0 against 10.0: band 1.55); past
    both fails."""
    f = _fig(0.05, "0.05", 0.01)
    assert f.ok and f.by_floor
    f = _fig(11.0, "11.0", 10.0)
    assert f.ok and not f.by_floor
    assert not _fig(0.10, "0.10", 0.01).ok
    assert not _fig(12.0, "12.0", 10.0).ok


def test_figures_report_gives_lowest_and_highest_deviation(monkeypatch):
    """The report's deviation table: per document kind and quantity, the lowest and the highest
    (stated - computed) / computed, in either order of the figures."""
    monkeypatch.setattr(F, "_has_lib", lambda corner: False)     # no three-state note: not this test's
    figs = [_fig(97.0, "97.0", 100.0, "delay", "ps"), _fig(100.5, "100.5", 100.0, "delay", "ps"),
            _fig(102.0, "102.0", 100.0, "delay", "ps")]
    for fs in both_orders(figs):
        text = F.report(F.Run(fs, 0, 0.0, 1, False))
        row = [l for l in text.splitlines() if l.startswith("| datasheets | delay |")]
        assert row == ["| datasheets | delay | 3 | -3.0% | +2.0% | 0 |"]


# ---------------------------------------------------------------- resim: limits at the tables' edge

def _grid(kind, slews, loads):
    rows = ", ".join(f'"{", ".join("1.0" for _ in loads)}"' for _ in slews)
    return (f'{kind} (T) {{ index_1 ("{", ".join(map(str, slews))}"); index_2 ("{", ".join(map(str, loads))}"); '
            f"values ({rows}); }}")


@pytest.mark.parametrize("order", ["narrow first", "narrow last"])
def test_pin_limits_take_the_edge_all_their_tables_hold(tmp_path, order):
    """A's max_transition is judged against the LEAST last slew of its tables (0.5 of 1.0 and
    0.5 ns), X's min_capacitance against the GREATEST first load (2 of 1 and 2 fF): the table
    that holds less comes first, then last; exchanged, the limits (1.0 ns, 1 fF) would pass."""
    wide = _grid("cell_rise", (0.01, 0.1, 1.0), (0.001, 0.002, 0.004, 0.008))
    narrow = _grid("cell_fall", (0.01, 0.1, 0.5), (0.002, 0.003, 0.004, 0.008))
    tabs = (narrow, wide) if order == "narrow first" else (wide, narrow)
    body = f"""cell (buf) {{
      pin (X) {{ direction : output; min_capacitance : 0.001;
        timing () {{ related_pin : "A"; timing_type : combinational; {tabs[0]} {tabs[1]} }} }}
      pin (A) {{ direction : input; max_transition : 1.0; }} }}"""
    c = _checker(tmp_path, body)
    cg = c.lib.group("cell")
    c._plan_max_transition(BUF, cg, cg.group("pin", "A"), "A")
    c._plan_min_capacitance(BUF, cg.group("pin", "X"), "X")
    got = {x.attr: (x.edge, x.ok) for x in c.limits}
    assert got == {"max_transition": (pytest.approx(0.5e-9), False),
                   "min_capacitance": (pytest.approx(2e-15), False)}, got
    assert c.findings == []


@pytest.mark.parametrize("order", ["narrow first", "narrow last"])
def test_default_limits_take_the_edge_all_templates_hold(tmp_path, order):
    """default_max_transition (1.0) and default_max_capacitance (8 fF) against the LEAST last
    slew (0.8 of 1.0 and 0.8 ns) and load (6 of 8 and 6 fF) of the templates, the narrower
    template first, then last; exchanged, both would pass."""
    narrow = """  power_lut_template (P) {
    variable_1 : input_transition_time; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.8"); index_2 ("0.001, 0.002, 0.006");
  }
"""
    text = HEAD % ("0.01, 0.1, 1.0", "")
    at = text.index("  lu_table_template (T)") if order == "narrow first" else text.rindex("}")
    f = tmp_path / "t_typ_1p20V_25C.lib"
    f.write_text(text[:at] + narrow + text[at:])
    c = resim.Checker(f, {})
    c._plan_defaults()
    got = {x.attr: (x.edge, x.tables, x.ok) for x in c.limits}
    assert got == {"default_max_transition": (pytest.approx(0.8e-9), 2, False),
                   "default_max_capacitance": (pytest.approx(6e-15), 2, False)}, got
    assert c.findings == []


# ---------- the specify check: a path's reference is its slowest state ----------

def _specify_liberty(order):
    """A tiny Liberty of one mux cell `c`: A0 -> X in two `when` states (scalar tables), one
    slower in rise (0.30 against 0.20), the other in fall (0.40 against 0.10); S -> X the same
    with a third state (A0&A1) where neither is slowest; `order` reverses the groups."""
    groups = {"A0": [("!A1&!S", "0.30", "0.10"), ("A1&!S", "0.20", "0.40")],
              "S": [("A0&!A1", "0.15", "0.25"), ("!A0&A1", "0.35", "0.05"), ("A0&A1", "0.01", "0.01")]}
    body = []
    for pin, gs in groups.items():
        for w, rise, fall in (gs if order == "forward" else gs[::-1]):
            body.append(f"""
      timing () {{
        related_pin : "{pin}"; timing_sense : non_unate; timing_type : combinational;
        when : "{w}";
        cell_rise (scalar) {{ values ("{rise}"); }}
        cell_fall (scalar) {{ values ("{fall}"); }}
      }}""")
    return L.parse_text(f"""library (t) {{
  time_unit : "1ns"; capacitive_load_unit (1, pf);
  cell (c) {{
    pin (A0) {{ direction : input; }}
    pin (A1) {{ direction : input; }}
    pin (S) {{ direction : input; }}
    pin (X) {{
      direction : output;{''.join(body)}
    }}
  }}
}}
""")


SPECIFY_V = """`timescale 1ns/1ps
module c (X, A0, A1, S);
  output X;
  input A0, A1, S;
  specify
    if (!S) (A0 => X) = (0.3, 0.4);
    if (A0 ^ A1) (S => X) = (0.35, 0.25);
    if (A0 & A1) (S => X) = (0.01, 0.01);
    (S => X) = (0.35, 0.25);
  endspecify
endmodule
"""


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_specify_reference_is_the_slowest_state(order):
    """A path whose condition covers several Liberty states takes, field by field, the slowest:
    A0 -> X if !S reads !A1&!S (rise 0.30) and A1&!S (fall 0.40); S -> X if A0^A1 reads
    (0.35, 0.25); S -> X without a condition covers all three timed states of A0, A1 (the fourth
    has no group): still (0.35, 0.25). Both orders of the groups; min in place of max gives
    (0.20, 0.10), (0.15, 0.05) and (0.01, 0.01)."""
    res = specify.Result(Path("c.v"), Path("c.lib"), specify.P.load())
    specify.judge(SPECIFY_V, _specify_liberty(order), res)
    assert res.findings == []
    got = {p.statement.split(" = ")[0]: p.reference for p in res.paths}
    assert got == {"if (!S) (A0 => X)": pytest.approx((0.30, 0.40)),
                   "if (A0 ^ A1) (S => X)": pytest.approx((0.35, 0.25)),
                   "if (A0 & A1) (S => X)": pytest.approx((0.01, 0.01)),
                   "(S => X)": pytest.approx((0.35, 0.25))}, got
    assert res.ok, res.failures()
