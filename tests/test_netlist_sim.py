"""Netlists (CDL for LVS, SPICE for ngspice) and the DC functional check of every cell."""
import dataclasses
import re
from pathlib import Path

import pytest

from sel_weave.cells import RELEASE, describe
from sel_weave.netlist import to_cdl, to_spice, write_views
from sel_weave.verify.sim import SimError, assert_functional, functional_check

BUILD = Path(__file__).resolve().parents[1] / "build"

M_LINE = re.compile(r"^M\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_nmos|sg13_lv_pmos) "
                    r"w=([0-9.]+)u l=([0-9.]+)u ng=(\d+) m=1$")


@pytest.mark.parametrize("cell", RELEASE)
def test_cdl_has_one_m_line_per_device_in_microns(cell):
    circuit = describe(cell).circuit
    lines = to_cdl(circuit).splitlines()
    assert f".SUBCKT {cell} " + " ".join(circuit.pins) in lines
    assert ".ENDS" in lines
    mlines = [l for l in lines if l.startswith("M")]
    assert len(mlines) == len(circuit.devices)
    for line, dev in zip(mlines, circuit.devices):
        m = M_LINE.match(line)
        assert m, line
        d, g, s, b, model, w, l, ng = m.groups()
        assert (d, g, s) == (dev.d, dev.g, dev.s)
        assert model == f"sg13_lv_{dev.kind}"
        assert b == ("VSS" if dev.kind == "nmos" else "VDD")
        assert float(w) == pytest.approx(dev.w) and float(l) == pytest.approx(dev.l)
        assert int(ng) == dev.ng


@pytest.mark.parametrize("cell", RELEASE)
def test_spice_calls_kit_subcircuits(cell):
    circuit = describe(cell).circuit
    text = to_spice(circuit)
    assert not any(l[:1] in ("m", "M") for l in text.splitlines())
    # Join continuation lines: one X call per device, widths in microns (not metres).
    calls = re.findall(r"^x(\S+)\n\+ ([^\n]*)\n\+ (sg13_lv_[np]mos)\n\+ w='([0-9.]+)u' l='([0-9.]+)u' "
                       r"ng='(\d+)' m='1'", text, flags=re.M)
    assert len(calls) == len(circuit.devices)
    for (name, nets, model, w, l, ng), dev in zip(calls, circuit.devices):
        assert model == f"sg13_lv_{dev.kind}"
        assert nets.split()[:3] == [dev.d, dev.g, dev.s]
        assert float(w) == pytest.approx(dev.w) and float(l) == pytest.approx(dev.l)
        assert int(ng) == dev.ng


def test_write_views(tmp_path):
    circuit = describe(RELEASE[0]).circuit
    paths = write_views(circuit, tmp_path)
    assert paths["cdl"].read_text() == to_cdl(circuit)
    assert paths["spice"].read_text() == to_spice(circuit)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted([f"{circuit.name}.cdl",
                                                                 f"{circuit.name}.spice"])


@pytest.mark.parametrize("cell", RELEASE)
def test_functional_tt(cell):
    spec = describe(cell)
    results = assert_functional(spec, corner="tt")
    assert len(results) == 2 ** len(spec.circuit.inputs)
    assert all(r.ok for r in results)
    if spec.function.three_state:
        assert any(r.observed[o] == "z" for r in results for o in r.observed)


def _swap_gates(circuit):
    """Swap the gate nets of the first two same-kind devices whose gates differ."""
    devs = list(circuit.devices)
    for i, a in enumerate(devs):
        for j in range(i + 1, len(devs)):
            b = devs[j]
            if a.kind == b.kind and a.g != b.g:
                devs[i], devs[j] = dataclasses.replace(a, g=b.g), dataclasses.replace(b, g=a.g)
                return dataclasses.replace(circuit, devices=tuple(devs)), (a.name, b.name)
    raise AssertionError("no pair to swap")


@pytest.mark.parametrize("cell", RELEASE)
def test_wrong_circuit_fails(cell):
    spec = describe(cell)
    wrong, swapped = _swap_gates(spec.circuit)
    bad_spec = dataclasses.replace(spec, circuit=wrong)
    workdir = BUILD / "sim" / f"wrong_{cell}"
    results = functional_check(bad_spec, corner="tt", workdir=workdir)
    assert any(not r.ok for r in results), f"swapping gates of {swapped} went unnoticed"
    with pytest.raises(SimError, match=r"vectors fail:\n  \["):
        assert_functional(bad_spec, corner="tt", workdir=workdir)


def test_ngspice_runs_one_thread(tmp_path):
    """ngspice picks its own OpenMP thread count (2 unless `num_threads` is set) and ignores
    OMP_NUM_THREADS; with one run per core, two spinning threads each made every run 20-50x
    slower. The runner's .spiceinit must pin one thread, and ngspice must accept it."""
    from sel_weave.verify.sim import run_ngspice
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nV1 a 0 pulse(0 1 0 1f 1f 1 2)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 1n\n"
                    "print v(b)[length(v(b))-1]\n.endc\n.end\n")
    log = run_ngspice(deck, tmp_path)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[0] == "set num_threads=1"
    m = re.search(r"=\s*([0-9.e+-]+)", log.read_text().split("v(b)[length(v(b))-1]")[-1])
    assert m and abs(float(m.group(1)) - (1 - 2.718281828 ** -1)) < 0.01, log.read_text()[-500:]
