# Figures not yet met

The ONE list of what sel-weave does not yet meet. `.ci/run` prints it whole at the end of every
run. Nothing else is skipped: no test is skipped or marked to fail, and a missing tool fails. No
release is tagged or claimed while this table holds a row (`tests/test_unmet.py` checks every
`v*` tag). A row leaves this table in the commit that meets its figure.

"Measured now" gives the figure and where it was measured.

| what | target | measured now | why not met | needed by |
|---|---|---|---|---|
| Characterization cost per cell and corner | at least 2x less ngspice CPU per cell and corner than the characterizer of 68a5e70, with no Liberty value moving by more than 0.1 % | 1.0x: the characterizer is unchanged. Of the changes measured (`docs/characterization-time.md`, job by job against the committed values), those that keep every value within 0.1 % save at most about 1.05x (the last window of each transient ending at a 1 nA settle criterion); those that save 1.3-1.7x move energies by 0.16-1 % (a disable energy by 5 %) or transitions by 0.28-0.65 % | internal energies are defined over fixed windows that hold static power and the slow relaxation of charge-holding internal nodes, so a shorter window moves them; the first window's length sets the second edge's start state; the 10 ps step is what holds transitions within 0.1 %; ngspice's `resume` does not continue the time grid as an uninterrupted run | a definition of the internal energy that does not depend on the window length (a change of the Liberty's values, decided as such), then the last-window stop (`docs/experiments/settled-stop-last-window.patch`) at a looser criterion |
| bootstrap-strap fault | the bootstrap node's strap removed on 2 bst cells, caught by kit LVS, original clean | not run: the registry entry waits (`FaultWaiting`) | no bulk-bootstrapped (bst) cell is built yet | Release 2, issue 17 |
| PDP at or below the nearest kit cell | every cell <= its kit cell's PDP at 10 and 40 fF (extracted, tt) | sw_mux2_cm_1 1.01x of mux2_1 at 40 fF; sw_mux2_cm_4 and sw_mux2i_cm_2/4 1.14-1.51x of mux2_2; tg tri-states 1.5-2.7x of einvn_2 (issue 14's bench) | one device width per row, from the frame | issue 14 |
| Input pin capacitance at or below the kit cell's | S <= 5.05 fF (mux2_1), A0/A1 of mux2i <= 2.8 fF | S 6.49 fF; A0/A1 of sw_mux2i_tg_1 5.4-5.8 fF (issue 14) | one device width per row | issue 14 |
| Liberty corners | the kit's six (typ 1.20/1.50 V, slow 1.08/1.35 V, fast 1.32/1.65 V) | two: typ_1p20V_25C, slow_1p08V_125C | not characterized yet; so the block has no hold sign-off at a fast corner | issue 15 |
| CI wall time on 2 cores | under 15 min (900 s) on a clean clone, `taskset -c 0,1`, at today's 24 cells (issue 13) | 1101 s (18.4 min) at 77a8312 (clean clone, empty HOME, 634 passed; 1066 s at 7179f3f); the sign-off 736 s of it, 1703 s before the library run (9a24bd7) | the kit DRC and LVS are now one run each (32 s of the 2-core sign-off, were about 330 s), but the sign-off's Liberty stage, issue 12's independent re-simulation of every cell's entries in both files at 3 points a table (1,152 ngspice processes; 52 CPU-s for sw_mux2_cm_1), is about 490 s of the 2-core wall by itself (983 cell-s, two cells at once); nothing in CI repeats it now (the resim and figures tests and the fault suite reuse its simulations) | a cheaper independent bench (most of a small batch is ngspice's start-up: one process per cell and corner), or CI on more cores |
| CI wall time on 2 cores at 80 cells | under 40 min (issue 13: a per-cell cost that keeps 80 cells there) | projected 2557 s (42.6 min) from the 2-core CI at 77a8312: 1101 s at 24 cells + 56 x 26 s a cell (the sign-off's per-cell stages 23.8 s, the kit DRC and LVS 0.01 s in the library run, the per-cell tests about 2 s); the routed block's growth not counted | the per-cell cost is the sign-off's Liberty stage (about 20 of the 23.8 s), as in the row above | a cheaper independent bench, as in the row above |
