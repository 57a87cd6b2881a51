"""Our cells beside the kit's, both measured by OUR bench on the same kind of netlist.

    python -m sel_weave.reports.compare [--jobs N] [--corners typ slow]
        -> docs/compare-release1.md and docs/compare-release1.svg

Four Liberty sources per corner, all from sel_weave.characterize (one bench, one grid):
  ours, extracted   the committed libs/ (Magic extraction of our layouts)
  ours, schematic   our Hdl21 SPICE                      -> build/compare/ours_schematic_<corner>.lib
  kit, extracted    Magic extraction of the kit's GDS    -> build/compare/kit_extracted_<corner>.lib
  kit, schematic    the kit's own SPICE netlist          -> build/compare/kit_schematic_<corner>.lib
Every figure is then read from those tables at points of their grid (no interpolation: at 0 or
10 fF the grid's linear interpolation was up to 15 % off a simulation at that load), at an input
slew of 96.6 ps and loads of 1, 23.4, 39 and 64.8 fF, so that a ratio never mixes two benches
or two netlist kinds. The kit's own Liberty is not used here (the datasheets quote it, labelled).

Simulations are cached per job (build/char-cache, keyed by job, netlist and bench source):
a rerun only simulates what changed.
"""
import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Dict, List, Optional, Tuple

from .. import SelWeaveError, nproc
from ..build import BUILD, REPO
from ..views import libread as L

KIT_CELLS = ("sg13g2_mux2_1", "sg13g2_mux2_2", "sg13g2_einvn_2", "sg13g2_ebufn_2")
from ..views.datasheet import LOADS_PF, SLEW_NS     # template points, the datasheets' too
HEADLINE_LOAD_PF = LOADS_PF[1]
OUR_LIBS = {"typ": REPO / "libs" / "sel_weave_typ_1p20V_25C.lib",
            "slow": REPO / "libs" / "sel_weave_slow_1p08V_125C.lib"}
OUT_DIR = BUILD / "compare"
# Our function -> the kit cells it is set beside (the kit has no mux2i and no active-high einv:
# they stand beside the nearest function a user would otherwise take).
PEERS = {"mux2": ("sg13g2_mux2_1", "sg13g2_mux2_2"), "mux2i": ("sg13g2_mux2_1", "sg13g2_mux2_2"),
         "einvn": ("sg13g2_einvn_2", "sg13g2_ebufn_2"), "einv": ("sg13g2_einvn_2", "sg13g2_ebufn_2")}


class CompareError(SelWeaveError):
    pass


# ---------------------------------------------------------------- kit cells on our bench

@dataclass(frozen=True)
class _KitFunction:
    """Pins and logic of a kit cell, in the shape characterize() takes."""
    inputs: Tuple[str, ...]
    outputs: Tuple[str, ...]
    kind: str

    def logic(self, v):
        if self.kind == "mux2":
            return {"X": v["A1"] if v["S"] else v["A0"]}
        if self.kind == "einvn":
            return {"Z": "z" if v["TE_B"] else 1 - v["A"]}
        if self.kind == "ebufn":
            return {"Z": "z" if v["TE_B"] else v["A"]}
        raise CompareError(f"no logic for {self.kind}")


def kit_function(cell: str) -> _KitFunction:
    if cell.startswith("sg13g2_mux2_"):
        return _KitFunction(("A0", "A1", "S"), ("X",), "mux2")
    if cell.startswith("sg13g2_einvn_"):
        return _KitFunction(("A", "TE_B"), ("Z",), "einvn")
    if cell.startswith("sg13g2_ebufn_"):
        return _KitFunction(("A", "TE_B"), ("Z",), "ebufn")
    raise CompareError(f"{cell}: not a kit cell this report knows")


def kit_gds() -> Path:
    import os
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    if not p.is_file():
        raise CompareError(f"{p} does not exist")
    return p


def kit_extraction(cell: str, outdir: Path) -> str:
    """Magic extraction of a kit cell (read from the kit's GDS where it lies), checked for
    the schematic's finger count, as our own cells are."""
    from collections import Counter
    from ..characterize.engine import kit_target
    from ..verify import pex
    out = pex.run_magic(cell, kit_gds(), outdir / cell)
    s = pex.summarize(out, cell)
    want: Counter = Counter()
    for line in Path(kit_target(cell, kit_function(cell)).netlist).read_text().split(f".subckt {cell} ", 1)[1] \
            .split(".ends", 1)[0].splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("X") and tok[5] in pex.MOS_MODELS:
            ng = next((int(t[3:]) for t in tok if t.startswith("ng=")), 1)
            want[pex.MOS_MODELS[tok[5]]] += ng
    if Counter(s.devices) != want:
        raise CompareError(f"{cell}: Magic extracted {s.devices}, the kit's netlist has {dict(want)}")
    return str(out)


def characterize_sources(corners, jobs: int, progress=True, schematic_cells=None,
                         kinds=("extracted", "schematic")) -> Dict[Tuple[str, str, str], Path]:
    """Write the three Liberty files per corner that are not committed; return every source's
    path: (side, kind, corner) -> Liberty. `schematic_cells`: which of our cells to run on
    schematic netlists (default all; a full set costs as much as a Liberty corner)."""
    from concurrent.futures import ThreadPoolExecutor
    from ..cells import RELEASE
    from ..characterize import characterize, kit_target
    from ..views.liberty import write_liberty
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    cache = BUILD / "char-cache"
    kit_pex = {}
    if "extracted" in kinds:
        with ThreadPoolExecutor(max_workers=min(len(KIT_CELLS), nproc())) as ex:
            kit_pex = dict(zip(KIT_CELLS, ex.map(lambda c: kit_extraction(c, OUT_DIR / "pex"), KIT_CELLS)))
    paths = {}
    for corner in corners:
        if not OUR_LIBS[corner].is_file():
            raise CompareError(f"{OUR_LIBS[corner]} is missing: make views")
        paths[("ours", "extracted", corner)] = OUR_LIBS[corner]
        targets = [kit_target(c, kit_function(c), corner) for c in KIT_CELLS]
        runs = (("kit", "extracted", targets, kit_pex),
                ("kit", "schematic", targets, {}),
                ("ours", "schematic", list(schematic_cells or RELEASE), {}))
        for side, kind, names, netlists in runs:
            if kind not in kinds:
                continue
            out = OUT_DIR / f"{side}_{kind}_{corner}.lib"
            t0 = time.monotonic()
            data = characterize(names, corner, netlists=netlists, jobs=jobs, progress=progress,
                                cache_dir=cache / corner)
            write_liberty(data, corner, out)
            if progress:
                print(f"{out}: {time.monotonic() - t0:.0f} s", flush=True)
            paths[(side, kind, corner)] = out
    return paths


# ---------------------------------------------------------------- figures from the tables

@dataclass
class Figures:
    cell: str
    area: float                       # um2
    cap_data: float                   # fF, largest data-pin capacitance
    cap_ctrl: float                   # fF, select or enable pin
    data_delay: Dict[float, float]    # load pF -> ps, worse of rise and fall
    ctrl_delay: Dict[float, float]    # select arc, or three-state enable (worse edge)
    transition: Dict[float, float]    # data arc, worse edge, ps
    energy: Dict[float, float]        # data arc internal energy, mean of rise and fall, fJ
    leakage_nw: float


CTRL_PINS = ("S", "TE_B", "TE")


def _groups(cell: L.Group, related_pins, ttype):
    gs = [t for p in cell.groups("pin") if p.attr("direction") == "output" for t in p.groups("timing")
          if t.attr("related_pin") in related_pins
          and t.attr("timing_type", "combinational").startswith(ttype)]   # kit: ..._enable_rise
    plain = [t for t in gs if t.attr("when") is None]    # the default (worst-case) group, if any
    return plain or gs


def _worst(lib, groups, names, load):
    vals = [L.table(lib, g.one(n)).at(SLEW_NS, load) for g in groups for n in names if g.group(n)]
    if not vals:
        raise CompareError("no table for " + "/".join(names))
    return max(vals) * 1000.0          # ns -> ps


def _energy(lib, cell, data_pins, load):
    vals = []
    for p in cell.groups("pin"):
        if p.attr("direction") != "output":
            continue
        ips = [ip for ip in p.groups("internal_power") if ip.attr("related_pin") in data_pins]
        plain = [ip for ip in ips if ip.attr("when") is None] or ips
        for ip in plain:
            for kind in ("rise_power", "fall_power"):
                if ip.group(kind):
                    vals.append(L.table(lib, ip.one(kind)).at(SLEW_NS, load))
    if not vals:
        raise CompareError(f"{cell.name}: no internal power on the data arc")
    return sum(vals) / len(vals) * 1000.0       # pJ -> fJ


def figures(lib: L.Group, name: str) -> Figures:
    cell = lib.one("cell", name)
    ins = {p.name: float(p.attr("capacitance")) * 1000 for p in cell.groups("pin")
           if p.attr("direction") == "input"}
    ctrl = [p for p in ins if p in CTRL_PINS]
    data = [p for p in ins if p not in CTRL_PINS]
    if len(ctrl) != 1 or not data:
        raise CompareError(f"{name}: cannot tell data from control pins in {sorted(ins)}")
    dg = _groups(cell, data, "combinational")
    cg = _groups(cell, ctrl, "combinational") or _groups(cell, ctrl, "three_state_enable")
    return Figures(
        name, float(cell.attr("area")), max(ins[p] for p in data), ins[ctrl[0]],
        {l: _worst(lib, dg, ("cell_rise", "cell_fall"), l) for l in LOADS_PF},
        {l: _worst(lib, cg, ("cell_rise", "cell_fall"), l) for l in LOADS_PF},
        {l: _worst(lib, dg, ("rise_transition", "fall_transition"), l) for l in LOADS_PF},
        {l: _energy(lib, cell, data, l) for l in LOADS_PF},
        L.leakage_nw(lib, cell))


def collect(paths) -> Dict[Tuple[str, str], Dict[str, Figures]]:
    """(kind, corner) -> cell -> Figures, ours and the kit's together."""
    from ..cells import RELEASE
    out: Dict[Tuple[str, str], Dict[str, Figures]] = {}
    for (side, kind, corner), p in sorted(paths.items()):
        lib = L.parse_file(p)
        names = [g.name for g in lib.groups("cell")]
        out.setdefault((kind, corner), {}).update({n: figures(lib, n) for n in names})
    return out


# ---------------------------------------------------------------- report

def _fn(cell: str) -> str:
    return cell.split("_")[1]


def reference(cell: str) -> str:
    """The kit cell a ratio is taken against: same function and nearest drive (the muxes),
    or the kit's one tri-state inverter of this set (einvn_2) for every tri-state."""
    peers = PEERS[_fn(cell)]
    if _fn(cell) in ("mux2", "mux2i"):
        return peers[0] if cell.endswith("_1") else peers[1]
    return peers[0]


def headline(figs: Dict[str, Figures], function: str, load=HEADLINE_LOAD_PF) -> Tuple[str, str, float, float]:
    """Our fastest cell of `function` on its data arc at `load`, against its reference kit
    cell: (ours, kit, our delay ps, kit delay ps)."""
    ours = [f for n, f in figs.items() if n.startswith("sw_") and _fn(n) == function]
    best = min(ours, key=lambda f: f.data_delay[load])
    kit = figs[reference(best.cell)]
    return best.cell, kit.cell, best.data_delay[load], kit.data_delay[load]


def _row(f: Figures, ref: Optional[Figures]) -> str:
    def r(a, b):
        return f" ({a / b:.2f}x)" if ref is not None and b else ""
    cells = [f.cell, f"{f.area:.2f}{r(f.area, ref.area) if ref else ''}", f"{f.cap_data:.2f}", f"{f.cap_ctrl:.2f}"]
    cells += [" / ".join(f"{f.data_delay[l]:.0f}" for l in LOADS_PF) +
              (r(f.data_delay[HEADLINE_LOAD_PF], ref.data_delay[HEADLINE_LOAD_PF]) if ref else "")]
    cells += [" / ".join(f"{f.ctrl_delay[l]:.0f}" for l in LOADS_PF)]
    cells += [" / ".join(f"{f.transition[l]:.0f}" for l in LOADS_PF)]
    cells += [" / ".join(f"{f.energy[l]:.2f}" for l in LOADS_PF) +
              (r(f.energy[HEADLINE_LOAD_PF], ref.energy[HEADLINE_LOAD_PF]) if ref else "")]
    cells += [f"{f.leakage_nw:.3g}"]
    return "| " + " | ".join(cells) + " |"


def markdown(figs, seconds: Optional[float] = None) -> str:
    loads = " / ".join(f"{l * 1000:g}" for l in LOADS_PF)
    lines = ["# Release 1 beside the kit (our bench on both sides)", "",
             "Generated by `make compare` (`python -m sel_weave.reports.compare`); every number is our",
             "ngspice bench (sel_weave.characterize) on both sides, read from its tables at an input slew of",
             f"{SLEW_NS * 1000:g} ps. Loads {loads} fF (table points, no interpolation). Delays and transitions are the worse of rise and",
             "fall; the data arc is A0/A1 (mux) or A (tri-state), the control arc is S (mux) or the",
             "three-state enable (TE_B/TE). Energy is the internal energy per output transition of the data",
             "arc (mean of rise and fall; the load's own C*V^2 is not included). Ratios (in brackets),",
             f"at {HEADLINE_LOAD_PF * 1000:g} fF, are against sg13g2_mux2_1 (drive-1 muxes), sg13g2_mux2_2 (drives",
             "2 and 4) or sg13g2_einvn_2 (every tri-state; the kit has no active-high einv and no mux2i).",
             "Kit areas are the kit Liberty's. A pass-gate data arc (the tg muxes and mux2i) draws part of",
             "its switching charge through the data input, not the rails: that share is the input's larger",
             "capacitance (C data), booked as the driver's energy, so compare those energies with it in view.", ""]
    kinds = sorted({k for k, _ in figs}, key=lambda k: k != "extracted")
    corners = sorted({c for _, c in figs}, key=lambda c: c != "typ")
    if ("extracted", "typ") in figs:
        f = figs[("extracted", "typ")]
        lines += [f"## Headline (extracted, typ, {HEADLINE_LOAD_PF * 1000:g} fF, data arc)", ""]
        for fn in ("mux2", "einvn"):
            ours, kit, d, k = headline(f, fn)
            lines.append(f"- best {fn}: {ours} {d:.0f} ps against {kit} {k:.0f} ps ({d / k:.2f}x), "
                         f"area {f[ours].area:.2f} against {f[kit].area:.2f} um2, energy "
                         f"{f[ours].energy[HEADLINE_LOAD_PF]:.2f} against {f[kit].energy[HEADLINE_LOAD_PF]:.2f} fJ.")
        lines.append("")
    for kind in kinds:
        for corner in corners:
            if (kind, corner) not in figs:
                continue
            f = figs[(kind, corner)]
            lines += [f"## {kind.capitalize()} netlists, {corner}", "",
                      f"| cell | area um2 | C data fF | C ctrl fF | data delay ps ({loads} fF) | "
                      f"ctrl delay ps | transition ps | energy fJ | leakage nW |",
                      "|---|---|---|---|---|---|---|---|---|"]
            lines += [_row(f[k], None) for k in KIT_CELLS]
            for fn in ("mux2", "mux2i", "einvn", "einv"):
                lines += [_row(x, f[reference(n)]) for n, x in f.items() if n.startswith("sw_") and _fn(n) == fn]
            lines.append("")
    for kind in ("extracted", "schematic"):
        missing = [c for c in ("typ", "slow") if (kind, c) not in figs]
        if missing:
            lines += [f"Not in this report: {kind} netlists at {', '.join(missing)} (not characterized "
                      f"for it; see the README's known limits).", ""]
    if seconds is not None:
        lines += [f"Characterization for this report (what was not committed; cached jobs reused): "
                  f"{seconds:.0f} s on {nproc()} cores.", ""]
    lines += [f"![data delay at {HEADLINE_LOAD_PF * 1000:g} fF, extracted, typ](compare-release1.svg)", ""]
    return "\n".join(lines)


def svg(figs: Dict[str, Figures], title: str) -> str:
    """Horizontal bars: data-arc delay at the headline load per cell, kit cells first (grey)."""
    names = list(KIT_CELLS) + [n for n in figs if n.startswith("sw_")]
    vals = [figs[n].data_delay[HEADLINE_LOAD_PF] for n in names]
    w, bar, left, top = 640, 16, 140, 30
    scale = (w - left - 60) / max(vals)
    h = top + len(names) * (bar + 4) + 30
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="sans-serif" '
           f'font-size="11">', f'<text x="{left}" y="18" font-size="13">{title}</text>']
    for k, (n, v) in enumerate(zip(names, vals)):
        y = top + k * (bar + 4)
        colour = "#888888" if n in KIT_CELLS else "#2c6fbb"
        out += [f'<text x="{left - 6}" y="{y + 12}" text-anchor="end">{n}</text>',
                f'<rect x="{left}" y="{y}" width="{v * scale:.1f}" height="{bar}" fill="{colour}"/>',
                f'<text x="{left + v * scale + 4:.1f}" y="{y + 12}">{v:.0f} ps</text>']
    out.append("</svg>")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    from ..fileio import write_atomic
    from ..characterize import default_jobs
    ap = argparse.ArgumentParser(prog="python -m sel_weave.reports.compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=None, help=f"ngspice workers (default {default_jobs()})")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"], choices=["typ", "slow"])
    ap.add_argument("--out", default=str(REPO / "docs" / "compare-release1.md"))
    ap.add_argument("--kinds", nargs="+", default=["extracted", "schematic"], choices=["extracted", "schematic"],
                    help="netlist kinds to compare (default both)")
    ap.add_argument("--schematic-cells", nargs="+", default=None, metavar="CELL",
                    help="our cells to characterize on schematic netlists (default: every release cell)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        from ..cells import RELEASE
        unknown = [c for c in a.schematic_cells or () if c not in RELEASE]
        if unknown:
            raise CompareError(f"not release cells: {', '.join(unknown)}")
        paths = characterize_sources(a.corners, a.jobs or default_jobs(), schematic_cells=a.schematic_cells,
                                     kinds=tuple(a.kinds))
        sec = time.monotonic() - t0
        figs = collect(paths)
    except SelWeaveError as e:
        print(f"error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    write_atomic(out, markdown(figs, sec))
    key = ("extracted", "typ") if ("extracted", "typ") in figs else next(iter(figs))
    write_atomic(out.with_suffix(".svg"), svg(figs[key], f"data-arc delay at {HEADLINE_LOAD_PF * 1000:g} fF, {key[0]}, {key[1]} "
                                                          f"(our bench; grey: kit)"))
    print(f"wrote {out} and {out.with_suffix('.svg')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
