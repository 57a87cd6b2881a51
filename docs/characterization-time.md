# Characterization time (extracted netlists, our ngspice bench)

Machine: 8 cores. Per corner: jobs and workers, wall time, and the sum of
ngspice seconds over its jobs (what one core would take). Per cell: ngspice seconds summed over
its jobs (7 x 7 slew x load grid per arc, plus pin and leakage jobs).

| corner | jobs | workers | wall (s) | ngspice, summed (s) |
|---|---|---|---|---|
| typ | 204 | 7 | 246 | 1664 |
| slow | 204 | 7 | 252 | 1696 |
| all | 408 | | 498 | 3359 |

| cell | typ (s) | slow (s) |
|---|---|---|
| sw_einv_cm_1 | 17 | 19 |
| sw_einv_cm_2 | 27 | 30 |
| sw_einv_cm_4 | 47 | 50 |
| sw_einv_tg_1 | 18 | 19 |
| sw_einv_tg_2 | 28 | 28 |
| sw_einv_tg_4 | 44 | 47 |
| sw_einvn_cm_1 | 16 | 20 |
| sw_einvn_cm_2 | 25 | 30 |
| sw_einvn_cm_4 | 44 | 50 |
| sw_einvn_tg_1 | 17 | 19 |
| sw_einvn_tg_2 | 26 | 29 |
| sw_einvn_tg_4 | 44 | 49 |
| sw_mux2_cm_1 | 105 | 101 |
| sw_mux2_cm_2 | 120 | 111 |
| sw_mux2_cm_4 | 151 | 142 |
| sw_mux2_tg_1 | 104 | 87 |
| sw_mux2_tg_2 | 116 | 105 |
| sw_mux2_tg_4 | 147 | 140 |
| sw_mux2i_cm_1 | 79 | 80 |
| sw_mux2i_cm_2 | 115 | 133 |
| sw_mux2i_cm_4 | 140 | 161 |
| sw_mux2i_tg_1 | 62 | 62 |
| sw_mux2i_tg_2 | 73 | 75 |
| sw_mux2i_tg_4 | 98 | 110 |
