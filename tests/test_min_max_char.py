"""Min against max in the characterizer and the views it feeds: every place where the engine
(sel_weave.characterize.engine), its bench measurements (bench.py), the Liberty expressions
(logic.py), the Verilog view (views/verilog.py, views/delays.py), the Liberty reader's table
interpolation (views/libread.py) and the byte-equality verdict (fileio.py) take a least or
greatest value, tested on unequal inputs in both orders (the larger value first, then second),
so that min and max changing places fails.

No simulator, no layout: each test gives the real function hand-made results (jobs and their
measured figures, TimingGroups, a tiny Liberty text, minterm lists, bytes). `SITES` names each
source line and the tests that must fail when its min and max are exchanged (tests/minmax.py
applies the swap to a copy of the tree and runs them).

Not a site: bench.tstep's min(TSTEP_MAX, ...) (the simulator's print step, not a figure; its
exemption is in tests/test_min_max.py).
"""
from pathlib import Path

import pytest

import minmax
from sel_weave.cells import describe
from sel_weave.characterize import bench, engine
from sel_weave.characterize.bench import CAP_SLEW_INDEX, Job
from sel_weave.characterize.data import TimingGroup
from sel_weave.characterize.kitlib import Corner, Template
from sel_weave.characterize.logic import ArcState, TruthTable, _sop, arc_states, minimise
from sel_weave.fileio import first_difference
from sel_weave.views import verilog as V
from sel_weave.views.delays import cell_delays
from sel_weave.views.libread import Table, parse_text

HERE = "tests/test_min_max_char.py"
ENGINE = "sel_weave/characterize/engine.py"
BENCH = "sel_weave/characterize/bench.py"
LOGIC = "sel_weave/characterize/logic.py"
DELAYS = "sel_weave/views/delays.py"
VERILOG = "sel_weave/views/verilog.py"
LIBREAD = "sel_weave/views/libread.py"
FILEIO = "sel_weave/fileio.py"


def _t(*names):
    return tuple(f"{HERE}::{n}" for n in names)


CLAMP = "i = min(max(bisect_left(axis, x), 1), len(axis) - 1)"
PINCAP = _t("test_pin_capacitance_ranges_are_least_to_greatest")
APPORTION = _t("test_apportion_counts_a_negative_dissipation_as_zero")

SITES = [
    # engine: the default (unconditioned) timing group of a multi-state arc is the worst case
    minmax.Site(ENGINE, "for g in groups], max))",
                _t("test_default_group_is_elementwise_max")),
    minmax.Site(ENGINE, "_elementwise(merged[n], max)",
                _t("test_tri_state_default_groups_are_elementwise_max")),
    # engine: a pin's capacitance ranges, each end on its own as well as both together
    minmax.Site(ENGINE, "(min(rise), max(rise))", PINCAP),
    minmax.Site(ENGINE, "(min(fall), max(fall))", PINCAP),
    minmax.Site(ENGINE, "(min(rise), max(rise))", PINCAP, swap=("min(rise)", "max(rise)")),
    minmax.Site(ENGINE, "(min(rise), max(rise))", PINCAP, swap=("max(rise)", "min(rise)")),
    minmax.Site(ENGINE, "(min(fall), max(fall))", PINCAP, swap=("min(fall)", "max(fall)")),
    minmax.Site(ENGINE, "(min(fall), max(fall))", PINCAP, swap=("max(fall)", "min(fall)")),
    minmax.Site(ENGINE, "best = min(best, x)",
                _t("test_max_capacitance_is_the_least_crossing_load")),
    minmax.Site(ENGINE, "tr = tuple(tuple(max(0.0, v) for v in row) for row in dis[a])",
                _t("test_disable_transition_clamps_negative_delay_to_zero")),
    # bench: measured delays and energies written to Liberty
    minmax.Site(BENCH, "return max(x, after)",
                _t("test_crossing_is_never_before_the_window_start")),
    minmax.Site(BENCH, "d1, d2 = max(d1, 0.0), max(d2, 0.0)", APPORTION),
    minmax.Site(BENCH, "d1, d2 = max(d1, 0.0), max(d2, 0.0)", APPORTION, swap=("max(d1", "min(d1")),
    minmax.Site(BENCH, "d1, d2 = max(d1, 0.0), max(d2, 0.0)", APPORTION, swap=("max(d2", "min(d2")),
    # Liberty function / three_state expressions: greedy prime cover
    minmax.Site(LOGIC, "best = max(primes, key=lambda p:",
                _t("test_liberty_cover_takes_the_prime_covering_most")),
    # Verilog view
    minmax.Site(DELAYS, "at = lambda ts, kind: max(L.table(lib, t.one(kind))",
                _t("test_specify_delay_is_the_slowest_liberty_state")),
    minmax.Site(VERILOG, "tuple(max(c[k] for c in cond)",
                _t("test_ifnone_delay_is_the_largest_conditional_delay")),
    minmax.Site(VERILOG, "best = max(order, key=lambda c: sum(covers(c, m) for m in todo))",
                _t("test_verilog_cover_takes_the_cube_covering_most")),
    # Liberty reader: the interpolation segment of a table axis
    minmax.Site(LIBREAD, CLAMP, _t("test_table_at_uses_the_end_segments_beyond_the_axis")),
    minmax.Site(LIBREAD, CLAMP, _t("test_table_at_uses_the_end_segments_beyond_the_axis"),
                swap=("min(max(", "max(max(")),
    minmax.Site(LIBREAD, CLAMP, _t("test_table_at_uses_the_end_segments_beyond_the_axis"),
                swap=("max(bisect_left", "min(bisect_left")),
    # the byte-equality gates' verdict
    minmax.Site(FILEIO, "if x != y), min(len(a), len(b)))",
                _t("test_first_difference_of_a_prefix_is_at_the_shorter_length")),
    minmax.Site(FILEIO, "if n == min(len(a), len(b)) and",
                _t("test_first_difference_of_a_prefix_is_at_the_shorter_length")),
]


def _corner(slews_ns, loads_pf):
    """A hand-made corner on a small grid (ns, pF), as corner_info builds from the kit."""
    two = ("input_net_transition", "total_output_net_capacitance")
    delay = Template("lu_table_template", "t", two, (tuple(slews_ns), tuple(loads_pf)))
    power = Template("power_lut_template", "p", ("input_transition_time", "total_output_net_capacitance"),
                     (tuple(slews_ns), tuple(loads_pf)))
    passive = Template("power_lut_template", "q", ("input_transition_time",), (tuple(slews_ns),))
    return Corner("typ", "mos_tt", 1.2, 25.0, Path("kit.lib"), "test_lib", (), (), ("test_lib", ()),
                  delay, power, passive, time_unit=1e-9, cap_unit=1e-12, volt_unit=1.0,
                  leak_unit=1e-9, thresholds={}, slew_derate=1.0)


def _same(got, want):
    """Two tables (tuples of rows) of the same shape and values (to rounding)."""
    return [len(r) for r in got] == [len(r) for r in want] and \
        [v for r in got for v in r] == pytest.approx([v for r in want for v in r])


# ---------- engine: default timing groups ----------

# Two side states of one input; at some grid points the first is larger, at others the second.
P = ((0.10, 0.30), (0.25, 0.20))
Q = ((0.20, 0.15), (0.22, 0.40))
PQ_MAX = ((0.20, 0.30), (0.25, 0.40))
# Per table: cell_rise, rise_transition, cell_fall, fall_transition (transitions stay below the
# 0.2 ns limit, so no max_capacitance error).
SCALE = {"cell_rise": 1.0, "rise_transition": 0.1, "cell_fall": 2.0, "fall_transition": 0.2}


def _xor2_results(c, order):
    """Jobs and results of a 2-input XOR (each input toggles X in two side states: two `when`
    groups and a default group per input), the arcs in `order`."""
    tt = TruthTable.from_logic(("A", "B"), ("X",), lambda v: {"X": v["A"] ^ v["B"]})
    base = dict(cell="t_xor2", corner="typ", netlist="", subckt="", ports=(), inputs=tt.inputs,
                outputs=tt.outputs, three_state=(), workdir="")
    arcs = arc_states(tt)
    assert len(arcs) == 4      # A with B=0, B=1; B with A=0, A=1
    jobs, results = [], []
    for k, a in enumerate(arcs):
        tab = P if a.side[0][1] == 0 else Q
        r = {(s, l): {"rise": (tab[si][li] * 1.0e-9, tab[si][li] * 0.1e-9, 1e-15),
                      "fall": (tab[si][li] * 2.0e-9, tab[si][li] * 0.2e-9, 2e-15)}
             for si, s in enumerate(c.slews) for li, l in enumerate(c.loads)}
        jobs.append(Job(kind="arc", arc=a, **base))
        results.append(r)
    if order == "reversed":
        jobs, results = jobs[::-1], results[::-1]
    for pin in tt.inputs:
        side = (("B" if pin == "A" else "A", 0),)
        jobs.append(Job(kind="pin", pin=pin, **base))
        results.append({(side, s): {"rise": (1e-15, 0.0), "fall": (1e-15, 0.0)} for s in c.slews})
    jobs.append(Job(kind="leak", **base))
    results.append({tuple(zip(tt.inputs, bits)): 1e-9 for bits in ((0, 0), (0, 1), (1, 0), (1, 1))})
    target = engine.Target("t_xor2", tt, "", "t_xor2", 1.0)
    return target, jobs, results


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_default_group_is_elementwise_max(order):
    """The unconditioned timing group of an input that toggles the output in several side
    states is, point by point, the slowest of its `when` groups (what a tool uses when it
    cannot tell the state), for every table, whichever state comes first and whichever is
    larger at each grid point; the `when` groups keep their own values."""
    c = _corner((0.05, 0.2), (0.005, 0.02))
    assert CAP_SLEW_INDEX < len(c.slews)
    t, jobs, results = _xor2_results(c, order)
    cell = engine._assemble(t, c, jobs, results)
    (x,) = cell.outputs
    for pin in ("A", "B"):
        groups = [g for g in x.timing if g.related_pin == pin]
        default = [g for g in groups if g.when is None]
        assert len(groups) == 3 and len(default) == 1
        assert default[0].timing_sense == "non_unate"
        for name, tab in default[0].tables:
            want = tuple(tuple(v * SCALE[name] for v in row) for row in PQ_MAX)
            assert _same(tab, want), (pin, name)
        conds = {g.when: dict(g.tables)["cell_rise"] for g in groups if g.when}
        other = "B" if pin == "A" else "A"
        assert _same(conds[f"!{other}"], P)
        assert _same(conds[other], Q)


def _tri_by_arc(c, arcs, enable, disable):
    return {a: {"enable": {(s, l): (enable[a][si][li] * 1e-9, enable[a][si][li] * 0.1e-9, 1e-15)
                           for si, s in enumerate(c.slews) for li, l in enumerate(c.loads)},
                "disable": {s: disable[a][si] * 1e-9 for si, s in enumerate(c.slews)}}
            for a in arcs}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_tri_state_default_groups_are_elementwise_max(order):
    """A three-state enable pin that drives the same value in two side states: the enable and
    disable default groups are, point by point, the slowest of the two states (both orders of
    the states; each larger at some points)."""
    c = _corner((0.05, 0.2), (0.005, 0.02))
    a0 = ArcState("Z", "EN", (("A", 0),), "tri", z_value=0, driven=1)
    a1 = ArcState("Z", "EN", (("A", 1),), "tri", z_value=0, driven=1)
    by_arc = _tri_by_arc(c, (a0, a1), {a0: P, a1: Q}, {a0: (0.05, 0.30), a1: (0.12, 0.10)})
    tri = [a0, a1] if order == "forward" else [a1, a0]
    groups = engine._tri_groups(c, "EN", tri, by_arc, [])
    en = [g for g in groups if g.timing_type == "three_state_enable" and g.when is None]
    dis = [g for g in groups if g.timing_type == "three_state_disable" and g.when is None]
    assert len(en) == 1 and len(dis) == 1
    assert _same(dict(en[0].tables)["cell_rise"], PQ_MAX)
    assert _same(dict(en[0].tables)["rise_transition"],
                 tuple(tuple(0.1 * v for v in row) for row in PQ_MAX))
    worst = ((0.12, 0.12), (0.30, 0.30))      # per slew, the same at every load
    assert _same(dict(dis[0].tables)["cell_fall"], worst)
    assert _same(dict(dis[0].tables)["fall_transition"], worst)


@pytest.mark.parametrize("dis, clamped", [((-0.02, 0.05), (0.0, 0.05)), ((0.05, -0.02), (0.05, 0.0))])
def test_disable_transition_clamps_negative_delay_to_zero(dis, clamped):
    """The disable group's transition table repeats the disable delay with negative values
    set to 0 (a negative transition is meaningless), positive values kept; the delay table
    itself keeps the sign. The negative value at the first slew, then at the second."""
    c = _corner((0.05, 0.2), (0.005, 0.02))
    a = ArcState("Z", "EN", (), "tri", z_value=1, driven=0)
    by_arc = _tri_by_arc(c, (a,), {a: P}, {a: dis})
    groups = engine._tri_groups(c, "EN", [a], by_arc, [])
    (g,) = [g for g in groups if g.timing_type == "three_state_disable"]
    tabs = dict(g.tables)
    assert _same(tabs["cell_rise"], tuple((v, v) for v in dis))
    assert _same(tabs["rise_transition"], tuple((v, v) for v in clamped))


# ---------- engine: capacitances ----------

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_pin_capacitance_ranges_are_least_to_greatest(order):
    """A pin's rise and fall capacitance ranges are (least, greatest) over the side states:
    rise is larger in the first state and fall in the second, in both orders of the states."""
    measured = [{"rise": 2e-15, "fall": 1e-15}, {"rise": 1e-15, "fall": 3e-15}]
    if order == "reversed":
        measured = measured[::-1]
    pc = engine._pin_capacitance(measured, 1e-15)
    assert pc.rise_range == (pytest.approx(1.0), pytest.approx(2.0))
    assert pc.fall_range == (pytest.approx(1.0), pytest.approx(3.0))
    assert pc.rise == pytest.approx(1.5) and pc.fall == pytest.approx(2.0)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_max_capacitance_is_the_least_crossing_load(order):
    """max_capacitance is the least load at which any output transition (largest slew row)
    reaches max_transition: one table crosses 0.5 ns at 0.075 pF, the other at 0.03 pF, in
    both orders; a disable group (no real transition) is ignored."""
    c = _corner((0.1, 0.5), (0.01, 0.05, 0.1))
    late = TimingGroup("A", "combinational", "positive_unate", None,
                       (("cell_rise", ((0.1, 0.2, 0.3), (0.1, 0.2, 0.3))),
                        ("rise_transition", ((0.1, 0.2, 0.3), (0.2, 0.4, 0.6)))))
    early = TimingGroup("B", "combinational", "positive_unate", None,
                        (("fall_transition", ((0.1, 0.2, 0.3), (0.3, 0.7, 0.9))),))
    disabled = TimingGroup("EN", "three_state_disable", "positive_unate", None,
                           (("rise_transition", ((0.1, 0.1, 0.1), (0.45, 9.0, 9.0))),))
    timing = [late, disabled, early] if order == "forward" else [early, disabled, late]
    assert engine._max_capacitance(c, "t", "X", timing) == pytest.approx(0.03)
    assert engine._max_capacitance(c, "t", "X", [late]) == pytest.approx(0.075)


# ---------- bench: measurements ----------

@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("after, want", [(0.5, 1.5), (1.8, 1.8)])
def test_crossing_is_never_before_the_window_start(direction, after, want):
    """A level crossing is reported at its interpolated time (1.5) when that is after the
    window start (0.5), and at the window start (1.8) when the sample interval straddling the
    start crosses before it: a delay is never measured from before its edge's window. Both
    orders of the crossing time and the start, rising and falling."""
    t, v = [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0]     # crosses 0.5 at t = 1.5
    if direction == "fall":
        v = [1.0 - x for x in v]
    assert bench.crossing(t, v, 0.5, direction, after) == pytest.approx(want)


@pytest.mark.parametrize("d1, d2, want", [(-0.5, 2.0, (0.0, 1.0)), (2.0, -0.5, (1.0, 0.0)),
                                          (1.0, 3.0, (0.25, 0.75))])
def test_apportion_counts_a_negative_dissipation_as_zero(d1, d2, want):
    """The cycle's internal energy is split in proportion to each edge's dissipation, a negative
    one counting as zero: the negative share first, then second (the whole energy goes to the
    other edge), and two positive shares kept as they are."""
    assert bench.apportion(1.0, d1, d2) == (pytest.approx(want[0]), pytest.approx(want[1]))


# ---------- greedy prime covers ----------

@pytest.mark.parametrize("on, want", [
    # after the essential primes (4,2) and (8,5), minterms 0 and 1 remain: (1,0) covers both and
    # comes FIRST among the candidates, before (2,0) and (4,1) that cover one each
    ((0, 1, 2, 5, 6, 13), [(1, 0), (4, 2), (8, 5)]),
    # after (2,0) and (8,7), minterms 1 and 5 remain: (4,1) covers both and comes AFTER (1,0) and
    # (2,5) that cover one each
    ((0, 1, 2, 5, 7, 15), [(2, 0), (4, 1), (8, 7)]),
])
def test_liberty_cover_takes_the_prime_covering_most(on, want):
    """The Liberty function/three_state minimiser completes its cover with the prime covering
    the most minterms left (a 3-term expression; a lesser prime first would give 4), whether
    that prime comes before or after the lesser candidates. Taking the least instead picks a
    prime that covers nothing left, which the minimiser refuses (CharError) rather than loop."""
    got = minimise(4, on)
    assert got == want
    names = ("A", "B", "C", "D")
    assert len(_sop(names, got).split("|")) == 3


@pytest.mark.parametrize("minterms, want", [
    # 0-- covers four minterms, -11 two: the larger cube is first among the candidates
    ([(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 1, 1)], [(0, None, None), (None, 1, 1)]),
    # a chain 00-, 0-1, -11: once 00- is taken, -11 covers two left and 0-1 one: the larger
    # cube comes after the lesser (a 2-cube cover; the lesser first gives 3)
    ([(0, 0, 0), (0, 0, 1), (0, 1, 1), (1, 1, 1)], [(0, 0, None), (None, 1, 1)]),
])
def test_verilog_cover_takes_the_cube_covering_most(minterms, want):
    """The Verilog view's state-dependent paths: the greedy cover takes, at each step, the cube
    covering the most minterms left (the larger cube first, then second, among candidates).
    Taking the least instead picks a cube that covers nothing left, which the cover refuses
    (VerilogError) rather than loop."""
    for ms in (minterms, minterms[::-1]):
        assert V._cubes(ms, 3) == want


# ---------- Verilog view: delays ----------

MUX2 = "sw_mux2_cm_1"


def _mux2_liberty(order):
    """A minimal Liberty for sw_mux2_cm_1: for each input, its two `when` groups (scalar
    delays), one slower in rise, the other in fall; `order` flips the groups' order."""
    when = {"A0": [("!A1&!S", 0.30, 0.10), ("A1&!S", 0.20, 0.40)],
            "A1": [("!A0&S", 0.11, 0.21), ("A0&S", 0.31, 0.12)],
            "S": [("A0&!A1", 0.15, 0.25), ("!A0&A1", 0.35, 0.05)]}
    body = []
    for pin, gs in when.items():
        for w, rise, fall in (gs if order == "forward" else gs[::-1]):
            body.append(f"""
      timing () {{
        related_pin : "{pin}";
        timing_type : combinational;
        when : "{w}";
        cell_rise (scalar) {{ values ("{rise}"); }}
        cell_fall (scalar) {{ values ("{fall}"); }}
      }}""")
    return parse_text(f"""library (t) {{
  cell ({MUX2}) {{
    pin (X) {{
      direction : output;{''.join(body)}
    }}
  }}
}}
""")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_specify_delay_is_the_slowest_liberty_state(order):
    """A specify path whose condition covers several Liberty states (A0 -> X if !S: states
    !A1&!S and A1&!S) takes the slowest of them, for rise and fall separately (each slower in
    one state), in both orders of the groups."""
    d = cell_delays(_mux2_liberty(order), MUX2)
    assert d[("A0", "X", "!S")] == {"rise": 0.30, "fall": 0.40}
    assert d[("A1", "X", "S")] == {"rise": 0.31, "fall": 0.21}
    assert d[("S", "X", "A0 & !A1")] == {"rise": 0.15, "fall": 0.25}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_ifnone_delay_is_the_largest_conditional_delay(order):
    """An ifnone path without a delay of its own takes, per field, the largest of the pair's
    conditional delays (S -> X: one condition slower in rise, the other in fall; both
    assignments)."""
    slow_rise, slow_fall = {"rise": 0.3, "fall": 0.1}, {"rise": 0.2, "fall": 0.4}
    a, b = (slow_rise, slow_fall) if order == "forward" else (slow_fall, slow_rise)
    delays = {("A0", "X", "!S"): {"rise": 0.05, "fall": 0.06},
              ("A1", "X", "S"): {"rise": 0.07, "fall": 0.08},
              ("S", "X", "A0 & !A1"): a, ("S", "X", "!A0 & A1"): b}
    text = V.verilog_module(describe(MUX2), delays)
    assert "    ifnone (S => X) = (0.300, 0.400);" in text
    assert "    ifnone (A0 +=> X) = (0.050, 0.060);" in text


# ---------- Liberty reader: table interpolation ----------

@pytest.mark.parametrize("axis", ["slew", "load"])
def test_table_at_uses_the_end_segments_beyond_the_axis(axis):
    """Table.at interpolates in the segment around the point and, below the first or above the
    last index, extends the first or last segment: values 10, 20, 60 at 1, 2, 4 (slopes 10 and
    20), read below, in each segment and above, along either axis."""
    idx, vals = [1.0, 2.0, 4.0], [10.0, 20.0, 60.0]
    t = Table(idx, [0.0], [[v] for v in vals]) if axis == "slew" else Table([0.0], idx, [vals])
    at = (lambda x: t.at(x, 0.0)) if axis == "slew" else (lambda x: t.at(0.0, x))
    assert at(0.5) == pytest.approx(5.0)       # below the first index: first segment extended
    assert at(1.5) == pytest.approx(15.0)
    assert at(3.0) == pytest.approx(40.0)
    assert at(5.0) == pytest.approx(80.0)      # above the last index: last segment extended
    assert at(1.0) == pytest.approx(10.0) and at(4.0) == pytest.approx(60.0)


# ---------- byte-equality verdict ----------

@pytest.mark.parametrize("a, b, want", [
    (b"ab\ncd", b"ab\ncdef", "lengths 5 and 7, equal up to byte 5"),
    (b"ab\ncdef", b"ab\ncd", "lengths 7 and 5, equal up to byte 5"),
    (b"ab\nXd", b"ab\ncdef", "byte 3 (line 2): b'X' != b'c'"),
    (b"ab\ncd", b"ab\ncd", None),
])
def test_first_difference_of_a_prefix_is_at_the_shorter_length(a, b, want):
    """When one file is a prefix of the other, the verdict names both lengths and places the
    first difference at the shorter length, whichever file is the shorter; a differing byte
    before that is named with its line; equal files have no difference."""
    assert first_difference(a, b) == want
