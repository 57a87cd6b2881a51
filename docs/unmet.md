# Figures not yet met

The ONE list of what sel-weave does not yet meet. `.ci/run` prints it whole at the end of every
run. Nothing else is skipped: no test is skipped or marked to fail, and a missing tool fails. No
release is tagged or claimed while this table holds a row (`tests/test_unmet.py` checks every
`v*` tag). A row leaves this table in the commit that meets its figure.

"Measured now" gives the figure and where it was measured.

| what | target | measured now | why not met | needed by |
|---|---|---|---|---|
| Characterization cost per cell and corner | at least 2x less ngspice CPU per cell and corner than the characterizer of 68a5e70, with no Liberty value moving by more than 0.1 % | the CPU is met, the 0.1 % is not: from 32a6528 the arcs' time points come from ngspice's truncation-error control, 758 and 857 ngspice CPU-s for 24 cells at typ and slow (from 2835 and 2650: 3.7x and 3.1x); values moved by up to 7.1 % (a typ transition at 1 fF and the slowest input, toward a reference run with 4x finer steps, from 7.7 % off it to 0.04 %), delays by up to 0.24 %, energies 1.1 % (`docs/characterization-time.md`). Of the changes that keep the time points as they were, those that keep every value within 0.1 % save at most about 1.05x (the last window of each transient ending at a 1 nA settle criterion) | the 0.1 % judges a change against the values before it, not against a finer simulation: the committed values before 32a6528 were themselves up to 7.7 % off the reference where a few 10 ps print steps spanned an edge | a criterion against a reference run (every entry within a stated fraction of a run with 4x finer steps), decided as the project's own; until then the row stays |
| bootstrap-strap fault | the bootstrap node's strap removed on 2 bst cells, caught by kit LVS, original clean | not run: the registry entry waits (`FaultWaiting`) | no bulk-bootstrapped (bst) cell is built yet | Release 2, issue 17 |
| PDP at or below the nearest kit cell | every cell <= its kit cell's PDP at 10 and 40 fF (extracted, tt) | sw_mux2_cm_1 1.01x of mux2_1 at 40 fF; sw_mux2_cm_4 and sw_mux2i_cm_2/4 1.14-1.51x of mux2_2; tg tri-states 1.5-2.7x of einvn_2 (issue 14's bench) | one device width per row, from the frame | issue 14 |
| Input pin capacitance at or below the kit cell's | S <= 5.05 fF (mux2_1), A0/A1 of mux2i <= 2.8 fF | S 6.49 fF; A0/A1 of sw_mux2i_tg_1 5.4-5.8 fF (issue 14) | one device width per row | issue 14 |
| Liberty corners | the kit's six (typ 1.20/1.50 V, slow 1.08/1.35 V, fast 1.32/1.65 V) | two: typ_1p20V_25C, slow_1p08V_125C | not characterized yet; so the block has no hold sign-off at a fast corner | issue 15 |
| CI wall time on 2 cores within the CI limit | at most 60 min (3600 s) on a clean clone, `taskset -c 0,1` (the project's CI limit), and at most 30 min with both Liberty files regenerated whole (the characterization-cost goal) | neither is met on the machine of ab227a6: 6740 s (112.3 min) at fa6f1d9, 1086 passed (pytest 6687 s; the sign-off 2915 s, its per-cell stages 2583 s, the routed block 328 s), clean clone, empty HOME, nothing else running on the machine (its 8-core CI 2636 s); 7289 s (121.5 min) at ab227a6 (docs only since 93c1279), 1019 passed (pytest 7221 s; the whole regeneration 1174 s typ + 1201 s slow, 4637 ngspice CPU-s; the sign-off 3127 s, its per-cell stages 2779 s, the routed block 344 s), clean clone, empty HOME, nothing else running on the machine (an Intel Xeon at 2.0 GHz; its 8-core CI of the same commit 2863 s); the 60 min is met and the 30 min is not on the machine of 93c1279: 1996 s (33.3 min, 196 s past the 30) at 93c1279, 1019 passed (pytest 1965 s; the whole regeneration 314 s typ + 300 s slow, 1206 ngspice CPU-s; the sign-off 815 s, its per-cell stages 721 s), clean clone, empty HOME, nothing else running on the machine; on the machine of the runs before it: 2846 s at adccc38 (982 passed; the sign-off's per-cell stages 1117 s, the other six cores busy for its first minutes), 2143 s at 43c6b7a with the re-simulation's 5-point sample; before 32a6528: 3757 s at ce1c455, 3284 s at 8315cae | the same simulations take 3.8x the ngspice CPU on the machine of ab227a6 (the regeneration 4637 s against 1206 s), and no term of the CI is sized for such a machine; on either machine, the sign-off's per-cell stages (2779 s of wall at ab227a6, 721 s at 93c1279, mostly the independent re-simulation of every cell at every slew and every load of each table, 14 points of a 7x7 table; 1117 s at adccc38 and 662 s at 43c6b7a with 5 points, on the machine before) and the fixed rest (about 660 s: the fault suite, the routed block, the test modules) | a cheaper independent bench, CI on more cores, or the regeneration as a job array outside CI with CI regenerating changed cells and a sample (README) |
| CI wall time on 2 cores | under 15 min (900 s) on a clean clone, `taskset -c 0,1`, at today's 24 cells (the project's 2-core CI target) | 6740 s (112.3 min) at fa6f1d9 on a slower machine (clean clone, empty HOME, 1086 passed; the sign-off 2915 s); 7289 s (121.5 min) at ab227a6 on the same machine (clean clone, empty HOME, 1019 passed; the whole regeneration 2375 s, the sign-off 3127 s, the rest 1787 s; the regeneration's ngspice CPU 3.8x that of the run below); 1996 s (33.3 min) at 93c1279 (clean clone, empty HOME, 1019 passed): the whole regeneration 614 s, the sign-off 815 s (its per-cell stages 721 s, the routed block 93 s), the rest 567 s; on the machine of the runs before it: 2846 s at adccc38 (982 passed), 2143 s at 43c6b7a (the 5-point sample), 3757 s at ce1c455 and 3284 s at 8315cae before 32a6528; before the regeneration was in CI, 1049 s at 68a5e70 (634 passed) | the whole regeneration of both files and the re-simulation of every cell's entries in both files at every slew and every load of each table (so that a row or a column misplaced, or a table read across, fails) are each larger than the target's share | a cheaper independent bench, or CI on more cores |
| CI wall time on 2 cores at 80 cells | under 40 min (the 2-core CI target at 80 cells: a per-cell cost that keeps them there) | projected 19,320 s (322 min) at 80 cells and two corners from the 2-core CI at ab227a6 on the slower machine of that run (the regeneration 2375 s x 80/24 = 7917 s, the sign-off's per-cell stages 2779 s x 80/24 = 9263 s, the rest 2135 s; about 215 s of 2-core wall a cell, the 60 minutes passed at about 7 cells and so at today's 24); projected 5,110 s (85 min) at 80 cells and two corners from the 2-core CI at 93c1279: the regeneration 614 s x 80/24 = 2047 s, the sign-off's per-cell stages 721 s x 80/24 = 2402 s, the rest 661 s; the 60 minutes are passed at about 52 cells; on the machine of the runs before it, 7,530 s and about 33 cells from the run at adccc38; more corners multiply the first two terms; the routed block's growth not counted | the whole regeneration and the sign-off's per-cell stages grow with cells x corners, about 56 s of 2-core wall a cell at two corners at 93c1279 (the regeneration 26 s, the per-cell stages 30 s; 84 s at adccc38 and 59 s at 43c6b7a on the machine before, the latter before the re-simulation read every slew and load) | the regeneration as a job array outside CI with CI regenerating changed cells and a sample (README), and the rows above |
| Disable energy: the whole energy of the disabling edge | the Liberty's `internal_power` on an enable pin's disabling edge holds the energy that edge causes, its tail included, and is never below zero | counted until 10 ns after the input ramp (the window the header states; both benches): on sw_einv_cm_4 TE fall with A high at typ, 1.05 of 1.35 fJ, 0.40 of 0.67 fJ and 6.21 of 6.46 fJ at 0.0186, 0.174 and 2.5 ns of slew against a 10 us run less a run without the edge (`docs/experiments/disable-energy-tail.py` run at be933b2, that cell and corner only); sw_einvn_cm_4's entries down to -0.95 fJ (typ) and -0.58 fJ (slow), not studied | the edge pushes internal nodes past the rails and they relax by sub-threshold conduction for microseconds (the rail current falls about as 1/t); runs that long, with the tolerances they need (reltol 1e-5, chgtol 1e-20), cost about 10 s of ngspice a point in each bench | an edge-minus-reference bench in the characterizer and the re-simulation, or a stated cost for it |
