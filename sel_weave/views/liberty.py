"""Liberty (.lib) writer for sel_weave.characterize results.

Output is a pure function of the data: cells and pins in data order, groups in a fixed
order, numbers printed with NUM_FMT (6 significant digits), no dates or host names -- the
same data gives a byte-identical file. Header attributes (units, thresholds, nominal
conditions, defaults) and table templates are the kit's, read at run time (kitlib).
"""
import os
import re
from pathlib import Path
from typing import List, Optional

from ..characterize.data import CellData, InputPin, LibraryData, OutputPin, PinCapacitance, PowerGroup, TimingGroup
from ..characterize.errors import CharError
from ..characterize.bench import ARC_CHGTOL, ARC_TMAX, ARC_TRTOL, DISABLE_ENERGY_AFTER, DISABLE_FRACTION, R_WEAK
from ..characterize.kitlib import Corner, Template, corner_info

NUM_FMT = "{:.6g}"
_IDENT = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_NUMBER = re.compile(r"^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$")


# How the energies are defined (the header comment states it).
ENERGY_DEFINITION = (
    "internal_power of an output arc: a cycle (the output edge and the edge back) draws",
    "VDD * (Q_VDD + Q_VSS) / 2 less VDD / 2 * |charge through the output| per edge; the cycle's sum is",
    "split between the two edges in proportion to the transistors' channel dissipation (ids * vds)",
    "in each edge's window less what moving the load dissipates. Passive (input pin) power: half of",
    "the energy VDD delivers over an input cycle (less leakage) to each edge, only in the states in",
    "which the pin switches no output.",
    "Three-state enable: the enable window's energy as above.",
)

# How the three-state tables are defined (the header comment states it; the independent bench
# sel_weave.verify.resim reads it back from there).
TIME_POINTS = (
    "Time points of the arc and three-state enable transients by ngspice's truncation-error control",
    f"(chgtol {ARC_CHGTOL:g} C, trtol {ARC_TRTOL:g}, largest step {ARC_TMAX * 1e12:g} ps); threshold crossings on a monotone",
    "cubic through them. Disable, input-pin and output-pin transients held to their print step.",
)
THREE_STATE_DEFINITION = (
    f"Three-state arcs: the floating output is held by a {R_WEAK / 1e3:g} kohm pull to the rail opposite",
    "the value it is driven to (to VSS where it floats either way; so also while input capacitance and",
    "passive power are measured). three_state_enable: from the enable input's threshold crossing to the",
    "output's threshold crossing, table load attached. three_state_disable: from the enable input's",
    f"threshold crossing until the output has moved {DISABLE_FRACTION * 100:g} % of VDD from its driven level "
    "toward the pull,",
    "at the smallest table load (the same value at every load); its transition tables repeat the delay",
    "(0 where it is negative), as a floating output has none. Both can be negative at large input",
    "slews: the driver turns on (off) before the input reaches its threshold. The disabling edge's",
    "energy is the enable pin's internal_power on that edge, per side state, measured with the pull off",
    "(the output keeps its level: no charge leaves through it), from the edge's start until",
    f"{DISABLE_ENERGY_AFTER * 1e9:g} ns after its input ramp ends; nodes the edge pushes past the rails relax for microseconds",
    "after that (sub-threshold conduction), energy not counted here.",
)


class LibertyWriteError(CharError):
    """Data that cannot be written as Liberty."""


def num(x: float) -> str:
    s = NUM_FMT.format(float(x))
    if s in ("-0", "nan", "inf", "-inf"):
        if s == "-0":
            return "0"
        raise LibertyWriteError(f"cannot write {x} in a Liberty table")
    return s


def _value(v: str) -> str:
    return v if _IDENT.match(v) or _NUMBER.match(v) else f'"{v}"'


def _row(vals) -> str:
    return '"' + ", ".join(num(v) for v in vals) + '"'


class _W:
    def __init__(self):
        self.lines: List[str] = []
        self.depth = 0

    def __call__(self, text: str):
        self.lines.append("  " * self.depth + text)

    def open(self, text: str):
        self(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self("}")


def _template(w: _W, t: Template):
    w.open(f"{t.kind} ({t.name})")
    for k, var in enumerate(t.variables, 1):
        w(f"variable_{k} : {var};")
    for k, idx in enumerate(t.indices, 1):
        w(f"index_{k} ({_row(idx)});")
    w.close()


def _table(w: _W, name: str, t: Template, values, two_d=True):
    w.open(f"{name} ({t.name})")
    w(f"index_1 ({_row(t.indices[0])});")
    if two_d:
        w(f"index_2 ({_row(t.indices[1])});")
    rows = values
    shape_ok = (len(rows) == len(t.indices[0]) and all(len(r) == len(t.indices[1]) for r in rows)) if two_d \
        else (len(rows) == 1 and len(rows[0]) == len(t.indices[0]))
    if not shape_ok:
        raise LibertyWriteError(f"{name}: table shape does not match template {t.name}")
    w("values ( \\")
    for k, r in enumerate(rows):
        w("  " + _row(r) + (", \\" if k < len(rows) - 1 else " \\"))
    w(");")
    w.close()


def _sdf(when: str) -> str:
    out = []
    for lit in when.split("&"):
        neg = lit.startswith("!")
        out.append(f"{lit[1:] if neg else lit} == 1'b{0 if neg else 1}")
    return " && ".join(out)


def _timing(w: _W, c: Corner, g: TimingGroup):
    w.open("timing ()")
    w(f'related_pin : "{g.related_pin}";')
    if g.when:
        w(f'sdf_cond : "{_sdf(g.when)}";')
    w(f"timing_sense : {g.timing_sense};")
    w(f"timing_type : {g.timing_type};")
    if g.when:
        w(f'when : "{g.when}";')
    for name, tab in g.tables:
        _table(w, name, c.delay_template, tab)
    w.close()


def _power(w: _W, c: Corner, g: PowerGroup, passive: bool):
    w.open("internal_power ()")
    if g.related_pin:
        w(f'related_pin : "{g.related_pin}";')
    if g.when:
        w(f'when : "{g.when}";')
    t = c.passive_template if passive else c.power_template
    for name, tab in (("rise_power", g.rise), ("fall_power", g.fall)):
        if tab is not None:
            _table(w, name, t, tab, two_d=not passive)
    w.close()


def _capacitance(w: _W, cap: PinCapacitance):
    w(f"capacitance : {num(cap.mean)};")
    w(f"rise_capacitance : {num(cap.rise)};")
    w(f"rise_capacitance_range ({num(cap.rise_range[0])}, {num(cap.rise_range[1])});")
    w(f"fall_capacitance : {num(cap.fall)};")
    w(f"fall_capacitance_range ({num(cap.fall_range[0])}, {num(cap.fall_range[1])});")


def _output(w: _W, c: Corner, p: OutputPin):
    w.open(f"pin ({p.name})")
    w("direction : output;")
    w(f'function : "{p.function}";')
    if p.three_state:
        w(f'three_state : "{p.three_state}";')
    w(f"min_capacitance : {num(p.min_capacitance)};")
    w(f"max_capacitance : {num(p.max_capacitance)};")
    if p.capacitance is not None:      # a floating three-state output: the load it puts on its bus
        _capacitance(w, p.capacitance)
    for g in p.timing:
        _timing(w, c, g)
    for g in p.power:
        _power(w, c, g, passive=False)
    w.close()


def _input(w: _W, c: Corner, p: InputPin):
    w.open(f"pin ({p.name})")
    w("direction : input;")
    _capacitance(w, p.capacitance)
    w(f"max_transition : {num(p.max_transition)};")
    for g in p.power:
        _power(w, c, g, passive=True)
    w.close()


def _cell(w: _W, c: Corner, cell: CellData):
    w.open(f"cell ({cell.name})")
    w(f"area : {num(cell.area)};")
    if cell.footprint:
        w(f'cell_footprint : "{cell.footprint}";')
    w(f"cell_leakage_power : {num(cell.cell_leakage_power)};")
    for when, v in cell.leakage:
        w.open("leakage_power ()")
        w(f"value : {num(v)};")
        w(f'when : "{when}";')
        w.close()
    for p in cell.outputs:
        _output(w, c, p)
    for p in cell.inputs:
        _input(w, c, p)
    w.close()


def render(data: LibraryData, corner: Optional[str] = None) -> str:
    corner = corner or data.corner
    if corner != data.corner:
        raise LibertyWriteError(f"data were characterized at '{data.corner}', not '{corner}'")
    c = corner_info(corner)
    sources = sorted({cell.source for cell in data.cells})
    w = _W()
    w("/*")
    w(f" {c.lib_name}: sel_weave cells, corner {corner} ({c.section}, {num(c.vdd)} V, {num(c.temp)} C).")
    w(f" Characterized on ngspice by sel_weave.characterize from: {', '.join(sources) or '-'}.")
    w(f" Units, thresholds, templates and indices from the kit's {c.kit_lib.name}.")
    for line in TIME_POINTS + ENERGY_DEFINITION + THREE_STATE_DEFINITION:
        w(" " + line)
    w("*/")
    w.open(f"library ({c.lib_name})")
    for k, v in c.header:
        w(f"{k} : {_value(v)};")
    for k, args in c.complex_header:
        w(f"{k} ({','.join(args)});")
    name, attrs = c.operating_conditions
    w.open(f"operating_conditions ({name})")
    for k, v in attrs:
        w(f"{k} : {_value(v)};")
    w.close()
    w(f"default_operating_conditions : {name};")
    for t in (c.delay_template, c.power_template, c.passive_template):
        _template(w, t)
    for cell in data.cells:
        _cell(w, c, cell)
    w.close()
    return "\n".join(w.lines) + "\n"


def write_liberty(data: LibraryData, corner: str, path) -> Path:
    """Write `data` (characterize(..., corner)) as a Liberty file; atomic replace."""
    text = render(data, corner)
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, p)
    return p
