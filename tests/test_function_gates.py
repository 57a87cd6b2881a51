"""Just-past cases for the two function gates, each on a damaged COPY of a netlist under
build/test_function_gates, with the undamaged original through the same check in the same run:

* the schematic check, sim.functional_check (DC, every input vector, the output classed 1
  above HI*VDD and 0 below LO*VDD, under a weak pull down and a weak pull up), given the
  copy of the cell's Hdl21 SPICE by path;
* the extracted check, extracted_sim.compare (a transient of the Magic extraction against
  the library Verilog, sampled at the end of every step, the same classing).

The damage: the output pin is renamed inside the subckt (Z -> Z_core) and a behavioural
source in series sets the pin, `B Z Z_core V = w * (f*VDD - Z_core)`: the pin is held at
f*VDD on the chosen input vectors (w = 1) and is the cell's own output, driven or
three-state, on all others (w = 0, a 0 V source). w is a product of smooth steps of each
input at VDD/2, exactly 0 or 1 with the inputs at the rails, so the damage acts at DC and in
the transient alike.

* one wrong vector: f = the inverted level, on one (driven) vector only;
* a level just past the limits: f = 0.79 / 0.81 on every vector where the cell drives 1,
  0.21 / 0.19 where it drives 0; three-state vectors are never touched.

Why an absolute level, not a VCVS of Z_core: under the check's weak pull the cell's own 1 is
2-4 % below VDD (1.153 V of 1.2 V on sw_einvn_tg_1), so k*Z_core with k = 0.81 would put
the pin at 0.78 VDD, not just inside. And an inverting one (VDD - Z_core) reflects the pin's
load capacitance onto Z_core as a negative capacitance: the transient stopped with
"timestep too small" on both cells; the held level only ever adds (1-w)*C.
"""
import dataclasses
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sel_weave import nproc
from sel_weave.build import build_cell
from sel_weave.cells import describe
from sel_weave.netlist import write_views
from sel_weave.verify import extracted_sim
from sel_weave.verify.extracted_sim import ExtractedSimError, compare
from sel_weave.verify.pex import extract
from sel_weave.verify.sim import CORNERS, HI, LO, cell_ports, functional_check, vectors

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "test_function_gates"
VERILOG = REPO / "libs" / "sel_weave.v"          # the library model, as the sign-off uses it
CORNER = "tt"
VDD = CORNERS[CORNER][1]
# One mux, one three-state cell; the one vector each copy gets wrong (a driven one).
WRONG_VECTOR = {"sw_mux2_cm_1": {"A0": 1, "A1": 0, "S": 1},
                "sw_einvn_tg_1": {"A": 0, "TE_B": 0}}
CELLS = tuple(WRONG_VECTOR)
SHARP = 0.02          # V: width of each input's step in the weight; tanh(+-30) is exactly +-1


@dataclasses.dataclass(frozen=True)
class Level:
    """The pin held at frac*VDD wherever the cell drives bit."""
    name: str
    bit: int
    frac: float

    @property
    def passes(self) -> bool:
        return self.frac > HI if self.bit else self.frac < LO


LEVELS = (Level("hi79", 1, 0.79), Level("hi81", 1, 0.81),
          Level("lo21", 0, 0.21), Level("lo19", 0, 0.19))
CASES = ("original", "wrong_vector") + tuple(l.name for l in LEVELS)
LEVEL_TOL = 0.002     # fraction of VDD: the ideal source's level as measured (12 mV margin to the limit)


# ---------------------------------------------------------------- damage

def _bit_weight(pin: str, bit: int) -> str:
    step = f"tanh((v({pin},VSS)-0.5*v(VDD,VSS))/{SHARP})"
    return f"(0.5{'+' if bit else '-'}0.5*{step})"


def _weight(vecs) -> str:
    """1 on each vector of vecs, 0 on every other (inputs at the rails)."""
    return "(" + " + ".join("*".join(_bit_weight(p, b) for p, b in v.items()) for v in vecs) + ")"


def damage_output(src: Path, dst: Path, cell: str, out: str, vecs, frac: float) -> Path:
    """Copy src to dst with the pin `out` of subckt `cell` held at frac*VDD on vecs only,
    by a source in series with the cell's own output (renamed <out>_core)."""
    core = f"{out}_core"
    lines = src.read_text().splitlines()
    start = next(k for k, l in enumerate(lines)
                 if re.match(rf"\.subckt\s+{re.escape(cell)}\b", l, flags=re.I))
    body = start + 1
    while lines[body].startswith("+"):               # the header's port lines stay
        body += 1
    end = next(k for k in range(body, len(lines)) if lines[k].strip().lower() == ".ends")
    assert core not in " ".join(lines).split(), f"{src} already has a net {core}"
    renamed = 0
    for k in range(body, end):
        words = lines[k].split()
        keep = 1 if words and not words[0].startswith("+") else 0   # an instance name stays
        new = words[:keep] + [core if w == out else w for w in words[keep:]]
        renamed += new != words
        lines[k] = " ".join(new)
    assert renamed, f"{src}: no {out} inside .subckt {cell}"
    delta = f"{frac}*v(VDD,VSS)-v({core},VSS)"
    lines.insert(end, f"B_damage_{out} {out} {core} V = {_weight(vecs)} * ({delta})")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    return dst


def damaged_copies(src: Path, folder: Path, spec) -> dict:
    """case -> netlist: the original (src) and every damaged copy of it, written in folder."""
    cell, out = spec.circuit.name, spec.circuit.outputs[0]
    assert {"VDD", "VSS", out} <= set(cell_ports(spec.circuit, src))
    wrong = WRONG_VECTOR[cell]
    assert _expected(spec, wrong) in (0, 1), f"{cell}: the wrong vector must be a driven one"
    nets = {"original": src,
            "wrong_vector": damage_output(src, folder / f"wrong_vector/{cell}.spice", cell, out,
                                          [wrong], 1 - _expected(spec, wrong))}
    for lv in LEVELS:
        where = [v for v in vectors(spec.circuit.inputs) if _expected(spec, v) == lv.bit]
        nets[lv.name] = damage_output(src, folder / f"{lv.name}/{cell}.spice", cell, out, where,
                                      lv.frac)
    return nets


def _expected(spec, vec):
    return spec.function.logic(dict(vec))[spec.circuit.outputs[0]]


# ---------------------------------------------------------------- runs

@pytest.fixture(scope="module")
def folder():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    return BUILD


@pytest.fixture(scope="module")
def schematic(folder):
    """(cell, case) -> functional_check results, every copy of the Hdl21 SPICE given by path."""
    runs = {}
    for cell in CELLS:
        spec = describe(cell)
        base = folder / "schematic" / cell
        original = write_views(spec.circuit, base / "original")["spice"]
        for case, net in damaged_copies(original, base, spec).items():
            runs[(cell, case)] = functional_check(spec, CORNER, base / "run" / case, netlist=net)
    return runs


@pytest.fixture(scope="module")
def extracted(folder):
    """(cell, case) -> Comparison of the Magic extraction (or its damaged copy) with the
    library Verilog; and (cell, 'netlist') -> the extraction."""
    jobs, runs = {}, {}
    for cell in CELLS:
        spec = describe(cell)
        base = folder / "extracted" / cell
        gds = build_cell(cell, base / "build").gds
        net = extract(cell, gds, base / "pex", circuit=spec.circuit)
        runs[(cell, "netlist")] = net
        for case, copy in damaged_copies(net, base, spec).items():
            jobs[(cell, case)] = (spec, copy, CORNER, base / "run" / case, VERILOG)
    with ThreadPoolExecutor(max(1, nproc())) as pool:   # ngspice and vvp are subprocesses
        futures = {k: pool.submit(compare, *args) for k, args in jobs.items()}
        runs.update({k: f.result() for k, f in futures.items()})
    return runs


def _levels(volts, out):
    """Measured (pull-down, pull-up) output as fractions of VDD, for messages."""
    lo, hi = volts[out]
    return f"{lo / VDD:.4f}/{hi / VDD:.4f} VDD"


# ---------------------------------------------------------------- schematic check

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_one_wrong_vector(schematic, cell):
    spec = describe(cell)
    out = spec.circuit.outputs[0]
    original, damaged = schematic[(cell, "original")], schematic[(cell, "wrong_vector")]
    assert all(r.ok for r in original), [r.describe() for r in original if not r.ok]
    bad = [r for r in damaged if not r.ok]
    report = "\n".join(r.describe() for r in damaged)
    assert [r.vector for r in bad] == [WRONG_VECTOR[cell]], report
    assert bad[0].observed[out] == 1 - bad[0].expected[out], report
    assert len(damaged) == 2 ** len(spec.circuit.inputs)


@pytest.mark.parametrize("level", LEVELS, ids=lambda l: l.name)
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_level_just_past(schematic, cell, level):
    spec = describe(cell)
    out = spec.circuit.outputs[0]
    original, damaged = schematic[(cell, "original")], schematic[(cell, level.name)]
    assert all(r.ok for r in original), [r.describe() for r in original if not r.ok]
    hit = [r for r in damaged if r.expected[out] == level.bit]
    measured = "; ".join(f"{r.vector}: {_levels(r.volts, out)}" for r in hit)
    assert hit and all(abs(v / VDD - level.frac) < LEVEL_TOL for r in hit for v in r.volts[out]), \
        f"{cell} {level.name}: the pin is not at {level.frac} VDD where the cell drives {level.bit}: {measured}"
    # Every other vector, three-state ones included, is the original's.
    for r, o in zip(damaged, original):
        if r.expected[out] != level.bit:
            assert r.observed == o.observed, (r.describe(), o.describe())
    bad = [r for r in damaged if not r.ok]
    if level.passes:
        assert not bad, f"{cell}: {level.frac} VDD must pass as a {level.bit} ({measured}): " \
                        + "; ".join(r.describe() for r in bad)
    else:
        assert [r.vector for r in bad] == [r.vector for r in hit] \
            and all(r.observed[out] == "x" for r in bad), \
            f"{cell}: {level.frac} VDD must fail as not a {level.bit} ({measured}); failing: " \
            + "; ".join(r.describe() for r in bad)


def test_three_state_survives_the_damage(schematic):
    """The damage leaves the three-state vectors floating in every copy."""
    cell = "sw_einvn_tg_1"
    out = describe(cell).circuit.outputs[0]
    for case in CASES:
        z = [r for r in schematic[(cell, case)] if r.expected[out] == "z"]
        assert z and all(r.observed[out] == "z" for r in z), (case, [r.describe() for r in z])


# ---------------------------------------------------------------- extracted check

@pytest.mark.parametrize("cell", CELLS)
def test_extracted_one_wrong_vector(extracted, cell):
    original, damaged = extracted[(cell, "original")], extracted[(cell, "wrong_vector")]
    assert original.ok, original.describe()
    target = WRONG_VECTOR[cell]
    at_target = {s.index for s in damaged.steps if s.vector == target}
    assert at_target and {s.index for s in damaged.mismatches} == at_target, \
        damaged.describe(limit=len(damaged.steps))
    out = describe(cell).circuit.outputs[0]
    assert all(s.observed[out] == 1 - s.expected[out] for s in damaged.mismatches), damaged.describe()


@pytest.mark.parametrize("level", LEVELS, ids=lambda l: l.name)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_level_just_past(extracted, cell, level):
    out = describe(cell).circuit.outputs[0]
    original, damaged = extracted[(cell, "original")], extracted[(cell, level.name)]
    assert original.ok, original.describe()
    hit = [s for s in damaged.steps if s.expected[out] == level.bit]
    measured = "; ".join(f"step {s.index}: {_levels(s.volts, out)}" for s in hit)
    assert hit and all(abs(v / VDD - level.frac) < LEVEL_TOL for s in hit for v in s.volts[out]), \
        f"{cell} {level.name}: the pin is not at {level.frac} VDD where the cell drives {level.bit}: {measured}"
    for s, o in zip(damaged.steps, original.steps):
        if s.expected[out] != level.bit:
            assert s.observed == o.observed, (s.describe(), o.describe())
    if level.passes:
        assert damaged.ok, f"{cell}: {level.frac} VDD must pass as a {level.bit} ({measured}): " \
                           + damaged.describe()
    else:
        assert [s.index for s in damaged.mismatches] == [s.index for s in hit] \
            and all(s.observed[out] == "x" for s in damaged.mismatches), \
            f"{cell}: {level.frac} VDD must fail as not a {level.bit} ({measured}): " + damaged.describe()


def test_transient_stops_at_its_point_bound(extracted, monkeypatch):
    """The transient is bounded by a count of time points, not by seconds: with the bound
    below what the run needs, it stops and says so (the same netlist passes above)."""
    cell = "sw_einvn_tg_1"
    assert extracted[(cell, "original")].ok
    monkeypatch.setattr(extracted_sim, "MAX_POINTS_PER_TMAX", 0.5)
    with pytest.raises(ExtractedSimError, match=r"bound of \d+ time points"):
        compare(describe(cell), extracted[(cell, "netlist")], CORNER, BUILD / "bound", VERILOG)
