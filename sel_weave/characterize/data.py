"""Characterization results, already in the Liberty units of the corner (the kit's units).

Tables are tuples of rows: 2-D tables are indexed [input transition][output load],
1-D tables (passive power) by input transition.
"""
from dataclasses import dataclass, field
from typing import Optional, Tuple

Table = Tuple[Tuple[float, ...], ...]


@dataclass(frozen=True)
class TimingGroup:
    related_pin: str
    timing_type: str                 # combinational | three_state_enable | three_state_disable
    timing_sense: str
    when: Optional[str]
    tables: Tuple[Tuple[str, Table], ...]    # (cell_rise|rise_transition|cell_fall|fall_transition, table)


@dataclass(frozen=True)
class PowerGroup:
    related_pin: Optional[str]       # None for an input pin's own (passive) power
    when: Optional[str]
    rise: Optional[Table]
    fall: Optional[Table]


@dataclass(frozen=True)
class PinCapacitance:
    """A pin's own capacitance: rise and fall means over the states measured, and their ranges."""
    rise: float
    fall: float
    rise_range: Tuple[float, float]
    fall_range: Tuple[float, float]

    @property
    def mean(self) -> float:
        return 0.5 * (self.rise + self.fall)


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str
    three_state: Optional[str]
    min_capacitance: float
    max_capacitance: float
    timing: Tuple[TimingGroup, ...]
    power: Tuple[PowerGroup, ...]
    capacitance: Optional[PinCapacitance] = None    # three-state outputs: while floating


@dataclass(frozen=True)
class InputPin:
    name: str
    capacitance: PinCapacitance
    max_transition: float
    power: Tuple[PowerGroup, ...]


@dataclass(frozen=True)
class CellData:
    name: str
    area: float
    cell_leakage_power: float
    leakage: Tuple[Tuple[str, float], ...]      # (when, value)
    outputs: Tuple[OutputPin, ...]
    inputs: Tuple[InputPin, ...]
    source: str = ""                           # netlist kind, for the Liberty comment
    footprint: Optional[str] = None            # shared by the drives of one function


@dataclass(frozen=True)
class LibraryData:
    corner: str
    cells: Tuple[CellData, ...] = field(default_factory=tuple)

    def cell(self, name: str) -> CellData:
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(name)
