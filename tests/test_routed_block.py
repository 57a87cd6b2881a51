"""The routed block: every release cell placed and routed among kit cells by ORFS
(ihp-sg13g2), then the kit's DRC, the kit's LVS (deep) and OpenSTA at typ and slow.

Slow (a few minutes on 8 cores): the flow runs once per module."""
import json

import pytest

from sel_weave.cells import RELEASE
from sel_weave.flow.block import enable_of, make_block

CORNERS = ("typ", "slow")


def enable_of_or_none(name):
    from sel_weave.cells import describe
    return enable_of(name) if describe(name).function.three_state else None


@pytest.fixture(scope="module")
def block(signoff):
    """The block of the session's sign-off run (build/signoff/flow)."""
    assert not signoff.block_error, signoff.block_error
    return signoff.block


def _kit_gate(master, ins):
    a = ins.get("A")
    b = ins.get("B")
    return {"sg13g2_inv_1": lambda: 1 - a, "sg13g2_buf_1": lambda: a,
            "sg13g2_nor2_1": lambda: 1 - (a | b), "sg13g2_or2_1": lambda: a | b,
            "sg13g2_nand2_1": lambda: 1 - (a & b), "sg13g2_and2_1": lambda: a & b,
            "sg13g2_tiehi": lambda: 1, "sg13g2_tielo": lambda: 0}[master]()


@pytest.mark.parametrize("shared_bus", [False, True])
def test_bus_enables_one_hot(shared_bus):
    """Structural check of the generated block, before any tool: in every enable group
    (on every shared bus) exactly one three-state driver is on for every value of the
    select flops."""
    b = make_block(shared_bus=shared_bus)
    tri = [n for n in RELEASE if enable_of_or_none(n)]
    assert sorted(d for ds in b.groups.values() for d in ds) == sorted(f"u_{n}" for n in tri)
    if shared_bus:
        assert list(b.buses.values()) == list(b.groups.values())
        assert all(len(d) >= 2 for d in b.buses.values())
    else:
        assert all(len(d) == 1 for d in b.buses.values())
    assert set(n for n in RELEASE) <= {i.master for i in b.insts}
    drivers = {i.name: i for i in b.insts}
    logic = [i for i in b.insts if i.master.startswith("sg13g2_") and i.master != "sg13g2_dfrbp_1"]
    n_sel = sum(1 for i in b.insts if i.name.startswith("r_sel"))
    assert n_sel >= 2
    for s_vals in range(2 ** n_sel):
        net = {f"s{k}": (s_vals >> k) & 1 for k in range(n_sel)}
        for _ in range(3):                      # decoders are at most 2 levels deep
            for g in logic:
                out = [p for p in g.pins if p in ("X", "Y", "L_HI", "L_LO")][0]
                ins = {p: net.get(n) for p, n in g.pins.items() if p != out}
                if all(v is not None for v in ins.values()):
                    net[g.pins[out]] = _kit_gate(g.master, ins)
        for group, names in b.groups.items():
            on = []
            for n in names:
                inst = drivers[n]
                en = enable_of(inst.master)
                if net[inst.pins[en.pin]] == en.active:
                    on.append(n)
            assert len(on) == 1, (group, s_vals, on)


def test_every_release_cell_in_routed_netlist(block):
    assert block.missing_cells == [], block.missing_cells
    assert set(block.cells_in_block) == set(RELEASE)


def test_kit_drc_clean(block):
    assert block.drc_total == 0, block.drc_errors


def test_kit_lvs_match(block):
    assert block.lvs_match, block.lvs_detail


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_links_and_times_every_cell(block, corner):
    assert block.sta_unlinked[corner] == [], block.sta_unlinked[corner]
    assert block.sta_untimed[corner] == [], block.sta_untimed[corner]
    assert block.sta_unannotated_ours[corner] == [], block.sta_unannotated_ours[corner]
    assert block.sta_wns[corner] is not None
    ours = block.sta_ours[corner]
    assert len(ours) == len(RELEASE)
    for inst, info in ours.items():
        assert info["master"] in RELEASE, (inst, info)
        assert not info["library"].startswith("sg13g2_stdcell"), (inst, info)


def test_report_written(block):
    data = json.loads(open(block.paths["report"]).read())
    assert data["missing_cells"] == [] and data["lvs_match"] is True
