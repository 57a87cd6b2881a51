"""mux2: X = S ? A1 : A0 (kit pin names). One description, two styles.

Both styles share one floor plan, left to right:
  output inverter | A0 branch | select pair | node | select pair | A1 branch | S inverter
  cm: the branches are clocked inverters driving node Y;   X = !Y
  tg: A0/A1 are inverted, then transmission gates drive m; X = !m
S crosses under the node in poly; the node reaches the output inverter in Metal2.
"""
from ..sticks import Bridge, Contact, Diff, Gate, Jog, PolyJog, Shared, Sticks, Wire
from .model import Circuit, Device, Function

WN, WP = 0.58, 0.96   # drive-1 widths per gate (um); the row frame limits what fits


def _devices(node, a0n, a1n, wn, wp):
    """Transistors common to both styles; a0n/a1n are the nets beside A0/A1 gates."""
    n, p = "nmos", "pmos"
    return [
        Device("MNO", n, "X", node, "VSS", wn), Device("MPO", p, "X", node, "VDD", wp),
        Device("MNA0", n, a0n[0], "A0", "VSS", wn), Device("MPA0", p, a0n[1], "A0", "VDD", wp),
        Device("MNS0", n, node, "Sb", a0n[0], wn), Device("MPS0", p, node, "S", a0n[1], wp),
        Device("MNS1", n, node, "S", a1n[0], wn), Device("MPS1", p, node, "Sb", a1n[1], wp),
        Device("MNA1", n, a1n[0], "A1", "VSS", wn), Device("MPA1", p, a1n[1], "A1", "VDD", wp),
        Device("MNSI", n, "Sb", "S", "VSS", wn), Device("MPSI", p, "Sb", "S", "VDD", wp),
    ]


def build(style, cell, drive):
    wn, wp = WN * drive, WP * drive
    if style == "cm":
        node, a0n, a1n, internal = "Y", ("n1", "p1"), ("n3", "p3"), ("Y", "Sb", "n1", "p1", "n3", "p3")
        mid_entry = lambda nn, pn: Diff(Shared(nn), Shared(pn))
        d2, d6 = mid_entry("n1", "p1"), mid_entry("n3", "p3")
    else:  # tg: the A inverters' outputs feed both halves of each transmission gate
        node, a0n, a1n, internal = "m", ("A0b", "A0b"), ("A1b", "A1b"), ("m", "Sb", "A0b", "A1b")
        d2 = Diff(Contact("A0b"), Contact("A0b"))
        d6 = Diff(Contact("A1b"), Contact("A1b"), bridge=True)
    circuit = Circuit(cell, ("A0", "A1", "S"), ("X",), tuple(_devices(node, a0n, a1n, wn, wp)),
                      internal)
    columns = (
        ("DX", Diff(Contact("X"), Contact("X"))),
        ("GO", Gate(node, node, pad="hi")),
        ("D0", Diff(Contact("VSS"), Contact("VDD"))),
        ("GA0", Gate("A0", "A0", pad="lo")),
        ("D2", d2),
        ("GS0", Gate("Sb", "S", n_pad="lo")),
        ("DY", Diff(Contact(node), Contact(node), bridge=True)),
        ("GS1", Gate("S", "Sb", n_pad="lo", p_pad="hi")),
        ("D6", d6),
        ("GA1", Gate("A1", "A1", pad="mid")),
        ("D8", Diff(Contact("VSS"), Contact("VDD"))),
        ("GSI", Gate("S", "S", pad="lo")),
        ("DSB", Diff(Contact("Sb"), Contact("Sb"))),
    )
    links = (
        Jog("A0", "GA0", "lo", "mid"),
        PolyJog("S", "mid", "GS0", "GS1"),
        Wire("S", "lo", "GS1", "GSI"), Jog("S", "GSI", "lo", "mid"),
        Jog("Sb", "GS0", "lo", "hi"), Wire("Sb", "hi", "GS0", "DSB"),
        Jog("A1", "GA1", "mid", "mid"),
        Bridge(node, "DY", "hi", "GO"),
    )
    sticks = Sticks(cell, columns, links, wn, wp, circuit.nets)
    return circuit, sticks


def _logic(v):
    return {"X": v["A1"] if v["S"] else v["A0"]}


FUNCTION = Function("mux2", ("A0", "A1", "S"), ("X",), _logic, "S ? A1 : A0",
                    {"cm": build, "tg": build})
