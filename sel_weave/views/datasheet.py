"""One-page datasheet per cell (Markdown + a PNG of the layout drawn by KLayout).

Numbers come from our typ Liberty (our ngspice runs); the nearest kit cell's numbers come
from the kit's own typ Liberty, and are labelled so.
"""
import itertools
import os
import shutil
import subprocess
from pathlib import Path

from .. import SelWeaveError
from ..build import REPO, build_cell
from ..cells import describe
from . import libread as L

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
    "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
# Figures are read at points of the delay template (ours and the kit's: index_1, index_2), never
# between them: at 0 or 10 fF the table's linear interpolation was up to 15 % off a simulation at
# that load (drive-1 tri-states; verify.figures).
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648)
SLEW_NS = 0.0966
ENERGY_LOAD_PF = 0.0234

# The kit cell a user would otherwise pick (the kit has no mux2i and no active-high einv).
NEAREST = {("mux2", 1): "sg13g2_mux2_1", ("mux2", 2): "sg13g2_mux2_2", ("mux2", 4): "sg13g2_mux2_2",
           ("mux2i", 1): "sg13g2_mux2_1", ("mux2i", 2): "sg13g2_mux2_2", ("mux2i", 4): "sg13g2_mux2_2",
           ("einvn", 1): "sg13g2_einvn_2", ("einvn", 2): "sg13g2_einvn_2", ("einvn", 4): "sg13g2_einvn_4",
           ("einv", 1): "sg13g2_einvn_2", ("einv", 2): "sg13g2_einvn_2", ("einv", 4): "sg13g2_einvn_4"}


class DatasheetError(SelWeaveError):
    pass


def render_png(gds: Path, cell: str, out: Path, width=480):
    script = REPO / "scripts" / "render_png.py"
    out.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"cell={cell}",
                        "-rd", f"out={out}", "-rd", f"width={width}"], capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        raise DatasheetError(f"{cell}: KLayout could not draw the layout: {p.stderr[-300:]}")


def _fmt(x, unit_scale=1.0, nd=1):
    return f"{x * unit_scale:.{nd}f}"


def _at(lib, g, load, exact=True) -> float:
    """Entry of table group g at (SLEW_NS, load), which must be a point of its grid; with
    exact=False (the kit's tables, whose load axes differ per cell) the table's bilinear value,
    as a timing tool reads it."""
    t = L.table(lib, g)
    if exact and (SLEW_NS not in t.index_1 or (len(t.index_2) > 1 and load not in t.index_2)):
        raise DatasheetError(f"slew {SLEW_NS} ns, load {load} pF: not a point of table {g.type} ({g.name})")
    return t.at(SLEW_NS, load)


def arcs_table(lib, cell, exact=True):
    """Rows: arc, condition, delay rise/fall and transition rise/fall at each load (ps)."""
    rows = []
    for pin in cell.groups("pin"):
        for t in pin.groups("timing"):
            rel, when = t.attr("related_pin"), t.attr("when", "")
            ttype = t.attr("timing_type", "combinational")
            vals = []
            for load in LOADS_PF:
                d = []
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    g = t.groups(kind)
                    d.append(_at(lib, g[0], load, exact) * 1000 if g else None)
                vals.append(d)
            rows.append((f"{rel}->{pin.name}", when, ttype, vals))
    return rows


def _energy(lib, cell, load=ENERGY_LOAD_PF, exact=True):
    """Internal energy per transition at a table load, fJ (Liberty internal_power in pJ)."""
    out = []
    for pin in cell.groups("pin"):
        for ip in pin.groups("internal_power"):
            rel = ip.attr("related_pin")
            for kind in ("rise_power", "fall_power"):
                g = ip.groups(kind)
                if g:
                    arc = f"{rel}->{pin.name}" if rel else f"{pin.name} (input pin)"
                    out.append((f"{arc} {kind.split('_')[0]}" +
                                (f" when {ip.attr('when')}" if ip.attr("when") is not None else ""),
                                _at(lib, g[0], load, exact) * 1000))
    return out


def _leak_nw(lib, cell) -> str:
    if cell.attr("cell_leakage_power") is None:
        return "-"
    return f"{L.leakage_nw(lib, cell):.3g} nW"


def page(name: str, lib_path: Path, img_rel: str) -> str:
    spec = describe(name)
    lib = L.parse_file(lib_path)
    cell = lib.one("cell", name)
    f = spec.function
    b = build_cell(name)
    width = b.width_sites * 0.48
    lines = [f"# {name}", "",
             f"{f.name}: `{', '.join(f.outputs)} = {f.verilog}` — style {spec.style}, drive {spec.drive}. "
             f"{b.width_sites} sites ({width:.2f} x 3.78 um, {width * 3.78:.3f} um²).", "",
             f"![layout]({img_rel})", "", "## Truth table", "",
             "| " + " | ".join(f.inputs + f.outputs) + " |", "|" + "---|" * (len(f.inputs) + len(f.outputs))]
    for vals in itertools.product((0, 1), repeat=len(f.inputs)):
        v = dict(zip(f.inputs, vals))
        o = f.logic(v)
        lines.append("| " + " | ".join(str(x) for x in list(vals) + [o[k] for k in f.outputs]) + " |")
    lines += ["", "## Pins (typ, 1.20 V, 25 C)", "", "| pin | capacitance (fF) |", "|---|---|"]
    for p in cell.groups("pin"):
        if p.attr("capacitance") is not None and p.attr("direction") == "input":
            lines.append(f"| {p.name} | {float(p.attr('capacitance')) * 1000:.2f} |")
    lines += ["", f"## Delay and transition (ps) at input slew {SLEW_NS * 1000:g} ps", "",
              "Table points of the Liberty, as written (no interpolation).", "",
              "| arc | when | type | " + " | ".join(f"{l * 1000:g} fF rise/fall (tr r/f)" for l in LOADS_PF) + " |",
              "|---|---|---|" + "---|" * len(LOADS_PF)]
    for arc, when, ttype, vals in arcs_table(lib, cell):
        cellstr = []
        for d in vals:
            cellstr.append(" / ".join("-" if x is None else f"{x:.0f}" for x in d[:2]) + " (" +
                           " / ".join("-" if x is None else f"{x:.0f}" for x in d[2:]) + ")")
        lines.append(f"| {arc} | {when} | {ttype} | " + " | ".join(cellstr) + " |")
    lines += ["", f"## Energy per transition (internal, {ENERGY_LOAD_PF * 1000:g} fF load, fJ)", ""]
    lines += [f"- {k}: {v:.2f}" for k, v in _energy(lib, cell)]
    lines += ["", f"Leakage, average over input states: {_leak_nw(lib, cell)}"]
    kit_name = NEAREST.get((f.name, spec.drive))
    if kit_name and KIT_LIB.exists():
        kit = L.parse_file(KIT_LIB)
        kc = kit.one("cell", kit_name)
        lines += ["", f"## Nearest kit cell: {kit_name} (kit Liberty, typ)", "",
                  "Read from the kit's tables by their bilinear interpolation, as a timing tool reads them "
                  "(the kit's load axes differ per cell).", "",
                  f"Area {float(kc.attr('area')):.3f} um²; input capacitance " +
                  ", ".join(f"{p.name} {float(p.attr('capacitance')) * 1000:.2f} fF"
                            for p in kc.groups("pin") if p.attr("capacitance") is not None
                            and p.attr("direction") == "input") + ".", "",
                  "| arc | when | type | " + " | ".join(f"{l * 1000:g} fF rise/fall" for l in LOADS_PF) + " |",
                  "|---|---|---|" + "---|" * len(LOADS_PF)]
        for arc, when, ttype, vals in arcs_table(kit, kc, exact=False):
            lines.append(f"| {arc} | {when} | {ttype} | " + " | ".join(
                " / ".join("-" if x is None else f"{x:.0f}" for x in d[:2]) for d in vals) + " |")
        lines += ["", f"Kit energy per transition (internal, {ENERGY_LOAD_PF * 1000:g} fF, fJ): " +
                  "; ".join(f"{k} {v:.2f}" for k, v in _energy(kit, kc, exact=False)) + ".",
                  "", f"Kit leakage, average over input states: {_leak_nw(kit, kc)}"]
    return "\n".join(lines) + "\n"


def write_datasheets(names, lib_path, outdir: Path):
    outdir = Path(outdir)
    img = outdir / "img"
    for name in names:
        gds = build_cell(name).gds
        render_png(gds, name, img / f"{name}.png")
        text = page(name, lib_path, f"img/{name}.png")
        tmp = outdir / f".{name}.md.tmp"
        tmp.write_text(text)
        tmp.replace(outdir / f"{name}.md")
    return outdir
