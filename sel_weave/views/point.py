"""The operating point of the Verilog view's specify delays (sel_weave/views/specify.yaml):
the one statement that the view generator (views.delays) writes from and the independent
check (verify.specify) compares against.

    p = load()        # Point(liberty='sel_weave_typ_1p20V_25C.lib', slew_ns=0.1, load_pf=0.01, ...)
"""
import functools
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .. import SelWeaveError

POINT_FILE = Path(__file__).with_name("specify.yaml")
INTERPOLATIONS = ("bilinear",)


class PointError(SelWeaveError):
    """The specify operating point's spec cannot be read, or holds a bad value."""


@dataclass(frozen=True)
class Point:
    liberty: str          # file name of our Liberty in the views directory
    slew_ns: float
    load_pf: float
    interpolation: str
    precision_ps: float   # the Verilog's `timescale precision; each delay within half of it


@functools.lru_cache(maxsize=None)
def load(path: Path = POINT_FILE) -> Point:
    """The point, every value checked for presence, type and sign (one-line errors)."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise PointError(f"{path}: cannot read the specify operating point: "
                         f"{str(e).splitlines()[0] if str(e) else type(e).__name__}") from e
    if not isinstance(data, dict):
        raise PointError(f"{path}: not a mapping of the specify operating point")
    want = {"liberty", "input_slew_ns", "output_load_pf", "interpolation", "precision_ps"}
    if set(data) != want:
        raise PointError(f"{path}: keys {sorted(data)}, expected {sorted(want)}")

    def positive(key):
        v = data[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise PointError(f"{path}: {key} must be a positive number, not {v!r}")
        return float(v)

    lib = data["liberty"]
    if not isinstance(lib, str) or not lib.endswith(".lib") or "/" in lib:
        raise PointError(f"{path}: liberty must be a .lib file name beside the Verilog, not {lib!r}")
    if data["interpolation"] not in INTERPOLATIONS:
        raise PointError(f"{path}: interpolation {data['interpolation']!r} is not one of "
                         f"{', '.join(INTERPOLATIONS)}")
    return Point(lib, positive("input_slew_ns"), positive("output_load_pf"), data["interpolation"],
                 positive("precision_ps"))
