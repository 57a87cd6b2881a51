"""Datasheets (docs/datasheets) and the comparison report (docs/compare-release1.md) are
generated from the committed Liberty: they must be present for every release cell and agree
with what the generators give from today's libs/ (a stale page fails)."""
import re
from pathlib import Path

import pytest

from sel_weave.cells import RELEASE
from sel_weave.views import libread as L
from sel_weave.views.datasheet import LOADS_PF, SLEW_NS, page

REPO = Path(__file__).resolve().parents[1]
SHEETS = REPO / "docs" / "datasheets"
TYP = REPO / "libs" / "sel_weave_typ_1p20V_25C.lib"
KIT_TYP = Path("/opt/pdk") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.mark.parametrize("name", RELEASE)
def test_datasheet_is_current(name):
    md = SHEETS / f"{name}.md"
    assert md.is_file(), f"{md} is missing: make views"
    assert md.read_text() == page(name, TYP, f"img/{name}.png"), f"{md} is stale: sel-weave datasheets"
    png = SHEETS / "img" / f"{name}.png"
    assert png.is_file() and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", png


def test_datasheet_numbers_come_from_the_liberty():
    """A table entry on the page is the Liberty's own entry at a point of its grid (not typed
    in, not interpolated)."""
    name = "sw_mux2_cm_1"
    text = (SHEETS / f"{name}.md").read_text()
    lib = L.parse_file(TYP)
    cell = lib.one("cell", name)
    cap = float(cell.one("pin", "S").attr("capacitance")) * 1000
    assert f"| S | {cap:.2f} |" in text
    row = next(l for l in text.splitlines() if l.startswith("| A0->X |  | combinational |"))
    g = [t for t in L.timings(cell, "X", "A0") if t.attr("when") is None][0]
    t = L.table(lib, g.one("cell_rise"))
    assert SLEW_NS in t.index_1 and LOADS_PF[1] in t.index_2
    rise = L.values(g.one("cell_rise"))[t.index_1.index(SLEW_NS)][t.index_2.index(LOADS_PF[1])] * 1000
    assert f"{rise:.0f}" == re.split(r"\s*\|\s*", row)[5].split(" / ")[0]


def test_compare_report_reads_the_committed_liberty():
    """The report's rows for our extracted cells at typ are today's libs/ figures (ratios,
    which need the kit's cells on our bench, left out)."""
    from sel_weave.reports.compare import _row, figures
    report = (REPO / "docs" / "compare-release1.md").read_text()
    section = report.split("## Extracted netlists, typ", 1)[1].split("\n## ", 1)[0]
    rows = {l.split(" | ")[0][2:]: re.sub(r" \([0-9.]+x\)", "", l) for l in section.splitlines()
            if l.startswith("| ")}
    assert {"sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_einvn_2", "sg13g2_ebufn_2"} <= set(rows)
    lib = L.parse_file(TYP)
    for name in RELEASE:
        assert rows.get(name) == _row(figures(lib, name), None), f"{name}: stale report (make compare)"


def test_compare_figures_read_the_kit_liberty_faithfully():
    """The report's reader on the kit's own Liberty returns the kit's own table entries."""
    from sel_weave.reports.compare import figures
    assert KIT_TYP.is_file(), f"kit Liberty {KIT_TYP} is missing (set PDK_ROOT)"
    lib = L.parse_file(KIT_TYP)
    f = figures(lib, "sg13g2_einvn_2")
    cell = lib.one("cell", "sg13g2_einvn_2")
    assert f.area == float(cell.attr("area"))
    g = L.timings(cell, "Z", "A")[0]
    want = max(L.table(lib, g.one(k)).at(SLEW_NS, LOADS_PF[2]) for k in ("cell_rise", "cell_fall")) * 1000
    assert abs(f.data_delay[LOADS_PF[2]] - want) < 1e-9
