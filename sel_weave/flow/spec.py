"""The routed block's spec (flow/spec.yaml) and what is written from it: the SDC and the
values of ORFS's config.mk.

    spec = load()                                # flow/spec.yaml, checked
    text = write_sdc(spec, "sw_block")           # the design SDC
    text = write_sdc(spec, "sw_block", 4.2)      # the same SDC with another clock period

Every number of the block's constraints and floor plan lives in the YAML; the code only
names where each goes.
"""
import functools
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Tuple

import yaml

from ..build import REPO
from .errors import FlowError

SPEC_FILE = REPO / "flow" / "spec.yaml"
ORFS_CORNERS = ("typ", "slow", "fast")     # the corner names ORFS has *_LIB_FILES for


@dataclass(frozen=True)
class Corner:
    name: str               # ORFS corner: typ, slow
    kit_liberty: str        # file in the kit's libs.ref/sg13g2_stdcell/lib
    our_liberty: Path       # our Liberty of that corner
    rc: str                 # RC corner whose SPEF this corner's STA reads


@dataclass(frozen=True)
class Spec:
    path: Path
    clock_port: str
    clock_name: str
    period_ns: float
    input_delay_ns: float
    output_delay_ns: float
    driving_cell: str
    driving_pin: str
    output_load_pf: float
    derate_early: float
    derate_late: float
    max_transition_ns: float
    max_capacitance_pf: float
    max_fanout: int
    die_um: Tuple[float, float, float, float]
    core_um: Tuple[float, float, float, float]
    place_density: float
    fill_cells: Tuple[str, ...]
    tns_end_percent: float
    or_seed: int
    route_end_iteration: int
    corners: Dict[str, Corner]
    rc_rules: Dict[str, str]     # RC corner -> OpenRCX rules, relative to $PDK_ROOT/ihp-sg13g2

    def rules_file(self, rc: str) -> Path:
        """The OpenRCX rules file of an RC corner, in the kit on this machine."""
        from ..verify.kit import KitError, kit_root
        try:
            path = kit_root() / self.rc_rules[rc]
        except KitError as e:
            raise FlowError(str(e)) from e
        if not path.is_file():
            raise FlowError(f"{self.path}: RC corner {rc}: rules file {path} does not exist")
        return path


class _Reader:
    """Typed access to the YAML tree; every error names the file and the key."""

    def __init__(self, path: Path, data):
        self.path, self.data = path, data

    def get(self, dotted: str, kind):
        node = self.data
        for key in dotted.split("."):
            if not isinstance(node, dict) or key not in node:
                raise FlowError(f"{self.path}: '{dotted}' is missing")
            node = node[key]
        if kind is float and isinstance(node, int) and not isinstance(node, bool):
            node = float(node)
        if not isinstance(node, kind) or isinstance(node, bool):
            raise FlowError(f"{self.path}: '{dotted}' must be {kind.__name__}, got {node!r}")
        return node

    def positive(self, dotted: str, kind=float):
        v = self.get(dotted, kind)
        if v <= 0:
            raise FlowError(f"{self.path}: '{dotted}' must be positive, got {v}")
        return v

    def box(self, dotted: str) -> Tuple[float, float, float, float]:
        v = self.get(dotted, list)
        if len(v) != 4 or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in v):
            raise FlowError(f"{self.path}: '{dotted}' must be four numbers x0 y0 x1 y1, got {v!r}")
        if not (v[0] < v[2] and v[1] < v[3]):
            raise FlowError(f"{self.path}: '{dotted}' is not a box (x0 < x1, y0 < y1): {v!r}")
        return tuple(float(x) for x in v)


def _corners(r: _Reader) -> Tuple[Dict[str, Corner], Dict[str, str]]:
    rc_rules = {name: r.get(f"rc_corners.{name}.rules", str) for name in r.get("rc_corners", dict)}
    corners = {}
    for name in r.get("corners", dict):
        if name not in ORFS_CORNERS:
            raise FlowError(f"{r.path}: corner '{name}' is not an ORFS corner ({', '.join(ORFS_CORNERS)})")
        rc = r.get(f"corners.{name}.rc", str)
        if rc not in rc_rules:
            raise FlowError(f"{r.path}: corner '{name}' pairs with RC corner '{rc}', which "
                            f"rc_corners does not define ({', '.join(rc_rules)})")
        corners[name] = Corner(name, r.get(f"corners.{name}.kit_liberty", str),
                               REPO / r.get(f"corners.{name}.our_liberty", str), rc)
    if "typ" not in corners:     # ORFS synthesizes, places and routes on the typ Liberty
        raise FlowError(f"{r.path}: no 'typ' corner (ORFS's LIB_FILES)")
    return corners, rc_rules


@functools.lru_cache(maxsize=None)
def load(path: Path = SPEC_FILE) -> Spec:
    """The spec, every value checked for presence, type and sign."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise FlowError(f"{path}: cannot read the block spec: {e}") from e
    r = _Reader(path, data)
    die, core = r.box("floorplan.die_um"), r.box("floorplan.core_um")
    if not (die[0] <= core[0] and die[1] <= core[1] and core[2] <= die[2] and core[3] <= die[3]):
        raise FlowError(f"{path}: core {core} is not inside the die {die}")
    period = r.positive("clock.period_ns")
    in_delay, out_delay = r.get("io.input_delay_ns", float), r.get("io.output_delay_ns", float)
    if not (0 <= in_delay < period and 0 <= out_delay < period):
        raise FlowError(f"{path}: IO delays ({in_delay}, {out_delay} ns) must lie in [0, period)")
    corners, rc_rules = _corners(r)
    return Spec(
        path=path,
        clock_port=r.get("clock.port", str), clock_name=r.get("clock.name", str), period_ns=period,
        input_delay_ns=in_delay, output_delay_ns=out_delay,
        driving_cell=r.get("io.driving_cell.cell", str), driving_pin=r.get("io.driving_cell.pin", str),
        output_load_pf=r.positive("io.output_load_pf"),
        derate_early=r.positive("derate.early"), derate_late=r.positive("derate.late"),
        max_transition_ns=r.positive("limits.max_transition_ns"),
        max_capacitance_pf=r.positive("limits.max_capacitance_pf"),
        max_fanout=r.positive("limits.max_fanout", int),
        die_um=die, core_um=core, place_density=r.positive("floorplan.place_density"),
        fill_cells=tuple(r.get("floorplan.fill_cells", list)),
        tns_end_percent=r.positive("orfs.tns_end_percent"),
        or_seed=r.get("orfs.or_seed", int),
        route_end_iteration=r.positive("orfs.detailed_route_end_iteration", int),
        corners=corners, rc_rules=rc_rules)


def _n(v: float) -> str:
    """A number as Tcl reads it back exactly (no float noise such as 2.8665999999999996)."""
    return f"{v:.10g}"


def write_sdc(spec: Spec, top: str, period_ns: Optional[float] = None) -> str:
    """The block's SDC from the spec; `period_ns` replaces the spec's clock period (the IO
    delays are absolute, so every setup slack moves by exactly the change)."""
    period = spec.period_ns if period_ns is None else period_ns
    if period <= 0:
        raise FlowError(f"clock period must be positive, got {period} ns")
    clk = spec.clock_name
    return "\n".join([
        f"# {top}: written by sel_weave.flow.spec from {spec.path.name}; do not edit.",
        f"current_design {top}",
        f"create_clock -name {clk} -period {_n(period)} [get_ports {{{spec.clock_port}}}]",
        f"set_input_delay {_n(spec.input_delay_ns)} -clock {clk} [all_inputs -no_clocks]",
        f"set_output_delay {_n(spec.output_delay_ns)} -clock {clk} [all_outputs]",
        f"set_driving_cell -lib_cell {spec.driving_cell} -pin {spec.driving_pin} [all_inputs -no_clocks]",
        f"set_load {_n(spec.output_load_pf)} [all_outputs]",
        f"set_timing_derate -early {_n(spec.derate_early)}",
        f"set_timing_derate -late {_n(spec.derate_late)}",
        f"set_max_transition {_n(spec.max_transition_ns)} [current_design]",
        f"set_max_capacitance {_n(spec.max_capacitance_pf)} [current_design]",
        f"set_max_fanout {spec.max_fanout} [current_design]",
        "",
    ])


def config_values(spec: Spec) -> Dict[str, str]:
    """The at-sign fields of flow/config.mk.in that come from the spec."""
    libs = {f"{name.upper()}_LIB": str(spec.corners[name].our_liberty) if name in spec.corners else ""
            for name in ORFS_CORNERS}
    return {
        "DIE_AREA": " ".join(map(_n, spec.die_um)), "CORE_AREA": " ".join(map(_n, spec.core_um)),
        "PLACE_DENSITY": _n(spec.place_density), "FILL_CELLS": " ".join(spec.fill_cells),
        "TNS_END_PERCENT": _n(spec.tns_end_percent), "OR_SEED": str(spec.or_seed),
        "ROUTE_END_ITERATION": str(spec.route_end_iteration), **libs,
    }


def liberty_files(spec: Spec) -> List[Path]:
    """Our Liberty files of every corner."""
    return [c.our_liberty for c in spec.corners.values()]
