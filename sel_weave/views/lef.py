"""LEF abstracts measured from the compacted GDS (klayout.db), and a check of a LEF
against the layout it claims to describe.

Method
------
Everything is read from the GDS; nothing is taken from the sticks or the circuit
except the pin directions (circuit.inputs / outputs, function.three_state).

Connectivity is extracted with ``klayout.db.LayoutToNetlist`` on these layers:

    Metal1 (8/0) -- Metal1 pin (8/2) -- Metal1 labels (8/25, name the nets)
    Metal1 -- Via1 (19/0) -- Metal2 (10/0)
    Metal1 -- Cont (6/0) -- GatPoly (5/0)
                Cont     -- diff  = Activ (1/0) minus GatPoly

* The net of a pin shape is the net its Metal1 belongs to; that net is named by the
  label (8/25) placed inside one of its pin shapes.  A net with two labels is a short
  and is an error.
* ANTENNAGATEAREA of an input = area of (GatPoly of the input's net) AND Activ,
  i.e. the gate area the pin drives directly through Cont.
* ANTENNADIFFAREA of an output = area of the diffusion (Activ minus GatPoly) of the
  output's net, i.e. the source/drain islands reached from the pin through Cont.
  Both are the kit LEF's own measures, and both are checked against references made apart
  from this module (the cell's CDL; Magic's extraction) by sel_weave.verify.antenna.
* PORT rectangles: the merged pin layer (8/2) of the net covered by rectangles (see
  _rects: slabs from klayout's trapezoid decomposition, grown to maximal rectangles,
  redundant ones dropped; they may overlap, as in the kit); any non-Manhattan
  polygon would be written as a POLYGON.
* A pin net's Metal2 (a bridge, drawn on 10/2 as well) is a second PORT layer, so
  that the router can land on it where a Via1 beside the bridge would not fit.
* OBS: Metal1 (8/0 + 8/2) minus all pin shapes, Metal2 minus Metal2 pins, all Via1.

Coordinates are written with at most 3 decimals (exact: the grid is 5 nm), areas with
4 decimals like the kit, trailing zeros removed; no dates, so output is reproducible.
"""
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Tuple

import klayout.db as db

from .. import SelWeaveError
from ..tech import load


class LefError(SelWeaveError):
    """The layout cannot be abstracted (missing pin, short, bad boundary) or a LEF
    cannot be read."""


POWER = {"VDD": "POWER", "VSS": "GROUND"}
_DBU = 1000          # dbu per um; the number formats below are exact for it


# ----------------------------------------------------------------------------- numbers
def _um(v: int) -> str:
    """dbu (1000/um) -> shortest exact micron string, e.g. 4320 -> '4.32', 0 -> '0'."""
    s = "-" if v < 0 else ""
    v = abs(int(v))
    whole, frac = divmod(v, 1000)
    return f"{s}{whole}" if frac == 0 else f"{s}{whole}.{frac:03d}".rstrip("0")


def _area(a_dbu2: int) -> str:
    """dbu^2 -> um^2 with 4 decimals (the kit's precision), trailing zeros removed."""
    q = (int(a_dbu2) + 50) // 100          # units of 1e-4 um^2, rounded half up
    whole, frac = divmod(q, 10000)
    return f"{whole}" if frac == 0 else f"{whole}.{frac:04d}".rstrip("0")


# ----------------------------------------------------------------------------- layout
@dataclass
class CellAbstract:
    name: str
    boundary: db.Box
    pins: Dict[str, db.Region]          # net -> merged pin shapes (8/2)
    pin_metal: Dict[str, db.Region]     # net -> all Metal1 of that net
    gate_area: Dict[str, int]           # net -> dbu^2
    diff_area: Dict[str, int]           # net -> dbu^2
    obs: Dict[str, db.Region] = field(default_factory=dict)   # LEF layer -> region
    pins_m2: Dict[str, db.Region] = field(default_factory=dict)       # net -> Metal2 pin (10/2)
    pin_metal2: Dict[str, db.Region] = field(default_factory=dict)    # net -> all its Metal2


def _read_top(name: str, gds_path) -> Tuple[db.Layout, db.Cell]:
    if not Path(gds_path).is_file():
        raise LefError(f"{name}: no layout at {gds_path}")
    ly = db.Layout()
    ly.read(str(gds_path))
    if round(1 / ly.dbu) != _DBU:
        raise LefError(f"{name}: {gds_path} has dbu {ly.dbu}, expected {1 / _DBU}")
    top = ly.cell(name)
    if top is None:
        raise LefError(f"{name}: {gds_path} has no cell '{name}'")
    return ly, top


def extract(name: str, gds_path) -> CellAbstract:
    """Measure pins, nets, antenna areas and obstructions from a cell's GDS."""
    t = load()
    ly, top = _read_top(name, gds_path)
    li = {key: ly.layer(*t.layer(*key)) for key in (
        ("Metal1", "drawing"), ("Metal1", "pin"), ("Metal1", "text"), ("Metal2", "drawing"),
        ("Metal2", "pin"), ("Via1", "drawing"), ("Cont", "drawing"), ("GatPoly", "drawing"), ("Activ", "drawing"),
        ("prBoundary", "boundary"))}

    bnd = db.Region(top.begin_shapes_rec(li[("prBoundary", "boundary")]))
    if bnd.count() != 1 or not bnd.is_box():
        raise LefError(f"{name}: expected one prBoundary box, found {bnd.count()} shape(s)")
    box = bnd.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary {box} does not start at the origin")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    m1 = l2n.make_layer(li[("Metal1", "drawing")], "m1")
    m1pin = l2n.make_layer(li[("Metal1", "pin")], "m1pin")
    m1txt = l2n.make_text_layer(li[("Metal1", "text")], "m1txt")
    via1 = l2n.make_layer(li[("Via1", "drawing")], "via1")
    m2 = l2n.make_layer(li[("Metal2", "drawing")], "m2")
    m2pin = l2n.make_layer(li[("Metal2", "pin")], "m2pin")
    cont = l2n.make_layer(li[("Cont", "drawing")], "cont")
    poly = l2n.make_layer(li[("GatPoly", "drawing")], "poly")
    activ = l2n.make_layer(li[("Activ", "drawing")], "activ")
    diff = activ - poly
    l2n.register(diff, "diff")
    for a in (m1, m1pin, via1, m2, m2pin, cont, poly, diff):
        l2n.connect(a)
    l2n.connect(m2, m2pin)
    l2n.connect(m1, m1pin)
    l2n.connect(m1, m1txt)
    l2n.connect(m1pin, m1txt)
    l2n.connect(m1, via1)
    l2n.connect(via1, m2)
    l2n.connect(cont, m1)
    l2n.connect(cont, poly)
    l2n.connect(cont, diff)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(name)
    if circ is None:
        raise LefError(f"{name}: connectivity extraction found no circuit")

    activ_r = db.Region(top.begin_shapes_rec(li[("Activ", "drawing")]))
    texts = db.Texts(top.begin_shapes_rec(li[("Metal1", "text")]))
    pins, metal, gate_area, diff_area, pins2, metal2 = {}, {}, {}, {}, {}, {}
    for net in circ.each_net():
        pr = l2n.shapes_of_net(net, m1pin, True).merged()
        nm = net.name or ""
        if "," in nm:
            raise LefError(f"{name}: labels {nm} are on one Metal1 net (short)")
        if pr.is_empty():
            continue
        if not nm:
            raise LefError(f"{name}: pin shapes {pr.bbox()} carry no label")
        inside = [x for x in texts.each() if x.string == nm and pr.interacting(
            db.Region(db.Box(x.position(), x.position()).enlarged(1, 1))).count()]
        if not inside:
            raise LefError(f"{name}: label '{nm}' is not inside one of its pin shapes")
        pins[nm] = pr
        metal[nm] = (l2n.shapes_of_net(net, m1, True) + pr).merged()
        pins2[nm] = l2n.shapes_of_net(net, m2pin, True).merged()
        metal2[nm] = (l2n.shapes_of_net(net, m2, True) + pins2[nm]).merged()
        gate_area[nm] = (l2n.shapes_of_net(net, poly, True) & activ_r).area()
        diff_area[nm] = l2n.shapes_of_net(net, diff, True).merged().area()

    allm1 = (db.Region(top.begin_shapes_rec(li[("Metal1", "drawing")]))
             + db.Region(top.begin_shapes_rec(li[("Metal1", "pin")]))).merged()
    allm2 = (db.Region(top.begin_shapes_rec(li[("Metal2", "drawing")]))
             + db.Region(top.begin_shapes_rec(li[("Metal2", "pin")]))).merged()
    allpins, allpins2 = db.Region(), db.Region()
    for r in pins.values():
        allpins += r
    for r in pins2.values():
        allpins2 += r
    # Via1 stays OBS even under a pin: the router reaches a Metal2 pin in Metal2.
    obs = {"Metal1": allm1 - allpins.merged(),
           "Via1": db.Region(top.begin_shapes_rec(li[("Via1", "drawing")])).merged(),
           "Metal2": allm2 - allpins2.merged()}
    return CellAbstract(name, box, pins, metal, gate_area, diff_area, obs, pins2, metal2)


def _rects(region: db.Region) -> List[db.Box]:
    """Cover a Manhattan region with few (possibly overlapping) rectangles, like the
    kit: every horizontal and vertical slab of the region is grown to the largest
    rectangle along its other axis; then rectangles covered by the others are dropped
    (smallest first). Deterministic; the union is exactly the region."""
    region = region.merged()
    xs = sorted({p.x for poly in region.each() for p in poly.each_point_hull()})
    ys = sorted({p.y for poly in region.each() for p in poly.each_point_hull()})

    def inside(b):
        return (db.Region(b) - region).is_empty()

    def grow(b, vertical):
        lo, hi = (b.bottom, b.top) if vertical else (b.left, b.right)
        vals = ys if vertical else xs
        mk = (lambda a, c: db.Box(b.left, a, b.right, c)) if vertical else \
             (lambda a, c: db.Box(a, b.bottom, c, b.top))
        for v in reversed([v for v in vals if v < lo]):
            if not inside(mk(v, hi)):
                break
            lo = v
        for v in [v for v in vals if v > hi]:
            if not inside(mk(lo, v)):
                break
            hi = v
        return mk(lo, hi)

    cands = set()
    for mode, vertical in ((db.Polygon.TD_htrapezoids, True), (db.Polygon.TD_vtrapezoids, False)):
        for p in region.decompose_trapezoids_to_region(mode).each():
            b = p.bbox()
            cands.add(grow(b, vertical) if p.is_box() else b)
    order = sorted(cands, key=lambda b: (b.area(), b.left, b.bottom, b.right, b.top))
    keep = list(order)
    for b in order:
        others = db.Region()
        for o in keep:
            if o != b:
                others.insert(o)
        if (db.Region(b) - others).is_empty():
            keep.remove(b)
    return sorted(keep, key=lambda b: (b.left, b.bottom, b.right, b.top))


def _shapes(region: db.Region) -> List[str]:
    """Region -> sorted LEF RECT statements; POLYGONs for any non-Manhattan part."""
    region = region.merged()
    manh = db.Region([p for p in region.each() if not [e for e in p.each_edge()
                                                    if e.dx() and e.dy()]])
    rest = region - manh
    out = [f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"
           for b in _rects(manh)]
    for p in sorted(rest.each(), key=lambda q: (q.bbox().left, q.bbox().bottom)):
        out.append("POLYGON " + " ".join(f"{_um(q.x)} {_um(q.y)}" for q in p.each_point_hull())
                   + " ;")
    covered = db.Region()
    for line in out:
        if line.startswith("RECT"):
            x1, y1, x2, y2 = (int(round(float(v) * _DBU)) for v in line.split()[1:5])
            covered.insert(db.Box(x1, y1, x2, y2))
    if not (covered ^ manh).is_empty():
        raise LefError(f"rectangle cover of {region.bbox()} is not exact")
    return out


def lef_macro(name: str, gds_path) -> str:
    """The LEF MACRO of one cell, measured from its GDS."""
    from ..cells import describe
    spec = describe(name)
    t = load()
    a = extract(name, gds_path)
    w, h = a.boundary.width(), a.boundary.height()
    if w % t.site_width:
        raise LefError(f"{name}: width {_um(w)} is not a whole number of {_um(t.site_width)} sites")
    if h != t.row_height:
        raise LefError(f"{name}: height {_um(h)} is not the row height {_um(t.row_height)}")
    missing = [p for p in spec.circuit.pins if p not in a.pins]
    if missing:
        raise LefError(f"{name}: no pin shape for {', '.join(missing)}")
    extra = sorted(set(a.pins) - set(spec.circuit.pins))
    if extra:
        raise LefError(f"{name}: pin shapes for nets that are not pins: {', '.join(extra)}")

    L = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {_um(w)} BY {_um(h)} ;", "  SYMMETRY X Y ;", f"  SITE {t.site_name} ;"]
    for pin in spec.circuit.pins:
        L.append(f"  PIN {pin}")
        if pin in POWER:
            L += ["    DIRECTION INOUT ;", f"    USE {POWER[pin]} ;", "    SHAPE ABUTMENT ;"]
        elif pin in spec.circuit.outputs:
            L.append("    DIRECTION OUTPUT TRISTATE ;" if spec.function.three_state
                     else "    DIRECTION OUTPUT ;")
            L.append("    USE SIGNAL ;")
            if a.diff_area[pin]:
                L.append(f"    ANTENNADIFFAREA {_area(a.diff_area[pin])} LAYER Metal1 ;")
        else:
            L += ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
            if a.diff_area.get(pin):   # a pass-gate input reaches diffusion
                L.append(f"    ANTENNADIFFAREA {_area(a.diff_area[pin])} LAYER Metal1 ;")
            if a.gate_area[pin]:
                L += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {_area(a.gate_area[pin])} LAYER Metal1 ;"]
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        {s}" for s in _shapes(a.pins[pin])]
        if pin in a.pins_m2 and not a.pins_m2[pin].is_empty():
            L.append("      LAYER Metal2 ;")
            L += [f"        {s}" for s in _shapes(a.pins_m2[pin])]
        L += ["    END", f"  END {pin}"]
    obs = [(layer, _shapes(r)) for layer, r in a.obs.items() if not r.is_empty()]
    if obs:
        L.append("  OBS")
        for layer, shapes in obs:
            L.append(f"    LAYER {layer} ;")
            L += [f"      {s}" for s in shapes]
        L.append("  END")
    L.append(f"END {name}")
    return "\n".join(L) + "\n"


def library_lef(names, gds_paths=None) -> str:
    """A library LEF for the named cells (GDS from build/ unless given per name)."""
    from ..build import paths
    gds_paths = gds_paths or {}
    parts = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for n in names:
        parts.append(lef_macro(n, gds_paths.get(n) or paths(n)["gds"]))
    parts.append("END LIBRARY")
    return "\n".join(parts) + "\n"


from ..fileio import write_atomic as _write_atomic


def write_library_lef(names, path, gds_paths=None) -> Path:
    """Write the library LEF whole or not at all (temp file, then rename)."""
    text = library_lef(names, gds_paths)      # raises before anything is written
    _write_atomic(path, text)
    return Path(path)


# ----------------------------------------------------------------------------- reading
_NUM = r"-?\d+(?:\.\d+)?"


@dataclass(frozen=True)
class Antenna:
    """One antenna statement of a pin, as written: `keyword value LAYER layer ;` (the value
    as its text, so that a reader compares it exactly); `model` is the ANTENNAMODEL stated
    before it in the pin (None: none stated)."""
    keyword: str
    value: str
    layer: str
    model: Optional[str] = None


@dataclass
class LefMacro:
    name: str
    size: Tuple[float, float] = None
    pins: Dict[str, List[Tuple[str, Tuple[float, ...]]]] = field(default_factory=dict)
    obs: List[Tuple[str, Tuple[float, ...]]] = field(default_factory=list)
    antenna: Dict[str, List[Antenna]] = field(default_factory=dict)   # pin -> its statements


def parse_lef(text: str) -> Dict[str, LefMacro]:
    """Read the MACROs of a LEF (the subset this module writes: SIZE, PIN/PORT, OBS,
    LAYER, RECT, POLYGON, and a pin's ANTENNAMODEL and ANTENNA... statements). Raises
    LefError on anything malformed."""
    toks = re.findall(r'"[^"]*"|;|[^\s;]+', re.sub(r"#[^\n]*", "", text))
    macros, i = {}, 0

    def upto_semicolon(j):
        if ";" not in toks[j:]:
            raise LefError(f"LEF: '{' '.join(toks[j - 1:j + 4])}' has no ';'")
        k = toks.index(";", j)
        return toks[j:k], k + 1

    while i < len(toks):
        if toks[i] == "PROPERTYDEFINITIONS":      # its MACRO lines name properties, not cells
            while i < len(toks) and toks[i:i + 2] != ["END", "PROPERTYDEFINITIONS"]:
                i += 1
            if i >= len(toks):
                raise LefError("LEF: PROPERTYDEFINITIONS is not closed")
            i += 2
            continue
        if toks[i] != "MACRO":
            i += 1
            continue
        m = LefMacro(toks[i + 1])
        i += 2
        where, layer, pin, model = None, None, None, None
        while True:
            if i >= len(toks):
                raise LefError(f"LEF: MACRO {m.name} is not closed")
            tk = toks[i]
            if tk == "END":
                arg = toks[i + 1] if i + 1 < len(toks) else ""
                if arg == m.name:
                    i += 2
                    break
                if where == "pin" and arg == pin:
                    where, pin, i = None, None, i + 2
                elif where == "obs":
                    where, i = None, i + 1
                else:
                    i += 1                      # END of PORT
                continue
            if tk == "PIN":
                pin, where, layer, model, i = toks[i + 1], "pin", None, None, i + 2
                m.pins[pin] = []
                m.antenna[pin] = []
                continue
            if tk == "OBS":
                where, layer, i = "obs", None, i + 1
                continue
            if tk == "PORT":
                layer, i = None, i + 1
                continue
            args, i = upto_semicolon(i + 1)
            if tk == "SIZE":
                if len(args) != 3 or args[1] != "BY":
                    raise LefError(f"LEF: bad SIZE in {m.name}")
                m.size = (float(args[0]), float(args[2]))
            elif tk.startswith("ANTENNA") and where == "pin":
                if tk == "ANTENNAMODEL":
                    if len(args) != 1:
                        raise LefError(f"LEF: bad ANTENNAMODEL in {m.name} pin {pin}")
                    model = args[0]
                elif len(args) != 3 or args[1] != "LAYER" or not re.fullmatch(_NUM, args[0]):
                    raise LefError(f"LEF: bad {tk} in {m.name} pin {pin}: {' '.join(args)}")
                else:
                    m.antenna[pin].append(Antenna(tk, args[0], args[2], model))
            elif tk.startswith("ANTENNA"):
                raise LefError(f"LEF: {tk} in {m.name} outside a pin: {' '.join(args)}")
            elif tk == "LAYER":
                layer = args[0]
            elif tk in ("RECT", "POLYGON"):
                if layer is None or not all(re.fullmatch(_NUM, x) for x in args):
                    raise LefError(f"LEF: bad {tk} in {m.name}: {' '.join(args)}")
                shape = (tk, layer, tuple(float(x) for x in args))
                (m.pins[pin] if where == "pin" else m.obs).append(shape[1:] if tk == "RECT"
                                                                  else shape)
        macros[m.name] = m
    return macros


def _to_region(item, dbu_per_um) -> db.Region:
    if len(item) == 2:                       # (layer, rect)
        x1, y1, x2, y2 = (int(round(v * dbu_per_um)) for v in item[1])
        return db.Region(db.Box(x1, y1, x2, y2))
    coords = [int(round(v * dbu_per_um)) for v in item[2]]
    return db.Region(db.Polygon([db.Point(coords[k], coords[k + 1])
                                 for k in range(0, len(coords), 2)]))


def check_lef_against_layout(lef_path, name: str, gds_path) -> List[str]:
    """Problems between a cell's LEF macro and its layout (empty list = consistent):
    SIZE vs prBoundary; every pin shape inside the layout's Metal1 of the same net AND
    covered by that net's pin layer; every layout pin shape covered by the LEF pin;
    no LEF pin missing or extra."""
    t = load()
    macros = parse_lef(Path(lef_path).read_text())
    if name not in macros:
        return [f"{name}: no MACRO in {lef_path}"]
    m = macros[name]
    a = extract(name, gds_path)
    dbu = t.dbu
    problems = []
    if m.size is None:
        problems.append(f"{name}: no SIZE")
    else:
        sw, sh = (int(round(v * dbu)) for v in m.size)
        if (sw, sh) != (a.boundary.width(), a.boundary.height()):
            problems.append(f"{name}: SIZE {m.size[0]} BY {m.size[1]} != prBoundary "
                            f"{_um(a.boundary.width())} BY {_um(a.boundary.height())}")
        if sw % t.site_width:
            problems.append(f"{name}: SIZE width {m.size[0]} is not whole sites")
    for pin in sorted(set(a.pins) - set(m.pins)):
        problems.append(f"{name}: layout pin {pin} is missing from the LEF")
    for pin, shapes in m.pins.items():
        if pin not in a.pins:
            problems.append(f"{name}: LEF pin {pin} has no pin shape in the layout")
            continue
        if not shapes:
            problems.append(f"{name}: LEF pin {pin} has no shapes")
        covered, covered2 = db.Region(), db.Region()
        for item in shapes:
            layer = item[0] if len(item) == 2 else item[1]
            r = _to_region(item, dbu)
            desc = f"{name}: pin {pin} {'RECT' if len(item) == 2 else 'POLYGON'} " \
                   f"{' '.join(str(v) for v in item[-1])}"
            if layer not in ("Metal1", "Metal2"):
                problems.append(f"{desc} on layer {layer}, expected Metal1 or Metal2")
                continue
            metal = a.pin_metal if layer == "Metal1" else a.pin_metal2
            pinl = a.pins if layer == "Metal1" else a.pins_m2
            if not (r - metal.get(pin, db.Region())).is_empty():
                problems.append(f"{desc} is not inside the layout's {layer} of net {pin}")
            if not (r - pinl.get(pin, db.Region())).is_empty():
                problems.append(f"{desc} is not covered by the pin layer ({layer}) of net {pin}")
            if layer == "Metal2":
                covered2 += r
                continue
            covered += r
        if not (a.pins[pin] - covered).is_empty():
            problems.append(f"{name}: pin {pin}: layout pin shapes "
                            f"{(a.pins[pin] - covered).bbox()} are not in the LEF")
        left2 = a.pins_m2.get(pin, db.Region()) - covered2
        if not left2.is_empty():
            problems.append(f"{name}: pin {pin}: layout Metal2 pin shapes {left2.bbox()} "
                            f"are not in the LEF")
    return problems
