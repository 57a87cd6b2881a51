# Characterization time

What characterizing the library costs, where that time goes, and what was tried to cut it.
The table under "Measured" is written by `make bench-char` (`sel_weave/reports/bench_char.py`).

## Time points by truncation-error control (32a6528)

From 32a6528 an arc's and a three-state enable's transients take their time points by ngspice's
truncation-error control (`option chgtol=1e-18 trtol=0.25`, `tran <print step> <stop> 0 50p`)
and read their threshold crossings on a monotone (Fritsch-Butland) cubic through the accepted
points (`sel_weave/characterize/bench.py`: `arc_tran`, `crossing`). ngspice's default chgtol
(1e-14 C) is larger than most node charges of these cells, so with it the step control never cut
a step, and only a largest step as small as the print step held the edges: 70-83 % of the time
points came after the output had settled (below). The disable transients, the input-pin and
output-pin benches keep ngspice's defaults and the print step as largest step.

Both Liberty files were regenerated with it (all 24 cells, `python -m sel_weave.characterize
--extracted --jobs 6`, this machine, 6 workers on 6 otherwise idle cores, 2026-12-18): typ 131 s
wall, 758 ngspice CPU-s; slow 147 s, 857 CPU-s. The characterizer before it: typ 2835, slow
2650 ngspice CPU-s (8 workers, "Measured" below): 3.7x and 3.1x fewer. Per cell at typ (ngspice
CPU-s of all its jobs): sw_mux2_cm_1 43, sw_mux2i_cm_4 77, sw_einvn_cm_1 9.

Largest move of a committed entry, per entry type, from the files before 32a6528 (relative; time
entries near zero against 0.1 ps, energies against 0.001 pJ; capacitances, leakage and the
input pins' passive energies do not move, their benches are unchanged):

| entry type | typ | slow | where (typ) |
|---|---|---|---|
| combinational cell_rise / cell_fall | 0.20 / 0.24 % | 0.16 / 0.14 % | |
| combinational rise_transition / fall_transition | 7.13 / 6.26 % | 3.38 / 2.19 % | sw_mux2i_cm_2 S->Y [A0&!A1], slowest input, 1 fF: 22.48 -> 20.88 ps (rise) |
| internal_power rise / fall | 1.08 / 0.91 % | 0.54 / 0.47 % | sw_mux2i_tg_1 A1 [!A0&S] |
| three_state_enable cell_rise / cell_fall | 1.46 / 0.64 % | 0.92 / 0.12 % | |
| three_state_enable rise / fall_transition | 1.35 / 1.78 % | 0.63 / 0.78 % | |
| three_state_disable delays | 0.58 % | 3.65 % (1.11 -> 1.15 ps) | crossing now on the cubic |
| max_capacitance | 0.004 % | 0.005 % | |

The largest transition move is toward the truth: at that sw_mux2i_cm_2 typ S->Y rise the reference
run below gives 20.94 ps; the committed value is now 20.88 ps, before 32a6528 it was 22.48 ps
(+7.4 %): three or four 10 ps print steps spanned a 21 ps edge, read by straight lines.

Against the reference, on one cell of each function and style at both corners
(`docs/experiments/time-points-against-reference.py`, which runs every arc job of the listed
cells three ways with the characterizer's own bench):

Run at 43c6b7a (the characterizer of 32a6528), 2026-12-18, 6 workers on cores 2-7 while the
2-core CI ran on cores 0-1: 8 cells x 2 corners, 72 arc jobs each way, 995 s wall on 6 workers.

| way | ngspice CPU-s | quantity | largest deviation from the reference | where |
|---|---|---|---|---|
| committed | 428 | delay | 1.00 % | sw_einvn_cm_1 slow TE_B->Z[!A] ('disable', 6.408000000000001e-10): -5.2515e-12 against -5.1996e-12 |
| committed | 428 | transition | 0.47 % | sw_mux2i_tg_4 slow A0->Y[A1&!S] ('rise', (6.408000000000001e-10, 3.9e-14)): 1.6753e-10 against 1.6674e-10 |
| committed | 428 | energy | 0.78 % | sw_mux2i_tg_4 typ A0->Y[!A1&!S] ('rise', (6.408000000000001e-10, 1.08e-13)): 8.7952e-15 against 8.727e-15 |
| print step | 1140 | delay | 1.60 % | sw_einvn_tg_2 typ TE_B->Z[!A] ('enable', (1.2629999999999999e-09, 1e-15)): -5.9089e-13 against -5.8161e-13 |
| print step | 1140 | transition | 7.39 % | sw_mux2i_cm_2 typ S->Y[A0&!A1] ('rise', (2.5074000000000003e-09, 1e-15)): 2.2483e-11 against 2.0937e-11 |
| print step | 1140 | energy | 0.38 % | sw_einv_cm_4 typ A->Z[TE] ('fall', (1.86e-11, 3e-13)): 7.8276e-15 against 7.798e-15 |
| reference | 4130 | | | |

Deviation is |value - reference| / max(|reference|, floor), floors 0.2 ps, 1 fs of transition,
0.05 fJ. The committed bench's largest delay deviation is a disable delay near zero (print step,
now read on the cubic), 0.05 ps. The print-step bench's 7.4 % is the sw_mux2i_cm_2 point above.
The committed bench is at least as close to the reference as the print-step bench in delays
and transitions; its energies are up to 0.78 % off it (the print-step bench 0.38 %), the price of
its coarser time points on the flat parts. Arc jobs only: the other jobs' benches are unchanged.
A first run of the same comparison on three cells (sw_mux2_cm_1, sw_einvn_cm_1, sw_mux2i_tg_4, both
corners, arc jobs, 6 workers: the figures in `bench.py`'s comment) chose trtol 0.25 and a 50 ps
largest step over trtol 0.5 / 1 and 100 ps: delays within 0.15 %, transitions 0.48 %, energies
0.78 %, 133 against 427 ngspice CPU-s (3.2x); trtol 1 with 100 ps was 4.5x cheaper but 2.1 % off on
transitions and 2.5 % on energies.

## Where the time goes

A combinational arc is one ngspice process with 49 transients (7 input slews x 7 loads). Each
transient makes a full cycle: the input switches, the cell gets a window to settle, the input
switches back, another window. A window is the input ramp + 1.5 ns + 60 ns/pF x load (sized
so that a drive-1 output at the slow corner is within 1 % of VDD at its end), and ngspice's
largest step is the print step, 2 ps + 40 ps/pF x load + 0.3 % of the ramp, at most 10 ps.
Measured on sw_mux2_cm_1 typ A0->X (alone on the machine): 109,734 time points in 20.6 s,
0.19 ms each, and the points of a window keep coming at the print step after the output has
settled. Arcs are most of a cell's cost, its input pins (capacitance, passive energy) the rest.

## Stopping transients when the cell has settled: measured, not adopted

The characterizer's values must not move by more than 0.1 % for a change that only saves
time. Every variant below was run on the same extracted netlists as the committed Liberty,
job by job, against the committed characterizer; the value changes are exact (the
simulations are deterministic), the CPU ratios are ngspice CPU seconds measured with up to
eight such runs at once on the 8-core machine (about 15 % between repeats).

| variant | jobs | CPU, before / after | largest change: delay, transition, energy |
|---|---|---|---|
| control: the whole schedule 10 ps later | sw_mux2_cm_1 typ S->X | - | 0.000 %, 0.000 %, 0.001 % |
| last window ends when settled (output within 0.1 % of VDD of its DC level, every source current within 1 nA of its DC value), energy after the stop at the settled state's static power (`experiments/settled-stop-last-window.patch`) | sw_mux2_cm_1 typ S->X; sw_mux2_cm_4 slow A0->X; sw_mux2i_tg_1 typ, all jobs; sw_einvn_cm_2 slow, all jobs | 0.95x; 1.02x; 1.09x; 1.05x | 0, 0, 0.082 % (sw_mux2_cm_4 slow fall energy) |
| the same with 10 nA | the same | 1.11x; 1.38x; 1.23x; 1.26x | 0, 0, 0.16 % on arc energies, 5.2 % on the disable energy of sw_einvn_cm_2 slow |
| the first window too ends when settled (10 nA): ngspice `stop`, the input's PWL altered, `resume` | sw_mux2_cm_1 typ S->X | 1.52x | 0.008 %, 0.28 %, 0.15 % |
| first window 1.5 ns + 30 ns/pF x load (half), last window ends when settled (1 nA), energies extended to the nominal windows at static power | sw_mux2_cm_1 typ S->X; sw_mux2_cm_4 slow A0->X; sw_mux2_cm_1 slow A0->X | 1.54x; 1.38x; 1.34x | 0.06 %, 0.015 %, 0.21-0.40 % |
| the same with 15 ns/pF | sw_mux2_cm_4 slow; sw_mux2_cm_1 slow | 1.62x; 1.58x | 1.1 %, 0.03 %, 13 % (the drive-1 output had not settled) |
| each edge its own transient, from the DC state before it | sw_mux2_cm_1 typ S->X; sw_mux2_cm_4 slow A0->X | 1.21x; 1.34x | 2.2 %, 5.7 %, 2.1 % |
| largest step not capped at 10 ps (2 ps + 40 ps/pF + 0.3 % of the ramp) | sw_mux2_cm_1 typ S->X; sw_mux2_cm_4 slow A0->X | 1.33x; 1.30x | 0.016 %, 0.50 %, 0.67 % |
| the same with 80 ps/pF | the same | 1.71x; 1.59x | 0.12 %, 0.65 %, 1.0 % |

What the numbers say:

- **The energies are defined over the nominal windows.** An edge's internal energy is the
  rail-mean energy of its window, which holds the cell's static power for the whole window
  (1-2 nW at the slow corner, up to 0.08 fJ over the 40 ns of a 300 fF point: under 1 % of
  the entry) and the slow relaxation of internal nodes that hold charge (a few nA into VSS
  for tens of ns after sw_mux2_cm_1's output has settled). Ending a window earlier and adding
  the static power for the rest leaves out that part of the relaxation: 0.08 % at a 1 nA
  criterion, 0.16 % at 10 nA, 5 % on a disable energy of a few fJ. A criterion tight enough
  for 0.1 % (1 nA) ends almost no window before its nominal end, since the relaxation stays
  above 1 nA for tens of ns: about 1.05x.
- **The first window sets the second edge's start.** Where the cell's internal nodes are at
  the end of the first window moves the second edge's delay and transition (0.06 % at half
  the window, 2-6 % when the second edge starts from the DC state instead), and ngspice's
  `resume` after a `stop` does not continue the time grid as an uninterrupted run would
  (0.28 % on a transition 1.3 ns after the change), so only the last window can end early.
- **The time points are the precision.** A coarser step moves transitions by 0.2-0.65 %: the
  10 ps cap is what keeps them within 0.1 % of the committed values.
- ngspice's `stop when` is not a safe place to stand either: a `stop` whose `time >`
  condition is set while an earlier transient of the same deck is paused past that time is
  refused as "in the past" when the condition comes first, and once (sw_mux2_tg_4 typ S->X,
  1.263 ns, 180 fF, 1 of 49 points) a transient paused at its first time point with no
  condition met.

Until 32a6528 (the section above, which changes where the time points fall rather than the
windows): no change found here saves 2x without moving a Liberty value by more than 0.1 %, and the
characterizer stayed as it was: the committed files are byte-identical to a regeneration,
which CI now runs whole (tests/test_liberty.py). Cutting the time further needs a definition
of the internal energy that does not depend on the window length (the static power left out,
the relaxation integrated to a stated settling), which moves the energies by up to the
amounts above once; that is a change of what the Liberty says, to be decided as such.
`docs/unmet.md` holds the row.

## On 2 cores (the 2-core CI's regeneration)

`make bench-char` measured the library on 8 cores only (below). The 2-core figures are CI's
own whole regeneration at c738ff3 (`taskset -c 0,1`, 2 workers, tests/test_liberty.py, written
to build/test_liberty/timing-<corner>.txt): typ 1687 s wall, 3300 ngspice CPU-s; slow 1861 s,
3640 CPU-s. Scaled by cells and corners as below (x10), 80 cells x 6 corners would take about
35,500 s (591 min) on 2 cores and 69,400 ngspice CPU-s. An ngspice run's CPU seconds depend on what
shares the machine with it: one sw_mux2_cm_1 typ arc took 20.6 CPU-s alone and 32-35 beside
seven others; the typ library took 2685 CPU-s as one-cell processes four at a time, 2835 with
8 workers on 8 cores, 3300 with 2 workers pinned to 2 cores.
The same characterizer in the 2-core CI at a1a2664 (the other 6 cores running a test module and
a short re-simulation): typ 1053 s wall, 2067 ngspice CPU-s; slow 1072 s, 2104 CPU-s -- 0.6x
the wall and CPU of c738ff3, with no change to the characterizer: the spread between two runs
of the same work on this machine. Scaled the same way: about 21,250 s (354 min) on 2 cores for
80 cells x 6 corners.

## Measured (make bench-char)

Measured at 0ee30b1 (the characterizer of 68a5e70, unchanged), 2026-12-17, on the 8-core machine with nothing else running.

Machine: 8 cores. Per cell and corner: one process (`python -m sel_weave.characterize --extracted --jobs 1 CELL`: build, Magic extraction and every ngspice run of the cell), 4 at a time; CPU seconds of the process and its children, wall seconds of the process. Library: every cell at one corner with `--jobs N` on N cores.

| cell | typ CPU-s now | slow CPU-s now |
|---|---|---|
| sw_mux2_cm_1 | 152.5 | 154.4 |
| sw_mux2_cm_2 | 174.8 | 179.5 |
| sw_mux2_cm_4 | 221.9 | 223.3 |
| sw_mux2_tg_1 | 151.4 | 157.5 |
| sw_mux2_tg_2 | 167.6 | 179.6 |
| sw_mux2_tg_4 | 213.8 | 222.4 |
| sw_mux2i_cm_1 | 128.4 | 133.9 |
| sw_mux2i_cm_2 | 197.5 | 201.8 |
| sw_mux2i_cm_4 | 246.4 | 242.9 |
| sw_mux2i_tg_1 | 105.4 | 107.7 |
| sw_mux2i_tg_2 | 123.7 | 122.1 |
| sw_mux2i_tg_4 | 169.6 | 163.0 |
| sw_einvn_cm_1 | 34.9 | 30.9 |
| sw_einvn_cm_2 | 45.1 | 46.1 |
| sw_einvn_cm_4 | 78.5 | 75.3 |
| sw_einvn_tg_1 | 31.4 | 30.6 |
| sw_einvn_tg_2 | 46.6 | 45.6 |
| sw_einvn_tg_4 | 78.5 | 75.0 |
| sw_einv_cm_1 | 30.7 | 31.2 |
| sw_einv_cm_2 | 47.0 | 45.6 |
| sw_einv_cm_4 | 78.7 | 75.2 |
| sw_einv_tg_1 | 36.1 | 30.6 |
| sw_einv_tg_2 | 46.6 | 46.0 |
| sw_einv_tg_4 | 77.5 | 73.7 |
| **all 24** | 2685 | 2694 |

| side | corner | CPU-s per cell and corner (mean) | wall per cell, one process (mean s) |
|---|---|---|---|
| now | typ | 111.9 | 111.5 |
| now | slow | 112.2 | 111.7 |

Library, every cell at one corner:

| side | corner | cores | wall (s) | CPU-s | efficiency (CPU / wall x cores) |
|---|---|---|---|---|---|
| now | typ | 8 | 373 | 2835 | 0.95 |
| now | slow | 8 | 355 | 2650 | 0.93 |

Projection for 80 cells x 6 corners: the library runs above scaled by cells and corners (x10.0; every corner costing what the measured ones cost on average, jobs per cell as in the measured list):

| side | cores | CPU-s | wall (min) |
|---|---|---|---|
| now | 8 | 54849 | 121 |
