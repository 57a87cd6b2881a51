"""Cell descriptions: one per function; a cell name picks function, style and drive.

Names follow sw_<function>_<style>_<drive>, e.g. sw_mux2_tg_1.
"""
import re
from dataclasses import dataclass

from . import einvn, mux2
from .model import Circuit, Device, DescriptionError, Function

FUNCTIONS = {f.name: f for f in (mux2.MUX2, mux2.MUX2I, einvn.EINVN, einvn.EINV)}
STYLES = {"cm": "complementary CMOS", "tg": "transmission gate",
          "ptl": "pass transistor with restorer", "cpl": "complementary pass logic",
          "bst": "bulk bootstrapped pass logic"}
DRIVES = (1, 2, 4)
# Release 1 asks for every function x (cm, tg) x drive; TARGETS lists them all, RELEASE
# the ones the descriptions build today (see `unbuilt()` for the others and why).
TARGETS = [f"sw_{f}_{s}_{d}" for f in ("mux2", "mux2i", "einvn", "einv")
           for s in ("cm", "tg") for d in DRIVES]


@dataclass(frozen=True)
class CellSpec:
    name: str
    function: Function
    style: str
    drive: int
    circuit: Circuit
    sticks: object


def parse_name(name: str):
    m = re.fullmatch(r"sw_([a-z0-9]+)_([a-z]+)_(\d+)", name)
    if not m:
        raise DescriptionError(f"'{name}' is not a cell name (expected sw_<function>_<style>_<drive>)")
    return m.group(1), m.group(2), int(m.group(3))


def describe(name: str) -> CellSpec:
    """Build a cell's circuit and sticks from its name, or raise DescriptionError."""
    func, style, drive = parse_name(name)
    if func not in FUNCTIONS:
        raise DescriptionError(f"{name}: unknown function '{func}' (known: {', '.join(FUNCTIONS)})")
    if style not in STYLES:
        raise DescriptionError(f"{name}: unknown style '{style}' (known: {', '.join(STYLES)})")
    f = FUNCTIONS[func]
    if style not in f.styles:
        raise DescriptionError(f"{name}: style '{style}' ({STYLES[style]}) is not described for "
                               f"{func} yet (described: {', '.join(f.styles)})")
    if drive < 1:
        raise DescriptionError(f"{name}: drive must be 1 or more")
    circuit, sticks = f.styles[style](style, name, drive)
    from ..compact.frame import check_fit
    check_fit(name, sticks.wn, sticks.wp)
    sticks.validate()
    return CellSpec(name, f, style, drive, circuit, sticks)


def unbuilt():
    """{name: reason} for the targets the descriptions refuse."""
    out = {}
    for name in TARGETS:
        try:
            describe(name)
        except DescriptionError as e:
            out[name] = str(e)
    return out


RELEASE = [n for n in TARGETS if n not in unbuilt()]
