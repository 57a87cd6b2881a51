"""The sign-off report (see conftest.signoff), asserted per cell and per check: kit DRC 0,
kit LVS match against the Hdl21 netlist, the schematic works over every input vector, the
Magic extraction has the schematic's devices and pins and agrees with the library Verilog
at tt and ss, no cell equals a kit cell, one Liberty arc re-simulated within 10 % (on the
schematic; the extracted error is reported); the abutment array is DRC-clean and the views regenerate byte-equal."""
import pytest

from sel_weave.cells import RELEASE, describe
from sel_weave.signoff import ARC_TOLERANCE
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
def test_liberty_arc_resimulated(signoff, name):
    """One arc re-simulated on the cell's fresh Magic extraction lands within 10 % of the
    committed typ Liberty (characterized on such extractions)."""
    r = _cell(signoff, name)
    assert r.arc_error == r.arc_error, r.arc or r.error
    assert abs(r.arc_error) <= ARC_TOLERANCE, r.arc


def test_width_on_sites(signoff):
    # Kit references: sg13g2_mux2_1 is 10 sites, sg13g2_einvn_2 is 9 sites.
    for name, r in signoff.cells.items():
        assert 1 <= r.sites <= 16, (name, r.sites)


def test_abutment_array_drc_clean(signoff):
    assert signoff.library["abutment_drc"] == 0, signoff.library["abutment_rules"]


def test_views_regenerate_byte_equal(signoff):
    lib = signoff.library
    assert lib["lef_equal"] and lib["verilog_equal"]
    assert lib["lef_problems"] == {}


def test_report_written(signoff):
    from pathlib import Path
    text = Path(signoff.paths["md"]).read_text()
    assert f"/{len(RELEASE)} cells pass every CI check" in text
    for name in RELEASE:
        assert f"| {name} |" in text
