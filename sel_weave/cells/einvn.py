"""Tri-state inverters, kit pin names:
    einvn  Z = TE_B ? z : !A   (active-low enable, as sg13g2_einvn)
    einv   Z = TE   ? !A : z   (active-high enable; the kit has none)

One description builds both functions, both styles and every drive:
  cm  clocked inverter  VDD - en_p - A - Z - A - en_n - VSS
  tg  inverter A -> An, then a transmission gate An -> Z
The enable pin drives one side of the stack and a local inverter makes the other.
Drive d mirrors the output stack d times around shared Z and rail columns; from drive 2
on, Z is joined N-to-P in Metal2 so that A and the enables cross it in Metal1.
"""
from ..sticks import Bridge, Contact, Diff, Gate, Jog, PolyJog, Shared, Sticks, Tap, Wire
from .model import Circuit, DescriptionError, Device, Function

WN, WP = 0.58, 0.96
N, P = "nmos", "pmos"


def build(function, style, cell, drive):
    # en_pin is the pin; en_int its local inverse. en_n gates the NMOS, en_p the PMOS.
    if function == "einvn":
        en_pin, en_int = "TE_B", "TE"
        en_n, en_p = en_int, en_pin
    else:
        en_pin, en_int = "TE", "TE_B"
        en_n, en_p = en_pin, en_int
    if drive not in (1, 2, 4):
        raise DescriptionError(f"{cell}: drives are 1, 2 and 4")
    wn, wp = WN, WP
    dev = [Device("MNE", N, en_int, en_pin, "VSS", wn), Device("MPE", P, en_int, en_pin, "VDD", wp)]
    # The enable inverter; its gate pad sits on the track from which the pin's wire
    # leaves toward the stack gates (the NMOS side is 'lo', the PMOS side 'hi').
    pin_track = "lo" if en_pin == en_n else "hi"
    cols = [("DEN", Diff(Contact(en_int), Contact(en_int))),
            ("GE", Gate(en_pin, en_pin, pad=pin_track)),
            ("D2", Diff(Contact("VSS"), Contact("VDD")))]
    links = [Jog(en_pin, "GE", "lo", "mid") if pin_track == "lo" else Jog(en_pin, "GE", "mid", "hi")]
    internal = [en_int]
    wide = drive > 1
    zcols, stack_gates, agates = [], [], []
    for k in range(drive):
        mirror = k % 2 == 1
        sfx = str(k)
        if style == "cm":
            nn, pn = f"n{sfx}", f"p{sfx}"
            internal += [nn, pn]
            dev += [Device(f"MNT{sfx}", N, nn, en_n, "VSS", wn), Device(f"MNA{sfx}", N, "Z", "A", nn, wn),
                    Device(f"MPT{sfx}", P, pn, en_p, "VDD", wp), Device(f"MPA{sfx}", P, "Z", "A", pn, wp)]
            half = [(f"GT{sfx}", Gate(en_n, en_p, n_pad="lo", p_pad="hi")),
                    (f"DS{sfx}", Diff(Shared(nn), Shared(pn))),
                    (f"GA{sfx}", Gate("A", "A", pad="mid"))]
        else:
            an = f"An{sfx}"
            internal.append(an)
            dev += [Device(f"MNA{sfx}", N, an, "A", "VSS", wn), Device(f"MPA{sfx}", P, an, "A", "VDD", wp),
                    Device(f"MNT{sfx}", N, "Z", en_n, an, wn), Device(f"MPT{sfx}", P, "Z", en_p, an, wp)]
            a_pad = "mid" if (k == 0 or drive < 4) else None   # drive 4: A joins in poly
            half = [(f"GA{sfx}", Gate("A", "A", pad=a_pad)),
                    (f"DAN{sfx}", Diff(Contact(an), Contact(an), bridge=True)),
                    (f"GT{sfx}", Gate(en_n, en_p, n_pad="lo", p_pad="hi"))]
        zlab = f"DZ{k // 2}"
        if mirror:   # Z | half reversed | rail
            cols += list(reversed(half)) + [(f"DR{sfx}", Diff(Contact("VSS"), Contact("VDD")))]
        else:        # rail (already placed) | half | Z
            cols += half + [(zlab, Diff(Contact("Z"), Contact("Z"), bridge=wide))]
            zcols.append(zlab)
        stack_gates.append(f"GT{sfx}")
        agates.append(f"GA{sfx}")
    links += [Wire(en_n, "lo", "DEN" if en_n == en_int else "GE", stack_gates[-1]),
              Wire(en_p, "hi", "DEN" if en_p == en_int else "GE", stack_gates[-1])]
    if wide and style == "tg" and len(zcols) > 1:
        # The An bridges stand between the Z columns, so Z cannot join in Metal2: A runs
        # in poly along 'mid' (between the split enable gates' parts) and Z takes the
        # Metal1 'mid' track, tapped down from each Z bridge.
        links += [PolyJog("A", "mid", agates[0], agates[-1]), Jog("A", agates[0], "mid", "mid")]
        links += [Tap("Z", z, "mid") for z in zcols] + [Wire("Z", "mid", zcols[0], zcols[-1])]
    elif wide:
        links.append(Wire("A", "mid", agates[0], agates[-1]))
        if len(zcols) > 1:
            links.append(Bridge("Z", "mid", tuple(zcols)))
    elif style == "cm":   # the enable wires stop short of A: a full-height pin bar
        links.append(Jog("A", agates[0], "lo", "hi"))
    else:                 # the enable wires pass over A's gate: a pad between them
        links.append(Jog("A", agates[0], "mid", "mid"))
    # A's pads stand beside Metal2 bridges (An in tg, Z from drive 2 on), too close for a
    # router's Via1: the pin reaches left along 'mid' to a pad clear of them, over the
    # rail column D2 (tg) or the uncontacted stack node DS0 (cm).
    if style == "tg":
        links += [Jog("A", "D2", "mid", "mid"), Wire("A", "mid", "D2", agates[0])]
    elif wide:
        links += [Jog("A", "DS0", "mid", "mid"), Wire("A", "mid", "DS0", agates[0])]
    circuit = Circuit(cell, ("A", en_pin), ("Z",), tuple(dev), tuple(internal))
    return circuit, Sticks(cell, tuple(cols), tuple(links), WN, WP, circuit.nets)


EINVN = Function("einvn", ("A", "TE_B"), ("Z",),
                 lambda v: {"Z": "z" if v["TE_B"] else 1 - v["A"]}, "TE_B ? 1'bz : ~A",
                 {"cm": lambda s, c, d: build("einvn", s, c, d),
                  "tg": lambda s, c, d: build("einvn", s, c, d)}, three_state=True)
EINV = Function("einv", ("A", "TE"), ("Z",),
                lambda v: {"Z": 1 - v["A"] if v["TE"] else "z"}, "TE ? ~A : 1'bz",
                {"cm": lambda s, c, d: build("einv", s, c, d),
                 "tg": lambda s, c, d: build("einv", s, c, d)}, three_state=True)
