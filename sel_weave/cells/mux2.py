"""mux2 (X = S ? A1 : A0) and mux2i (Y = !(S ? A1 : A0)), kit pin names.

One description builds both functions, both styles and every drive. Floor plan, left
to right:
    output inverter (fingers = drive) | A0 side | select pair | node | select pair |
    A1 side | S inverter
  cm  the A sides are clocked-inverter stacks driving node Y = !(S ? A1 : A0)
  tg  transmission gates pass the A side's node to m
mux2:  cm node Y, X = !Y.   tg: A0/A1 inverted first (A0b, A1b), m = !(sel), X = !m.
mux2i: cm drives Y from the stacks directly (no output inverter: drive 1 only).
       tg passes A0/A1 themselves, m = sel, Y = !m.
S crosses under the node in poly; the node reaches the output inverter in Metal2.
"""
from ..sticks import (Break, Bridge, Contact, Diff, Gate, Jog, PolyJog, Shared, Sticks,
                      Wire)
from .model import Circuit, DescriptionError, Device, Function

WN, WP = 0.58, 0.96   # width per gate finger (um); the row frame limits what fits
N, P = "nmos", "pmos"


def output_stage(out, node, fingers):
    """Inverter node -> out folded into `fingers` gates. Columns end on the shared
    VSS/VDD column 'D0'. Returns (columns, links, gate labels)."""
    cols, gates, outs = [], [], []
    for i in range(fingers):
        if (fingers - i) % 2:   # odd distance from the end: an output column
            lab = f"DX{i}"
            cols.append((lab, Diff(Contact(out), Contact(out))))
            outs.append(lab)
        else:
            cols.append((f"DR{i}", Diff(Contact("VSS"), Contact("VDD"))))
        gates.append(f"GO{i}")
        cols.append((gates[-1], Gate(node, node, pad="hi")))
    cols.append(("D0", Diff(Contact("VSS"), Contact("VDD"))))
    links = (Wire(out, "lo", outs[0], outs[-1]),) if len(outs) > 1 else ()
    return cols, links, gates


def _select_core(node):
    """Columns GS0 .. GSI/DSB shared by every variant, and their links."""
    cols = (
        ("GS0", Gate("Sb", "S", n_pad="lo")),
        ("DY", Diff(Contact(node), Contact(node), bridge=True)),
        ("GS1", Gate("S", "Sb", n_pad="lo", p_pad="hi")),
    )
    links = (PolyJog("S", "mid", "GS0", "GS1"),
             Jog("Sb", "GS0", "lo", "hi"), Wire("Sb", "hi", "GS0", "DSB"),
             Wire("S", "lo", "GS1", "GSI"), Jog("S", "GSI", "lo", "mid"))
    return cols, links


def build(function, style, cell, drive):
    out = "X" if function == "mux2" else "Y"
    buffered = not (function == "mux2i" and style == "cm")
    if drive not in (1, 2, 4):
        raise DescriptionError(f"{cell}: drives are 1, 2 and 4")
    if not buffered and drive != 1:
        return _mux2i_cm_buffered(style, cell, drive)
    wn, wp = WN, WP
    dev = []
    if style == "cm":
        node = "Y" if not buffered else "Y"
        a0n, a1n = ("n1", "p1"), ("n3", "p3")
        internal = ["Sb", "n1", "p1", "n3", "p3"]
        d2, d6 = Diff(Shared("n1"), Shared("p1")), Diff(Shared("n3"), Shared("p3"))
        a0_col = ("GA0", Gate("A0", "A0", pad="lo"))
        head_links = [Jog("A0", "GA0", "lo", "mid")]
        a1_cols = (("D6", d6), ("GA1", Gate("A1", "A1", pad="mid")),
                   ("D8", Diff(Contact("VSS"), Contact("VDD"))))
        dev += [Device("MNA0", N, a0n[0], "A0", "VSS", wn), Device("MPA0", P, a0n[1], "A0", "VDD", wp),
                Device("MNA1", N, a1n[0], "A1", "VSS", wn), Device("MPA1", P, a1n[1], "A1", "VDD", wp)]
        if buffered:
            internal.append("Y")
    else:
        node = "m"
        internal = ["Sb", "m"]
        if function == "mux2":   # inverted inputs: the A inverters feed the gates
            a0n, a1n = ("A0b", "A0b"), ("A1b", "A1b")
            internal += ["A0b", "A1b"]
            d2 = Diff(Contact("A0b"), Contact("A0b"))
            a0_col = ("GA0", Gate("A0", "A0", pad="lo"))
            head_links = [Jog("A0", "GA0", "lo", "mid")]
            a1_cols = (("D6", Diff(Contact("A1b"), Contact("A1b"), bridge=True)),
                       ("GA1", Gate("A1", "A1", pad="mid")),
                       ("D8", Diff(Contact("VSS"), Contact("VDD"))))
            dev += [Device("MNA0", N, "A0b", "A0", "VSS", wn), Device("MPA0", P, "A0b", "A0", "VDD", wp),
                    Device("MNA1", N, "A1b", "A1", "VSS", wn), Device("MPA1", P, "A1b", "A1", "VDD", wp)]
        else:                    # mux2i: the gates pass the pins themselves
            a0n, a1n = ("A0", "A0"), ("A1", "A1")
            d2 = None
            a0_col = None
            head_links = []
            a1_cols = (("D8", Diff(Break("A1", "VSS"), Break("A1", "VDD"), bridge=True)),)
    # node -> output: both buffered styles invert once more.
    dev += [Device("MNS0", N, node, "Sb", a0n[0], wn), Device("MPS0", P, node, "S", a0n[1], wp),
            Device("MNS1", N, node, "S", a1n[0], wn), Device("MPS1", P, node, "Sb", a1n[1], wp),
            Device("MNSI", N, "Sb", "S", "VSS", wn), Device("MPSI", P, "Sb", "S", "VDD", wp)]
    cols, links = [], list(head_links)
    if buffered:
        dev += [Device("MNO", N, out, node, "VSS", wn * drive, ng=drive),
                Device("MPO", P, out, node, "VDD", wp * drive, ng=drive)]
        stage, stage_links, gates = output_stage(out, node, drive)
        cols += stage
        links += stage_links
        links.append(Bridge(node, "hi", ("DY",) + tuple(gates)))
    else:
        cols.append(("D0", Diff(Contact("VSS"), Contact("VDD"))))
    if a0_col:
        cols += [a0_col, ("D2", d2)]
    else:   # mux2i tg: the output stage's rail column gives way to a break before A0
        cols[-1] = ("D0", Diff(Break("VSS", "A0"), Break("VDD", "A0")))
    core_cols, core_links = _select_core(node)
    cols += list(core_cols) + list(a1_cols)
    cols += [("GSI", Gate("S", "S", pad="lo")), ("DSB", Diff(Contact("Sb"), Contact("Sb")))]
    links += list(core_links)
    if style == "cm" or function == "mux2":
        links.append(Jog("A1", "GA1", "mid", "mid"))
    if style == "tg" and function == "mux2":
        # GA1's pad stands beside D6's Metal2 bridge, too close for a router's Via1:
        # the pin reaches on along 'mid' to a second pad over the rail column D8.
        links += [Jog("A1", "D8", "mid", "mid"), Wire("A1", "mid", "GA1", "D8")]
    circuit = Circuit(cell, ("A0", "A1", "S"), (out,), tuple(dev), tuple(internal))
    return circuit, Sticks(cell, tuple(cols), tuple(links), wn, wp, circuit.nets)


def _mux2i_cm_buffered(style, cell, drive):
    """mux2i, CMOS, drive 2 or 4: the clocked-inverter core drives Yn = !(sel); a small
    inverter makes selb = sel; the output stage inverts selb into Y with `drive` fingers.
        selb | selb-inverter | rail | GO Y GO rail ... | core ... | S inverter
    The output gates are joined by a poly jog under the Y straps; Yn reaches the small
    inverter in Metal2."""
    wn, wp = WN, WP
    dev = [Device("MNA0", N, "n1", "A0", "VSS", wn), Device("MPA0", P, "p1", "A0", "VDD", wp),
           Device("MNA1", N, "n3", "A1", "VSS", wn), Device("MPA1", P, "p3", "A1", "VDD", wp),
           Device("MNS0", N, "Yn", "Sb", "n1", wn), Device("MPS0", P, "Yn", "S", "p1", wp),
           Device("MNS1", N, "Yn", "S", "n3", wn), Device("MPS1", P, "Yn", "Sb", "p3", wp),
           Device("MNSI", N, "Sb", "S", "VSS", wn), Device("MPSI", P, "Sb", "S", "VDD", wp),
           Device("MNI", N, "selb", "Yn", "VSS", wn), Device("MPI", P, "selb", "Yn", "VDD", wp),
           Device("MNO", N, "Y", "selb", "VSS", wn * drive, ng=drive),
           Device("MPO", P, "Y", "selb", "VDD", wp * drive, ng=drive)]
    cols = [("DSBUF", Diff(Contact("selb"), Contact("selb"))),
            ("GI", Gate("Yn", "Yn", pad="hi"))]
    gates, ys = [], []
    for i in range(drive):
        if i % 2 == 0:
            cols.append((f"DR{i}", Diff(Contact("VSS"), Contact("VDD"))))
        else:
            ys.append(f"DYO{i}")
            cols.append((ys[-1], Diff(Contact("Y"), Contact("Y"))))
        gates.append(f"GO{i}")
        cols.append((gates[-1], Gate("selb", "selb", pad="lo" if i == 0 else None)))
    cols += [("D0", Diff(Contact("VSS"), Contact("VDD"))),
             ("GA0", Gate("A0", "A0", pad="lo")), ("D2", Diff(Shared("n1"), Shared("p1")))]
    core_cols, core_links = _select_core("Yn")
    cols += list(core_cols) + [("D6", Diff(Shared("n3"), Shared("p3"))),
                               ("GA1", Gate("A1", "A1", pad="mid")),
                               ("D8", Diff(Contact("VSS"), Contact("VDD"))),
                               ("GSI", Gate("S", "S", pad="lo")),
                               ("DSB", Diff(Contact("Sb"), Contact("Sb")))]
    links = [Wire("selb", "lo", "DSBUF", gates[0]), PolyJog("selb", "mid", gates[0], gates[-1]),
             Bridge("Yn", "hi", ("DY", "GI")), Jog("A0", "GA0", "lo", "mid"),
             Jog("A1", "GA1", "mid", "mid")] + list(core_links)
    if len(ys) > 1:
        links.append(Wire("Y", "lo", ys[0], ys[-1]))
    circuit = Circuit(cell, ("A0", "A1", "S"), ("Y",), tuple(dev),
                      ("Yn", "selb", "Sb", "n1", "p1", "n3", "p3"))
    return circuit, Sticks(cell, tuple(cols), tuple(links), wn, wp, circuit.nets)


def _mux(v):
    return v["A1"] if v["S"] else v["A0"]


MUX2 = Function("mux2", ("A0", "A1", "S"), ("X",), lambda v: {"X": _mux(v)}, "S ? A1 : A0",
                {"cm": lambda s, c, d: build("mux2", s, c, d),
                 "tg": lambda s, c, d: build("mux2", s, c, d)})
MUX2I = Function("mux2i", ("A0", "A1", "S"), ("Y",), lambda v: {"Y": 1 - _mux(v)},
                 "~(S ? A1 : A0)",
                 {"cm": lambda s, c, d: build("mux2i", s, c, d),
                  "tg": lambda s, c, d: build("mux2i", s, c, d)})
