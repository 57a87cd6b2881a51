"""Energy a disabling edge causes after the Liberty's window ends: a measurement, not a test.

    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk python docs/experiments/disable-energy-tail.py

sw_einv_cm_4 (Z = !A while TE = 1) on its Magic extraction, typ (mos_tt, 1.2 V, 25 C): TE falls
with A held at VDD, Z loaded by 1 fF and nothing else (no pull: the output keeps its level). The
edge pushes floating internal nodes past the rails; they relax by sub-threshold conduction for
microseconds. Plain ngspice decks, one process each, two at a time: the edge, 10.2 us, at the
typ Liberty's TE fall_power slews 0, 2 and 6 (the ramp: slew * slew_derate_from_library / (upper -
lower slew threshold), all read from the file); and one reference without the edge (TE at 0 from
the start; Z and the series-stack nodes set by .ic to their levels before the edge), the
disabled state's own leakage and drift. Tolerances reltol 1e-5, abstol 1e-15, chgtol 1e-20,
trtol 1, largest step 0.1 ns: with ngspice's defaults the tail comes out some 45 % high.
Printed, a markdown table per slew: the rail-mean energy 0.5 * VDD * (Q_VDD + Q_VSS - |Q_out|) of
the edge run from the edge's start until its ramp ends + the window the Liberty states (10 ns),
+ 100 ns and + 1 us; the edge run less the reference over 10 us from the edge's start; the
Liberty's TE fall_power when "A" at that slew. Decks, waveforms and logs are kept in
build/experiments/disable-energy-tail.
"""
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from sel_weave.views import libread as L          # noqa: E402
from sel_weave.verify import resim                 # noqa: E402

CELL, PIN, OUT, SIDE = "sw_einv_cm_4", "TE", "Z", {"A": 1}
LIB = REPO / "libs/sel_weave_typ_1p20V_25C.lib"
WORK = REPO / "build/experiments/disable-energy-tail"
IDX = (0, 2, 6)
T0, TLONG, TMAX, LOAD = 0.2e-9, 10.2e-6, 0.1e-9, 1e-15
TIGHT = "option reltol=1e-5 abstol=1e-15 chgtol=1e-20 trtol=1"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"   # as resim


def stack_nodes(netlist, ports):
    """Internal nets that are a source or drain of transistors of one type only and no gate:
    the nodes inside the series stacks. Before the edge (TE = 1) the enable transistors are on
    and tie the PMOS stack nodes to VDD and the NMOS ones to VSS. -> {net: 'p' | 'n'}"""
    kinds, gates, inside = {}, set(), False
    for w in (ln.split() for ln in Path(netlist).read_text().replace("\n+", " ").splitlines()):
        if w and w[0].lower() == ".subckt":
            inside = w[1].lower() == CELL
        elif w and w[0].lower().startswith(".ends"):
            inside = False
        elif inside and w and w[0][0] in "xXmM":
            model = [x for x in w[1:] if "=" not in x][-1].lower()
            gates.add(w[2])
            for n in (w[1], w[3]):
                kinds.setdefault(n, set()).add("p" if "pmos" in model else "n")
    return {n: k.pop() for n, k in kinds.items() if n not in ports and n not in gates and len(k) == 1}


def deck(name, cell, sem, te, ic=""):
    v = sem.vdd
    held = [f"V{p} {p.lower()} 0 {v * b:g}" for p, b in SIDE.items()]
    return "\n".join([
        f"* {name}: {cell.name} {PIN} fall, {SIDE}, {OUT} {LOAD:g} F no pull",
        f".lib {KIT}/models/cornerMOSlv.lib {sem.section}", f".include {cell.netlist}",
        f".temp {sem.temp:g}", resim.ITERATIONS, f"VDD vdd 0 {v:g}", "VSS vss 0 0", *held,
        f"V{PIN} {PIN.lower()} 0 {te}", f"VO {OUT.lower()} zl 0", f"CL zl 0 {LOAD:g}",
        "XDUT " + " ".join(p.lower() for p in cell.ports) + f" {cell.name}", ic,
        ".control", f"pre_osdi {KIT}/osdi/psp103.osdi", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=12", TIGHT, f"tran 1e-12 {TLONG:.6e} 0 {TMAX:.6e}",
        f"wrdata {name}.txt i(vdd) i(vss) i(vo)", "quit", ".endc", ".end", ""])


def run_all(decks):
    """Each deck in its own ngspice process, two at a time."""
    procs = []
    for name, text in decks.items():
        (WORK / f"{name}.sp").write_text(text)
        procs.append(subprocess.Popen(["ngspice", "-b", "-n", f"{name}.sp"], cwd=WORK,
                                      stdout=open(WORK / f"{name}.log", "w"), stderr=subprocess.STDOUT))
        if len(procs) >= 2:
            procs.pop(0).wait()
    for p in procs:
        p.wait()
    for name in decks:
        if not (WORK / f"{name}.txt").exists():
            sys.exit(f"ngspice wrote no waveform for {name}: see {WORK / name}.log")


def charges(name):
    """t, and the charges drawn from VDD, returned into VSS and out of the output, from 0."""
    d = np.loadtxt(WORK / f"{name}.txt", skiprows=1)
    t = d[:, 0]
    cum = lambda y: np.concatenate([[0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    return t, cum(-d[:, 1]), cum(d[:, 2]), cum(d[:, 3])


def energy(w, vdd, a, b):
    """Rail-mean energy over [a, b]: 0.5 * VDD * (Q_VDD + Q_VSS - |Q_out|)."""
    t, *qs = w
    qd, qv, qo = (float(np.interp(b, t, q) - np.interp(a, t, q)) for q in qs)
    return 0.5 * vdd * (qd + qv - abs(qo))


def main():
    start = time.time()
    WORK.mkdir(parents=True, exist_ok=True)
    cell = resim.extracted_cells([CELL], WORK, 1)[CELL]
    sem = resim.semantics(LIB)
    lib = L.parse_file(LIB)
    te = lib.one("cell", CELL).one("pin", PIN)
    grp = [g for g in te.groups("internal_power") if g.attr("when") == "A"][0]
    tab = L.table(lib, grp.one("fall_power"))
    window, stated = sem.disable_window, "stated in the Liberty"
    if math.isnan(window):            # a file characterized before the window was stated
        from sel_weave.characterize.bench import DISABLE_ENERGY_AFTER
        window, stated = DISABLE_ENERGY_AFTER, "not stated in this Liberty; the bench's DISABLE_ENERGY_AFTER"
    v = sem.vdd
    z0 = cell.value({**SIDE, PIN: 1}, OUT)          # the output's level before the edge
    nodes = stack_nodes(cell.netlist, cell.ports)
    ic = ".ic " + " ".join([f"v({OUT.lower()})={v * z0:g}"] +
                           [f"v(xdut.{n})={v if k == 'p' else 0:g}" for n, k in sorted(nodes.items())])
    slews = {i: tab.index_1[i] * sem.time for i in IDX}
    ramps = {i: sem.ramp(s, False) for i, s in slews.items()}
    decks = {"ref": deck("ref", cell, sem, 0, ic)}
    for i in IDX:
        decks[f"edge{i}"] = deck(f"edge{i}", cell, sem, f"pwl(0 {v:g} {T0:.6e} {v:g} {T0 + ramps[i]:.6e} 0)")
    run_all(decks)
    ref = charges("ref")
    print(f"# {CELL}: {PIN} falls, A = {v:g} V, {OUT} {LOAD * 1e15:g} fF no pull, {sem.section} "
          f"{v:g} V {sem.temp:g} C (energies in fJ)\n")
    print(f"Window: ramp end + {window * 1e9:g} ns ({stated}). Reference (no edge, .ic {OUT}={v * z0:g} V, "
          f"{len(nodes)} stack nodes at their rails): {energy(ref, v, T0, T0 + 10e-6) * 1e15:.4f} fJ over 10 us.\n")
    print(f"| slew [ns] | ramp [ns] | to ramp end + {window * 1e9:g} ns | + 100 ns | + 1 us "
          f"| edge - reference, 10 us | Liberty fall_power when A | window / 10 us |")
    print("|---|---|---|---|---|---|---|---|")
    for i in IDX:
        w, end = charges(f"edge{i}"), T0 + ramps[i]
        e = [energy(w, v, T0, end + x) for x in (window, 100e-9, 1e-6)]
        tail = energy(w, v, T0, T0 + 10e-6) - energy(ref, v, T0, T0 + 10e-6)
        lib_e = tab.at(tab.index_1[i], tab.index_2[0]) * sem.energy
        print(f"| {slews[i] * 1e9:.4g} | {ramps[i] * 1e9:.4g} | " + " | ".join(f"{x * 1e15:.4f}" for x in e)
              + f" | {tail * 1e15:.4f} | {lib_e * 1e15:.4f} | {e[0] / tail:.0%} |")
    print(f"\nWall time {time.time() - start:.0f} s; decks, waveforms and logs in {WORK.relative_to(REPO)}.")


if __name__ == "__main__":
    main()
