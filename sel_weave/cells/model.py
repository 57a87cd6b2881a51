"""Circuit data: the transistor-level schematic of a cell, written by hand per style.

It is the source of the LVS reference netlist and is never derived from the layout.
"""
from dataclasses import dataclass
from typing import Callable, Dict, Tuple

from .. import SelWeaveError


class DescriptionError(SelWeaveError):
    """A cell name or description the library cannot build."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # 'nmos' | 'pmos' (sg13_lv_nmos / sg13_lv_pmos)
    d: str
    g: str
    s: str
    w: float       # um, total over all fingers (as the kit's CDL)
    l: float = 0.13
    ng: int = 1


@dataclass(frozen=True)
class Circuit:
    name: str
    inputs: Tuple[str, ...]
    outputs: Tuple[str, ...]
    devices: Tuple[Device, ...]
    internal: Tuple[str, ...]

    @property
    def pins(self):
        return self.outputs + self.inputs + ("VDD", "VSS")

    @property
    def nets(self):
        return self.pins + self.internal

    def device_signature(self):
        """Same shape as Sticks.implied_devices(), for the pre-layout self-check."""
        from collections import Counter
        # A device of ng fingers draws ng gates.
        c = Counter()
        for d in self.devices:
            c[(d.kind, d.g, frozenset((d.d, d.s)))] += d.ng
        return c


@dataclass(frozen=True)
class Function:
    """One description per logic function: its pins, its logic, and per style a
    builder that returns (Circuit, Sticks) for a drive."""
    name: str
    inputs: Tuple[str, ...]
    outputs: Tuple[str, ...]
    logic: Callable[[Dict[str, int]], Dict[str, object]]   # 0/1 -> 0/1/'z'
    verilog: str              # continuous-assign body, for the Verilog view
    styles: Dict[str, Callable]
    three_state: bool = False
