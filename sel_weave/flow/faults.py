"""Damaged COPIES of the routed block's artefacts, for the just-past gates of its checks:

* narrow_metal1: the final GDS with one Metal1 bar one grid step narrower than rule M1.a,
  at a spot far from every other Metal1 shape (only M1.a can flag it);
* swap_instance_nets: the LVS netlist with the nets of two pins of one instance swapped.

The originals are only read; each copy goes where the caller says.
"""
from pathlib import Path
from typing import Tuple

from .. import tech as techmod
from .errors import FlowError
from ..fileio import write_layout

WIDTH_RULE = "M1.a"      # Metal1 min width
AREA_RULE = "M1.d"       # Metal1 min area (um^2): the bar keeps twice of it
SPACE_RULE = "M1.b"      # Metal1 min space: the bar keeps 10x of it to any other Metal1


def _metal1(ly, top):
    """Every Metal1 shape (drawing and pin) of the flattened top cell."""
    import klayout.db as kdb
    t = techmod.load()
    region = kdb.Region()
    for purpose in ("drawing", "pin"):
        li = ly.find_layer(*t.layer("Metal1", purpose))
        if li is not None:
            region += kdb.Region(top.begin_shapes_rec(li))
    return region.merged()


def narrow_metal1(gds: Path, top: str, out: Path) -> Tuple[str, Tuple[float, float, float, float]]:
    """Copy `gds` to `out` with one Metal1 bar of width M1.a minus one grid step added at the
    first free spot from the lower-left corner of the layout. Returns (rule, bar in um)."""
    import klayout.db as kdb
    t = techmod.load()
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise FlowError(f"{gds} has no cell {top}")
    if ly.dbu * t.dbu != 1:
        raise FlowError(f"{gds}: dbu {ly.dbu} um, the row template's is {1 / t.dbu}")
    grid = t.to_dbu(t.data["grid"])
    width = t.rule(WIDTH_RULE) - grid
    length = t.snap_up(t.to_dbu(2 * t.rule_um(AREA_RULE) / (width / t.dbu)))
    clear = 10 * t.rule(SPACE_RULE)
    metal1 = _metal1(ly, cell)
    bbox = cell.bbox()
    step = t.to_dbu(1.0)
    for y in range(bbox.bottom + clear, bbox.top - clear - length, step):
        for x in range(bbox.left + clear, bbox.right - clear - width, step):
            bar = kdb.Box(x, y, x + width, y + length)
            if not metal1.interacting(kdb.Region(bar.enlarged(clear, clear))).is_empty():
                continue
            cell.shapes(ly.layer(*t.layer("Metal1", "drawing"))).insert(bar)
            write_layout(ly, out)
            return WIDTH_RULE, tuple(v / t.dbu for v in (bar.left, bar.bottom, bar.right, bar.top))
    raise FlowError(f"{gds}: no spot {clear / t.dbu} um clear of Metal1 for the narrow bar")


def _statements(lines):
    """(first, end) line ranges of the SPICE statements ('+' lines continue the one above)."""
    spans = []
    for i, ln in enumerate(lines):
        if ln.startswith("+") and spans:
            spans[-1][1] = i + 1
        else:
            spans.append([i, i + 1])
    return spans


def _words(lines, span):
    return " ".join(ln[1:] if k else ln for k, ln in enumerate(lines[span[0]:span[1]])).split()


def subckt_pins(lines, master: str):
    for span in _statements(lines):
        words = _words(lines, span)
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == master:
            return words[2:]
    raise FlowError(f"no .SUBCKT {master} in the netlist")


def swap_instance_nets(cdl: Path, inst: str, pin_a: str, pin_b: str, out: Path) -> Tuple[str, str]:
    """Copy the CDL `cdl` to `out` with the nets on pins `pin_a` and `pin_b` of instance
    `inst` (its X statement) swapped; every other line stays as it is. Returns the two nets
    (on pin_a, on pin_b) of the original."""
    lines = cdl.read_text().splitlines()
    name = f"X{inst}"
    hits = [sp for sp in _statements(lines) if _words(lines, sp)[:1] == [name]]
    if len(hits) != 1:
        raise FlowError(f"{cdl}: {len(hits)} instance statements {name} (one wanted)")
    words = _words(lines, hits[0])
    master = words[-1]
    pins = subckt_pins(lines, master)
    if len(words) != len(pins) + 2:
        raise FlowError(f"{cdl}: {name} has {len(words) - 2} nets, {master} has {len(pins)} pins")
    missing = [p for p in (pin_a, pin_b) if p not in pins]
    if missing:
        raise FlowError(f"{cdl}: {master} has no pin {', '.join(missing)} (pins: {' '.join(pins)})")
    a, b = pins.index(pin_a) + 1, pins.index(pin_b) + 1
    nets = (words[a], words[b])
    if nets[0] == nets[1]:
        raise FlowError(f"{cdl}: {name} has net {nets[0]} on both {pin_a} and {pin_b}; a swap changes nothing")
    words[a], words[b] = words[b], words[a]
    first, end = hits[0]
    lines[first:end] = [" ".join(words)]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return nets
