"""One bench cell per cell, whichever check re-simulates it (issue 56).

The sign-off, the figures check and the damage runs each re-simulate cells with
sel_weave.verify.resim; the bench's settle windows are divided by the cell's drive. Every one of
them builds its resim.Cell through resim.logic_cell (ours: resim.described, the description's
logic and drive), and simulations made for one bench cell stand in for another's only under the
same resim.bench_key (the netlist's bytes and every other field, the drive too).

Checked here, without a simulation: the figures check and the sign-off build equal bench cells
for every cell of the release (drives 1, 2 and 4) on the same netlist; a kit cell's drive is the
number its name ends in; the bench key, the figures' simulation cache key and its reuse of the
sign-off's simulations each tell two drives apart, either way round; and deliberate test bugs
applied to a copy of the tree (the figures check building the bench cell without the drive; the
reuse comparing the netlist's bytes alone; the cache key leaving the drive out) each make this
file fail.
"""
from dataclasses import replace
from pathlib import Path

import pytest

import minmax
from sel_weave.cells import RELEASE, describe
from sel_weave.verify import figures as F
from sel_weave.verify import resim as R

REPO = Path(__file__).resolve().parents[1]
WORK = REPO / "build" / "bench_cell"


def _netlist(tmp: Path, cell: R.Cell, tag: str = "") -> Path:
    """A flat netlist with the cell's .subckt (its pins in a fixed order, one transistor)."""
    p = tmp / f"{cell.name}{tag}.spice"
    pins = " ".join(cell.inputs + cell.outputs + ("VDD", "VSS"))
    p.write_text(f"* {tag}\n.subckt {cell.name} {pins}\n"
                 f"XM1 {cell.outputs[0]} {cell.inputs[0]} VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n")
    return p


def test_release_holds_unequal_drives():
    assert {describe(n).drive for n in RELEASE} == {1, 2, 4}


@pytest.mark.parametrize("name", RELEASE)
def test_figures_and_signoff_build_the_same_bench_cell(tmp_path, monkeypatch, name):
    """The figures check's bench cell (figures.bench_cell) is the sign-off's
    (resim.cell_from_description) on the same netlist: equal in every field, the drive the
    description's."""
    net = _netlist(tmp_path, F.logic(name))
    monkeypatch.setattr(F, "netlist", lambda kind, n: net)
    ours = F.bench_cell("extracted", name)
    signoff = R.cell_from_description(name, net)
    assert ours == signoff
    assert ours.drive == describe(name).drive
    assert R.bench_key(ours) == R.bench_key(signoff)
    assert ours.ports == tuple(signoff.inputs + signoff.outputs + ("VDD", "VSS"))


@pytest.mark.parametrize("name, drive", [("sg13g2_mux2_1", 1), ("sg13g2_mux2_2", 2), ("sg13g2_einvn_2", 2),
                                         ("sg13g2_ebufn_2", 2), ("sg13g2_einvn_8", 8)])
def test_kit_cell_drive_from_its_name(name, drive):
    assert F.logic(name).drive == drive


def test_kit_cell_without_a_drive_in_its_name():
    with pytest.raises(F.FigureError, match="no drive"):
        F.logic("sg13g2_mux2_x")


@pytest.mark.parametrize("drive", [0, -1, 1.5, True, "2"])
def test_logic_cell_refuses_a_drive_that_is_not_a_whole_number(drive):
    with pytest.raises(R.ResimError, match="drive"):
        R.logic_cell("x", ("A",), ("X",), lambda v: {"X": v["A"]}, drive)


def test_settle_window_follows_the_drive():
    """What the drive changes: a drive-n output edge's settle window is the drive-1's / n."""
    sem = F.semantics("typ")
    r = R.Request("sw_einv_cm_1", "comb", "A", "Z", (("TE", 1),), 100e-12, 50e-15)
    w = {d: R._plan(replace(F.logic("sw_einv_cm_1"), drive=d), sem, r, 1.0).settle for d in (1, 2, 4)}
    per_f = (w[1] - R.SETTLE_BASE)
    assert w[2] - R.SETTLE_BASE == pytest.approx(per_f / 2) and w[4] - R.SETTLE_BASE == pytest.approx(per_f / 4)


@pytest.mark.parametrize("a, b", [(1, 2), (2, 1), (4, 1), (1, 4)])
def test_bench_key_cache_key_and_reuse_tell_drives_apart(tmp_path, a, b):
    """A reuse made for drive `a` is refused for drive `b`, and the other way (both orders);
    the same netlist's bytes at another path, same drive, is accepted."""
    base = F.logic("sw_einvn_cm_4")
    net = _netlist(tmp_path, base)
    same = tmp_path / "copy.spice"
    same.write_bytes(net.read_bytes())
    ca = replace(R.with_netlist(base, net), drive=a)
    cb = replace(R.with_netlist(base, net), drive=b)
    cs = replace(R.with_netlist(base, same), drive=a)
    assert R.bench_key(ca) != R.bench_key(cb)
    assert R.bench_key(ca) == R.bench_key(cs)
    sem = F.semantics("typ")
    reqs = [R.Request(base.name, "leak", "", "", ())]
    assert F._cache_key(ca, sem, reqs) != F._cache_key(cb, sem, reqs)
    assert F._cache_key(ca, sem, reqs) == F._cache_key(cs, sem, reqs)
    sims = {("typ", reqs[0]): {"leakage": 1.0}}
    assert F._reusable({base.name: (ca, sims)}, cb) == {}
    assert F._reusable({base.name: (ca, sims)}, cs) == sims


def test_bench_key_follows_the_netlist_bytes(tmp_path):
    base = F.logic("sw_mux2_tg_2")
    a = R.with_netlist(base, _netlist(tmp_path, base, "a"))
    b = R.with_netlist(base, _netlist(tmp_path, base, "b"))
    assert R.bench_key(a) != R.bench_key(b)


def test_damage_runs_share_simulations_only_for_the_same_bench_cell(tmp_path):
    from sel_weave.verify.damage import Shared
    base = R.with_netlist(F.logic("sw_einv_cm_2"), _netlist(tmp_path, F.logic("sw_einv_cm_2")))
    sh = Shared()
    sh.seed({base.name: (base, {("typ", "r"): {"delay": 1.0}})})
    assert sh.simulations(base)[1] == {("typ", "r"): {"delay": 1.0}}
    assert sh.simulations(replace(base, drive=1))[1] == {}


# ------------------------------------------------------------------------ deliberate test bugs
# Each is a transformation a test applies to a COPY of the tree, never to the product.
BUGS = [
    ("the figures check builds its bench cell without the drive", "sel_weave/verify/figures.py",
     "            _LOGIC[name] = R.described(name)\n",
     "            # DELIBERATE TEST BUG (tests/test_bench_cell.py, on a copy): the drive left at 1\n"
     "            _LOGIC[name] = __import__(\"dataclasses\").replace(R.described(name), drive=1)\n"),
    ("the reuse compares the netlist's bytes alone", "sel_weave/verify/figures.py",
     "    return dict(sims) if R.bench_key(other) == R.bench_key(cell) else {}\n",
     "    # DELIBERATE TEST BUG (tests/test_bench_cell.py, on a copy): the netlist's bytes alone\n"
     "    return dict(sims) if Path(other.netlist).read_bytes() == Path(cell.netlist).read_bytes() else {}\n"),
    ("the bench key leaves the drive out", "sel_weave/verify/resim.py",
     "    h.update(repr(tuple((f.name, getattr(cell, f.name)) for f in fields(cell) if f.name != \"netlist\")).encode())\n",
     "    # DELIBERATE TEST BUG (tests/test_bench_cell.py, on a copy): the drive left out\n"
     "    h.update(repr(tuple((f.name, getattr(cell, f.name)) for f in fields(cell) if f.name not in (\"netlist\", \"drive\"))).encode())\n"),
]


def _run_copy(tag: str, path: str = None, old: str = None, new: str = None):
    copy = minmax.copy_tree(WORK / tag)
    if path:
        f = copy / path
        src = f.read_text()
        assert src.count(old) == 1, (path, old)
        f.write_text(src.replace(old, new))
    return minmax.run_tests(copy, ["tests/test_bench_cell.py", "-k", "not on_a_copy"])


def test_without_a_bug_on_a_copy_passes():
    r = _run_copy("clean")
    assert r.returncode == 0, (r.stdout[-2000:], r.stderr[-2000:])


@pytest.mark.parametrize("name, path, old, new", BUGS, ids=[b[0][:40] for b in BUGS])
def test_deliberate_bug_on_a_copy_is_caught(name, path, old, new):
    r = _run_copy(name.replace(" ", "-")[:40], path, old, new)
    assert r.returncode == 1, (r.returncode, r.stdout[-2000:], r.stderr[-2000:])
    assert "failed" in r.stdout, r.stdout[-2000:]
