"""Magic extraction against the Verilog model: the checks can fail. A damaged layout (A0/A1
labels swapped) is caught where A0 != A1, a wrong model fails a good netlist, a schematic
with other devices is refused. (Every cell's own extraction is asserted on the sign-off
report, test_signoff_cells.)"""
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sel_weave import SelWeaveError
from sel_weave.build import build_cell
from sel_weave.cells import RELEASE, describe
from sel_weave.verify.extracted_sim import (ExtractedSimError, compare, stimulus,
                                            transitions_covered)
from sel_weave.verify.pex import PexError, extract, load_summary

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_pex"
CORNERS = ("tt", "ss")
MUX2 = [c for c in RELEASE if c.startswith("sw_mux2_")]
WORKERS = 4



def swap_labels(src: Path, dst: Path, a: str, b: str) -> None:
    """Copy src to dst with the text labels a and b exchanged (shapes untouched)."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(src))
    swapped = 0
    for cell in layout.each_cell():
        for li in layout.layer_indexes():
            for shape in cell.shapes(li).each():
                if shape.is_text() and shape.text_string in (a, b):
                    shape.text_string = b if shape.text_string == a else a
                    swapped += 1
    assert swapped == 2, f"expected one {a} and one {b} label in {src}, swapped {swapped}"
    dst.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(dst))


def _labels(gds: Path):
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return {s.text_string: (s.text_pos.x, s.text_pos.y)
            for li in layout.layer_indexes() for s in top.shapes(li).each() if s.is_text()}


def _job(name, gds, workdir):
    """Extract, then compare at every corner. Returns a dict; never raises (errors kept)."""
    t0 = time.monotonic()
    out = {"netlist": None, "error": None, "cmp": {}, "t_extract": None}
    try:
        spec = describe(name)
        out["netlist"] = extract(name, gds, workdir / "pex", circuit=spec.circuit)
        out["t_extract"] = time.monotonic() - t0
        for c in CORNERS:
            out["cmp"][c] = compare(spec, out["netlist"], c, workdir / c)
    except SelWeaveError as e:
        out["error"] = e
    out["seconds"] = time.monotonic() - t0
    return out


@pytest.fixture(scope="module")
def runs(signoff):
    """The sign-off's extractions of every mux2 (good), and in this run a label-swapped
    copy of each (damaged), extracted and compared with the Verilog at tt and ss."""
    if BUILD.exists():
        shutil.rmtree(BUILD)
    root = Path(signoff.paths["json"]).parent
    jobs = {}
    for name in MUX2:
        bad = BUILD / "damaged" / f"{name}.gds"
        swap_labels(root / "gds" / f"{name}.gds", bad, "A0", "A1")
        jobs[("damaged", name)] = (name, bad, BUILD / f"damaged_{name}")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {k: pool.submit(_job, *args) for k, args in jobs.items()}
        results = {k: f.result() for k, f in futures.items()}
    for name in MUX2:
        results[("ok", name)] = {"netlist": Path(signoff.cells[name].netlist), "error": None,
                                 "gds": root / "gds" / f"{name}.gds", "signoff": signoff.cells[name]}
    return results


def test_stimulus_walks_every_single_input_transition():
    for n in (1, 2, 3, 4):
        ins = tuple(f"I{i}" for i in range(n))
        seq = stimulus(ins)
        assert len(seq) == n * 2 ** n + 1
        assert all(sum(a[k] != b[k] for k in ins) == 1 for a, b in zip(seq, seq[1:]))
        assert len({tuple(v.values()) for v in seq}) == 2 ** n
        assert len(transitions_covered(seq)) == n * 2 ** n   # each input 0->1 and 1->0, every context


@pytest.mark.parametrize("cell", MUX2)
def test_swapped_labels_are_caught(runs, cell):
    good, bad = runs[("ok", cell)], runs[("damaged", cell)]
    labels_good = _labels(good["gds"])
    labels_bad = _labels(BUILD / "damaged" / f"{cell}.gds")
    assert labels_bad["A0"] == labels_good["A1"] and labels_bad["A1"] == labels_good["A0"]
    # The damage is invisible to the extraction checks: same devices, same port names ...
    assert bad["error"] is None, bad["error"]
    assert load_summary(bad["netlist"]).devices == load_summary(good["netlist"]).devices
    assert good["signoff"].pex_tt and good["signoff"].pex_ss, good["signoff"].pex_detail
    for corner in CORNERS:
        broken = bad["cmp"][corner]
        # ... but the function is wrong exactly where A0 != A1.
        assert not broken.ok
        assert {s.index for s in broken.mismatches} == \
            {s.index for s in broken.steps if s.vector["A0"] != s.vector["A1"]}
        text = broken.describe()
        assert "step" in text and "verilog" in text and "extracted" in text


def test_wrong_model_is_caught(runs):
    """The expected values come from the Verilog module: a wrong one fails the good netlist."""
    cell = MUX2[0]
    r = runs[("ok", cell)]
    model = BUILD / "wrong_model" / f"{cell}.v"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(f"module {cell} (X, A0, A1, S);\n  output X;\n  input A0, A1, S;\n"
                     f"  assign X = S ? A0 : A1;\nendmodule\n")
    cmp = compare(describe(cell), r["netlist"], "tt", BUILD / "wrong_model" / "run",
                  verilog_model=model)
    assert not cmp.ok and cmp.mismatches


def test_device_count_mismatch_raises(runs):
    """A schematic with other devices than the layout is refused."""
    mux, inv = MUX2[0], [c for c in RELEASE if c.startswith("sw_einvn_")][0]
    gds = runs[("ok", mux)]["gds"]
    with pytest.raises(PexError, match="devices"):
        extract(mux, gds, BUILD / "mismatch", circuit=describe(inv).circuit)


def test_missing_gds_raises(tmp_path):
    with pytest.raises(PexError):
        extract(RELEASE[0], tmp_path / "nope.gds", tmp_path)


def test_extraction_is_written_in_one_order(tmp_path):
    """Magic numbers its capacitors in a varying order and writes their nodes either way
    round; run_magic rewrites the netlist in one canonical order, so the same layout always gives the same text (the Liberty's
    byte-equality rests on it). Two extractions of one cell, and a shuffled copy, agree."""
    import random
    from sel_weave.verify.pex import canonical_order, run_magic
    cell = "sw_mux2_cm_1"
    gds = build_cell(cell).gds
    a = run_magic(cell, gds, tmp_path / "a").read_text()
    b = run_magic(cell, gds, tmp_path / "b").read_text()
    assert a == b
    lines = a.splitlines()
    body = [l for l in lines if l.startswith(("C", "X"))]
    assert len(body) > 20
    random.Random(7).shuffle(body)
    def scramble(k, line):          # another name, and a capacitor's nodes swapped
        words = line.split(" ")
        if line.startswith("C"):
            words[1], words[2] = words[2], words[1]
        return " ".join([f"{line[0]}{k}"] + words[1:])
    renamed = [scramble(k, l) for k, l in enumerate(body)]
    head = [l for l in lines if l.lower().startswith(("*", ".subckt")) or not l.strip()]
    shuffled = "\n".join(head + renamed + [".ends"]) + "\n"
    assert shuffled != a
    assert canonical_order(shuffled) == canonical_order(a) == a
