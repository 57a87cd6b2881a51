"""Hand-written faulty descriptions for the bad-input tests."""
import dataclasses

from sel_weave.cells import describe
from sel_weave.sticks import Contact, Diff, Wire


def undefined_net():
    """einvn with a wire on a net the circuit never defines."""
    spec = describe("sw_einvn_cm_1")
    s = spec.sticks
    return dataclasses.replace(spec, sticks=dataclasses.replace(
        s, links=s.links + (Wire("GHOST", "mid", "DEN", "DZ0"),)))


def crossing_wire():
    """A Metal1 wire of TE run on through the Z strap: a short the compactor must refuse."""
    spec = describe("sw_einvn_cm_1")
    s = spec.sticks
    links = tuple(Wire("TE", "lo", "DEN", "DZ0") if isinstance(l, Wire) and l.net == "TE" else l
                  for l in s.links)
    return dataclasses.replace(spec, sticks=dataclasses.replace(s, links=links))


def deleted_break_neighbours():
    """Two contacted diffusions of different nets side by side without a gate or break."""
    spec = describe("sw_einvn_cm_1")
    s = spec.sticks
    cols = list(s.columns)
    cols.insert(1, ("DX", Diff(Contact("Z"), Contact("Z"))))
    return dataclasses.replace(spec, sticks=dataclasses.replace(s, columns=tuple(cols)))
