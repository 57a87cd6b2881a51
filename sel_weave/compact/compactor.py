"""Sticks -> rule-clean polygons on the row template (klayout.db).

1. Each column becomes a set of shapes in its own x frame (poly, contacts, Metal1 straps
   and pads, Via1/Metal2 bridges), each shape tagged with its net.
2. Columns are packed left to right: a column sits at the smallest x where every shape
   clears every shape of every earlier column by the layer's spacing rule.
3. The row frame (rails, tap strips, wells, implants), the diffusion spans and the links
   (wires, jogs, poly jogs, bridges) are drawn around the packed columns.
4. A net-aware check refuses the layout if shapes of two different nets touch or come
   closer than the rule (a short the sticks would have caused).
Integer dbu throughout.
"""
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import SelWeaveError
from .. import tech as techmod
from ..sticks import Break, Bridge, Contact, Diff, Gate, Jog, PolyJog, Shared, Tap, Wire
from ..sticks.model import RAILS
from . import frame as framemod

# Spacing rule between two shapes of the given layers (order-free).
SPACING = {
    ("GatPoly", "GatPoly"): "Gat.b",
    ("Cont", "Cont"): "Cnt.b",
    ("Cont", "GatPoly"): "Cnt.f",
    ("Metal1", "Metal1"): "M1.b",
    ("Via1", "Via1"): "V1.b",
    ("Metal2", "Metal2"): "Mn.b",
}
# Clearance kept from the cell boundary: half the layer's spacing, so that any two cells
# abut cleanly.
EDGE_LAYERS = {"GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.b", "Metal2": "Mn.b",
               "Via1": "V1.b", "Activ": "Act.b"}


class CompactionError(SelWeaveError):
    """The sticks cannot be drawn clean (a short, a too-small shape)."""


@dataclass
class Shape:
    layer: str
    box: kdb.Box
    net: str


@dataclass
class Column:
    label: str
    shapes: list = field(default_factory=list)
    activ: list = field(default_factory=list)   # (row, left, right) extents, local x
    m2_x: list = field(default_factory=list)    # local x of vertical Metal2 bridges

    def add(self, layer, box, net):
        self.shapes.append(Shape(layer, box, net))


class Compactor:
    def __init__(self, spec, t=None):
        self.spec = spec
        self.sticks = spec.sticks
        self.t = t or techmod.load()
        self.f = framemod.make(self.sticks.wn, self.sticks.wp, self.t)
        r = self.t.rule
        self.L = r("Gat.a")
        self.cont = r("Cnt.a")
        self.poly_pad = self.cont + 2 * r("Cnt.d")
        self.m1_pad = self.cont + 2 * r("M1.c1")
        self.via = r("V1.a")
        self.via_pad = (self.via + 2 * r("V1.c1"), self.via + 2 * max(r("V1.c"), (self.m1_pad - self.via) // 2))
        self.m2_w = r("Mn.a")
        self.m2_end = r("M2.c1")
        self.pins = set(spec.circuit.inputs) | set(spec.circuit.outputs)

    # ---------------------------------------------------------------- helpers
    @staticmethod
    def _box(cx, cy, w, h):
        return kdb.Box(cx - w // 2, cy - h // 2, cx + w - w // 2, cy + h - h // 2)

    def _contacts(self, row):
        """Centres (y) of a contact stack filling the row's diffusion."""
        r = self.t.rule
        lo, hi = self.f.row(row)
        usable = hi - lo - 2 * r("Cnt.c")
        pitch = self.cont + r("Cnt.b")
        n = max(1, (usable - self.cont) // pitch + 1)
        span = (n - 1) * pitch
        g = self.t.to_dbu(self.t.data["grid"])
        first = ((lo + hi) // 2 - span // 2) // g * g
        return [first + i * pitch for i in range(n)]

    def _links_at(self, label, kind):
        return [l for l in self.sticks.links if isinstance(l, kind) and
                label in (getattr(l, "a", None), getattr(l, "b", None), getattr(l, "col", None),
                          *getattr(l, "cols", ()))]

    # ---------------------------------------------------------------- columns
    def _diff_column(self, label, c: Diff):
        col = Column(label)
        r = self.t.rule
        strap_w, nets_at = {}, {}
        for row in ("n", "p"):
            e = getattr(c, row)
            if isinstance(e, Shared):
                continue
            if isinstance(e, Break):
                off = self.t.snap_up(r("Act.b") // 2 + r("Cnt.c") + self.cont // 2)
                edge = self.t.snap_up(r("Act.b") // 2)
                stacks = [(-off, e.left), (off, e.right)]
                col.activ.append((row, -off - self.cont // 2 - r("Cnt.c"), -edge))
                col.activ.append((row, edge, off + self.cont // 2 + r("Cnt.c")))
            else:
                stacks = [(0, e.net)]
                col.activ.append((row, -self.cont // 2 - r("Cnt.c"), self.cont // 2 + r("Cnt.c")))
            for x, net in stacks:
                nets_at[(row, x)] = net
                ys = self._contacts(row)
                for y in ys:
                    col.add("Cont", self._box(x, y, self.cont, self.cont), net)
                wide = net in self.pins or (c.bridge and net not in RAILS.values())
                w = self.via_pad[0] if wide else r("M1.a")
                strap_w[(row, x)] = w
                y0, y1 = ys[0] - self.cont // 2 - r("M1.c1"), ys[-1] + self.cont // 2 + r("M1.c1")
                if net == RAILS[row]:   # strap to its own rail
                    if row == "n":
                        y0 = self.t.row("vss_rail_y")[0]
                    else:
                        y1 = self.t.row("vdd_rail_y")[1]
                else:   # a lone contact's strap still meets Metal1's minimum area
                    grow = max(0, self._min_area_side(w) - (y1 - y0))
                    y0, y1 = y0 - grow // 2, y1 + grow - grow // 2
                col.add("Metal1", kdb.Box(x - w // 2, y0, x + w - w // 2, y1), net)
        # One net on both rows at one x: join them across the channel, in Metal1, or in
        # Metal2 for a bridge column (so that Metal1 wires may cross the channel there).
        joined = False
        for (row, x), net in sorted(nets_at.items()):
            if row != "n" or nets_at.get(("p", x)) != net or net in RAILS.values():
                continue
            joined = True
            if c.bridge:
                col.m2_x.append(x)
                ys = [sum(self._contacts(rw)) // len(self._contacts(rw)) for rw in ("n", "p")]
                for y in ys:
                    col.add("Via1", self._box(x, y, self.via, self.via), net)
                col.add("Metal2", kdb.Box(x - self.m2_w // 2, ys[0] - self.via // 2 - self.m2_end,
                                          x + self.m2_w // 2, ys[1] + self.via // 2 + self.m2_end), net)
            else:
                w = min(strap_w[("n", x)], strap_w[("p", x)])
                col.add("Metal1", kdb.Box(x - w // 2, self._contacts("n")[0], x + w - w // 2,
                                          self._contacts("p")[-1]), net)
        for tap in self._links_at(label, Tap):   # Metal1 leaves the bridge on a track
            if not col.m2_x:
                raise CompactionError(f"{self.sticks.cell}: {label}: a tap needs a bridge column")
            y = self.f.track(tap.track)
            w, h = self.via_pad
            col.add("Metal1", self._box(col.m2_x[0], y, w, h), tap.net)   # merges with its wire
            col.add("Via1", self._box(col.m2_x[0], y, self.via, self.via), tap.net)
        for j in self._links_at(label, Jog):   # a pin pad on a free track (router access)
            self._jog(col, j)
        if c.bridge and not joined:
            raise CompactionError(f"{self.sticks.cell}: {label}: a bridge joins one net contacted on both rows")
        return col

    def _pad(self, col, y, net, via=False):
        col.add("GatPoly", self._box(0, y, self.poly_pad, self.poly_pad), net)
        col.add("Cont", self._box(0, y, self.cont, self.cont), net)
        col.add("Metal1", self._box(0, y, self.m1_pad, self.m1_pad), net)

    def _gate_column(self, label, c: Gate):
        col = Column(label)
        f, r = self.f, self.t.rule
        bottom, top = f.nbot - r("Gat.c"), f.ptop + r("Gat.c")
        half = self.L // 2
        jogs = {j.net: f.track(j.track) for j in self._links_at(label, PolyJog)}
        if c.n == c.p:
            col.add("GatPoly", kdb.Box(-half, bottom, self.L - half, top), c.n)
            if c.pad:
                self._pad(col, f.track(c.pad), c.n)
        else:
            n_top = f.ntop + r("Gat.c")
            p_bot = f.pbot - r("Gat.c")
            if c.n_pad:
                n_top = max(n_top, f.track(c.n_pad) + self.poly_pad // 2)
                self._pad(col, f.track(c.n_pad), c.n)
            if c.p_pad:
                p_bot = min(p_bot, f.track(c.p_pad) - self.poly_pad // 2)
                self._pad(col, f.track(c.p_pad), c.p)
            if c.n in jogs:
                n_top = max(n_top, jogs[c.n] + self.L - self.L // 2)
            if c.p in jogs:
                p_bot = min(p_bot, jogs[c.p] - self.L // 2)
            col.add("GatPoly", kdb.Box(-half, bottom, self.L - half, n_top), c.n)
            col.add("GatPoly", kdb.Box(-half, p_bot, self.L - half, top), c.p)
        for j in self._links_at(label, Jog):
            self._jog(col, j)
        for b in self._links_at(label, Bridge):   # a Metal2 bridge lands on this gate's pad
            y = f.track(b.track)
            w, h = self.via_pad
            h = max(h, self._min_area_side(w))
            col.add("Metal1", self._box(0, y, w, h), b.net)
            col.add("Via1", self._box(0, y, self.via, self.via), b.net)
        return col

    def _min_area_side(self, other):
        """Side that, with `other`, meets Metal1's minimum area (M1.d), on an even grid."""
        g2 = 2 * self.t.to_dbu(self.t.data["grid"])
        area = self.t.rule_um("M1.d") * self.t.dbu ** 2
        side = -(-int(round(area)) // other)
        return -(-side // g2) * g2

    def _jog(self, col, j):
        """A Metal1 bar across tracks; a single-track bar is sized to Metal1's min area."""
        f, r = self.f, self.t.rule
        y0, y1 = f.track(j.t0), f.track(j.t1)
        if y0 == y1:
            h = 2 * (f.mid - f.lo - r("M1.a") // 2 - r("M1.b"))
            w = max(self.m1_pad, self._min_area_side(h))
            col.add("Metal1", self._box(0, y0, w, h), j.net)
        else:
            w = self.m1_pad
            col.add("Metal1", kdb.Box(-w // 2, y0 - w // 2, w // 2, y1 + w // 2), j.net)

    # ---------------------------------------------------------------- packing
    def _required_gap(self, a: Column, b: Column):
        """Least x(b) - x(a) so that b's shapes clear a's."""
        need = 0
        for sa in a.shapes:
            for sb in b.shapes:
                key = tuple(sorted((sa.layer, sb.layer)))
                rule = SPACING.get(key)
                if rule is None:
                    continue
                s = self.t.rule(rule)
                ygap = max(sa.box.bottom - sb.box.top, sb.box.bottom - sa.box.top)
                if ygap >= s:
                    continue
                need = max(need, sa.box.right + s - sb.box.left)
        return need

    def _edge_clearance(self, col, side):
        need = 0
        for s in col.shapes:
            half = self.t.snap_up(self.t.rule(EDGE_LAYERS[s.layer]) // 2)
            need = max(need, half - s.box.left if side == "left" else s.box.right + half)
        for a in col.activ:
            half = self.t.snap_up(self.t.rule("Act.b") // 2)
            need = max(need, half - a[1] if side == "left" else a[2] + half)
        return need

    def pack(self):
        cols = []
        for label, c in self.sticks.columns:
            cols.append(self._diff_column(label, c) if isinstance(c, Diff) else self._gate_column(label, c))
        xs = []
        g = self.t.to_dbu(self.t.data["grid"])
        for k, col in enumerate(cols):
            x = self._edge_clearance(col, "left")
            for i in range(k):
                x = max(x, xs[i] + self._required_gap(cols[i], col))
            xs.append(-(-x // g) * g)
        used = xs[-1] + self._edge_clearance(cols[-1], "right")
        site = self.t.site_width
        width = -(-used // site) * site
        shift = (width - used) // 2 // g * g   # centre the content in whole sites
        return cols, [x + shift for x in xs], width

    # ---------------------------------------------------------------- drawing
    def build(self) -> kdb.Layout:
        t, f, r = self.t, self.f, self.t.rule
        cols, xs, width = self.pack()
        self.width = width
        xat = {c.label: x for c, x in zip(cols, xs)}
        colmap = {c.label: c for c in cols}
        by_layer = defaultdict(lambda: defaultdict(kdb.Region))   # layer -> net -> region

        def put(layer, box, net=""):
            by_layer[layer][net].insert(box)

        for col, x in zip(cols, xs):
            for s in col.shapes:
                put(s.layer, s.box.moved(x, 0), s.net)
        # Diffusion spans per row, broken at Break entries.
        for row in ("n", "p"):
            y0, y1 = f.row(row)
            start = end = None
            for col, x in zip(cols, xs):
                pieces = [a for a in col.activ if a[0] == row]
                if len(pieces) == 2:          # a break closes one span and opens the next
                    put("Activ", kdb.Box(start, y0, x + pieces[0][2], y1))
                    start, end = x + pieces[1][1], x + pieces[1][2]
                elif pieces:
                    start = x + pieces[0][1] if start is None else start
                    end = x + pieces[0][2]
            put("Activ", kdb.Box(start, y0, end, y1))
        # Links that run between columns.
        for l in self.sticks.links:
            if isinstance(l, Wire):
                xa, xb = sorted((xat[l.a], xat[l.b]))
                y = f.track(l.track)
                put("Metal1", kdb.Box(xa - r("M1.a") // 2, y - r("M1.a") // 2,
                                      xb + r("M1.a") // 2, y + r("M1.a") // 2), l.net)
            elif isinstance(l, PolyJog):
                xa, xb = sorted((xat[l.a], xat[l.b]))
                y = f.track(l.track)
                put("GatPoly", kdb.Box(xa - self.L // 2, y - self.L // 2,
                                       xb + self.L - self.L // 2, y + self.L - self.L // 2), l.net)
            elif isinstance(l, Bridge):
                xs_ = [xat[c] + dx for c in l.cols for dx in (colmap[c].m2_x or [0])]
                xa, xb = min(xs_), max(xs_)
                y = f.track(l.track)
                ext = self.via // 2 + self.m2_end
                put("Metal2", kdb.Box(xa - ext, y - self.m2_w // 2, xb + ext, y + self.m2_w // 2), l.net)
        self._check_nets(by_layer)
        return self._emit(by_layer, width)

    def _check_nets(self, by_layer):
        """No two nets may touch or come within spacing on one layer."""
        for layer, rule in (("Metal1", "M1.b"), ("GatPoly", "Gat.b"), ("Metal2", "Mn.b")):
            nets = sorted(n for n in by_layer[layer] if n)
            for i, a in enumerate(nets):
                ra = by_layer[layer][a].merged()
                for b in nets[i + 1:]:
                    rb = by_layer[layer][b].merged()
                    touch = ra & rb
                    close = ra.separation_check(rb, self.t.rule(rule))
                    if not touch.is_empty() or not close.is_empty():
                        where = (touch.bbox() if not touch.is_empty() else close.bbox()).center()
                        raise CompactionError(
                            f"{self.sticks.cell}: {layer} of nets '{a}' and '{b}' "
                            f"{'short' if not touch.is_empty() else 'closer than ' + rule} at "
                            f"({where.x / self.t.dbu:.3f}, {where.y / self.t.dbu:.3f}) um")
        # Minimum area per connected piece (M1.d, Gat.e, Mn.d).
        for layer, rule in (("Metal1", "M1.d"), ("GatPoly", "Gat.e"), ("Metal2", "Mn.d")):
            limit = self.t.rule_um(rule) * self.t.dbu ** 2
            for net, reg in by_layer[layer].items():
                for poly in reg.merged().each():
                    if poly.area() < limit - 1e-6:
                        c = poly.bbox().center()
                        raise CompactionError(
                            f"{self.sticks.cell}: {layer} of net '{net}' smaller than {rule} at "
                            f"({c.x / self.t.dbu:.3f}, {c.y / self.t.dbu:.3f}) um")

    def _emit(self, by_layer, width):
        t = self.t
        ly = kdb.Layout()
        ly.dbu = 1.0 / t.dbu
        cell = ly.create_cell(self.sticks.cell)
        L = lambda name, purpose="drawing": ly.layer(*t.layer(name, purpose))
        H = t.row_height

        def frame_box(key, layer):
            b, top, lx, rx = t.row(key)
            cell.shapes(L(layer)).insert(kdb.Box(lx, b, width + rx, top))

        # Row frame, as the kit's cells tie wells and substrate.
        for key in ("vss_rail_y", "vdd_rail_y"):
            b, top = t.row(key)
            cell.shapes(L("Metal1")).insert(kdb.Box(0, b, width, top))
        frame_box("vss_tap_activ", "Activ")
        frame_box("vdd_tap_activ", "Activ")
        frame_box("nwell", "NWell")
        frame_box("psd_tap", "pSD")
        frame_box("psd_pmos", "pSD")
        c = t.rule("Cnt.a")
        x = t.row("tap_cont_offset_x")
        while x + c // 2 <= width:
            for y in (0, H):
                cell.shapes(L("Cont")).insert(self._box(x, y, c, c))
            x += t.site_width
        cell.shapes(L("prBoundary", "boundary")).insert(kdb.Box(0, 0, width, H))
        for layer, nets in by_layer.items():
            li = L(layer)
            for net, reg in nets.items():
                cell.shapes(li).insert(reg.merged() if layer in ("Metal1", "Activ", "GatPoly", "Metal2") else reg)
        # Pins: every Metal1 piece of a pin net, rails included, and one label each.
        # The pin shapes are rectangles: the net's merged Metal1 cut into abutting boxes
        # (their union is exactly that Metal1; the LEF merges them back). Magic's GDS reader
        # makes a port only of a label that lies in a rectangular pin shape: a label in an L
        # or any other polygon on Metal1 pin names the net but is no port, and the pin drops
        # out of the .subckt of a plain `extract all` (tests/test_magic_ports.py).
        pin_li, txt_li = L("Metal1", "pin"), L("Metal1", "text")
        m1 = by_layer["Metal1"]
        for net in sorted(self.pins):
            reg = m1[net].merged()
            if reg.is_empty():
                raise CompactionError(f"{self.sticks.cell}: pin '{net}' has no Metal1 shape")
            parts = list(reg.decompose_trapezoids_to_region(kdb.Polygon.TD_simple).each())
            skew = [p for p in parts if not p.is_box()]
            if skew:
                raise CompactionError(f"{self.sticks.cell}: pin '{net}' Metal1 is not Manhattan "
                                      f"near {skew[0].bbox()}")
            boxes = sorted((p.bbox() for p in parts), key=lambda b: (b.bottom, b.left, b.top, b.right))
            for b in boxes:
                cell.shapes(pin_li).insert(b)
            # The label sits inside one pin rectangle: the centre of the largest.
            biggest = max(boxes, key=lambda b: b.area())
            cell.shapes(txt_li).insert(kdb.Text(net, kdb.Trans(biggest.center().x, biggest.center().y)))
        # A pin net's Metal2 (a bridge) is pin too: the router may land on it instead of
        # squeezing a Via1 onto the Metal1 beside it.
        m2pin_li = L("Metal2", "pin")
        for net in sorted(self.pins):
            reg = by_layer["Metal2"][net].merged() if net in by_layer["Metal2"] else kdb.Region()
            if not reg.is_empty():
                cell.shapes(m2pin_li).insert(reg)
        for net, key in (("VSS", "vss_rail_y"), ("VDD", "vdd_rail_y")):
            b, top = t.row(key)
            cell.shapes(pin_li).insert(kdb.Box(0, b, width, top))
            cell.shapes(txt_li).insert(kdb.Text(net, kdb.Trans(width // 2, (b + top) // 2)))
        return ly
