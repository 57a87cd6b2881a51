"""The library layout of the one-run sign-off (verify.library), without the kit: its two tops,
the gap between layouts, the LVS netlist, the attribution of markers and of the top's
findings, and its one-line refusals. The kit runs over it are the sign-off's
(tests/test_signoff_cells.py) and the fault suite's (tests/test_faults.py)."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from sel_weave import tech
from sel_weave.build import build_cell
from sel_weave.verify import library
from sel_weave.verify.abut import TOP, build_array
from sel_weave.verify.library import DRC_TOP, LVS_TOP, Entry, LibraryError

OUT = Path(__file__).resolve().parents[1] / "build" / "test_library"
CELLS = ("sw_mux2_cm_1", "sw_einvn_tg_1")


@pytest.fixture(scope="module")
def built():
    return {n: build_cell(n, OUT / "cells") for n in CELLS}


@pytest.fixture(scope="module")
def lib(built):
    arr = build_array({n: b.gds for n, b in built.items()}, OUT / "abut" / f"{TOP}.gds")
    entries = [Entry(n, b.gds, n, b.cdl) for n, b in built.items()]
    entries.append(Entry("sw_mux2_cm_1__copy", built["sw_mux2_cm_1"].gds, "sw_mux2_cm_1",
                         built["sw_mux2_cm_1"].cdl))
    entries.append(Entry(TOP, arr, TOP))
    return library.build_library(entries, OUT / "lib")


def _read(lib):
    ly = kdb.Layout()
    ly.read(str(lib.gds))
    return ly


def test_spacing_is_past_the_longest_rule_reach():
    t = tech.load()
    gap = library.spacing()
    assert gap > max(t.rule("LU.a"), t.rule("LU.b")) >= t.to_dbu(20.0)
    assert gap % t.site_width == 0


def test_tops_hold_every_layout_apart(lib):
    ly = _read(lib)
    drc, lvs = ly.cell(DRC_TOP), ly.cell(LVS_TOP)
    assert sorted(i.cell.name for i in drc.each_inst()) == sorted(e.name for e in lib.entries)
    assert sorted(i.cell.name for i in lvs.each_inst()) == sorted(e.name for e in lib.entries if e.cdl)
    boxes = {i.cell.name: i.bbox() for i in drc.each_inst()}
    assert boxes == lib.boxes
    gap = library.spacing()
    names = sorted(boxes)
    for a in names:
        for b in names:
            if a < b:
                A, B = boxes[a], boxes[b]
                dx = max(B.left - A.right, A.left - B.right)
                dy = max(B.bottom - A.top, A.bottom - B.top)
                assert max(dx, dy) >= gap, (a, b, dx, dy)
    # a copy is the same layout under its own name; the array's own cells got other names
    assert ly.cell("sw_mux2_cm_1__copy").bbox() == ly.cell("sw_mux2_cm_1").bbox()
    assert ly.cell("sw_mux2_cm_1$1") is not None


def test_lvs_top_labels_and_netlist(lib, built):
    """Each of a cell's labels is copied into the LVS top as '<name>_<pin>' (the substrate pin
    VSS shared) at the same place; the netlist has each subcircuit under the layout's name and
    one instance of each on those nets."""
    ly = _read(lib)
    t = tech.load()
    li = ly.layer(*t.layer("Metal1", "text"))
    top_labels = {s.text.string: (s.text.x, s.text.y) for s in ly.cell(LVS_TOP).shapes(li).each() if s.is_text()}
    for e in lib.entries:
        if e.cdl is None:
            continue
        tr = [i for i in ly.cell(LVS_TOP).each_inst() if i.cell.name == e.name][0].trans
        for s in ly.cell(e.name).shapes(li).each():
            if s.is_text() and s.text.string != "VSS":
                p = tr * kdb.Point(s.text.x, s.text.y)
                assert top_labels[f"{e.name}_{s.text.string}"] == (p.x, p.y)
    assert "VSS" in top_labels and not any(k.endswith("_VSS") for k in top_labels)
    text = lib.cdl.read_text()
    subckts = re.findall(r"^\.SUBCKT (\S+)", text, re.M)
    assert subckts == ["sw_mux2_cm_1", "sw_einvn_tg_1", "sw_mux2_cm_1__copy", LVS_TOP]
    assert "Xsw_mux2_cm_1__copy sw_mux2_cm_1__copy_X sw_mux2_cm_1__copy_A0 sw_mux2_cm_1__copy_A1 " \
           "sw_mux2_cm_1__copy_S sw_mux2_cm_1__copy_VDD VSS sw_mux2_cm_1__copy" in text


def _lyrdb(path: Path, values):
    items = "".join(f"<item><category>'M1.b'</category><cell>{DRC_TOP}</cell><values><value>{v}</value>"
                    f"</values></item>" for v in values)
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><items>{items}"
                    f"</items></report-database>")
    return path


def test_markers_go_to_the_layout_that_holds_them(tmp_path):
    boxes = {"a": kdb.Box(0, 0, 3000, 4000), "b": kdb.Box(27000, 0, 30000, 4000)}
    rep = _lyrdb(tmp_path / "r.lyrdb", [
        "edge-pair: (1,1;1,2)|(1.175,2;1.175,1)",          # in a
        "polygon: (27.5,0.5;27.5,1;28,1;28,0.5)",          # in b
        "edge-pair: (0,0;0,4)|(0.1,4;0.1,0)",              # in a, on its edge
        "edge-pair: (10,1;10,2)|(10.1,2;10.1,1)",          # in the gap: no layout's
        "edge-pair: (2.9,1;2.9,2)|(3.1,2;3.1,1)"])         # across a's edge: not inside a
    per, lost = library.attribute(rep, boxes)
    assert per == {"a": {"M1.b": 2}, "b": {"M1.b": 1}}
    assert len(lost) == 2 and all("in no layout" in x for x in lost), lost


def test_top_findings_go_to_the_layout_whose_net_they_name():
    names = ["sw_mux2_cm_1", "sw_mux2_cm_1__copy"]
    assert library._owner("sw_mux2_cm_1__copy_A0", names) == "sw_mux2_cm_1__copy"
    assert library._owner("SW_MUX2_CM_1_A1", names) == "sw_mux2_cm_1"
    assert library._owner("VSS", names) is None and library._owner("sw_mux2_cm_1", names) is None


def test_refusals(built, tmp_path):
    b = built["sw_mux2_cm_1"]
    with pytest.raises(LibraryError, match="used twice: sw_mux2_cm_1"):
        library.build_library([Entry("sw_mux2_cm_1", b.gds, "sw_mux2_cm_1"),
                               Entry("sw_mux2_cm_1", b.gds, "sw_mux2_cm_1")], tmp_path / "twice")
    with pytest.raises(LibraryError, match="has no cell nokit_cell"):
        library.build_library([Entry("x", b.gds, "nokit_cell")], tmp_path / "missing")
    two = tmp_path / "two.cdl"
    two.write_text(b.cdl.read_text() + "\n.SUBCKT other A\n.ENDS\n")
    with pytest.raises(LibraryError, match="expected the one subcircuit sw_mux2_cm_1, found sw_mux2_cm_1, other"):
        library.build_library([Entry("x", b.gds, "sw_mux2_cm_1", two)], tmp_path / "two")
    for sub in ("twice", "missing", "two"):     # nothing half-written
        assert not (tmp_path / sub / "sw_library.gds").exists()
