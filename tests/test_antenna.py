"""The LEF's antenna areas against the cells' CDLs (gate) and Magic's extraction (diffusion),
sel_weave.verify.antenna, on the sign-off's own run.

Every case edits a COPY of the committed LEF (or of a netlist) and the check must name exactly
the pins the edit moved, while the committed LEF passes in the same run: the shared case, each
kind of area just past the spec's tolerance on each side with the rest of the file unchanged,
each kind of statement fault, each input removed or garbled, and deliberate test bugs in the
LEF writer and in its measure applied to copies of the tree. The references and the writer's
measure are held against the kit's own LEF on the kit's cells.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

import minmax
from sel_weave import nproc
from sel_weave.cells import RELEASE, describe
from sel_weave.verify import antenna as A
from sel_weave.verify.pex import run_magic
from sel_weave.views.lef import POWER, extract, parse_lef

REPO = Path(__file__).resolve().parents[1]
LEF = REPO / "libs" / "sel_weave.lef"
CASE = REPO.parent / "shared" / "cases" / "c-r2-antenna"
WORK = REPO / "build" / "test_antenna"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
SPEC = A.load_spec()
STEP = Decimal("0.00001")           # one unit of a fifth decimal: just past the tolerance


@pytest.fixture(scope="module")
def root(signoff):
    return Path(signoff.paths["json"]).parent


@pytest.fixture(scope="module")
def inputs(root):
    return A.signoff_inputs(root, RELEASE)


@pytest.fixture(scope="module")
def text():
    return LEF.read_text()


@pytest.fixture(scope="module")
def refs(inputs):
    """(cell, pin) -> {keyword: reference area} of every signal pin with an area above zero,
    read by the check's own reader from the sign-off's CDLs and Magic netlists."""
    out = {}
    for cell, (cdl, magic) in inputs.items():
        ports, sch = A.read_subckt(cdl, cell)
        gate = A.gate_areas(sch)
        diff = A.diffusion_areas(A.read_subckt(magic, cell)[1])
        for pin in ports:
            if pin in POWER:
                continue
            d = {k: v for k, v in ((A.GATE, gate.get(pin, 0)), (A.DIFF, diff.get(pin, 0))) if v}
            if d:
                out[(cell, pin)] = d
    return out


def judge(tmp_path, lef_text, inputs, name="copy.lef"):
    p = tmp_path / name
    p.write_text(lef_text)
    return A.check(p, inputs)


def pin_block(text, cell, pin):
    """(start, end) of `PIN pin ... END pin` inside MACRO cell."""
    at = text.index(f"MACRO {cell}\n")
    start = text.index(f"  PIN {pin}\n", at)
    end = text.index(f"  END {pin}\n", start) + len(f"  END {pin}\n")
    assert end < text.index(f"END {cell}\n", at)
    return start, end


def edit_pin(text, cell, pin, old, new, count=1):
    s, e = pin_block(text, cell, pin)
    block = text[s:e]
    assert block.count(old) == count, (cell, pin, old, block)
    return text[:s] + block.replace(old, new) + text[e:]


def statement(text, cell, pin, keyword):
    s, e = pin_block(text, cell, pin)
    m = re.search(rf"{keyword} (\S+) LAYER Metal1 ;", text[s:e])
    assert m, (cell, pin, keyword)
    return m.group(0), m.group(1)


# ------------------------------------------------------------------------ the sign-off and the case
def test_committed_lef_passes(inputs, tmp_path, text):
    """Every signal pin of every release cell: 84 areas (54 inputs' gate areas, 24 outputs' and 6
    pass-gate inputs' diffusion) within the tolerance of their references, nothing found."""
    res = judge(tmp_path, text, inputs)
    assert res.ok and res.failures() == [], res.failures()[:5]
    assert (res.cells, res.statements) == (24, 84), (res.cells, res.statements)
    gates = sum(len(describe(n).circuit.inputs) for n in RELEASE)
    assert res.pins == gates + sum(len(describe(n).circuit.outputs) for n in RELEASE)


def test_signoff_judges_antenna_areas(signoff):
    lib = signoff.library
    assert lib["antenna_statements"] == 84 and lib["antenna_failures"] == [], lib["antenna_failures"][:5]
    md = Path(signoff.paths["md"]).read_text()
    assert "(sel_weave.verify.antenna): 84 areas compared, 0 failures." in md


def test_case_c_r2_antenna(inputs, tmp_path, text):
    """../shared/cases/c-r2-antenna: the committed LEF with sw_einvn_cm_1 A's ANTENNAGATEAREA
    0.2002 written 2.002 fails, naming that cell, pin and both areas, and nothing else; the
    committed LEF passes in the same run; the command exits 1 and 0."""
    before, after = ((CASE / f).read_text() for f in ("before.txt", "after.txt"))
    assert "ANTENNAGATEAREA 0.2002 LAYER Metal1" in before and "ANTENNAGATEAREA 2.002 LAYER Metal1" in after
    s, e = pin_block(text, "sw_einvn_cm_1", "A")
    assert text[s:e] == before, "the case's input is no longer the committed block"
    damaged = text[:s] + after + text[e:]
    res = judge(tmp_path, damaged, inputs)
    assert res.named == {("sw_einvn_cm_1", "A")}, res.failures()
    [f] = res.failures()
    assert f.startswith("sw_einvn_cm_1 pin A: ANTENNAGATEAREA 2.002 um2 in the LEF, 0.2002 um2 from "
                        "the CDL's"), f
    assert judge(tmp_path, text, inputs, "committed.lef").ok
    root = Path(inputs["sw_einvn_cm_1"][0]).parents[1]
    cli = [sys.executable, "-m", "sel_weave.verify.antenna", "--root", str(root), "--lef"]
    bad = subprocess.run(cli + [str(tmp_path / "copy.lef")], capture_output=True, text=True, cwd=REPO)
    assert bad.returncode == 1 and "FAIL sw_einvn_cm_1 pin A: ANTENNAGATEAREA 2.002" in bad.stdout, \
        bad.stdout[-800:] + bad.stderr[-800:]
    ok = subprocess.run(cli + [str(LEF)], capture_output=True, text=True, cwd=REPO)
    assert ok.returncode == 0, ok.stdout[-800:] + ok.stderr[-800:]


# ------------------------------------------------------------------------ the tolerance, each side
# One pin of each kind: an input's gate area, an output's diffusion, a pass-gate input's diffusion.
PINS = [("sw_mux2_cm_4", "S", A.GATE), ("sw_mux2i_tg_4", "Y", A.DIFF), ("sw_mux2i_tg_2", "A1", A.DIFF)]


@pytest.mark.parametrize("cell, pin, kind", PINS, ids=[f"{c}-{p}-{k}" for c, p, k in PINS])
@pytest.mark.parametrize("side", [1, -1], ids=["over", "under"])
def test_just_past_the_tolerance(inputs, refs, tmp_path, text, cell, pin, kind, side):
    """The pin's area written at its reference plus or minus the tolerance passes; one unit of a
    fifth decimal further fails and names that pin alone, the rest of the file unchanged."""
    ref = refs[(cell, pin)][kind]
    old, _ = statement(text, cell, pin, kind)
    for past, off in ((False, SPEC.tolerance), (True, SPEC.tolerance + STEP)):
        value = ref + side * off
        res = judge(tmp_path, edit_pin(text, cell, pin, old, f"{kind} {value} LAYER Metal1 ;"), inputs)
        if past:
            assert res.named == {(cell, pin)}, (value, res.failures())
            assert f"{kind} {value} um2 in the LEF" in res.failures()[0], res.failures()
        else:
            assert res.ok, (value, res.failures())


# ------------------------------------------------------------------------ each kind of fault
FAULTS = [
    ("gate area removed", "sw_mux2_cm_1", "S", "      ANTENNAGATEAREA {g} LAYER Metal1 ;\n", "",
     "no ANTENNAGATEAREA"),
    ("diffusion removed", "sw_einv_tg_2", "Z", "    ANTENNADIFFAREA {d} LAYER Metal1 ;\n", "",
     "no ANTENNADIFFAREA"),
    ("gate area on an output", "sw_einv_cm_1", "Z", "    USE SIGNAL ;\n",
     "    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.1 LAYER Metal1 ;\n",
     "ANTENNAGATEAREA 0.1 um2 in the LEF, 0 um2"),
    ("another layer", "sw_mux2i_cm_2", "A0", "ANTENNAGATEAREA {g} LAYER Metal1",
     "ANTENNAGATEAREA {g} LAYER Metal2", "on LAYER Metal2"),
    ("another model", "sw_einvn_tg_4", "TE_B", "ANTENNAMODEL OXIDE1", "ANTENNAMODEL OXIDE2",
     "under ANTENNAMODEL OXIDE2"),
    ("no model", "sw_einvn_tg_4", "A", "    ANTENNAMODEL OXIDE1 ;\n", "", "under ANTENNAMODEL (none)"),
    ("stated twice", "sw_mux2_tg_1", "X", "    ANTENNADIFFAREA {d} LAYER Metal1 ;\n",
     "    ANTENNADIFFAREA {d} LAYER Metal1 ;\n    ANTENNADIFFAREA {d} LAYER Metal1 ;\n",
     "ANTENNADIFFAREA stated 2 times"),
    ("a statement not judged", "sw_einv_cm_4", "TE", "    USE SIGNAL ;\n",
     "    USE SIGNAL ;\n    ANTENNAPARTIALMETALAREA 0.5 LAYER Metal1 ;\n",
     "ANTENNAPARTIALMETALAREA 0.5 is a statement this check does not judge"),
    ("on a power pin", "sw_mux2_cm_2", "VDD", "    USE POWER ;\n",
     "    USE POWER ;\n    ANTENNADIFFAREA 1.0 LAYER Metal1 ;\n", "ANTENNADIFFAREA 1.0 on a power pin"),
]


@pytest.mark.parametrize("what, cell, pin, old, new, says", FAULTS, ids=[f[0] for f in FAULTS])
def test_statement_fault(inputs, refs, tmp_path, text, what, cell, pin, old, new, says):
    r = refs.get((cell, pin), {})
    g = statement(text, cell, pin, A.GATE)[1] if A.GATE in r else ""
    d = statement(text, cell, pin, A.DIFF)[1] if A.DIFF in r else ""
    res = judge(tmp_path, edit_pin(text, cell, pin, old.format(g=g, d=d), new.format(g=g, d=d)), inputs)
    assert res.named == {(cell, pin)} and any(says in f for f in res.failures()), res.failures()


def test_pins_and_macros(inputs, tmp_path, text):
    """A LEF pin the CDL does not have, a CDL port the LEF does not have, a cell with no MACRO:
    each named, nothing else."""
    s, e = pin_block(text, "sw_einv_cm_2", "TE")
    renamed = text[:s] + text[s:e].replace("PIN TE\n", "PIN TX\n").replace("END TE\n", "END TX\n") + text[e:]
    res = judge(tmp_path, renamed, inputs)
    assert res.named == {("sw_einv_cm_2", "TE"), ("sw_einv_cm_2", "TX")}, res.failures()
    at = text.index("MACRO sw_mux2i_tg_2\n")
    end = text.index("END sw_mux2i_tg_2\n") + len("END sw_mux2i_tg_2\n")
    res = judge(tmp_path, text[:at] + text[end:], inputs)
    assert res.named == {("sw_mux2i_tg_2", None)} and "no MACRO" in res.failures()[0], res.failures()


# ------------------------------------------------------------------------ inputs removed or garbled
def _garbled_lef(text):
    return edit_pin(text, "sw_einvn_cm_1", "A", "ANTENNAGATEAREA 0.2002", "ANTENNAGATEAREA 0.20x02")


NETLIST_DAMAGE = [
    ("CDL missing", 0, None, None, "cannot read"),
    ("Magic netlist missing", 1, None, None, "cannot read"),
    ("a CDL width garbled", 0, " w=0.58u ", " w=0.58q ", "cannot read the number '0.58q'"),
    ("a CDL parameter without its value", 0, " l=0.13u ", " l ", "cannot read 'l'"),
    ("a Magic device without ad", 1, re.compile(r" ad=\S+"), "", "a device has no ad"),
    ("an element not read", 1, ".ends", "R1 Z VSS 10\n.ends", "an element this check does not read"),
    ("a scale option", 1, ".ends", ".ends\n.option scale=1e-6", "a scale option"),
    ("another .subckt name", 0, ".SUBCKT sw_einvn_cm_1 ", ".SUBCKT sw_einvn_cm_x ", "no .subckt sw_einvn_cm_1"),
]


@pytest.mark.parametrize("what, which, old, new, says", NETLIST_DAMAGE, ids=[d[0] for d in NETLIST_DAMAGE])
def test_reference_removed_or_garbled(inputs, tmp_path, text, what, which, old, new, says):
    """A cell's CDL or Magic netlist removed or garbled in a copy: that cell fails with a finding
    naming what could not be read; every other cell is judged as before."""
    files = list(inputs["sw_einvn_cm_1"])
    copy = tmp_path / f"ref{which}.sp"
    if old is not None:
        src = files[which].read_text()
        bad = old.sub(new, src, count=1) if isinstance(old, re.Pattern) else src.replace(old, new, 1)
        assert bad != src, what
        copy.write_text(bad)
    files[which] = copy
    res = judge(tmp_path, text, {**inputs, "sw_einvn_cm_1": tuple(files)})
    assert res.named == {("sw_einvn_cm_1", None)} and says in res.failures()[0], res.failures()
    assert not res.ok and res.statements == 84 - 3


def test_lef_removed_or_garbled(inputs, tmp_path, text):
    res = A.check(tmp_path / "none.lef", inputs)
    assert not res.ok and "cannot be read" in res.failures()[0], res.failures()
    res = judge(tmp_path, _garbled_lef(text), inputs)
    assert not res.ok and "bad ANTENNAGATEAREA in sw_einvn_cm_1 pin A" in res.failures()[0], res.failures()
    res = judge(tmp_path, "", inputs)
    assert not res.ok and res.cells == 24 and len(res.failures()) == 25, res.failures()[:3]
    assert "no antenna statement compared" in res.failures()[-1]
    assert not A.check(LEF, {}).ok and "no cell judged" in A.check(LEF, {}).failures()[0]
    cut = text[:text.index("  PIN A\n", text.index("MACRO sw_einvn_cm_1\n"))]
    res = judge(tmp_path, cut, inputs)
    assert not res.ok and "not closed" in res.failures()[0], res.failures()
    at = text.index("ANTENNAGATEAREA 0.2002 LAYER Metal1 ;", text.index("MACRO sw_einvn_cm_1\n"))
    res = judge(tmp_path, text[:at + len("ANTENNAGATEAREA 0.2002 LAYER Metal1")], inputs)
    assert not res.ok and "has no ';'" in res.failures()[0], res.failures()


def test_spec_removed_or_garbled(tmp_path, inputs):
    with pytest.raises(A.AntennaError, match="cannot be read"):
        A.load_spec(tmp_path / "none.yaml")
    p = tmp_path / "garbled.yaml"
    p.write_text(A.SPEC.read_text().replace("tolerance_um2: 0.00005", "tolerance_um2: five"))
    with pytest.raises(A.AntennaError, match="tolerance_um2|InvalidOperation"):
        A.load_spec(p)
    assert SPEC.tolerance == Decimal(1).scaleb(-SPEC.decimals) / 2   # the rounding of the LEF's decimals
    areas = re.findall(r"ANTENNA(?:GATE|DIFF)AREA (\S+) ", LEF.read_text())
    assert len(areas) == 84 and all(len(a.partition(".")[2]) <= SPEC.decimals for a in areas)


# ------------------------------------------------------------------------ deliberate test bugs
# Each is a transformation a test applies to a COPY of the tree, never to the product.
BUGS = [
    ("the writer writes ten times each gate area (the case's input, every pin)", "sel_weave/views/lef.py",
     "                L += [\"    ANTENNAMODEL OXIDE1 ;\",\n"
     "                      f\"      ANTENNAGATEAREA {_area(a.gate_area[pin])} LAYER Metal1 ;\"]\n",
     "                # DELIBERATE TEST BUG (tests/test_antenna.py, on a copy): ten times the gate area\n"
     "                L += [\"    ANTENNAMODEL OXIDE1 ;\",\n"
     "                      f\"      ANTENNAGATEAREA {_area(10 * a.gate_area[pin])} LAYER Metal1 ;\"]\n",
     A.GATE),
    ("the measure counts each pin's diffusion twice", "sel_weave/views/lef.py",
     "        diff_area[nm] = l2n.shapes_of_net(net, diff, True).merged().area()\n",
     "        # DELIBERATE TEST BUG (tests/test_antenna.py, on a copy): the diffusion counted twice\n"
     "        diff_area[nm] = 2 * l2n.shapes_of_net(net, diff, True).merged().area()\n",
     A.DIFF),
    ("the measure takes GatPoly without Activ as the gate", "sel_weave/views/lef.py",
     "        gate_area[nm] = (l2n.shapes_of_net(net, poly, True) & activ_r).area()\n",
     "        # DELIBERATE TEST BUG (tests/test_antenna.py, on a copy): all GatPoly of the net\n"
     "        gate_area[nm] = l2n.shapes_of_net(net, poly, True).area()\n",
     A.GATE),
]

WRITE = """
import sys
from pathlib import Path
from sel_weave.cells import RELEASE
from sel_weave.views.lef import check_lef_against_layout, write_library_lef
gds = {n: Path(sys.argv[1]) / "gds" / f"{n}.gds" for n in RELEASE}
out = write_library_lef(RELEASE, sys.argv[2], gds)
for n in RELEASE:
    for p in check_lef_against_layout(out, n, gds[n]):
        print("PROBLEM", p)
"""


@pytest.mark.parametrize("name, path, old, new, kind", BUGS, ids=[b[0][:40] for b in BUGS])
def test_writer_or_measure_bug_caught(root, inputs, refs, text, name, path, old, new, kind):
    """A deliberate test bug in the LEF writer or in its measure, in a copy of the tree: the
    copy's LEF is what its writer writes (the regeneration passes) and agrees with the layout
    by the copy's own LEF check, and the antenna check names every pin with an area of that
    kind and no other; the copy without the bug writes the committed LEF."""
    copy = minmax.copy_tree(WORK / re.sub(r"\W+", "-", name)[:50])
    env = {"PYTHONPATH": str(copy), "PATH": os.environ["PATH"], "PYTHONDONTWRITEBYTECODE": "1",
           "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "ihp-sg13g2"}

    def write(out):
        r = subprocess.run([sys.executable, "-c", WRITE, str(root), str(out)], cwd=copy, env=env,
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stderr[-2000:]
        assert "PROBLEM" not in r.stdout, r.stdout[-2000:]
        return out

    assert write(copy / "clean.lef").read_text() == text
    f = copy / path
    src = f.read_text()
    assert src.count(old) == 1, (path, old)
    f.write_text(src.replace(old, new))
    lef = write(copy / "bug.lef")
    res = A.check(lef, inputs)
    want = {k for k, v in refs.items() if kind in v}
    assert want and res.named == want, sorted(res.named ^ want)
    assert all(f" {kind} " in x for x in res.failures()), res.failures()[:3]


# ------------------------------------------------------------------------ the kit's own LEF
@pytest.fixture(scope="module")
def kit():
    macros = parse_lef((KIT / "lef" / "sg13g2_stdcell.lef").read_text())
    ly = db.Layout()
    ly.read(str(KIT / "gds" / "sg13g2_stdcell.gds"))
    d = WORK / "kit"
    d.mkdir(parents=True, exist_ok=True)
    gds = {}
    for name in macros:
        opt = db.SaveLayoutOptions()
        opt.add_cell(ly.cell(name).cell_index())
        gds[name] = d / f"{name}.gds"
        ly.write(str(gds[name]), opt)
    return macros, gds


def _stated(macros, kind):
    return {(c, p, a.layer): Decimal(a.value) for c, m in macros.items() for p, st in m.antenna.items()
            for a in st if a.keyword == kind}


# The kit's sg13g2_antennanp is two diodes: neither reference reads a diode (a diode in one of our
# netlists is a finding); sg13g2_sdfbbp_1's pin D is labelled on Metal2, and the writer's measure
# names pins by their Metal1 labels.
def test_gate_reference_reproduces_the_kit_lef(kit):
    """The kit's CDL read by the check, w x l x m summed over the devices a pin gates: every
    ANTENNAGATEAREA of the kit's LEF (200) to its 4 decimals; only sg13g2_antennanp unread."""
    macros, _ = kit
    stated, off, unread = _stated(macros, A.GATE), [], set()
    for cell in macros:
        try:
            gate = A.gate_areas(A.read_subckt(KIT / "cdl" / "sg13g2_stdcell.cdl", cell)[1])
        except A._Unreadable:
            unread.add(cell)
            continue
        off += [(k, v, gate.get(k[1])) for k, v in stated.items()
                if k[0] == cell and abs(v - gate.get(k[1], 0)) > SPEC.tolerance]
    assert len(stated) == 200 and off == [] and unread == {"sg13g2_antennanp"}, (off, unread)


def test_diffusion_reference_reproduces_the_kit_lef(kit):
    """Magic's extraction of each kit cell, as + ad summed over a pin's net: every
    ANTENNADIFFAREA of the kit's LEF to its 4 decimals; only sg13g2_antennanp unread."""
    macros, gds = kit
    stated = _stated(macros, A.DIFF)

    def one(cell):
        try:
            net = run_magic(cell, gds[cell], WORK / "kit-magic" / cell)
            return cell, A.diffusion_areas(A.read_subckt(net, cell)[1])
        except A._Unreadable:
            return cell, None
    with ThreadPoolExecutor(max_workers=nproc() or 2) as pool:
        got = dict(pool.map(one, macros))
    unread = {c for c, v in got.items() if v is None}
    off = [(k, v, got[k[0]].get(k[1])) for k, v in stated.items()
           if got[k[0]] is not None and abs(v - got[k[0]].get(k[1], 0)) > SPEC.tolerance]
    compared = [k for k in stated if got[k[0]] is not None]
    assert len(compared) == 84 and off == [] and unread == {"sg13g2_antennanp"}, (off, unread)


def test_writer_measure_reproduces_the_kit_lef(kit):
    """The LEF writer's measure (sel_weave.views.lef.extract) on each kit cell: every
    ANTENNAGATEAREA and ANTENNADIFFAREA of the kit's LEF to its 4 decimals, but for the pin the
    measure does not name (sg13g2_sdfbbp_1 D, labelled on Metal2)."""
    macros, gds = kit
    off = set()
    n = 0
    for cell in macros:
        a = extract(cell, gds[cell])
        for kind, measured in ((A.GATE, a.gate_area), (A.DIFF, a.diff_area)):
            for (c, p, layer), v in _stated(macros, kind).items():
                if c != cell:
                    continue
                n += 1
                if p not in measured or abs(v - Decimal(measured[p]) / 10 ** 6) > SPEC.tolerance:
                    off.add((c, p))
    assert n == 200 + len(_stated(macros, A.DIFF)) and off == {("sg13g2_sdfbbp_1", "D")}, off
