"""The characterization benchmark's report (sel_weave/reports/bench_char.py) on made-up
measurements: ratios, sums, means and the 80-cell x 6-corner projection come out of the
right sides, corners and core counts."""
import pytest

from sel_weave.reports import bench_char as bc


def _sides():
    # before is slower than after on every cell; corners and cells unequal, in both orders
    cells = {"before": {("typ", "a"): (11.0, 10.0), ("typ", "b"): (31.0, 30.0),
                        ("slow", "a"): (21.0, 20.0), ("slow", "b"): (41.0, 40.0)},
             "after": {("typ", "a"): (6.0, 5.0), ("typ", "b"): (16.0, 15.0),
                       ("slow", "a"): (9.0, 8.0), ("slow", "b"): (21.0, 20.0)}}
    lib = {"before": {2: {"typ": (25.0, 40.0), "slow": (35.0, 60.0)}, 8: {"typ": (10.0, 48.0), "slow": (12.0, 72.0)}},
           "after": {2: {"typ": (12.0, 20.0), "slow": (16.0, 28.0)}, 8: {"typ": (5.0, 24.0), "slow": (6.0, 36.0)}}}
    return {s: {"cells": cells[s], "library": lib[s]} for s in ("before", "after")}


def test_report_rows_ratios_and_projection():
    text = bc.render(_sides(), ["typ", "slow"], ["a", "b"], [2, 8], 8, "")
    assert text.startswith(bc.SECTION)
    assert "| a | 10.0 | 5.0 | 20.0 | 8.0 | 2.00x | 2.50x |" in text
    assert "| b | 30.0 | 15.0 | 40.0 | 20.0 | 2.00x | 2.00x |" in text
    assert "| **all 2** | 40 | 20 | 60 | 28 | 2.00x | 2.14x |" in text
    assert "| before | slow | 30.0 | 31.0 |" in text and "| after | typ | 10.0 | 11.0 |" in text
    assert "| after | slow | 8 | 6 | 36 | 0.75 |" in text
    # the library runs scaled by 80/2 cells x 6/2 corners = 120: before on 2 cores, CPU
    # (40 + 60) x 120 = 12000, wall (25 + 35) x 120 / 60 = 120 min; after on 8 cores, CPU
    # (24 + 36) x 120 = 7200, wall (5 + 6) x 120 / 60 = 22 min
    assert "| before | 2 | 12000 | 120 |" in text
    assert "| after | 8 | 7200 | 22 |" in text


def test_report_is_not_symmetric_in_its_sides():
    """Swapping before and after swaps the ratios: the report does not sort or take extremes."""
    s = _sides()
    swapped = {"before": s["after"], "after": s["before"]}
    text = bc.render(swapped, ["typ", "slow"], ["a", "b"], [2, 8], 8, "")
    assert "| a | 5.0 | 10.0 | 8.0 | 20.0 | 0.50x | 0.40x |" in text


def test_section_replaced_rest_kept(tmp_path, monkeypatch):
    out = tmp_path / "time.md"
    out.write_text("# Characterization time\n\nhand-written\n\n" + bc.SECTION + "\n\nold table\n\n## Later\n\nkept\n")
    monkeypatch.setattr(bc, "per_cell", lambda tree, corners, cells, parallel, scratch:
                        {(c, n): (1.0, 2.0) for c in corners for n in cells})
    monkeypatch.setattr(bc, "library", lambda tree, corners, cells, cores, scratch: {c: (1.0, 2.0) for c in corners})
    assert bc.main(["--cells", "sw_mux2_cm_1", "--corners", "typ", "--cores", "2", "--out", str(out)]) == 0
    text = out.read_text()
    assert "hand-written" in text and "old table" not in text and text.endswith("## Later\n\nkept\n")
    assert "| sw_mux2_cm_1 | 2.0 |" in text


def test_bad_before_tree_is_one_line(tmp_path, capsys):
    assert bc.main(["--before", str(tmp_path), "--out", str(tmp_path / "x.md")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "is not a checkout of sel-weave" in err[0]
    assert not (tmp_path / "x.md").exists()


@pytest.mark.parametrize("cores", [10 ** 6])
def test_more_cores_than_the_machine_refused(cores, tmp_path):
    with pytest.raises(bc.BenchError, match="cores asked"):
        bc.library(tmp_path, ["typ"], ["a"], cores, tmp_path)
