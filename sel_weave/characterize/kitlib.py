"""Corners, and what the characterizer takes from the kit's own Liberty files at run time:
units, thresholds, slew derate, nominal conditions and the table templates/indices.

Nothing is copied from the kit files into the repo; they are read each run.
"""
import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, Tuple

from ..verify.sim import CORNERS as SIM_CORNERS
from ..views.libread import Group, floats, parse_file
from .errors import CharError

# corner -> (sel_weave.verify.sim corner, kit Liberty file of the same conditions)
CORNERS = {
    "typ": ("tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": ("ss", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}
KIT_PREFIX = "sg13g2_stdcell"
LIB_PREFIX = "sel_weave"

_UNIT = re.compile(r"^\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*$")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

# Library-level simple attributes copied from the kit header (units, thresholds, nominal
# conditions, defaults). Wire-load models and comments/dates are not carried over.
_SKIP_ATTRS = {"comment", "date", "revision", "default_operating_conditions",
               "default_wire_load", "default_wire_load_selection", "default_wire_load_area",
               "default_wire_load_capacitance", "default_wire_load_mode",
               "default_wire_load_resistance", "in_place_swap_mode"}


def _scale(text: str, base: str) -> float:
    """'1ns' with base 's' -> 1e-9."""
    m = _UNIT.match(text.strip('"'))
    if not m or not m.group(2).lower().endswith(base.lower()):
        raise CharError(f"cannot read unit '{text}' (expected ...{base})")
    prefix = m.group(2)[:-len(base)]
    if prefix not in _SCALE and prefix.lower() not in _SCALE:
        raise CharError(f"unknown unit prefix in '{text}'")
    return float(m.group(1)) * _SCALE.get(prefix, _SCALE.get(prefix.lower()))


@dataclass(frozen=True)
class Template:
    kind: str            # 'lu_table_template' | 'power_lut_template'
    name: str
    variables: Tuple[str, ...]
    indices: Tuple[Tuple[float, ...], ...]


@dataclass(frozen=True)
class Corner:
    name: str                 # typ | slow
    section: str              # model section, e.g. mos_tt
    vdd: float
    temp: float
    kit_lib: Path
    lib_name: str             # e.g. sel_weave_typ_1p20V_25C
    header: Tuple[Tuple[str, str], ...]         # kit simple attributes, in kit order
    complex_header: Tuple[Tuple[str, Tuple[str, ...]], ...]
    operating_conditions: Tuple[str, Tuple[Tuple[str, str], ...]]
    delay_template: Template
    power_template: Template
    passive_template: Template
    time_unit: float          # seconds per Liberty time unit
    cap_unit: float           # farads per Liberty capacitance unit
    volt_unit: float
    leak_unit: float          # watts per leakage power unit
    thresholds: Dict[str, float]   # fractions of VDD
    slew_derate: float

    @property
    def energy_unit(self) -> float:
        """Liberty internal_power energy unit: capacitance unit * voltage unit^2."""
        return self.cap_unit * self.volt_unit ** 2

    @property
    def slews(self) -> Tuple[float, ...]:       # seconds
        return tuple(v * self.time_unit for v in self.delay_template.indices[0])

    @property
    def loads(self) -> Tuple[float, ...]:       # farads
        return tuple(v * self.cap_unit for v in self.delay_template.indices[1])

    def ramp(self, slew: float, direction: str) -> float:
        """0-100 % duration of a linear input ramp whose Liberty slew is `slew` (s).
        Liberty: the table's transition times the slew derate is the time between the slew
        thresholds (slew_derate_from_library), so that time is slew * slew_derate."""
        lo, hi = self.thresholds[f"slew_lower_{direction}"], self.thresholds[f"slew_upper_{direction}"]
        return slew * self.slew_derate / (hi - lo)


def kit_lib_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    d = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    if not d.is_dir():
        raise CharError(f"{d} does not exist")
    return d


@functools.lru_cache(maxsize=None)
def kit_library(corner: str) -> Group:
    if corner not in CORNERS:
        raise CharError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return parse_file(kit_lib_dir() / CORNERS[corner][1])


def _template(lib: Group, kind: str, variables: Tuple[str, ...]) -> Template:
    """The kit template of `kind` whose variables are exactly `variables` (largest first)."""
    found = []
    for g in lib.groups(kind):
        vars_ = tuple(g.attr(f"variable_{k}") for k in range(1, 4) if g.attr(f"variable_{k}"))
        if vars_ != variables:
            continue
        idx = tuple(tuple(floats(g.complex(f"index_{k}")[0])) for k in range(1, len(vars_) + 1))
        found.append(Template(kind, g.args[0], vars_, idx))
    if not found:
        raise CharError(f"the kit Liberty has no {kind} over {variables}")
    found.sort(key=lambda t: (-len(t.indices[0]) * (len(t.indices[1]) if len(t.indices) > 1 else 1), t.name))
    return found[0]


@functools.lru_cache(maxsize=None)
def corner_info(corner: str) -> Corner:
    sim_corner, kit_file = CORNERS.get(corner, (None, None))
    if sim_corner is None:
        raise CharError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    section, vdd, temp = SIM_CORNERS[sim_corner]
    lib = kit_library(corner)
    kit_v, kit_t = float(lib.attr("nom_voltage")), float(lib.attr("nom_temperature"))
    if abs(kit_v - vdd) > 1e-9 or abs(kit_t - temp) > 1e-9:
        raise CharError(f"corner {corner}: simulation {vdd} V/{temp} C does not match "
                        f"{kit_file} ({kit_v} V/{kit_t} C)")
    header = tuple((k, v) for k, v in lib.attrs() if k not in _SKIP_ATTRS)
    cplx = tuple((it[1], tuple(it[2])) for it in lib.items if it[0] == "complex")
    ocs = lib.groups("operating_conditions")
    if not ocs:
        raise CharError(f"{kit_file}: no operating_conditions group")
    lib_name = LIB_PREFIX + lib.args[0][len(KIT_PREFIX):] if lib.args[0].startswith(KIT_PREFIX) \
        else f"{LIB_PREFIX}_{corner}"
    oc = (lib_name, tuple(ocs[0].attrs()))
    cap = lib.complex("capacitive_load_unit")
    if not cap or len(cap) != 2:
        raise CharError(f"{kit_file}: no capacitive_load_unit")
    cap_unit = float(cap[0]) * _scale("1" + cap[1], "f")
    th = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                "slew_upper_threshold_pct_fall"):
        v = lib.attr(key)
        if v is None:
            raise CharError(f"{kit_file}: no {key}")
        th[key.replace("_threshold_pct", "")] = float(v) / 100.0
    derate = float(lib.attr("slew_derate_from_library", "1"))
    delay_t = _template(lib, "lu_table_template", ("input_net_transition", "total_output_net_capacitance"))
    power_t = _template(lib, "power_lut_template", ("input_transition_time", "total_output_net_capacitance"))
    passive_t = _template(lib, "power_lut_template", ("input_transition_time",))
    if power_t.indices != delay_t.indices or passive_t.indices[0] != delay_t.indices[0]:
        raise CharError(f"{kit_file}: power and delay templates have different indices; "
                        f"the characterizer simulates one grid")
    return Corner(corner, section, vdd, temp, kit_lib_dir() / kit_file, lib_name, header, cplx, oc,
                  delay_t, power_t, passive_t,
                  time_unit=_scale(lib.attr("time_unit"), "s"), cap_unit=cap_unit,
                  volt_unit=_scale(lib.attr("voltage_unit"), "V"),
                  leak_unit=_scale(lib.attr("leakage_power_unit"), "W"),
                  thresholds=th, slew_derate=derate)
