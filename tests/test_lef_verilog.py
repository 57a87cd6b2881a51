"""LEF and Verilog views: the committed libs/ files are what the generators produce,
the LEF matches the layout (and its check catches a moved pin), OpenROAD reads it
cleanly, and the Verilog models simulate the truth table exhaustively in iverilog."""
import itertools
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from sel_weave.build import BUILD, build_cell
from sel_weave.cells import RELEASE, describe
from sel_weave.tech import load
from sel_weave.views.lef import (LefError, _area, check_lef_against_layout, extract, lef_macro,
                                 library_lef, parse_lef, write_library_lef)
from sel_weave.views.verilog import (VerilogError, library_verilog, timing_arcs,
                                     verilog_module, write_library_verilog)

REPO = Path(__file__).resolve().parents[1]
LEF = REPO / "libs" / "sel_weave.lef"
VLOG = REPO / "libs" / "sel_weave.v"
TB = REPO / "tests" / "cases" / "tb_exhaustive.v"
OUT = BUILD / "views" / "test"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / \
    "sg13g2_stdcell" / "lef"



@pytest.fixture(scope="module")
def builds():
    OUT.mkdir(parents=True, exist_ok=True)
    return {n: build_cell(n) for n in RELEASE}


# ------------------------------------------------------------------------------ LEF
def test_lef_regenerates_byte_identical(builds):
    assert LEF.is_file(), "libs/sel_weave.lef is not committed"
    fresh = write_library_lef(RELEASE, OUT / "sel_weave.lef",
                              {n: b.gds for n, b in builds.items()})
    assert fresh.read_bytes() == LEF.read_bytes()
    assert library_lef(RELEASE) == LEF.read_text()      # and deterministic across calls


def test_library_lef_shape(builds):
    text = LEF.read_text()
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert text.rstrip().endswith("END LIBRARY")
    assert not re.search(r"^SITE", text, flags=re.M)     # the kit defines CoreSite
    assert sorted(parse_lef(text)) == sorted(RELEASE)


@pytest.mark.parametrize("cell", RELEASE)
def test_lef_matches_layout(builds, cell):
    assert check_lef_against_layout(LEF, cell, builds[cell].gds) == []


@pytest.mark.parametrize("cell", RELEASE)
def test_moved_pin_is_reported(builds, cell):
    """Every signal pin of every cell: its first RECT shifted 0.5 um right in a copy."""
    text = LEF.read_text()
    spec = describe(cell)
    start = text.index(f"MACRO {cell}\n")
    for pin in spec.circuit.inputs + spec.circuit.outputs:
        at = text.index(f"  PIN {pin}\n", start)
        m = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, at)
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        moved = f"RECT {x1 + 0.5:.3f} {y1:.3f} {x2 + 0.5:.3f} {y2:.3f} ;"
        bad = OUT / f"damaged_{cell}_{pin}.lef"
        bad.write_text(text[:m.start()] + moved + text[m.end():])
        problems = check_lef_against_layout(bad, cell, builds[cell].gds)
        assert any(f"pin {pin} RECT" in p and "not inside" in p for p in problems), problems
        assert any(f"pin {pin} RECT" in p and "not covered by the pin layer" in p
                   for p in problems), problems


def test_metal2_pins_are_checked(builds):
    """Pins whose net has Metal2 (bridged outputs, pass-gate inputs) carry it as a second
    PORT layer, for router access; a Metal2 RECT moved off its metal is reported."""
    text = LEF.read_text()
    macros = parse_lef(text)
    with_m2 = [(c, p) for c in RELEASE for p, shapes in macros[c].pins.items()
               if any(s[0] == "Metal2" for s in shapes)]
    assert {c for c, _ in with_m2} >= {"sw_einvn_cm_2", "sw_mux2i_cm_1", "sw_mux2i_tg_1"}
    for cell, pin in with_m2[:4]:
        start = text.index(f"  PIN {pin}\n", text.index(f"MACRO {cell}\n"))
        at = text.index("LAYER Metal2 ;", start)
        m = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, at)
        x1, y1, x2, y2 = (float(v) for v in m.groups())
        bad = OUT / f"damaged_m2_{cell}_{pin}.lef"
        bad.write_text(text[:m.start()] + f"RECT {x1 + 0.5:.3f} {y1:.3f} {x2 + 0.5:.3f} {y2:.3f} ;"
                       + text[m.end():])
        problems = check_lef_against_layout(bad, cell, builds[cell].gds)
        assert any(f"pin {pin} RECT" in p and "Metal2" in p and "not inside" in p
                   for p in problems), problems


def test_check_reports_wrong_size_and_missing_pin(builds):
    cell = RELEASE[0]
    text = lef_macro(cell, builds[cell].gds)
    w = re.search(r"SIZE (\S+) BY", text).group(1)
    bad = OUT / "damaged_size.lef"
    bad.write_text(text.replace(f"SIZE {w} BY", f"SIZE {float(w) + 0.24:.2f} BY"))
    probs = check_lef_against_layout(bad, cell, builds[cell].gds)
    assert any("prBoundary" in p for p in probs) and any("whole sites" in p for p in probs)
    pin = describe(cell).circuit.inputs[0]
    cut = re.sub(rf"  PIN {pin}\n.*?  END {pin}\n", "", text, flags=re.S)
    bad.write_text(cut)
    assert any(f"layout pin {pin} is missing" in p
               for p in check_lef_against_layout(bad, cell, builds[cell].gds))


@pytest.mark.parametrize("cell", RELEASE)
def test_size_is_whole_sites_and_equals_prboundary(builds, cell):
    t = load()
    m = parse_lef(LEF.read_text())[cell]
    w, h = (int(round(v * t.dbu)) for v in m.size)
    ly = db.Layout()
    ly.read(str(builds[cell].gds))
    top = ly.cell(cell)
    bnd = db.Region(top.begin_shapes_rec(ly.layer(*t.layer("prBoundary", "boundary")))).bbox()
    assert w % t.site_width == 0 and w // t.site_width == builds[cell].width_sites
    assert (w, h) == (bnd.width(), bnd.height()) and h == t.row_height


@pytest.mark.parametrize("cell", RELEASE)
def test_antenna_areas_measured_from_layout(builds, cell):
    """Gate area per input, measured on GatPoly & Activ, equals the description's W*L*ng;
    every output reaches some diffusion; the LEF states each pin's measured area, to its 4
    decimals, under the statement of its kind (what the areas are against references apart
    from this measure: tests/test_antenna.py)."""
    spec = describe(cell)
    a = extract(cell, builds[cell].gds)
    for pin in spec.circuit.inputs:
        want = sum(d.w * d.l * d.ng for d in spec.circuit.devices if d.g == pin)
        assert a.gate_area[pin] / 1e6 == pytest.approx(want, abs=1e-6), pin
    for pin in spec.circuit.outputs:
        assert a.diff_area[pin] > 0 and a.gate_area[pin] == 0
    text = lef_macro(cell, builds[cell].gds)
    for pin in spec.circuit.inputs:
        # a gate input declares its gate area, a pass-gate input its diffusion area
        kind = "ANTENNAGATEAREA" if a.gate_area[pin] else "ANTENNADIFFAREA"
        assert a.gate_area[pin] or a.diff_area[pin], pin
        block = re.search(rf"  PIN {pin}\n(.*?)  END {pin}\n", text, flags=re.S).group(1)
        assert f"{kind} {_area(a.gate_area[pin] or a.diff_area[pin])} LAYER Metal1 ;\n" in block, block
    direction = "OUTPUT TRISTATE" if spec.function.three_state else "OUTPUT"
    for pin in spec.circuit.outputs:
        assert (f"PIN {pin}\n    DIRECTION {direction} ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA "
                f"{_area(a.diff_area[pin])} LAYER Metal1 ;\n") in text
    for pin, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert f"PIN {pin}\n    DIRECTION INOUT ;\n    USE {use} ;\n    SHAPE ABUTMENT ;" in text


def test_missing_layout_is_a_typed_error(tmp_path):
    with pytest.raises(LefError):
        lef_macro(RELEASE[0], tmp_path / "none.gds")


def test_openroad_reads_lef_cleanly(builds):
    """The kit's tech LEF has no SITE; CoreSite comes from the kit's cell LEF, which
    every flow reads anyway, so it is read before ours."""
    script = OUT / "read_lef.tcl"
    script.write_text(
        f"read_lef {KIT_LEF / 'sg13g2_tech.lef'}\nread_lef {KIT_LEF / 'sg13g2_stdcell.lef'}\n"
        f"read_lef {LEF}\n"
        "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
        "  if {[string match sw_* [$m getName]]} { set pins {}\n"
        "    foreach t [$m getMTerms] { lappend pins \"[$t getName]:[$t getIoType]\" }\n"
        "    puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName]"
        " [lsort $pins]\" } } }\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                       text=True, cwd=OUT)
    log = r.stdout + r.stderr
    (OUT / "read_lef.log").write_text(log)
    assert r.returncode == 0, log
    assert not re.search(r"\[(WARNING|ERROR)|\bError\b", log), log
    assert f"LEF file: {LEF}, created {len(RELEASE)} library cells" in log, log
    t = load()
    for cell in RELEASE:
        spec = describe(cell)
        pins = sorted(f"{p}:{'INOUT' if p in ('VDD', 'VSS') else 'INPUT' if p in spec.circuit.inputs else 'OUTPUT'}"
                      for p in spec.circuit.pins)
        want = (f"MASTER {cell} {builds[cell].width_sites * t.site_width} {t.row_height} "
                f"{t.site_name} {' '.join(pins)}")
        assert want in log.splitlines(), log


# -------------------------------------------------------------------------- Verilog
def test_verilog_committed_equals_regenerated():
    assert VLOG.is_file(), "libs/sel_weave.v is not committed"
    from sel_weave.views.delays import liberty_delays
    delays = liberty_delays(REPO / "libs", RELEASE)
    fresh = write_library_verilog(RELEASE, OUT / "sel_weave.v", delays=delays)
    assert fresh.read_bytes() == VLOG.read_bytes()
    text = VLOG.read_text()
    assert "`timescale 1ns/1ps" in text
    assert text.count("`celldefine") == text.count("`endcelldefine") == len(RELEASE)


def test_arcs_from_truth_table():
    mux = {a.key: a for a in timing_arcs(describe("sw_mux2_cm_1"))}
    assert mux[("S", "X", "A0 & !A1")].sense == "negative"
    assert mux[("S", "X", "!A0 & A1")].sense == "positive"
    assert mux[("S", "X", None)].ifnone
    assert mux[("A0", "X", "!S")].sense == "positive" and mux[("A1", "X", "S")]
    inv = {a.key: a for a in timing_arcs(describe("sw_einvn_tg_1"))}
    assert inv[("A", "Z", "!TE_B")].sense == "negative"
    assert inv[("TE_B", "Z", None)].kind == "enable" and not inv[("TE_B", "Z", None)].ifnone
    text = verilog_module(describe("sw_einvn_tg_1"))
    assert "(TE_B => Z) = (0.000, 0.000, 0.000, 0.000, 0.000, 0.000);" in text
    assert "if (!TE_B) (A -=> Z) = (0.000, 0.000);" in text
    assert "no delays given" in text


def test_bad_delay_tables_are_typed_errors():
    spec = describe("sw_einvn_cm_1")
    with pytest.raises(VerilogError, match="no delay"):
        verilog_module(spec, {("A", "Z", "!TE_B"): {"rise": 0.1, "fall": 0.1}})
    six = dict(zip(("01", "10", "0z", "z1", "1z", "z0"), [0.1] * 6))
    with pytest.raises(VerilogError, match="does not have"):
        verilog_module(spec, {("A", "Z", "TE_B"): {"rise": 0.1, "fall": 0.1},
                              ("TE_B", "Z", None): six})
    with pytest.raises(VerilogError, match="needs fields"):
        verilog_module(spec, {("A", "Z", "!TE_B"): {"rise": 0.1, "fall": 0.1},
                              ("TE_B", "Z", None): {"rise": 0.1, "fall": 0.1}})
    text = verilog_module(spec, {("A", "Z", "!TE_B"): {"rise": 0.1, "fall": 0.2},
                                 ("TE_B", "Z", None): six})
    assert "ifnone (A -=> Z) = (0.100, 0.200);" in text and "no delays given" not in text


def _run(cmd, **kw):
    return subprocess.run(cmd, capture_output=True, text=True, **kw)


def _exhaustive(cell, lib, tag, settle=1, corrupt=False):
    """Compile lib + the testbench for one cell with vectors from spec.function.logic."""
    f = describe(cell).function
    nin, nout = len(f.inputs), len(f.outputs)
    lines = []
    for vals in itertools.product((0, 1), repeat=nin):
        exp = f.logic(dict(zip(f.inputs, vals)))
        lines.append("".join(map(str, vals)) + "_" + "".join(str(exp[o]) for o in f.outputs))
    if corrupt:                         # flip the expectation of the first vector
        v, e = lines[0].split("_")
        lines[0] = v + "_" + e[:-1] + {"0": "1", "1": "0", "z": "0"}[e[-1]]
    d = OUT / f"tb_{cell}_{tag}"
    d.mkdir(parents=True, exist_ok=True)
    (d / "vectors.mem").write_text("\n".join(lines) + "\n")
    ports = [f".{p}(in[{nin - 1 - k}])" for k, p in enumerate(f.inputs)] + \
            [f".{p}(out[{nout - 1 - k}])" for k, p in enumerate(f.outputs)]
    (d / "defs.vh").write_text(
        f"`define TB_CELL {cell}\n`define TB_NAME \"{cell}\"\n`define TB_NIN {nin}\n"
        f"`define TB_NOUT {nout}\n`define TB_NVEC {2 ** nin}\n"
        f"`define TB_VECFILE \"{d / 'vectors.mem'}\"\n`define TB_PORTS {', '.join(ports)}\n"
        f"`define TB_SETTLE {settle}\n")
    c = _run(["iverilog", "-gspecify", "-Wall", "-o", str(d / "tb.vvp"), str(d / "defs.vh"),
              str(TB), str(lib)])
    assert c.returncode == 0 and not c.stdout.strip() and not c.stderr.strip(), c.stdout + c.stderr
    r = _run(["vvp", "-n", str(d / "tb.vvp")])
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


@pytest.mark.parametrize("cell", RELEASE)
def test_verilog_exhaustive_zero_delay(cell):
    out = _exhaustive(cell, VLOG, "zero")
    assert f"PASS {cell} {2 ** len(describe(cell).function.inputs)} vectors" in out, out
    assert "MISMATCH" not in out


@pytest.mark.parametrize("cell", RELEASE)
def test_verilog_exhaustive_with_delays(cell):
    """Same truth table with non-zero specify delays (settle 2 ns > every delay)."""
    spec = describe(cell)
    table = {}
    for k, a in enumerate(a for a in timing_arcs(spec) if not a.ifnone):
        table[a.key] = {fld: 0.1 + 0.05 * (k + j) for j, fld in enumerate(a.fields)}
    lib = write_library_verilog([cell], OUT / f"{cell}_delays.v", {cell: table})
    out = _exhaustive(cell, lib, "delays", settle=2)
    assert f"PASS {cell}" in out and "MISMATCH" not in out, out


def test_testbench_catches_a_wrong_expectation():
    out = _exhaustive(RELEASE[-1], VLOG, "corrupt", corrupt=True)
    assert "MISMATCH" in out and f"FAIL {RELEASE[-1]} 1 errors" in out, out
