"""The LEF's antenna areas against references made apart from its writer and its measure.

The LEF (sel_weave.views.lef) states for each input the gate area it drives (ANTENNAGATEAREA,
under ANTENNAMODEL OXIDE1) and for each pin that reaches diffusion that diffusion's area
(ANTENNADIFFAREA). A router's antenna check divides the metal area on a net by the first: a
value too large hides violations, one too small makes false ones. The writer measures both on
the layout, and CI's regeneration of the LEF checks only that the file is what the writer
writes. This check reads the LEF as text and compares every pin with two references that share
nothing with that measure or that writer:

* gate area: the cell's CDL, the schematic netlist the kit LVS compares the layout with,
  written from the cell's description: the sum of w x l x m of the MOS devices whose gate is the
  pin (w is the width of all ng fingers together, as in the kit's CDL; the kit's LEF uses this
  measure: sg13g2_inv_1 A 0.2418 = (0.74 + 1.12) x 0.13);
* diffusion area: Magic's extraction of the layout (ext2spice, the sign-off's): the sum of the
  `as` of the devices whose source and the `ad` of those whose drain is on the pin's net (Magic
  gives each device its share of a diffusion two devices share, so the sum is the area).

The spec, sel_weave/views/antenna.yaml, gives the tolerance (the LEF's rounding), the layer and
the model. Each of these is a finding that names the cell and the pin:

* a statement whose value differs from its reference by more than the tolerance, either way
  (both areas and the difference named);
* a reference area above zero and no statement, a statement where the reference is zero;
* a statement on another layer, a gate area under another model (or none), two statements of
  one kind, an ANTENNA statement of another kind (this check does not judge it), any antenna
  statement on a power pin;
* a cell without a MACRO in the LEF, a pin of the LEF that is not a port of the CDL and a port
  that is not a pin of the LEF.

Anything it cannot read (a file, the cell's .subckt, a device line, a number, a netlist with a
`scale` option) is a finding, never a pass. Numbers are compared as decimals, exactly as written.

    res = check(Path("libs/sel_weave.lef"), {"sw_mux2_cm_1": (cdl, magic_netlist), ...})
    res.ok, res.failures(), res.named, res.pins

python -m sel_weave.verify.antenna [--lef libs/sel_weave.lef] [--root build/signoff]
    (the CDLs in ROOT/netlist, Magic's netlists in ROOT/pex/<cell>: the sign-off's)
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

import yaml

from .. import SelWeaveError
from ..views.lef import POWER, LefError, parse_lef
from .pex import MOS_MODELS, _logical_lines

REPO = Path(__file__).resolve().parents[2]
SPEC = REPO / "sel_weave" / "views" / "antenna.yaml"
GATE, DIFF = "ANTENNAGATEAREA", "ANTENNADIFFAREA"

_SCALE = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)


class AntennaError(SelWeaveError):
    """The spec cannot be read."""


@dataclass(frozen=True)
class Spec:
    decimals: int
    tolerance: Decimal          # um^2
    layer: str
    model: str


def load_spec(path: Path = SPEC) -> Spec:
    try:
        d = yaml.safe_load(Path(path).read_text())
        return Spec(int(d["decimals"]), Decimal(str(d["tolerance_um2"])), str(d["layer"]),
                    str(d["model"]))
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError, InvalidOperation) as e:
        raise AntennaError(f"antenna spec {path} cannot be read: {type(e).__name__}: {e}")


@dataclass
class Finding:
    cell: str
    pin: Optional[str]          # None: the cell as a whole (a file, a MACRO)
    text: str

    def __str__(self):
        return self.text


@dataclass
class Result:
    lef: Path
    cells: int = 0              # cells judged
    pins: int = 0               # signal pins judged
    statements: int = 0         # antenna area statements compared with a reference
    findings: List[Finding] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.cells > 0 and self.statements > 0 and not self.findings

    @property
    def named(self) -> set:
        return {(f.cell, f.pin) for f in self.findings}

    def failures(self) -> List[str]:
        out = [str(f) for f in self.findings]
        if not self.cells:
            out.append(f"{self.lef}: no cell judged")
        elif not self.statements:
            out.append(f"{self.lef}: no antenna statement compared")
        return out


# ----------------------------------------------------------------------------- netlists
class _Unreadable(Exception):
    pass


def _value(text: str) -> Decimal:
    """A SPICE number with its scale suffix, in SI units, exactly: '0.58u' -> 5.8E-7."""
    m = _NUMBER.fullmatch(text)
    if not m:
        raise _Unreadable(f"cannot read the number '{text}'")
    return Decimal(m.group(1)).scaleb(_SCALE[m.group(2).lower()])


@dataclass
class Mos:
    d: str
    g: str
    s: str
    params: Dict[str, str]      # lower-case name -> its text

    def get(self, name: str, default: Optional[str] = None) -> Decimal:
        if name not in self.params and default is None:
            raise _Unreadable(f"a device has no {name}")
        return _value(self.params.get(name, default))


def read_subckt(path: Path, cell: str) -> Tuple[Tuple[str, ...], List[Mos]]:
    """The ports and MOS devices of `.subckt cell` in a SPICE or CDL file. Capacitors are
    passed over; any other element, a device of another model, or a scale option is
    unreadable here."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise _Unreadable(f"cannot read {path}: {e.strerror or e}")
    ports, devices, inside = None, [], False
    for line in _logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head.startswith(".option") and "scale" in line.lower():
            raise _Unreadable(f"{path}: a scale option is not read here: '{line}'")
        if head == ".subckt" and len(tok) > 1 and tok[1] == cell:
            if ports is not None:
                raise _Unreadable(f"{path}: .subckt {cell} twice")
            ports, inside = tuple(tok[2:]), True
        elif head == ".ends":
            inside = False
        elif not inside or head[0] == "c" or head.startswith("."):
            continue
        elif head[0] in "mx" and len(tok) >= 6 and tok[5] in MOS_MODELS:
            params = {}
            for t in tok[6:]:
                k, eq, v = t.partition("=")
                if not eq or not k or not v:
                    raise _Unreadable(f"{path}: cannot read '{t}' in '{line}'")
                params[k.lower()] = v
            devices.append(Mos(tok[1], tok[2], tok[3], params))
        else:
            raise _Unreadable(f"{path}: an element this check does not read: '{line}'")
    if ports is None:
        raise _Unreadable(f"{path}: no .subckt {cell}")
    return ports, devices


def gate_areas(devices: Sequence[Mos]) -> Dict[str, Decimal]:
    """net -> um^2 of gate (w x l x m) of the devices whose gate is that net."""
    out: Dict[str, Decimal] = {}
    for m in devices:
        a = m.get("w").scaleb(6) * m.get("l").scaleb(6) * m.get("m", "1")
        out[m.g] = out.get(m.g, Decimal(0)) + a
    return out


def diffusion_areas(devices: Sequence[Mos]) -> Dict[str, Decimal]:
    """net -> um^2 of source (as) and drain (ad) diffusion on that net."""
    out: Dict[str, Decimal] = {}
    for m in devices:
        for net, key in ((m.s, "as"), (m.d, "ad")):
            out[net] = out.get(net, Decimal(0)) + m.get(key).scaleb(12)
    return out


# ----------------------------------------------------------------------------- the check
def _fmt(v: Decimal) -> str:
    return format(v.normalize(), "f")


def _judge_pin(cell, pin, stated, gate, diff, spec, res):
    """Findings of one signal pin: `stated` its LEF statements, `gate`/`diff` its references."""
    where = f"{cell} pin {pin}"
    for a in stated:
        if a.keyword not in (GATE, DIFF):
            res.findings.append(Finding(cell, pin, f"{where}: {a.keyword} {a.value} is a statement "
                                                   f"this check does not judge"))
        if a.layer != spec.layer:
            res.findings.append(Finding(cell, pin, f"{where}: {a.keyword} {a.value} on LAYER "
                                                   f"{a.layer}, the spec's layer is {spec.layer}"))
        if a.keyword == GATE and a.model != spec.model:
            res.findings.append(Finding(cell, pin, f"{where}: {GATE} {a.value} under ANTENNAMODEL "
                                                   f"{a.model or '(none)'}, the spec's is {spec.model}"))
    for kind, ref, source in ((GATE, gate, "the CDL's w x l x m of the devices it gates"),
                              (DIFF, diff, "Magic's as + ad on its net")):
        mine = [a for a in stated if a.keyword == kind]
        if len(mine) > 1:
            res.findings.append(Finding(cell, pin, f"{where}: {kind} stated {len(mine)} times "
                                                   f"({', '.join(a.value for a in mine)})"))
            continue
        if not mine:
            if ref > 0:
                res.findings.append(Finding(cell, pin, f"{where}: no {kind}; {source}: "
                                                       f"{_fmt(ref)} um2"))
            continue
        res.statements += 1
        written = Decimal(mine[0].value)
        off = written - ref
        if abs(off) > spec.tolerance:
            res.findings.append(Finding(
                cell, pin, f"{where}: {kind} {mine[0].value} um2 in the LEF, {_fmt(ref)} um2 from "
                           f"{source}: off by {_fmt(off)} (tolerance {_fmt(spec.tolerance)})"))


def check(lef: Path, cells: Dict[str, Tuple[Path, Path]], spec: Optional[Spec] = None) -> Result:
    """Every cell of `cells` (name -> (its CDL, Magic's netlist of its layout)) in the LEF."""
    spec = spec or load_spec()
    res = Result(Path(lef))
    try:
        macros = parse_lef(Path(lef).read_text())
    except OSError as e:
        res.findings.append(Finding("", None, f"{lef}: cannot be read: {e.strerror or e}"))
        return res
    except LefError as e:
        res.findings.append(Finding("", None, f"{lef}: {e}"))
        return res
    for cell, (cdl, magic) in cells.items():
        res.cells += 1
        if cell not in macros:
            res.findings.append(Finding(cell, None, f"{cell}: no MACRO in {lef}"))
            continue
        try:
            ports, schematic = read_subckt(cdl, cell)
            gate = gate_areas(schematic)
            _, extracted = read_subckt(magic, cell)
            diff = diffusion_areas(extracted)
        except _Unreadable as e:
            res.findings.append(Finding(cell, None, f"{cell}: {e}"))
            continue
        stated = macros[cell].antenna
        for pin in [p for p in stated if p not in ports]:
            res.findings.append(Finding(cell, pin, f"{cell} pin {pin}: in the LEF, not a port of "
                                                   f"the CDL's .subckt"))
        for pin in ports:
            if pin not in stated:
                res.findings.append(Finding(cell, pin, f"{cell} pin {pin}: a port of the CDL, no "
                                                       f"PIN in the LEF"))
            elif pin in POWER:
                for a in stated[pin]:
                    res.findings.append(Finding(cell, pin, f"{cell} pin {pin}: {a.keyword} "
                                                           f"{a.value} on a power pin"))
            else:
                res.pins += 1
                _judge_pin(cell, pin, stated[pin], gate.get(pin, Decimal(0)),
                           diff.get(pin, Decimal(0)), spec, res)
    return res


def signoff_inputs(root: Path, names: Sequence[str]) -> Dict[str, Tuple[Path, Path]]:
    """name -> (CDL, Magic netlist) as a sign-off run in `root` leaves them."""
    root = Path(root)
    return {n: (root / "netlist" / f"{n}.cdl", root / "pex" / n / f"{n}.pex.spice")
            for n in names}


def main(argv=None) -> int:
    from ..cells import RELEASE
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lef", type=Path, default=REPO / "libs" / "sel_weave.lef")
    ap.add_argument("--root", type=Path, default=REPO / "build" / "signoff",
                    help="a sign-off run's folder: ROOT/netlist/<cell>.cdl, ROOT/pex/<cell>/")
    ap.add_argument("cells", nargs="*", help="cells to judge (default: the release)")
    a = ap.parse_args(argv)
    try:
        res = check(a.lef, signoff_inputs(a.root, a.cells or RELEASE))
    except SelWeaveError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for f in res.failures():
        print(f"FAIL {f}")
    print(f"{a.lef}: {res.cells} cells, {res.pins} signal pins, {res.statements} antenna areas "
          f"against the CDL and Magic's extraction: {'ok' if res.ok else 'FAIL'}")
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
