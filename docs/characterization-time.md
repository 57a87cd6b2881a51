# Characterization time (extracted netlists, our ngspice bench)

Machine: 8 cores. Per corner: jobs and workers, wall time, and the sum of
ngspice seconds over its jobs (what one core would take). Per cell: ngspice seconds summed over
its jobs (7 x 7 slew x load grid per arc, plus pin and leakage jobs).

| corner | jobs | workers | wall (min) | ngspice, summed (min) |
|---|---|---|---|---|
| typ | 192 | 8 | 76 | 609 |

Not in these logs (not characterized on extracted netlists by this run): slow.

| cell | typ (s) |
|---|---|
| sw_einv_cm_1 | 1215 |
| sw_einv_cm_2 | 886 |
| sw_einv_cm_4 | 999 |
| sw_einv_tg_1 | 620 |
| sw_einv_tg_2 | 575 |
| sw_einv_tg_4 | 419 |
| sw_einvn_cm_1 | 1153 |
| sw_einvn_cm_2 | 451 |
| sw_einvn_cm_4 | 943 |
| sw_einvn_tg_1 | 823 |
| sw_einvn_tg_2 | 947 |
| sw_einvn_tg_4 | 958 |
| sw_mux2_cm_1 | 1572 |
| sw_mux2_cm_2 | 2140 |
| sw_mux2_cm_4 | 2373 |
| sw_mux2_tg_1 | 1663 |
| sw_mux2_tg_2 | 1686 |
| sw_mux2_tg_4 | 1968 |
| sw_mux2i_cm_1 | 3976 |
| sw_mux2i_cm_2 | 2307 |
| sw_mux2i_cm_4 | 2352 |
| sw_mux2i_tg_1 | 2175 |
| sw_mux2i_tg_2 | 1883 |
| sw_mux2i_tg_4 | 2436 |
