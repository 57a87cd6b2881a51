# Sign-off summary (last full run: clean-clone CI at 93c1279, 8 cores, 2026-12-19): 24/24 cells pass every CI check

CI on a clean clone with an empty HOME, with both Liberty files regenerated whole in it (tests/test_liberty.py) and the independent re-simulation of every cell at every slew and every load of each table (14 points of a 7x7 table from fac26e6, five before; with its rise-against-fall pairs and, from 37f465d on, the limits at the tables' edge): 8 cores and 2 cores (`taskset -c 0,1`, nproc 2) at ab227a6 (docs only since 93c1279), on a slower machine (an Intel Xeon at 2.0 GHz; the regeneration's ngspice CPU 3.8x that of the runs at 93c1279), nothing else running on it: 1019 passed, 0 skipped, 0 failed in each; 8 cores pytest 2802 s, CI wall time 2863 s (its sign-off 975.6 s, cells 767.4 s, routed block 204.6 s, the Liberty stage summed over cells 5015 s); 2 cores pytest 7221 s, CI wall time 7289 s (121.5 min, past the 60-minute limit on that machine: a row of `docs/unmet.md`; the regeneration 1174 s typ + 1201 s slow; its sign-off 3127.4 s, cells 2779.4 s, routed block 344.0 s); both sign-offs' tables equal to the one below but for the seconds, their antenna lines 84 areas compared, 0 failures. 8 cores at 93c1279 (from 6414aa0 the LEF's antenna areas judged against the cells' CDLs and their Magic extraction, tests/test_antenna.py), on another machine than the runs below it: 1019 passed, 0 skipped, 0 failed; pytest 810 s, CI wall time 834 s (13.9 min; its sign-off 286.6 s, cells 221.2 s, the Liberty stage summed over cells 1470 s, its antenna line 84 areas compared, 0 failures); the table below is that run's sign-off. 2 cores (`taskset -c 0,1`, nproc 2) at 93c1279 on that machine: 1019 passed, 0 skipped, 0 failed; pytest 1965 s, CI wall time 1996 s (33.3 min, within the 60-minute limit; the regeneration 314 s typ + 300 s slow; its sign-off 815.4 s, cells 720.7 s, routed block 93.3 s, 24/24 cells, its antenna line as above), nothing else running on the machine. 2 cores (`taskset -c 0,1`, nproc 2) at adccc38 (the same code as below, its tests' fixes in): 982 passed, 0 skipped, 0 failed; pytest 2822 s, CI wall time 2846 s (47.4 min, within the 60-minute limit; the regeneration 434 s typ + 458 s slow; its sign-off 1250.4 s, cells 1116.8 s, routed block 132.0 s, 24/24 cells), the machine's other six cores running the re-simulation's report for the run's first minutes. 8 cores at fac26e6 (the sample reading every slew and load; from be933b2 the disable energy over the window the header states): 980 passed, 2 failed, 0 skipped; pytest 1070 s, CI wall time 1098 s (its sign-off 392.2 s, cells 305.5 s, the Liberty stage summed over cells 2016 s, against 1230 s in a run at 8919309 on this machine the same day that shared it with other simulations); the failures were tests/test_figures.py reading this summary's per-cell Liberty figures of c2d0cf0 (674 and 238 entries a cell at five points a table, now 1742 and 558) and tests/test_min_max.py requiring the two new sites' test to stand in tests/test_min_max_*.py (moved there, run alone: both sites caught); the table below was that run's sign-off until a later run's replaced it. 2 cores (`taskset -c 0,1`, nproc 2) at 43c6b7a (from 32a6528 the characterizer's arc time points by ngspice's truncation-error control; from c2d0cf0 the re-simulation's windows by the cell's drive): 956 passed, 0 skipped, 0 failed; pytest 2110 s, CI wall time 2143 s (35.7 min, within the 60-minute limit; the regeneration 376 s typ + 369 s slow; its sign-off 815.0 s, cells 661.9 s, routed block 151.4 s), the machine's other six cores running a simulation. 8 cores at c2d0cf0: 955 passed, 1 failed, 0 skipped; CI wall time 971 s (its sign-off 316.3 s, 24/24 cells as below); the failure was tests/test_figures.py reading this summary's per-cell Liberty figures, then those of 55e98f1, against the re-simulation of c2d0cf0 (the old Liberty has one entry off it: sw_mux2i_tg_1); the table below was that run's sign-off until a later run's replaced it, and tests/test_figures.py passed on it alone (7 passed) and in the 2-core run. 8 cores at ce1c455 (the cell footprints judged against the cells' pins and functions, tests/test_footprint.py): 956 passed, 0 skipped, 0 failed; pytest 1598 s, CI wall time 1636 s (27.3 min; its sign-off 460.5 s, 24/24 cells as below, and its line `Cell footprints against the cells' pins and functions, every corner with the kit's Liberty beside ours (sel_weave.verify.footprint): 24 cells under 4 footprints (sw_einv, sw_einvn, sw_mux2, sw_mux2i), 0 failures.`). 2 cores (`taskset -c 0,1`, nproc 2) at ce1c455: 956 passed, 0 skipped, 0 failed; pytest 3716 s, CI wall time 3757 s (62.6 min, past the 60-minute limit: a row of `docs/unmet.md`; its sign-off 994.4 s). 8 cores at ca91aaf (the Verilog's specify delays judged against the Liberty at the spec's point, tests/test_specify.py): 912 passed, 0 skipped, 0 failed; pytest 1318 s, CI wall time 1352 s (22.5 min; its sign-off 381.8 s, every cell as below, and its line `Verilog specify delays against the Liberty at the point of sel_weave/views/specify.yaml (sel_weave.verify.specify): 120 paths judged, 0 failures.`). 2 cores (`taskset -c 0,1`, nproc 2) at 2cec73a (the same code and tests): 912 passed, 0 skipped, 0 failed; pytest 3327 s, CI wall time 3350 s (55.8 min; the sign-off 855.8 s, cells 736.2 s). 8 cores at 0a193ec (the last code commit: a specify statement without its `;` a finding, and its test): 913 passed, 0 skipped, 0 failed; pytest 1456 s, CI wall time 1483 s (its sign-off 354.1 s, 24/24 cells, the specify line as above). 8 cores at ddb0c58 (the limits and their tests): 853 passed, 0 skipped, 0 failed; pytest 1240 s, CI wall time 1265 s (21.1 min; the sign-off 366.2 s, its table as below but for the seconds). 2 cores (`taskset -c 0,1`, nproc 2) at 55e98f1: 828 passed, 0 skipped, 0 failed; pytest 3236 s, CI wall time 3269 s (54.5 min; the regeneration 926 s typ + 934 s slow; the sign-off 894.8 s). 8 cores at 55e98f1: 828 passed, 0 skipped, 0 failed; pytest 1292 s, CI wall time 1325 s (22.1 min; the regeneration 282 s typ + 254 s slow). Both on one machine on 2026-12-18; its predecessor a0f6d87 took 2558 s on 8 cores on the machine of the session before (its sign-off 711.7 s against 342.3 s here), so these figures move with the machine by up to about 2x. Earlier: 2 cores 3638 s at a517335 (816 passed), 3997 s at a1a2664 (682 passed); 8 cores 1679 s at fac8998 (816 passed). Past the 30-minute goal with the regeneration and the 15-minute target on 2 cores: rows of `docs/unmet.md`. The sign-off below is the 8-core run's at 93c1279.

Kit DRC and kit LVS run ONCE each for the whole library (`sel_weave.verify.library`): every cell and the abutment array copied into one GDS 24 um apart, each marker given to the layout whose box holds it, each circuit of the LVS cross-reference to its cell. The DRC and LVS columns below are those per-cell verdicts.

nproc 8; wall time: cells 221.2 s, library 1.6 s, routed block 63.7 s, total 286.6 s.

Liberty: the cell's entries in both committed files (typ, slow; every slew and every load of each table: the first
load's column, the diagonal and the first slew at the last load; every entry type) against the independent
re-simulation (`sel_weave.verify.resim`) on its fresh Magic
extraction; entries, failures, and the largest |ratio - 1| among the agreeing ones clear of the
bench's floor (ten floors from zero).

| cell | sites | DRC | LVS | schematic | PEX vs Verilog tt | ss | novel | Liberty entries | off | worst | s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sw_mux2_cm_1 | 9 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.9% | 96 |
| sw_mux2_cm_2 | 10 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.7% | 91 |
| sw_mux2_cm_4 | 13 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.7% | 102 |
| sw_mux2_tg_1 | 10 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.9% | 94 |
| sw_mux2_tg_2 | 12 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.6% | 92 |
| sw_mux2_tg_4 | 15 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.5% | 104 |
| sw_mux2i_cm_1 | 7 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 2.1% | 87 |
| sw_mux2i_cm_2 | 11 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.6% | 102 |
| sw_mux2i_cm_4 | 13 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.6% | 106 |
| sw_mux2i_tg_1 | 9 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 1.4% | 62 |
| sw_mux2i_tg_2 | 11 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 1.0% | 64 |
| sw_mux2i_tg_4 | 14 | 0 | match | ok | ok | ok | ok | 1742 | 0 | 0.8% | 74 |
| sw_einvn_cm_1 | 5 | 0 | match | ok | ok | ok | ok | 558 | 0 | 2.1% | 29 |
| sw_einvn_cm_2 | 8 | 0 | match | ok | ok | ok | ok | 558 | 0 | 4.1% | 39 |
| sw_einvn_cm_4 | 12 | 0 | match | ok | ok | ok | ok | 558 | 0 | 7.1% | 60 |
| sw_einvn_tg_1 | 6 | 0 | match | ok | ok | ok | ok | 558 | 0 | 1.5% | 28 |
| sw_einvn_tg_2 | 8 | 0 | match | ok | ok | ok | ok | 558 | 0 | 1.2% | 36 |
| sw_einvn_tg_4 | 14 | 0 | match | ok | ok | ok | ok | 558 | 0 | 5.0% | 55 |
| sw_einv_cm_1 | 5 | 0 | match | ok | ok | ok | ok | 558 | 0 | 2.1% | 27 |
| sw_einv_cm_2 | 8 | 0 | match | ok | ok | ok | ok | 558 | 0 | 4.1% | 36 |
| sw_einv_cm_4 | 12 | 0 | match | ok | ok | ok | ok | 558 | 0 | 7.1% | 55 |
| sw_einv_tg_1 | 6 | 0 | match | ok | ok | ok | ok | 558 | 0 | 2.1% | 29 |
| sw_einv_tg_2 | 8 | 0 | match | ok | ok | ok | ok | 558 | 0 | 1.0% | 35 |
| sw_einv_tg_4 | 14 | 0 | match | ok | ok | ok | ok | 558 | 0 | 4.8% | 54 |

Kit DRC and kit LVS: one run each over the library (25 layouts in one GDS: 25 through the DRC, 24 through the LVS): DRC 14.4 s, LVS 5.3 s; markers outside every layout: 0; library top in the LVS: ok.

Abutment array (every cell, both orientations, beside kit cells, two rows sharing VDD): kit DRC 0 errors; cells not meeting their neighbours exactly: 0.
LEF regenerated byte-equal: True; Verilog byte-equal: True; LEF-vs-layout problems: 0.
Verilog specify delays against the Liberty at the point of sel_weave/views/specify.yaml (sel_weave.verify.specify): 120 paths judged, 0 failures.
Cell footprints against the cells' pins and functions, every corner with the kit's Liberty beside ours (sel_weave.verify.footprint): 24 cells under 4 footprints (sw_einv, sw_einvn, sw_mux2, sw_mux2i), 0 failures.
LEF antenna areas against the cells' CDLs (gate) and this run's Magic extraction (diffusion), within the rounding of sel_weave/views/antenna.yaml (sel_weave.verify.antenna): 84 areas compared, 0 failures.

Routed block (sw_block, ORFS ihp-sg13g2): 148 instances, 24/24 release cells, die 150 x 150 um; router DRC 0, antenna nets 0, kit DRC 0, kit LVS (deep) match; STA (corner/RC corner: WNS, WHS) typ/nom: 3.2412, 0.326 ns; slow/max: 2.763, 0.5289 ns.
Block stages (s): prepare 0, synth 4, floorplan 6, place 6, cts 3, route 14, finish 7, antenna 0, drc 17, lvs 6, rcx_nom 0, rcx_max 0, sta_typ 0, sta_slow 0, total 64

Cell-stage time summed over cells (s): build 0, function 8, pex 6, pex_sim_tt 36, pex_sim_ss 37, novelty 0, liberty 1470

## Just-past cases (CI at a1a2664, fault seed 1729; the routed block's rows from setup down and min against max at fac8998): every damaged copy caught, every original passing in the same run

The fault suite puts every damaged copy beside every original (all 24 release cells) in ONE library kit DRC and ONE kit LVS run (51 layouts: 12.1 s and 5.2 s at 8 cores).

| gate | case(s) just past the limit | caught by | seen |
|---|---|---|---|
| kit DRC, spacing | Metal1 of two nets 0.175 um apart (M1.b 0.180) | kit DRC (library run) | exactly M1.b, on that copy only; it still matches in LVS (sw_einvn_tg_2, sw_mux2_cm_2) |
| kit DRC, width | Metal1 wire 0.155 um (M1.a 0.160) | kit DRC (library run) | exactly M1.a, on that copy only |
| kit DRC, enclosure | Activ end 0.065 um past its contact (Cnt.c 0.070) | kit DRC (library run) | exactly Cnt.c, on that copy only |
| kit LVS | one device W 5 nm narrow in the CDL; one device deleted; one added in parallel | kit LVS (library run) | NoMatch on that copy's circuit, `W 0.96 (layout) vs 0.955 (schematic)`; `device $3 <-> -`; `W 0.58 (layout) vs 1.16 (schematic)` (sw_einv_tg_1, sw_einvn_cm_4) |
| kit LVS alone, the CDL's port order | two ports exchanged on the `.subckt` line of a copy of the CDL, every device line untouched: A0/A1 (sw_mux2_cm_1, sw_mux2_tg_2), A/TE_B (sw_einvn_tg_1), VDD/VSS (sw_einvn_cm_2), under the signed-off layout | kit LVS (library run; the reference instantiates each cell in its description's port order) | the copy's kit DRC 0 and the sign-off's other gates passed on the same layout; `library top: pin sw_mux2_cm_1__ports_a0_a1_A0 (layout) <-> SW_MUX2_CM_1__PORTS_A0_A1_A1 (schematic)` and its pair; `library top: net sw_einvn_cm_2__ports_vdd_vss_VDD <-> SW_EINVN_CM_2__PORTS_VDD_VSS_VDD` (tests/test_lvs_damage.py) |
| kit LVS alone, L and W one grid step | one device's L 5 nm longer (MNS0 of sw_mux2i_cm_1, 0.13 -> 0.135 um) and shorter (MNA0 of sw_einv_tg_2, 0.13 -> 0.125 um), a W 5 nm wider (MNO of sw_mux2_tg_1, 0.58 -> 0.585 um); just inside: the same W and the same L written in nm | kit LVS (library run, KLayout's relative tolerance 1e-6) | `device $2 <-> NS0: L 0.13 (layout) vs 0.135 (schematic)`, `device $5 <-> NA0: L 0.13 (layout) vs 0.125 (schematic)`, `device $1 <-> NO: W 0.58 (layout) vs 0.585 (schematic)`; the copies in nm match; the copies' kit DRC 0 |
| library run, attribution | the 51 layouts of the fault suite's library: the 24 originals, the damaged copies, three abutment arrays | library kit DRC and LVS | each damage reported on its own copy and on no other layout: a copy past a DRC rule with exactly that rule and an LVS match; a copy with two pin labels swapped DRC-clean and an LVS mismatch naming the swapped pins (sw_mux2i_tg_1/2, sw_einvn_tg_2, sw_mux2_cm_1); every original clean and matching; 0 markers outside a layout; no finding of the library top that is not a layout's |
| library against per-cell runs | the two cells drawn by the fixed seed (sw_einvn_cm_1, sw_mux2_tg_1), each alone through the kit DRC and LVS as the sign-off ran them before | verdict equality | DRC count per rule, LVS verdict and detail equal to the library run's |
| library attribution | a marker in the gap between two layouts; one across a layout's edge | verify.library.attribute | both "in no layout": the run fails (tests/test_library.py) |
| schematic function | one wrong vector; output held at 0.79 / 0.21 VDD (fail) and 0.81 / 0.19 VDD (pass) | DC functional check | exactly that vector; exactly the driven vectors (sw_mux2_cm_1, sw_einvn_tg_1) |
| extracted function | the same on the Magic extraction | ngspice vs Verilog model | exactly the steps visiting that vector / those levels |
| Liberty values, independent re-simulation (delays 5 %, power and capacitance 15 %) | a delay table x1.055 / x0.945 (fail) and x1.045 / x0.955 (pass); a power table x1.16 / x0.84 (fail) and x1.14 / x0.86 (pass); a pin capacitance at 1.155 / 0.845 of the simulated value (fail) and 1.145 / 0.855 (pass) | verify.resim (tests/test_resim.py, sw_einvn_cm_1) | exactly those entries: the committed files pass in the same run (the rise power table x1.14 and x1.16 also puts A->Z `rise_power` above `fall_power` at four of the five sampled points, e.g. [0][0] 2.29 against 2.12 fJ where the bench gives 2.01 against 2.12: the rise-against-fall term, next rows, fails exactly those points, the entries' term passes x1.14; no delay multiple crosses an order) |
| Liberty structure and tables | seven damaged copies: a table x2 and x0.5, rise and fall tables swapped, a default group built with min, `three_state` inverted, `timing_sense` flipped, a disable arc labelled enable | verify.resim | each caught, on its cell only (sw_einvn_cm_1, sw_mux2i_tg_2, sw_mux2_cm_1, sw_einv_tg_4) |
| Liberty read across, one corner, one pin | sw_mux2_cm_1 A0->X `cell_rise` [!A1&!S] transposed (diagonal unchanged); its `cell_fall` with index_1 and index_2 exchanged; S->X `rise_transition` [!A0&A1] carrying [A0&!A1]'s table off its diagonal; sw_einvn_cm_1 A->Z `cell_rise` x1.06 in the typ file only and in the slow file only; the Z `capacitance` alone at 1.155 / 0.845 (fail) and 1.145 / 0.855 (pass) of its re-simulated value | verify.resim, every slew and load of each table (the first load's column, the diagonal, the first slew at the last load; CI at fac26e6) | the transposed table at every sampled point off the diagonal ([0][6] and [1..6][0]) exactly; the other-when table at [6][0]; the damaged corner fails on that table alone while the other file passes in the same call; `output capacitance Z` alone (tests/test_resim.py) |
| Liberty every slew and every load (each index of both axes among the re-simulated points) | `../shared/cases/c-r2-rows`: sw_einvn_tg_1 A->Z `cell_rise` with the rows of 0.6408 and 1.263 ns exchanged in a copy of the typ file; in each file, every table of every cell with two neighbouring rows (slews) or columns (loads) exchanged, or one written with its neighbour's values (4 copies a file); the Liberty writer exchanging the 5th and 6th slew rows of every two-dimensional table, a deliberate test bug in a copy of the tree, both files written from the run's own characterization; one table with a row removed, a row added, a value removed, index_1 garbled, a value garbled | verify.resim (tests/test_resim.py, tests/test_liberty.py; CI at fac26e6) | the case: exactly its points [4][0], [4][4], [5][0], [5][5] (ratios 1.244, 1.266, 0.803, 0.839) and rise against fall at [4][0] and [5][5], the committed typ and slow files passing in the same run; each copy: every table where the damage moves a value by more than twice the tolerance and floor, and no table it left unchanged, no finding; the writer bug: both files fail at rows [4] and [5] only, all 264 delay tables of each among them, while the copy without the bug writes what the regeneration wrote; each shape or garble: one finding naming the table, its other tables judged |
| Liberty `max_capacitance`, both sides | sw_einvn_cm_1 Z (bounded by the transition) and sw_mux2_cm_1 X (bounded by the table's last load) at 0.95, 0.97, 0.98, 1.02, 1.03, 1.05 of the re-simulated limit (tolerance 2.5 %) | verify.resim | 0.95, 0.97, 1.03, 1.05 fail on that entry; 0.98 passes; 1.02 passes on Z and fails on X (`X: max_capacitance 306 fF is past the table's last load 300 fF`) |
| Liberty capacitance ranges | each of the 144 rise/fall capacitance ranges of each file (every input and Z pin of every cell) with min and max exchanged, one copy each | verify.resim's reading of the file | exactly that pin and range named, e.g. `sw_mux2_cm_1: S: rise_capacitance_range (0.00775652, 0.00512873) is not (min, max) around its rise_capacitance 0.00644776`; the committed files none |
| Liberty limits at the tables' edge (equal to the edge within 1e-5, either side) | `../shared/cases/c-r1-maxtran`: sw_mux2_cm_1 A0 `max_transition` 2.5074 written 5.0148 in a copy of the typ file; in each file, every input pin's `max_transition` (60) and every output's `min_capacitance` (24) alone at x1.00002 and x0.99998 of its tables' edge, one of each kind at x1.000004 and x0.999996; one table of sw_mux2_cm_1 A0 (of X) given a last slew of 1.9 ns (a first load of 2 fF), the first or the last of its tables, and the same table of A1; `default_max_transition` and `default_max_capacitance` x2, x0.5, just past and just inside each side, removed, garbled; a pin's `max_transition`, `min_capacitance` or `max_capacitance` removed, garbled or 0; unit cases: unequal tables and templates in both orders | verify.resim (tests/test_resim.py, tests/test_min_max_verify.py; CI at ddb0c58) | the case: exactly `sw_mux2_cm_1 A0: max_transition 5.0148 ns is past the largest input slew its 22 tables hold, 2.5074 ns`, the committed typ and slow files passing in the same run (86 limits a file, 0 off); each pin limit just past: exactly that limit (past, or short of, the edge), every other limit of its cell and both defaults passing; just inside: passes; the narrower table: that pin fails against 1.9 ns (2 fF) wherever the table stands, A0 untouched by A1's; each default: it alone, x2 and x0.5 included; removed or garbled: a finding naming the pin or the library, never a pass or a crash |
| Liberty rise against fall (the edges in the re-simulated order wherever they differ by more than the bench's floor: 1 ps, 0.05 fJ, 0.02 fF) | `../shared/cases/c-r1-cap-edge`: sw_einv_cm_2 Z's `rise_capacitance` and `fall_capacitance` (5.113 / 4.878 fF) and their ranges exchanged in a copy of the typ file, each value within 5 % of the bench; in each file, every pin's rise and fall capacitance with their ranges, every group's `cell_rise` and `cell_fall`, its two transitions, every output arc's `rise_power` and `fall_power` exchanged (one copy a family); sw_mux2_cm_1 A0->X [!A1&!S] `rise_power` and `fall_power` alone; unit cases: the simulated difference 1.01 and 0.99 floors, the Liberty's 1e-21 past zero on either side, written equal, each edge larger in turn | verify.resim (tests/test_resim.py, CI at a0f6d87) | the case: exactly `output rise_capacitance Z` and its range max, `the Liberty's rise 4.878e-15 is below its fall 5.113e-15, re-simulated 5.101e-15 above 4.85e-15 ... rise and fall in the wrong order`, the committed typ and slow files passing in the same run; each family: exactly the decided pairs (of 2316 a file: 2027 typ, 2000 slow; the capacitances of 34 of 72 pins), no entry or finding for the capacitances (all within 15 %); the one group: its 5 sampled points, nothing else; the committed files 0 in the wrong order |
| Verilog specify delays against the Liberty at the spec's point (each within half the 1 ps precision, 0.5 ps; polarity the `timing_sense`; every arc a path; conditions the `when` states) | `../shared/cases/c-r1-specify`: the Verilog written with the point's slew and load exchanged; every one of the 288 delays alone at its reference +-(0.5 + 0.001) ps and +-(0.5 - 0.001) ps; every path with each other polarity; rise and fall (enable and disable) exchanged; one `when` table of sw_mux2_cm_1 A0->X raised 50 ps at the four grid points around the point, and everywhere else; the point moved to 0.2 ns, below the first slew, past the last load; in a copy of the tree the generator with the point exchanged, the load read in fF, rise from `cell_fall`, 0z from the enable group, `ifnone` the least, every condition inverted; the Verilog's `timescale, statements, delays, conditions, paths, modules and ports, the Liberty's units, template variables, values, rows, index and `when`s, and the spec file, each removed or garbled | verify.specify (tests/test_specify.py; CI at ca91aaf) | the case: all 120 paths, every delay more than 1 ps off (sw_mux2_cm_1 `if (!S) (A0 +=> X)` 0.420 / 0.403 against 0.1572 / 0.1659 ns), the committed file passing in the same run; each delay just past: exactly that path and field, every other path passing; just inside: passes; each polarity: that path alone; the raised table: `if (!S)` and `ifnone` of A0->X on rise alone, raised elsewhere nothing; each planted generator bug: caught (11 to 120 paths); each input removed or garbled: a finding naming it, never a pass or a crash |
| Cell footprints (cells under one footprint: the same pins and the same function, `function` and `three_state` read as truth tables; one footprint per function; the same in every corner; with the kit's Liberty of each corner beside ours) | `../shared/cases/c-r1-footprint`: sw_mux2i_cm_1 under `"sw_mux2"` in a copy of the typ file; every sw_einvn cell under `"sw_einv"`; one mux2 cell's function off in one input state (three functions, two cells) and written otherwise in four ways; one three_state off in one state (sw_einv_cm_2, sw_einvn_tg_1) and written otherwise; a pin renamed; a pin of another direction; `pg_pin`s added, one of another `pg_type`, one missing; one cell under a footprint of its own; a cell with no or an empty footprint; the case in one corner's file only (each); every mux2 footprint, or every mux2i function, changed in one corner only (each); a cell missing from one corner (each); our mux2 cells under the kit's `mux2` (passes) and `einvn`, our mux2i under `mux2`; in a copy of the tree the characterizer cutting the function name to four letters; a function or three_state unreadable, naming no pin or removed, a direction removed, our file or the kit's missing, cut short, or without cells | verify.footprint (tests/test_footprint.py) | the case: sw_mux2i_cm_1 named, with the six sw_mux2 cells it would swap with and the other five mux2i under another footprint; the committed files pass in the same run (exit 1 and 0); each term just past: exactly the cells of the function it touched, the changed one at that input state; written otherwise: passes; the planted bug: all 24 cells in both corners; each input removed or garbled: a finding naming it, never a pass |
| Liberty regeneration, whole files byte for byte | one `cell_rise` entry x1.08 at (first slew, last load) of sw_mux2_tg_2 A0->X [!A1&!S], a point the independent CI sample does not read; sw_einvn_cm_1's `three_state_enable` `cell_rise` table x2; the slow S->Y `rise_power` table [A0&!A1] of sw_mux2i_cm_2 x1.5; sw_mux2_tg_2 X `max_capacitance` doubled; the S->X `cell_rise` tables of sw_mux2_cm_2's two `when` groups exchanged; one byte of each file | verify.regen (tests/test_liberty.py) | each named by cell, group and entry, e.g. `cell sw_mux2_tg_2 / pin(X) / timing() [related_pin A0, when !A1&!S, timing_type combinational] / cell_rise(TIMING_DELAY_7x7ds1) / values[0][6]: committed 0.651208, regenerated 0.60297`; both regenerated files equal libs/ (CI at 0ee30b1) |
| halve-delay | one delay entry at a sampled table point halved | verify.resim on the cell's fresh extraction | ratio 0.500 against 5 % (sw_mux2i_cm_2, sw_mux2i_tg_4); originals agree |
| published figures | a datasheet delay +10.5 % and -10.5 %, an energy x2, the delay's tolerance band just inside and just outside | verify.figures (tests/test_figures.py) | each fails, the original figure passes |
| kit DRC deck crash | split: the runner log of a CI run in which `sg13g2_maximal` crashed (signal 11); unsplit: a deck that stops run_drc.py before its merged report | verify.drc | the DRC fails in both (split, run_drc.py had merged the other decks as clean; unsplit, the tables' report alone would have been counted); the clean log and a merged report pass |
| byte equality | one byte changed in a copy of the LEF, the Verilog, the Liberty (typ, slow) | view comparison | reported at that byte |
| abutment | a cell 5 nm into its neighbour; 5 nm away | boundary check (into); boundary check and kit DRC Act.b/M1.b (away, library run) | the kit DRC passes the 5 nm overlap: the boundary check is the gate for it |
| novelty XOR | kit sg13g2_inv_1 renamed as ours; the same with one Activ shape moved 5 nm | novelty check | equal; novel (XOR 0.0112 um2) |
| LEF vs layout | a pin RECT moved 5 nm | LEF check | pin not inside its layout Metal1 |
| LEF antenna areas (`ANTENNAGATEAREA` against the CDL's w x l x m, `ANTENNADIFFAREA` against Magic's as + ad, within the LEF's rounding, 0.00005 um2) | `../shared/cases/c-r2-antenna`: sw_einvn_cm_1 A's 0.2002 written 2.002; one pin of each kind (sw_mux2_cm_4 S gate, sw_mux2i_tg_4 Y output diffusion, sw_mux2i_tg_2 A1 pass-gate input diffusion) at its reference +/- 0.00005 and +/- 0.00006; a statement removed, on an output, on Metal2, under OXIDE2 or no model, twice, of another kind, on VDD; a writer writing 10x every gate area, a measure counting diffusion twice, one taking GatPoly without Activ (deliberate test bugs applied to copies of the tree) | verify.antenna (tests/test_antenna.py) | the case: that pin alone, 2.002 against 0.2002; +/- 0.00006 names that pin alone, +/- 0.00005 passes; each fault names its pin alone; each bug names every pin of its kind (54 gate areas, 30 diffusions) and nothing else, while its LEF passes the regeneration and the LEF-vs-layout check |
| routed block, DRC | one Metal1 bar 0.155 um wide in a copy of the final GDS | block kit DRC (flat, unsplit) | exactly `{M1.a: 1}` |
| routed block, LVS | A0/A1 nets swapped on one of our instances in the LVS netlist | kit LVS (deep) | NoMatch naming both nets |
| routed block, LVS, port order | A0/A1 exchanged on the `.subckt` line of sw_mux2_cm_1 in a copy of the cells' CDL, the block's LVS netlist written again from the routed database (write_cdl orders our cells' pins by their descriptions) | kit LVS (deep) | NoMatch (tests/test_routed_block.py) |
| routed block, setup | the clock period cut by WNS + 0.01 ns / WNS - 0.01 ns, each corner | STA gate WNS >= 0 | typ (WNS 3.2412 ns) and slow (2.763 ns): WNS -0.01 fails, 0.01 passes; the verdict names `<corner> setup` alone; WHS unchanged |
| routed block, hold | a hold uncertainty of WHS + 0.01 ns / WHS - 0.01 ns, each corner | STA gate WHS >= 0 | typ (WHS 0.326 ns) and slow (0.5289 ns): WHS -0.01 fails, 0.01 passes; `<corner> hold` alone; WNS unchanged |
| routed block, design-rule limits | each of max_slew, max_capacitance, max_fanout set one step under / over the largest value on any pin (found by a probe: the limit far under every pin), each corner; steps 0.001 ns, 0.1 fF, one load | STA limit slack >= 0 | typ: slew 0.372153 ns, capacitance 0.0730967 pF, fanout 8 (the spec's 1.0 ns, 0.2 pF, 8); slow: 0.459643 ns, 0.0719879 pF, 8; under: slack -0.001 ns / -0.0001 pF / -1, fails on that limit alone; over (fanout: at it): passes |
| routed block, one corner | each corner in turn just past (setup, then hold) while the other keeps the sign-off's run | the block's verdict | fails naming that corner alone; the other stays met |
| routed block, router DRC | the sign-off's (empty) router report plus one violation of the router's own (a run of this block stopped after its third iteration: 5 violations, as its metric says; `tests/fixtures/route`) | router DRC = 0 | 1 violation: fails on `router DRC` alone |
| routed block, antennas | the rule of the worst antenna ratio (Metal3 cumulative area 52.07 on `din[6]`, limit 200) set to 52.06 / 52.08 in a copy of the finished database | check_antennas, 0 violating nets | 52.06: 1 net (`din[6]`), fails on `antenna` alone; 52.08: 0 |
| routed block, every verdict term | the 25 terms (a stage that failed, a release cell missing, kit DRC, kit LVS, router DRC, antennas, no corner; at each corner unlinked, untimed, unannotated, setup, hold, the three limits, the paired SPEF), each taken from a run on a damaged copy: a kit input buffer without its cell, an input of ours on an undriven net, the parasitics of a net of ours cut from the SPEF, the other RC corner's SPEF, the netlist without one of our instances, ... | `BlockReport.failures` | each names its term and no other; the sign-off's report none |
| min against max | each of the 79 places that take a least or greatest value (23 of them the compactor's and the row frame's, judged by every cell built: LEF equal to the committed one, kit DRC and LVS, or by unit tests), min and max exchanged in a copy of the tree; the characterizer's default timing group turned from max to min (`tests/patches/default-group-min.patch`) | their unit tests on unequal inputs in both orders | every copy fails its tests (pytest exit 1); the unswapped copy passes |

## Sign-off cost (make bench-signoff)

Kit DRC and kit LVS of the 24 release cells and the abutment array, the per-cell way (each cell alone: run_drc.py as it runs by default, then run_lvs.py; half as many cells at once as cores) against the library way (verify.library: one GDS, one kit DRC run flat and unsplit, one kit LVS run); CPU affinity set to the core count; the library way the median of 3 runs after one not counted, the per-cell way one run; CPU-s of the kit's processes.

| way | cores | layouts | wall s | CPU-s |
|---|---|---|---|---|
| per-cell | 2 | 25 | 375.5 | 375.0 |
| library | 2 | 25 | 17.3 | 21.2 |
| library, every cell twice | 2 | 49 | 17.5 | 22.0 |
| per-cell | 8 | 25 | 103.5 | 353.5 |
| library | 8 | 25 | 18.9 | 23.3 |
| library, every cell twice | 8 | 49 | 22.9 | 30.1 |

Each added cell (the library way: the run with every cell twice less the run with each once, per added cell), and the stages that stay per cell (schematic function, extraction, extracted simulation tt/ss, novelty, Liberty re-simulation; seconds per cell, median over sw_mux2_cm_1, sw_mux2i_tg_1, sw_einvn_cm_1, sw_einv_tg_1):

| cores | kit DRC + LVS s per added cell | per-cell stages s per cell | per-cell way s per cell |
|---|---|---|---|
| 2 | 0.01 | 30.8 (15.4 on 2 cores) | 15.0 |
| 8 | 0.17 | 38.0 (4.8 on 8 cores) | 4.1 |

What 80 cells would cost on 2 cores, from the 2-core CI above: the kit DRC and LVS add 0.01 s a cell
in the library run (the per-cell way added 15 s); the stages that stay per cell add 23.8 s a cell
(the sign-off's cells stage, 572 s for 24, of which its Liberty re-simulation 983 cell-s, two cells
at once), the per-cell tests about 2 s: 1101 s + 56 x 26 s = 2557 s, 42.6 min, past the 40-minute
target (a row of `docs/unmet.md`); the routed block, which holds every cell, grows too and is not
counted. The bench's own per-cell median (four drive-1 cells) is 15.4 s a cell on 2 cores.
