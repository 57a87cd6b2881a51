"""Min against max, in the reports, the library sign-off, the block and its STA.

Each site below takes a least or greatest value that feeds a verdict, a report or a view.
Every test gives it UNEQUAL inputs in both orders (the larger first, then second), so that
min and max changing places (or a first/last taken for an extreme) fails it. `SITES` names
each site and its tests for tests/minmax.py, which swaps the site in a copy of the tree and
runs those tests there: they must fail.
"""
import copy
import dataclasses
import re
from pathlib import Path

import klayout.db as kdb
import pytest

import minmax
from sel_weave import tech
from sel_weave.flow import block, checks
from sel_weave.flow import spec as specmod
from sel_weave.flow.errors import FlowError
from sel_weave.reports import compare
from sel_weave.verify import library, lvs, novelty
from sel_weave.views import libread

T = "tests/test_min_max_flow.py::"

SITES = [
    minmax.Site("sel_weave/reports/compare.py", "    return max(vals) * 1000.0          # ns -> ps",
                (T + "test_compare_worst_of_rise_fall_and_arcs",)),
    minmax.Site("sel_weave/reports/compare.py", "max(ins[p] for p in data)",
                (T + "test_compare_largest_data_pin_capacitance",)),
    minmax.Site("sel_weave/reports/compare.py", "best = min(ours, key=lambda f: f.data_delay[load])",
                (T + "test_compare_headline_is_fastest_cell",)),
    minmax.Site("sel_weave/reports/compare.py", "scale = (w - left - 60) / max(vals)",
                (T + "test_compare_svg_longest_bar_fits",)),
    minmax.Site("sel_weave/verify/library.py", 'reach = max(t.rule("LU.a"), t.rule("LU.b")) + t.row_height',
                (T + "test_library_spacing_takes_longer_latchup_reach",)),
    minmax.Site("sel_weave/verify/library.py", "x, row_h = x + b.width() + gap, max(row_h, b.height())",
                (T + "test_library_next_row_clears_tallest_layout",)),
    minmax.Site("sel_weave/verify/library.py", "return max(hits, key=len) if hits else None",
                (T + "test_library_owner_is_longest_matching_name",)),
    minmax.Site("sel_weave/verify/lvs.py", "abs(x - y) > 1e-9 * max(abs(x), abs(y), 1.0)",
                (T + "test_lvs_parameter_tolerance_is_relative_to_larger",)),
    minmax.Site("sel_weave/verify/novelty.py", "best = area if best is None else min(best, area)",
                (T + "test_novelty_reports_smallest_xor_area",)),
    minmax.Site("sel_weave/flow/block.py",
                "worst = max(((n, k) for n, k in b.loads.items() if n in b.wires), key=lambda kv: kv[1])",
                (T + "test_block_fanout_refuses_most_loaded_net", T + "test_block_make_block_refuses_over_fanout")),
    minmax.Site("sel_weave/flow/checks.py",
                r'_num(r"^worst slack max (\S+)", text), _num(r"^worst slack min (\S+)", text)',
                (T + "test_parse_sta_setup_and_hold",)),
    minmax.Site("flow/sta.tcl", "if { $worst eq \"-\" || $slack < $worst } { set worst $slack }",
                (T + "test_sta_instance_slack_is_worst_setup_path",),
                swap=("$slack < $worst", "$slack > $worst")),
    minmax.Site("flow/sta.tcl", "set path [find_timing_paths -through $pin -path_delay max]",
                (T + "test_sta_instance_slack_is_worst_setup_path",)),
]

ORDERS = ("larger_first", "larger_second")


def _ordered(pair, order):
    """(larger, smaller) as given, or reversed: the same values in the other order."""
    return tuple(pair) if order == "larger_first" else tuple(reversed(pair))


# ---------------------------------------------------------------- reports/compare.py

def _table(kind, value):
    return f'{kind} (scalar) {{ values ("{value}"); }}'


def _liberty(caps, arcs):
    """A one-cell Liberty (sw_mux2_cm_1): input pins with `caps` (pF, in that order, S the
    control), and per data pin of `arcs` (in that order) one timing group whose delay and
    transition tables are {cell_rise, cell_fall} (ns, scalar tables) and one internal power."""
    pins = "\n".join(f"pin ({p}) {{ direction : input; capacitance : {c}; }}" for p, c in caps.items())
    timing = "\n".join(
        f'timing () {{ related_pin : "{p}"; timing_type : combinational;'
        f' {_table("cell_rise", v["rise"])} {_table("cell_fall", v["fall"])}'
        f' {_table("rise_transition", v["rise"])} {_table("fall_transition", v["fall"])} }}'
        for p, v in arcs.items())
    timing += (' timing () { related_pin : "S"; timing_type : combinational;'
               f' {_table("cell_rise", 0.05)} {_table("cell_fall", 0.05)} }}')
    power = "\n".join(f'internal_power () {{ related_pin : "{p}"; {_table("rise_power", 0.001)}'
                      f' {_table("fall_power", 0.001)} }}' for p in arcs)
    return (f'library (t) {{ leakage_power_unit : "1pW";\n cell (sw_mux2_cm_1) {{ area : 10.0; '
            f"cell_leakage_power : 100;\n{pins}\npin (X) {{ direction : output;\n{timing}\n{power}\n}} }} }}")


@pytest.mark.parametrize("arcs", [
    # the largest value (0.30 ns) first: A0's rise ...
    {"A0": {"rise": 0.30, "fall": 0.10}, "A1": {"rise": 0.12, "fall": 0.11}},
    # ... and last: A1's fall
    {"A0": {"rise": 0.10, "fall": 0.12}, "A1": {"rise": 0.11, "fall": 0.30}},
], ids=ORDERS)
def test_compare_worst_of_rise_fall_and_arcs(arcs):
    """The compared data delay and transition are the WORSE (larger) of rise and fall over
    every data arc (A0 and A1): a report that takes the better edge or arc flatters a cell."""
    lib = libread.parse_text(_liberty({"A0": 0.002, "A1": 0.002, "S": 0.003}, arcs))
    f = compare.figures(lib, "sw_mux2_cm_1")
    for load in compare.LOADS_PF:
        assert f.data_delay[load] == pytest.approx(300.0)
        assert f.transition[load] == pytest.approx(300.0)
        assert f.ctrl_delay[load] == pytest.approx(50.0)


@pytest.mark.parametrize("order", ORDERS)
def test_compare_largest_data_pin_capacitance(order):
    """C data is the LARGER data-pin capacitance (A0 or A1, whichever comes first in the
    file): the load a driver of that cell must be sized for."""
    c0, c1 = _ordered((0.005, 0.002), order)
    arcs = {p: {"rise": 0.1, "fall": 0.1} for p in ("A0", "A1")}
    f = compare.figures(libread.parse_text(_liberty({"A0": c0, "A1": c1, "S": 0.003}, arcs)), "sw_mux2_cm_1")
    assert f.cap_data == pytest.approx(5.0)
    assert f.cap_ctrl == pytest.approx(3.0)


def _fig(name, delay_ps):
    """Figures with one data delay at every load (the rest irrelevant here)."""
    d = {l: delay_ps for l in compare.LOADS_PF}
    return compare.Figures(name, 10.0, 2.0, 3.0, d, dict(d), dict(d), {l: 1.0 for l in compare.LOADS_PF}, 1.0)


@pytest.mark.parametrize("order", ORDERS)
def test_compare_headline_is_fastest_cell(order):
    """The headline 'best mux2' is our FASTEST mux2 (least data delay at the headline load),
    set beside its own reference kit cell (sg13g2_mux2_2 for a drive 2)."""
    slow, fast = _fig("sw_mux2_cm_1", 80.0), _fig("sw_mux2_cm_2", 50.0)
    figs = {"sg13g2_mux2_1": _fig("sg13g2_mux2_1", 70.0), "sg13g2_mux2_2": _fig("sg13g2_mux2_2", 60.0)}
    for f in ((slow, fast) if order == "larger_first" else (fast, slow)):
        figs[f.cell] = f
    assert compare.headline(figs, "mux2") == ("sw_mux2_cm_2", "sg13g2_mux2_2", 50.0, 60.0)


@pytest.mark.parametrize("order", ORDERS)
def test_compare_svg_longest_bar_fits(order):
    """The bar chart is scaled by its LONGEST bar: that bar spans the plot width (640 - 140 -
    60 = 440 px) and no bar runs past it, whether the longest is a kit cell (first) or ours
    (last)."""
    big, small = 400.0, 100.0
    kit = [big, small, small, small] if order == "larger_first" else [small] * 4
    ours = [small] if order == "larger_first" else [small, big]
    figs = {n: _fig(n, v) for n, v in zip(compare.KIT_CELLS, kit)}
    figs.update({f"sw_mux2_cm_{k + 1}": _fig(f"sw_mux2_cm_{k + 1}", v) for k, v in enumerate(ours)})
    text = compare.svg(figs, "t")
    bars = [(float(x), float(w)) for x, w in re.findall(r'<rect x="([\d.]+)" y="[\d.]+" width="([\d.]+)"', text)]
    assert len(bars) == len(figs)
    assert max(w for _, w in bars) == pytest.approx(440.0)
    assert all(x + w <= 640 - 60 + 1e-6 for x, w in bars)
    assert min(w for _, w in bars) == pytest.approx(110.0)


# ---------------------------------------------------------------- verify/library.py

def _tech_with_latchup(lu_a_um, lu_b_um):
    real = tech.load()
    data = copy.deepcopy(real.data)
    data["rules"]["LU.a"]["value"] = lu_a_um
    data["rules"]["LU.b"]["value"] = lu_b_um
    return tech.Tech(data)


@pytest.mark.parametrize("order", ORDERS)
def test_library_spacing_takes_longer_latchup_reach(order, monkeypatch):
    """Layouts sit apart by the LONGER of the two latch-up reaches (LU.a, LU.b) plus a row,
    rounded up to the site grid: by the shorter one a tie of one cell could serve another's
    Activ, and the kit DRC would pass a cell that fails alone."""
    a, b = _ordered((30.0, 5.0), order)
    t = _tech_with_latchup(a, b)
    monkeypatch.setattr(tech, "load", lambda *args: t)
    gap = library.spacing()
    need = t.to_dbu(30.0) + t.row_height
    assert gap % t.site_width == 0
    assert need <= gap < need + t.site_width


def _gds(path: Path, cell: str, w_um: float, h_um: float) -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell)
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, round(w_um * 1000), round(h_um * 1000)))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("order", ORDERS)
def test_library_next_row_clears_tallest_layout(order, tmp_path, monkeypatch):
    """A new grid row starts one gap above the TALLEST layout of the row before (tall first
    or second in the row): measured from a shorter one, the next row would come within the
    latch-up reach of, or overlap, the tall layout."""
    monkeypatch.setattr(library, "COLUMNS", 2)
    Entry = library.Entry
    tall = Entry("tall", _gds(tmp_path / "tall.gds", "tall", 2.0, 40.0), "tall", drc=True)
    short = Entry("short", _gds(tmp_path / "short.gds", "short", 3.0, 3.78), "short", drc=True)
    nxt = Entry("next", _gds(tmp_path / "next.gds", "next", 2.0, 3.78), "next", drc=True)
    first = _ordered((tall, short), order)
    lib = library.build_library([*first, nxt], tmp_path / "lib")
    gap = library.spacing()
    boxes = lib.boxes
    assert boxes["tall"].height() == 40000
    row_top = max(boxes["tall"].top, boxes["short"].top)
    assert boxes["next"].bottom - row_top >= gap
    left, right = (boxes[e.name] for e in first)
    assert right.left - left.right >= gap
    # every pair of layouts at least `gap` apart in x or in y
    names = list(boxes)
    for i, m in enumerate(names):
        for n in names[i + 1:]:
            bm, bn = boxes[m], boxes[n]
            dx = max(bn.left - bm.right, bm.left - bn.right)
            dy = max(bn.bottom - bm.top, bm.bottom - bn.top)
            assert max(dx, dy) >= gap, (m, n, dx, dy)


@pytest.mark.parametrize("order", ORDERS)
def test_library_owner_is_longest_matching_name(order):
    """A top-level net '<name>_<pin>' belongs to the LONGEST layout name it starts with: the
    damaged copy 'sw_mux2_cm_2__m1_space' must not hand its findings to 'sw_mux2_cm_2'."""
    names = list(_ordered(("sw_mux2_cm_2__m1_space", "sw_mux2_cm_2"), order))
    assert library._owner("sw_mux2_cm_2__m1_space_A0", names) == "sw_mux2_cm_2__m1_space"
    assert library._owner("sw_mux2_cm_2_A0", names) == "sw_mux2_cm_2"
    assert library._owner("sw_einvn_cm_1_A", names) is None


# ---------------------------------------------------------------- verify/lvs.py

def _mos_pair(w_layout, w_schematic):
    nl = kdb.Netlist()
    dc = kdb.DeviceClassMOS4Transistor()
    dc.name = "sg13_lv_nmos"
    nl.add(dc)
    c = kdb.Circuit()
    c.name = "C"
    nl.add(c)
    a, b = c.create_device(dc, "a"), c.create_device(dc, "b")
    for d, w in ((a, w_layout), (b, w_schematic)):
        d.set_parameter("W", w)
        d.set_parameter("L", 0.13)
    return nl, a, b


@pytest.mark.parametrize("order", ORDERS)
def test_lvs_parameter_tolerance_is_relative_to_larger(order):
    """Two widths are equal within 1e-9 of the LARGER magnitude (floor 1): 12.5 um against
    12.5 um + 5e-9 (a round-off of summed fingers) is not named as a difference, whichever
    side is larger; a real step of 5 nm is named, W with both values."""
    nl, a, b = _mos_pair(*_ordered((12.5 * (1 + 4e-10), 12.5), order))
    assert lvs._parameter_difference(a, b) == "parameters differ"
    nl, a, b = _mos_pair(*_ordered((12.505, 12.5), order))
    x, y = _ordered(("12.505", "12.5"), order)
    assert lvs._parameter_difference(a, b) == f"W {x} (layout) vs {y} (schematic)"


# ---------------------------------------------------------------- verify/novelty.py

def _cell_shapes(ly, cell, t, extra_um=0.0):
    """A row-high cell 4.8 um wide, symmetric (its mirror image is itself): a boundary, one
    Activ box and, if extra_um, a centred extra Metal1 square of that side."""
    w, h = t.to_dbu(4.8), t.row_height
    cell.shapes(ly.layer(*t.layer("prBoundary", "boundary"))).insert(kdb.Box(0, 0, w, h))
    cell.shapes(ly.layer(*t.layer("Activ"))).insert(kdb.Box(t.to_dbu(1.0), t.to_dbu(0.5), w - t.to_dbu(1.0), t.to_dbu(1.5)))
    if extra_um:
        s = t.to_dbu(extra_um)
        cell.shapes(ly.layer(*t.layer("Metal1"))).insert(kdb.Box(w // 2 - s // 2, t.to_dbu(2.0), w // 2 + s // 2,
                                                                  t.to_dbu(2.0) + s))


@pytest.mark.parametrize("order", ORDERS)
def test_novelty_reports_smallest_xor_area(order, tmp_path, monkeypatch):
    """The novelty report's XOR area is the SMALLEST over the kit cells compared (how near our
    cell comes to a kit cell): against kit cells differing by 4 um2 and by 1 um2 of Metal1,
    in either order in the kit GDS, it is 1 um2."""
    t = tech.load()
    kit_root = tmp_path / "kit"
    gds_dir = kit_root / "libs.ref" / "sg13g2_stdcell" / "gds"
    gds_dir.mkdir(parents=True)
    kit = kdb.Layout()
    kit.dbu = 1.0 / t.dbu
    for name, side in _ordered((("kit_far", 2.0), ("kit_near", 1.0)), order):
        _cell_shapes(kit, kit.create_cell(name), t, side)
    kit.write(str(gds_dir / "sg13g2_stdcell.gds"))
    ours = kdb.Layout()
    ours.dbu = 1.0 / t.dbu
    _cell_shapes(ours, ours.create_cell("sw_test_1"), t)
    ours.write(str(tmp_path / "ours.gds"))
    monkeypatch.setattr(novelty, "kit_root", lambda: kit_root)
    r = novelty.check("sw_test_1", tmp_path / "ours.gds")
    assert r.compared == ["kit_far", "kit_near"]
    assert r.novel
    assert r.min_xor_area_um2 == pytest.approx(1.0)


# ---------------------------------------------------------------- flow/block.py

def _hand_block(nets):
    """A Block with wires carrying the given numbers of loads, in the given order (each load
    one kit buffer input)."""
    b = block.Block("t", [], [])
    for net, k in nets:
        b.wire(net)
        for i in range(k):
            b.add("sg13g2_buf_1", f"u_{net}_{i}", A=net, X=f"{net}_o{i}")
    return b


@pytest.mark.parametrize("order", ORDERS)
def test_block_fanout_refuses_most_loaded_net(order):
    """The block is refused when its MOST-loaded wire is over the spec's max fanout (3 here),
    whether that wire comes first or last, and the message names it; a block whose wires
    are all within the limit passes."""
    nets = _ordered((("hub", 5), ("leaf", 1)), order)
    with pytest.raises(FlowError, match=r"block net hub has 5 loads \(the spec's max fanout is 3\)"):
        block.check_fanout(_hand_block(nets), 3)
    block.check_fanout(_hand_block(nets), 5)
    block.check_fanout(_hand_block(_ordered((("hub", 3), ("leaf", 1)), order)), 3)


def test_block_make_block_refuses_over_fanout(monkeypatch):
    """make_block applies the check: with the spec's max fanout one under the block's most
    loaded wire (but not under its least loaded) the release block is refused."""
    b = block.make_block()
    loads = sorted(k for n, k in b.loads.items() if n in b.wires)
    assert loads[0] < loads[-1]
    spec = dataclasses.replace(specmod.load(), max_fanout=loads[-1] - 1)
    monkeypatch.setattr(block.specmod, "load", lambda *a: spec)
    with pytest.raises(FlowError, match=rf"has {loads[-1]} loads"):
        block.make_block()


# ---------------------------------------------------------------- flow/checks.py

@pytest.mark.parametrize("lines_order", ("max_line_first", "min_line_first"))
@pytest.mark.parametrize("order", ORDERS)
def test_parse_sta_setup_and_hold(order, lines_order, tmp_path):
    """WNS is read from 'worst slack max' (setup) and WHS from 'worst slack min' (hold), with
    either the larger, and either line, first."""
    setup, hold = _ordered((0.75, 0.25), order)
    lines = [f"worst slack max {setup}", f"worst slack min {hold}"]
    if lines_order == "min_line_first":
        lines.reverse()
    r = checks.parse_sta("typ", "\n".join(["SW_UNLINKED 0 ", *lines, "tns max 0.0", ""]), tmp_path / "log", False)
    assert (r.wns, r.whs) == (setup, hold)


# ---------------------------------------------------------------- flow/sta.tcl

STA_VERILOG = """module t (clk, a0, a1, s, y);
  input clk, a0, a1, s;
  output y;
  sw_mux2_cm_1 u_mux (.A0(a0), .A1(a1), .S(s), .X(y));
endmodule
"""
PERIOD, OUT_DELAY, LATE, EARLY, SEL = 10.0, 1.0, 5.0, 2.0, 0.5


@pytest.mark.parametrize("order", ORDERS)
def test_sta_instance_slack_is_worst_setup_path(order, tmp_path):
    """OpenSTA's per-instance slack of one of our cells is the WORST (least) SETUP slack of the
    paths through its pins. One mux between ports (period 10 ns, output delay 1 ns): data
    inputs arriving at 5 ns (late) and 2 ns (early), in either order on A0/A1, select at
    0.5 ns. Setup slack through the late input is 10 - 1 - 5 - d (d, the cell's delay, under
    0.5 ns here), through the early one about 3 ns more, through S more again; the least hold
    slack (through S) is 1.5 + d. Only the late input's setup slack lies in (3.5, 4)."""
    d0, d1 = _ordered((LATE, EARLY), order)
    sdc = "\n".join([f"create_clock -name clk -period {PERIOD} [get_ports clk]",
                     f"set_input_delay {d0} -clock clk [get_ports a0]",
                     f"set_input_delay {d1} -clock clk [get_ports a1]",
                     f"set_input_delay {SEL} -clock clk [get_ports s]",
                     f"set_output_delay {OUT_DELAY} -clock clk [get_ports y]", ""])
    (tmp_path / "t.v").write_text(STA_VERILOG)
    (tmp_path / "t.sdc").write_text(sdc)
    corner = specmod.load().corners["typ"]
    r = checks.run_sta(corner, tmp_path / "t.v", tmp_path / "t.sdc", None, "t", ["u_mux"], tmp_path)
    assert r.unlinked == [] and r.untimed == []
    slack = r.ours["u_mux"]["slack"]
    worst_setup = PERIOD - OUT_DELAY - LATE
    assert worst_setup - 0.5 < slack < worst_setup, \
        re.findall(r"^(?:SW_OURS|worst slack).*$", r.log.read_text(), re.M)
