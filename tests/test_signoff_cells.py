"""Each release cell: 0 kit-DRC errors, kit-LVS match against its Hdl21 netlist, and the
schematic works over every input vector. Plus the abutment array through the kit DRC."""
import pytest

from sel_weave.cells import RELEASE


@pytest.mark.parametrize("name", RELEASE)
def test_drc_clean(signoff, name):
    r = signoff[name]
    assert not r.error, r.error
    assert r.drc_errors == 0, f"{name}: {r.drc_rules}"


@pytest.mark.parametrize("name", RELEASE)
def test_lvs_match(signoff, name):
    r = signoff[name]
    assert not r.error, r.error
    assert r.lvs_match, r.lvs_detail


@pytest.mark.parametrize("name", RELEASE)
def test_schematic_function(signoff, name):
    r = signoff[name]
    assert not r.error, r.error
    assert r.functional, r.functional_detail


def test_width_on_sites(signoff):
    # Kit references: sg13g2_mux2_1 is 10 sites, sg13g2_einvn_2 is 9 sites.
    for name, r in signoff.items():
        assert 1 <= r.width_sites <= 16, (name, r.width_sites)


def test_abutment_array_drc_clean(signoff):
    from sel_weave.build import BUILD, build_cell
    from sel_weave.verify.abut import TOP, build_array
    from sel_weave.verify.drc import run_drc
    gds = build_array({n: build_cell(n).gds for n in RELEASE}, BUILD / "abut" / f"{TOP}.gds")
    res = run_drc(gds, TOP, BUILD / "drc" / TOP)
    assert res.errors == 0, res.by_rule
