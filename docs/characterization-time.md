# Characterization time (extracted netlists, our ngspice bench)

Machine: 8 cores. Per corner: jobs and workers, wall time, and the sum of
ngspice seconds over its jobs (what one core would take). Per cell: ngspice seconds summed over
its jobs (7 x 7 slew x load grid per arc, plus pin and leakage jobs).

| corner | jobs | workers | wall (s) | ngspice, summed (s) |
|---|---|---|---|---|
| typ | 192 | 8 | 230 | 1720 |
| slow | 192 | 8 | 236 | 1764 |
| all | 384 | | 466 | 3484 |

| cell | typ (s) | slow (s) |
|---|---|---|
| sw_einv_cm_1 | 34 | 40 |
| sw_einv_cm_2 | 27 | 26 |
| sw_einv_cm_4 | 44 | 44 |
| sw_einv_tg_1 | 28 | 37 |
| sw_einv_tg_2 | 28 | 26 |
| sw_einv_tg_4 | 45 | 41 |
| sw_einvn_cm_1 | 36 | 41 |
| sw_einvn_cm_2 | 28 | 27 |
| sw_einvn_cm_4 | 46 | 41 |
| sw_einvn_tg_1 | 26 | 41 |
| sw_einvn_tg_2 | 24 | 26 |
| sw_einvn_tg_4 | 45 | 45 |
| sw_mux2_cm_1 | 86 | 97 |
| sw_mux2_cm_2 | 103 | 104 |
| sw_mux2_cm_4 | 129 | 130 |
| sw_mux2_tg_1 | 88 | 92 |
| sw_mux2_tg_2 | 101 | 104 |
| sw_mux2_tg_4 | 130 | 131 |
| sw_mux2i_cm_1 | 180 | 183 |
| sw_mux2i_cm_2 | 117 | 117 |
| sw_mux2i_cm_4 | 142 | 140 |
| sw_mux2i_tg_1 | 63 | 61 |
| sw_mux2i_tg_2 | 74 | 74 |
| sw_mux2i_tg_4 | 98 | 97 |
