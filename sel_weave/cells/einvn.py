"""einvn: tri-state inverter, active-low enable. Z = TE_B ? 'z' : !A (kit pin names).

  cm: clocked inverter  VDD-TE_B-A-Z-A-TE-VSS, with TE_B inverted locally to TE.
  tg: inverter A -> An, then a transmission gate (TE / TE_B) from An to Z.
"""
from ..sticks import Contact, Diff, Gate, Jog, Shared, Sticks, Wire
from .model import Circuit, Device, Function

WN, WP = 0.58, 0.96   # drive-1 widths per gate (um); the row frame limits what fits


def build(style, cell, drive):
    wn, wp = WN * drive, WP * drive
    n, p = "nmos", "pmos"
    dev = [Device("MNE", n, "TE", "TE_B", "VSS", wn), Device("MPE", p, "TE", "TE_B", "VDD", wp)]
    if style == "cm":
        dev += [Device("MNT", n, "n1", "TE", "VSS", wn), Device("MNA", n, "Z", "A", "n1", wn),
                Device("MPT", p, "p1", "TE_B", "VDD", wp), Device("MPA", p, "Z", "A", "p1", wp)]
        internal = ("TE", "n1", "p1")
        columns = (
            ("DTE", Diff(Contact("TE"), Contact("TE"))),
            ("GE", Gate("TE_B", "TE_B", pad="hi")),
            ("D2", Diff(Contact("VSS"), Contact("VDD"))),
            ("GT", Gate("TE", "TE_B", n_pad="lo", p_pad="hi")),
            ("D4", Diff(Shared("n1"), Shared("p1"))),
            ("GA", Gate("A", "A", pad="mid")),
            ("DZ", Diff(Contact("Z"), Contact("Z"))),
        )
        links = (Wire("TE", "lo", "DTE", "GT"), Wire("TE_B", "hi", "GE", "GT"),
                 Jog("TE_B", "GE", "mid", "hi"), Jog("A", "GA", "lo", "hi"))
    else:
        dev += [Device("MNA", n, "An", "A", "VSS", wn), Device("MPA", p, "An", "A", "VDD", wp),
                Device("MNT", n, "Z", "TE", "An", wn), Device("MPT", p, "Z", "TE_B", "An", wp)]
        internal = ("TE", "An")
        columns = (
            ("DTE", Diff(Contact("TE"), Contact("TE"))),
            ("GE", Gate("TE_B", "TE_B", pad="hi")),
            ("D2", Diff(Contact("VSS"), Contact("VDD"))),
            ("GA", Gate("A", "A", pad="mid")),
            ("DAN", Diff(Contact("An"), Contact("An"), bridge=True)),
            ("GT", Gate("TE", "TE_B", n_pad="lo", p_pad="hi")),
            ("DZ", Diff(Contact("Z"), Contact("Z"))),
        )
        links = (Wire("TE", "lo", "DTE", "GT"), Wire("TE_B", "hi", "GE", "GT"),
                 Jog("TE_B", "GE", "mid", "hi"), Jog("A", "GA", "mid", "mid"))
    circuit = Circuit(cell, ("A", "TE_B"), ("Z",), tuple(dev), internal)
    return circuit, Sticks(cell, columns, links, wn, wp, circuit.nets)


def _logic(v):
    return {"Z": "z" if v["TE_B"] else 1 - v["A"]}


FUNCTION = Function("einvn", ("A", "TE_B"), ("Z",), _logic, "TE_B ? 1'bz : ~A",
                    {"cm": build, "tg": build}, three_state=True)
