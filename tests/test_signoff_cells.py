"""The sign-off report (see conftest.signoff), asserted per cell and per check: kit DRC 0,
kit LVS match against the Hdl21 netlist, the schematic works over every input vector, the
Magic extraction has the schematic's devices and pins and agrees with the library Verilog
at tt and ss, no cell equals a kit cell, the Liberty entries agree with the independent re-simulation (on the
schematic; the extracted error is reported); the abutment array is DRC-clean and the views regenerate byte-equal."""
from pathlib import Path

import pytest

from sel_weave.cells import RELEASE, describe
from sel_weave.signoff import LIBS, VIEW_FILES, view_differences
from sel_weave.verify.pex import load_summary


def _cell(signoff, name):
    r = signoff.cells[name]
    assert not r.error, r.error
    return r


@pytest.mark.parametrize("name", RELEASE)
def test_drc_clean(signoff, name):
    r = _cell(signoff, name)
    assert r.drc == 0, f"{name}: {r.drc_rules}"


@pytest.mark.parametrize("name", RELEASE)
def test_lvs_match(signoff, name):
    r = _cell(signoff, name)
    assert r.lvs, r.lvs_detail


@pytest.mark.parametrize("name", RELEASE)
def test_schematic_function(signoff, name):
    r = _cell(signoff, name)
    assert r.function, r.function_detail


@pytest.mark.parametrize("name", RELEASE)
def test_extraction_has_the_schematic_devices(signoff, name):
    r = _cell(signoff, name)
    s = load_summary(r.netlist)
    circuit = describe(name).circuit
    assert sum(s.devices.values()) == sum(d.ng for d in circuit.devices)
    assert set(circuit.pins) <= set(s.ports)
    assert s.total_cap_ff > 0 and all(p in s.net_caps_ff for p in circuit.pins)


@pytest.mark.parametrize("name", RELEASE)
def test_extracted_matches_verilog_tt_and_ss(signoff, name):
    r = _cell(signoff, name)
    assert r.pex_tt and r.pex_ss, r.pex_detail


@pytest.mark.parametrize("name", RELEASE)
def test_not_a_kit_cell(signoff, name):
    r = _cell(signoff, name)
    assert r.novel, f"{name} equals kit cell(s) {r.equal_to}"


@pytest.mark.parametrize("name", RELEASE)
def test_liberty_agrees_with_the_independent_bench(signoff, name):
    """The cell's entries in both committed Liberty files (every entry type, sampled table
    points) agree with the independent re-simulation on its fresh Magic extraction."""
    r = _cell(signoff, name)
    assert r.liberty_entries > 100, r.error
    assert not r.liberty_failures, "\n".join(r.liberty_failures[:20])


PER_CELL_SEED = 1729      # fixed: CI compares the same two cells every run


def per_cell_sample():
    """The two cells whose library verdicts are checked against per-cell runs."""
    import random
    return sorted(random.Random(f"{PER_CELL_SEED}:per-cell").sample(list(RELEASE), 2))


def test_library_verdicts_equal_the_per_cell_runs(signoff):
    """The sign-off's kit DRC and LVS verdicts come from ONE run over the whole library
    (verify.library). On two cells drawn by the fixed seed they equal the per-cell runs, made
    as the sign-off made them before: the cell alone as top, the kit DRC as run_drc.py runs by
    default, the kit LVS flat: DRC count per rule, LVS verdict and detail."""
    from pathlib import Path
    from sel_weave.verify.drc import run_drc
    from sel_weave.verify.lvs import run_lvs
    root = Path(signoff.paths["json"]).parent
    assert signoff.kit["drc_layouts"] == len(RELEASE) + 1 and signoff.kit["lvs_layouts"] == len(RELEASE)
    for name in per_cell_sample():
        gds, cdl = root / "gds" / f"{name}.gds", root / "netlist" / f"{name}.cdl"
        d = run_drc(gds, name, root / "per_cell" / "drc" / name)
        lv = run_lvs(gds, cdl, name, root / "per_cell" / "lvs" / name)
        r = _cell(signoff, name)
        assert (d.errors, d.by_rule) == (r.drc, r.drc_rules), (name, d.summary(), r.drc_rules)
        assert (lv.match, lv.detail) == (r.lvs, r.lvs_detail), (name, lv.detail, r.lvs_detail)


def published_widths():
    """{cell: sites} from the README's cell table (the figures a user reads)."""
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "README.md").read_text()
    out = {}
    for func, style, *drives in re.findall(r"^\| (mux2i?|einvn?)\b[^|]*\| (\w+) \| (\d+)[^|]*\| (\d+) \| (\d+) \|$",
                                           text, re.M):
        for drive, sites in zip((1, 2, 4), drives):
            out[f"sw_{func}_{style}_{drive}"] = int(sites)
    return out


def test_width_on_sites(signoff):
    """Every cell is exactly as wide as the README says, and the Liberty area of both corners
    is that width times the site (0.48 x 3.78 um)."""
    from sel_weave.views.libread import parse_file
    table = published_widths()
    assert sorted(table) == sorted(RELEASE), sorted(set(table) ^ set(RELEASE))
    wrong = {n: (r.sites, table[n]) for n, r in signoff.cells.items() if r.sites != table[n]}
    assert not wrong, f"built sites != README sites: {wrong}"
    for lib in sorted(LIBS.glob("sel_weave_*.lib")):
        parsed = parse_file(lib)
        for name in RELEASE:
            area = float(parsed.group("cell", name).attr("area"))
            assert area == pytest.approx(table[name] * 0.48 * 3.78, abs=1e-6), (lib.name, name, area)


def test_width_table_reader():
    t = published_widths()
    assert t["sw_mux2i_cm_1"] == 7 and t["sw_einv_tg_4"] == 14 and len(t) == 24


def test_abutment_array_drc_clean(signoff):
    assert signoff.library["abutment_drc"] == 0, signoff.library["abutment_rules"]
    assert signoff.library["abutment_boundaries"] == [], signoff.library["abutment_boundaries"]


def test_views_regenerate_byte_equal(signoff):
    lib = signoff.library
    assert lib["lef_equal"] and lib["verilog_equal"], lib["view_differences"]
    assert lib["lef_problems"] == {}


def test_specify_delays_judged(signoff):
    """The sign-off judges the committed Verilog's specify delays against the Liberty at the
    spec's point (sel_weave.verify.specify; its cases in tests/test_specify.py): every path,
    none off."""
    lib = signoff.library
    assert lib["specify_paths"] == 120 and lib["specify_failures"] == [], lib["specify_failures"][:5]
    text = Path(signoff.paths["md"]).read_text()
    assert "Verilog specify delays against the Liberty at the point of sel_weave/views/specify.yaml " \
           "(sel_weave.verify.specify): 120 paths judged, 0 failures." in text


def test_footprints_judged(signoff):
    """The sign-off judges the committed Liberty files' footprints against the cells' pins and
    functions, the kit's Liberty beside ours in each corner (sel_weave.verify.footprint; its
    cases in tests/test_footprint.py): 24 cells under 4 footprints, nothing found."""
    lib = signoff.library
    assert lib["footprint_cells"] == 24 and lib["footprint_failures"] == [], lib["footprint_failures"][:5]
    text = Path(signoff.paths["md"]).read_text()
    assert "Cell footprints against the cells' pins and functions, every corner with the kit's " \
           "Liberty beside ours (sel_weave.verify.footprint): 24 cells under 4 footprints " \
           "(sw_einv, sw_einvn, sw_mux2, sw_mux2i), 0 failures." in text


@pytest.mark.parametrize("key, value", [("specify_failures", ["one path off"]), ("specify_paths", 0),
                                        ("footprint_failures", ["one cell"]), ("footprint_cells", 0),
                                        ("antenna_failures", ["one pin"]), ("antenna_statements", 0)])
def test_library_term_fails_the_signoff(signoff, key, value):
    """Each term of the library checks' verdict alone, on a copy of the sign-off's result: a
    failure, or nothing judged, fails the sign-off; the copy unchanged passes as the run did."""
    import copy
    s = copy.copy(signoff)
    s.library = dict(signoff.library)
    assert s.ok == signoff.ok
    s.library[key] = value
    assert not s.ok


@pytest.mark.parametrize("kind", sorted(VIEW_FILES))
def test_one_byte_changed_view_is_caught(signoff, kind):
    """Just past the byte-equality gate: the committed views copied into build/ with ONE byte
    of one of them changed; the sign-off's freshly regenerated views are compared with the
    copy by the gate's own function: that view differs (at that byte), the other does not,
    and against the undamaged committed views nothing differs."""
    from pathlib import Path
    from sel_weave.fileio import change_one_byte
    root = Path(signoff.paths["json"]).parent
    fresh = {k: root / "views" / name for k, name in VIEW_FILES.items()}
    damaged = root / "just_past" / f"one_byte_{kind}"
    for k, name in VIEW_FILES.items():
        damaged.mkdir(parents=True, exist_ok=True)
        (damaged / name).write_bytes((LIBS / name).read_bytes())
    what = change_one_byte(LIBS / VIEW_FILES[kind], damaged / VIEW_FILES[kind])
    assert view_differences(fresh) == {k: None for k in VIEW_FILES}
    diff = view_differences(fresh, damaged)
    assert diff[kind] is not None and what.split(":")[0] in diff[kind], (what, diff)
    assert all(v is None for k, v in diff.items() if k != kind), diff


def test_report_written(signoff):
    from pathlib import Path
    text = Path(signoff.paths["md"]).read_text()
    assert f"{len(RELEASE)}/{len(RELEASE)} cells pass every CI check" in text, text.splitlines()[0]
    for name in RELEASE:
        assert f"| {name} |" in text
