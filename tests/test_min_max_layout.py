"""Min against max in the layout: the compactor (sel_weave.compact.compactor) and the row
frame (sel_weave.compact.frame).

Every release cell is built from the tree under test into a scratch directory. Its LEF,
regenerated from those layouts, must equal the committed libs/sel_weave.lef byte for byte
(fast), and the kit DRC and kit LVS of the library must be clean (slow, so it comes last:
the harness stops at the first failure). A min/max of the compactor or the frame that
changes an extent, a clearance or a row limit moves a pin, an obstruction, an antenna area
or a cell's width, or breaks a rule or the netlist.

Where the release cells cannot show a swap (every cell takes the same branch, or the row
limit binds no release width), a unit test gives the function unequal inputs in both
orders: a column's edge clearance, a split gate's poly reaching a pad on any track, a pin
label in the larger of two pin rectangles, the row's width limits. `SITES` names each site
and the tests that must fail when its min and max are exchanged (tests/minmax.py).
"""
import copy
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import pytest

import minmax
from sel_weave import tech
from sel_weave.build import build_cell
from sel_weave.cells import RELEASE, describe
from sel_weave.cells.model import DescriptionError
from sel_weave.compact import frame
from sel_weave.compact.compactor import Column, Compactor, Shape
from sel_weave.fileio import first_difference
from sel_weave.sticks import Gate
from sel_weave.verify import library
from sel_weave.views.lef import write_library_lef

REPO = Path(__file__).resolve().parents[1]
LEF = REPO / "libs" / "sel_weave.lef"
HERE = "tests/test_min_max_layout.py"
COMPACTOR = "sel_weave/compact/compactor.py"
FRAME = "sel_weave/compact/frame.py"


def _t(*names):
    return tuple(f"{HERE}::{n}" for n in names)


LAYOUT = _t("test_release_lef_is_the_committed_lef", "test_release_is_kit_drc_and_lvs_clean")
EDGE = _t("test_edge_clearance_is_the_farthest_reach_of_any_shape_or_diffusion")

SITES = [
    minmax.Site(COMPACTOR, '2 * max(r("V1.c"), (self.m1_pad - self.via) // 2))', LAYOUT),
    minmax.Site(COMPACTOR, "n = max(1, (usable - self.cont) // pitch + 1)", LAYOUT),
    minmax.Site(COMPACTOR, "grow = max(0, self._min_area_side(w) - (y1 - y0))", LAYOUT),
    minmax.Site(COMPACTOR, "n_top = max(n_top, f.track(c.n_pad) + self.poly_pad // 2)",
                _t("test_split_gate_poly_reaches_its_pad_on_any_track")),
    minmax.Site(COMPACTOR, "p_bot = min(p_bot, f.track(c.p_pad) - self.poly_pad // 2)",
                _t("test_split_gate_poly_reaches_its_pad_on_any_track")),
    minmax.Site(COMPACTOR, "n_top = max(n_top, jogs[c.n] + self.L - self.L // 2)", LAYOUT),
    minmax.Site(COMPACTOR, "p_bot = min(p_bot, jogs[c.p] - self.L // 2)", LAYOUT),
    minmax.Site(COMPACTOR, "h = max(h, self._min_area_side(w))", LAYOUT),
    minmax.Site(COMPACTOR, "w = max(self.m1_pad, self._min_area_side(h))", LAYOUT),
    minmax.Site(COMPACTOR, "ygap = max(sa.box.bottom - sb.box.top, sb.box.bottom - sa.box.top)", LAYOUT),
    minmax.Site(COMPACTOR, "need = max(need, sa.box.right + s - sb.box.left)", LAYOUT),
    minmax.Site(COMPACTOR, 'need = max(need, half - s.box.left if side == "left" else s.box.right + half)',
                EDGE),
    minmax.Site(COMPACTOR, 'need = max(need, half - a[1] if side == "left" else a[2] + half)', EDGE + LAYOUT),
    minmax.Site(COMPACTOR, "x = max(x, xs[i] + self._required_gap(cols[i], col))", LAYOUT),
    # Both ends at once (the bridge then stops short of its outer columns), and each alone.
    minmax.Site(COMPACTOR, "xa, xb = min(xs_), max(xs_)", LAYOUT),
    minmax.Site(COMPACTOR, "xa, xb = min(xs_), max(xs_)", LAYOUT, swap=("min(xs_)", "max(xs_)")),
    minmax.Site(COMPACTOR, "xa, xb = min(xs_), max(xs_)", LAYOUT, swap=("max(xs_)", "min(xs_)")),
    minmax.Site(COMPACTOR, "biggest = max(boxes, key=lambda b: b.area())",
                _t("test_pin_label_sits_in_the_largest_pin_rectangle")),
    minmax.Site(FRAME, 'nbot = max(vss_tap_top + t.rule("Act.b")', LAYOUT),
    minmax.Site(FRAME, 'ptop = min(vdd_tap_bot - t.rule("Act.b")', LAYOUT),
    minmax.Site(FRAME, 'ntop_max = min(t.row("nwell")[0] - t.rule("NW.d")',
                _t("test_n_width_limit_is_the_tighter_of_nwell_and_psd")),
    minmax.Site(FRAME, 'pbot_min = max(t.row("nwell")[0] + t.rule("NW.c")',
                _t("test_p_width_limit_is_the_tighter_of_nwell_and_psd")),
    minmax.Site(FRAME, 'return max(t.rule("Cnt.e") + t.rule("Cnt.a") // 2,', LAYOUT),
]


# ----------------------------------------------------------------------------- unit tests
def both_orders(items):
    """The items as given and reversed."""
    items = list(items)
    return [items, items[::-1]]


@pytest.fixture(scope="module")
def comp():
    return Compactor(describe("sw_mux2_cm_1"))


def test_edge_clearance_is_the_farthest_reach_of_any_shape_or_diffusion(comp):
    """A column keeps from the cell edge the farthest reach of its shapes (each with half
    its layer's spacing) and of its diffusion (half Act.b): a Metal1 strap wider than the
    diffusion sets it, then a diffusion wider than the strap."""
    t = comp.t
    m1, act = t.snap_up(t.rule("M1.b") // 2), t.snap_up(t.rule("Act.b") // 2)
    strap = Shape("Metal1", kdb.Box(-400, 0, 300, 200), "a")
    cont = Shape("Cont", kdb.Box(-80, 20, 80, 180), "a")
    assert t.snap_up(t.rule("Cnt.b") // 2) + 80 < m1 + 300
    for shapes in both_orders([strap, cont]):
        for activ in ([], [("n", -100, 100)]):
            col = Column("c", list(shapes), list(activ))
            assert comp._edge_clearance(col, "left") == m1 + 400
            assert comp._edge_clearance(col, "right") == 300 + m1
        for activ in both_orders([("n", -100, 100), ("p", -900, 800)]):
            col = Column("c", list(shapes), activ)
            assert comp._edge_clearance(col, "left") == act + 900
            assert comp._edge_clearance(col, "right") == 800 + act


def _poly(col, net):
    reg = kdb.Region()
    for s in col.shapes:
        if s.layer == "GatPoly" and s.net == net:
            reg.insert(s.box)
    return reg.merged()


@pytest.mark.parametrize("track", ["lo", "mid", "hi"])
def test_split_gate_poly_reaches_its_pad_on_any_track(comp, track):
    """A split gate's N poly runs from its end cap below the N diffusion up to the far edge
    of its pad, and its P poly from the pad's far edge to the end cap above the P diffusion,
    each one piece, whichever track holds the pad."""
    f, r, pad = comp.f, comp.t.rule, comp.poly_pad
    y = f.track(track)
    n = _poly(comp._gate_column("GX", Gate("gn", "gp", n_pad=track)), "gn")
    assert n.count() == 1, (track, list(n.each()))
    assert (n.bbox().bottom, n.bbox().top) == (f.nbot - r("Gat.c"), y + pad - pad // 2)
    p = _poly(comp._gate_column("GX", Gate("gn", "gp", p_pad=track)), "gp")
    assert p.count() == 1, (track, list(p.each()))
    assert (p.bbox().bottom, p.bbox().top) == (y - pad // 2, f.ptop + r("Gat.c"))


def test_pin_label_sits_in_the_largest_pin_rectangle(comp, monkeypatch):
    """A pin whose Metal1 is two rectangles is labelled at the centre of the larger one,
    whether it is the first of the pin's rectangles (in their drawing order) or the second."""
    t = comp.t
    monkeypatch.setattr(comp, "pins", {"Z"})
    big, small = kdb.Box(1000, 1200, 1600, 2400), kdb.Box(2000, 1300, 2300, 1500)
    small2, big2 = kdb.Box(1000, 1200, 1300, 1400), kdb.Box(2000, 1300, 2600, 2500)
    for boxes, want in (((big, small), big), ((small2, big2), big2)):
        by_layer = defaultdict(lambda: defaultdict(kdb.Region))
        for b in boxes:
            by_layer["Metal1"]["Z"].insert(b)
        ly = comp._emit(by_layer, 4 * t.site_width)
        txt = ly.layer(*t.layer("Metal1", "text"))
        at = [(s.text.x, s.text.y) for s in ly.top_cell().shapes(txt).each()
              if s.is_text() and s.text.string == "Z"]
        assert at == [(want.center().x, want.center().y)]


def _with_rule(t, name, delta_dbu):
    """The kit's tech with one rule moved by delta (dbu)."""
    data = copy.deepcopy(t.data)
    data["rules"][name]["value"] = (t.rule(name) + delta_dbu) / t.dbu
    return tech.Tech(data)


def _fits(monkeypatch, t, wn, wp):
    monkeypatch.setattr(frame.techmod, "load", lambda *a: t)
    try:
        return frame.check_fit("sw_t", wn / t.dbu, wp / t.dbu)
    except DescriptionError:
        return None


@pytest.mark.parametrize("nw_d", [0, -300])
def test_n_width_limit_is_the_tighter_of_nwell_and_psd(monkeypatch, nw_d):
    """The N diffusion may reach up to the NWell less NW.d and to the PMOS pSD less pSD.d,
    whichever is lower: the NWell's in the kit, the pSD's with NW.d 0.3 um smaller. The
    widest N that ends there fits, one grid step more does not."""
    t = _with_rule(tech.load(), "NW.d", nw_d)
    nwell, psd = t.row("nwell")[0] - t.rule("NW.d"), t.row("psd_pmos")[0] - t.rule("pSD.d")
    top = nwell if nw_d == 0 else psd
    assert top == (nwell if nwell < psd else psd) and nwell != psd
    wp, g = t.to_dbu(0.15), t.to_dbu(t.data["grid"])
    wn = top - frame.make(0, 0, t).nbot
    f = _fits(monkeypatch, t, wn, wp)
    assert f is not None and f.ntop == top
    assert _fits(monkeypatch, t, wn + g, wp) is None


@pytest.mark.parametrize("nw_c", [0, -300])
def test_p_width_limit_is_the_tighter_of_nwell_and_psd(monkeypatch, nw_c):
    """The P diffusion may reach down to the NWell plus NW.c and to the PMOS pSD plus
    pSD.c, whichever is higher: the NWell's in the kit, the pSD's with NW.c 0.3 um smaller.
    The widest P that ends there fits, one grid step more does not."""
    t = _with_rule(tech.load(), "NW.c", nw_c)
    nwell, psd = t.row("nwell")[0] + t.rule("NW.c"), t.row("psd_pmos")[0] + t.rule("pSD.c")
    bottom = nwell if nw_c == 0 else psd
    assert bottom == (nwell if nwell > psd else psd) and nwell != psd
    wn, g = t.to_dbu(0.15), t.to_dbu(t.data["grid"])
    wp = frame.make(0, 0, t).ptop - bottom
    f = _fits(monkeypatch, t, wn, wp)
    assert f is not None and f.pbot == bottom
    assert _fits(monkeypatch, t, wn, wp + g) is None


# ----------------------------------------------------------------------------- layouts
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every release cell built from this tree, into a scratch directory."""
    out = tmp_path_factory.mktemp("layout")
    return {n: build_cell(n, out) for n in RELEASE}


def test_release_lef_is_the_committed_lef(built, tmp_path):
    """The library LEF written from the fresh layouts equals libs/sel_weave.lef byte for byte
    (as `sel_weave views` writes it and the sign-off compares it)."""
    fresh = write_library_lef(RELEASE, tmp_path / "sel_weave.lef", {n: b.gds for n, b in built.items()})
    diff = first_difference(fresh.read_bytes(), LEF.read_bytes())
    assert diff is None, f"the LEF of the fresh layouts differs from libs/sel_weave.lef at {diff}"


def test_release_is_kit_drc_and_lvs_clean(built, tmp_path):
    """One kit DRC and one kit LVS over all release layouts: no marker, every cell matched."""
    entries = [library.Entry(n, b.gds, n, b.cdl) for n, b in built.items()]
    run = library.check(entries, tmp_path / "library")
    assert sorted(run.drc.cells) == sorted(run.lvs.cells) == sorted(RELEASE)
    assert run.drc.ok, run.drc.unattributed
    assert {n: d.by_rule for n, d in run.drc.cells.items() if d.errors} == {}
    assert run.lvs.top_ok, run.lvs.top_detail
    assert {n: v.detail for n, v in run.lvs.cells.items() if not v.match} == {}
