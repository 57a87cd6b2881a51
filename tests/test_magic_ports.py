"""Every pin is a port when a user reads our GDS into Magic with the kit's magicrc and runs a
plain `extract all` (no `port makeall`).

Magic's GDS reader makes a port only of a label that lies in a RECTANGULAR shape on the pin
purpose (Metal1 8/2); a label in an L-shaped or any other polygon there just names the net.
The compactor therefore draws each pin net's Metal1 on the pin purpose as abutting boxes.
Just past: a copy of one cell whose pin shapes are merged back into one polygon per net loses
exactly the pins whose merged shape is not a rectangle, in the same check and in our own
extraction (sel_weave/verify/pex.py, which no longer adds `port makeall`).

One Magic process reads and extracts all release cells; the damaged copy runs in a second one
beside it. Work folder: build/magic-ports/test.
"""
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from sel_weave.build import build_cell
from sel_weave.cells import RELEASE, describe
from sel_weave.tech import load
from sel_weave.verify import pex

REPO = Path(__file__).resolve().parents[1]
WORK = REPO / "build" / "magic-ports" / "test"
VICTIM = "sw_mux2_cm_1"          # its select pin S is an H-like polygon when merged


def _magic_script(gds: dict, outdir: Path) -> str:
    lines = [f"gds read {{{g}}}" for g in gds.values()]
    for name in gds:
        lines += [f"load {name}",
                  "select top cell",
                  "extract all",             # plain: no `port makeall` anywhere
                  "ext2spice format ngspice",
                  "ext2spice subcircuit top on",
                  f"ext2spice -o {{{outdir / (name + '.spice')}}}"]
    return "\n".join(lines + ["quit -noprompt", ""])


def _start_magic(gds: dict, outdir: Path) -> subprocess.Popen:
    """One batch Magic (kit magicrc) reading every GDS of `gds` {cell: path} and writing
    <cell>.spice for each into outdir."""
    outdir.mkdir(parents=True, exist_ok=True)
    for old in list(outdir.glob("*.spice")) + list(outdir.glob("*.ext")):
        old.unlink()
    script = outdir / "extract.tcl"
    script.write_text(_magic_script(gds, outdir))
    rc = pex._kit() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    exe = shutil.which("magic")
    assert exe, "magic is not on PATH"
    log = open(outdir / "magic.log", "w")
    return subprocess.Popen([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            cwd=outdir, stdin=subprocess.DEVNULL, stdout=log,
                            stderr=subprocess.STDOUT)


def _ports(proc: subprocess.Popen, names, outdir: Path) -> dict:
    assert proc.wait() == 0, (outdir / "magic.log").read_text()[-2000:]
    out = {}
    for n in names:
        net = outdir / f"{n}.spice"
        assert net.is_file(), f"Magic wrote no netlist for {n}; see {outdir / 'magic.log'}"
        out[n] = pex.summarize(net, n).ports
    return out


def _merge_pins(src: Path, dst: Path) -> dict:
    """Copy of src with the Metal1 pin shapes merged into one polygon per connected piece
    (Metal1 drawing and labels untouched). Returns {label: is its pin shape a rectangle}."""
    t = load()
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    pin = ly.layer(*t.layer("Metal1", "pin"))
    txt = ly.layer(*t.layer("Metal1", "text"))
    merged = kdb.Region(top.shapes(pin)).merged()
    top.shapes(pin).clear()
    top.shapes(pin).insert(merged)
    shape_of = {}
    for s in top.shapes(txt).each():
        probe = kdb.Region(kdb.Box(s.text_pos, s.text_pos).enlarged(1, 1))
        hits = [p for p in merged.each() if not kdb.Region(p).interacting(probe).is_empty()]
        assert len(hits) == 1, f"label {s.text_string} is not in one pin shape"
        shape_of[s.text_string] = hits[0].is_box()
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return shape_of


@pytest.fixture(scope="module")
def extracted():
    gds = {n: build_cell(n, build=WORK / "cells").gds for n in RELEASE}
    damaged = WORK / "damaged" / f"{VICTIM}.gds"
    rect = _merge_pins(gds[VICTIM], damaged)
    procs = (_start_magic(gds, WORK / "release"),
             _start_magic({VICTIM: damaged}, WORK / "damaged" / "ext"))
    release = _ports(procs[0], RELEASE, WORK / "release")
    copy = _ports(procs[1], [VICTIM], WORK / "damaged" / "ext")[VICTIM]
    return {"gds": gds, "release": release, "damaged": damaged, "rect": rect, "copy": copy}


def _missing(name, ports):
    return [p for p in describe(name).circuit.pins if p not in ports]


def test_every_pin_is_a_port_with_plain_extract_all(extracted):
    lost = {n: _missing(n, ports) for n, ports in extracted["release"].items()}
    assert {n: m for n, m in lost.items() if m} == {}
    for n, ports in extracted["release"].items():
        c = describe(n).circuit
        assert set(c.inputs) | set(c.outputs) | {"VDD", "VSS"} == set(ports), (n, ports)
        assert len(ports) == len(set(ports)) == len(c.pins), (n, ports)


def test_pin_shapes_are_rectangles(extracted):
    """What Magic needs, read off the GDS we ship: every Metal1 pin shape is a rectangle
    and every label lies inside one."""
    t = load()
    for n, g in extracted["gds"].items():
        ly = kdb.Layout()
        ly.read(str(g))
        top = ly.top_cell()
        shapes = list(top.shapes(ly.layer(*t.layer("Metal1", "pin"))).each())
        assert shapes and all(s.is_box() or s.polygon.is_box() for s in shapes), n
        boxes = [s.bbox() for s in shapes]
        for s in top.shapes(ly.layer(*t.layer("Metal1", "text"))).each():
            assert any(b.contains(s.text_pos) for b in boxes), (n, s.text_string)


def test_merged_pin_polygon_loses_its_port(extracted):
    """Just past: the same cell with its pin shapes merged into polygons. The check above
    must fail on it, for exactly the pins whose merged shape is not a rectangle."""
    not_rect = sorted(p for p, is_rect in extracted["rect"].items() if not is_rect)
    assert "S" in not_rect, extracted["rect"]
    assert sorted(_missing(VICTIM, extracted["copy"])) == not_rect, extracted["copy"]
    # The undamaged cell in the same run has them all.
    assert _missing(VICTIM, extracted["release"][VICTIM]) == []


def test_our_extraction_needs_no_port_makeall(extracted):
    """sel_weave/verify/pex.py extracts as a user does: the cell passes its port check, the
    merged-pin copy fails it naming the lost pins."""
    assert "makeall" not in pex._script(VICTIM, Path("x.gds"), Path("x.spice"))
    good = pex.extract(VICTIM, extracted["gds"][VICTIM], WORK / "pex" / "cell")
    assert set(pex.load_summary(good).ports) == set(describe(VICTIM).circuit.pins)
    with pytest.raises(pex.PexError, match=r"pins \[.*'S'.*\] are not ports"):
        pex.extract(VICTIM, extracted["damaged"], WORK / "pex" / "damaged")
