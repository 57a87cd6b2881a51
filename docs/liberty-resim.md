# Liberty against an independent re-simulation

Run at commit 0fcdd38.

Every sampled Liberty entry beside the independent re-simulation (`sel_weave.verify.resim`),
on Magic-extracted netlists. Tolerances: delays and transitions 5%, power, capacitance and leakage 15% (or, near zero, within a floor: 1 ps, 0.05 fJ, 0.02 fF, 0.5 pW); max_capacitance 2.5% of the load at which the largest transition at the largest table slew reaches max_transition (the table's last load if it never does; a value past that load fails). Ratios are Liberty / re-simulation over the entries at least ten floors from zero; the others (near zero) agree within their floor.
Rise against fall: each pair of entries of one place that differ only in their edge (delays, transitions, internal power of one arc, capacitances and their ranges' min and max) where the re-simulated edges differ by more than the floor ("decided") must be in the same order in the Liberty. Passive and disable energies have no such pair (a passive toggle's cycle energy is split evenly between its edges by definition; a disable group holds the disabling edge alone).
Limits at the tables' edge: each input pin's max_transition must be the largest input slew its tables hold (the least last index_1 of every table its slew indexes), each output's min_capacitance the smallest load its tables hold (the greatest first index_2), the library's default_max_transition and default_max_capacitance the least last slew and load of its templates; within 1e-05 of it on either side.

## sel_weave_typ_1p20V_25C.lib (typ)

| entry type | entries | near zero | lowest ratio | highest ratio |
|---|---|---|---|---|
| cell_leakage_power | 24 | 0 | 1.000 | 1.000 |
| combinational cell_fall | 600 | 0 | 0.999 | 1.001 |
| combinational cell_rise | 600 | 0 | 0.999 | 1.001 |
| combinational fall_transition | 600 | 0 | 1.000 | 1.005 |
| combinational rise_transition | 600 | 0 | 0.999 | 1.004 |
| input capacitance | 60 | 0 | 0.996 | 1.017 |
| input fall_capacitance | 60 | 0 | 0.994 | 1.020 |
| input fall_capacitance_range max | 60 | 0 | 1.000 | 1.017 |
| input fall_capacitance_range min | 60 | 0 | 0.961 | 1.057 |
| input rise_capacitance | 60 | 0 | 0.996 | 1.015 |
| input rise_capacitance_range max | 60 | 0 | 1.000 | 1.017 |
| input rise_capacitance_range min | 60 | 0 | 0.961 | 1.041 |
| internal_power arc | 1200 | 0 | 0.996 | 1.017 |
| internal_power disable | 72 | 3 | 0.938 | 1.042 |
| internal_power enable | 120 | 0 | 0.995 | 1.015 |
| internal_power passive | 504 | 252 | 1.000 | 1.004 |
| leakage_power | 144 | 0 | 1.000 | 1.000 |
| max_capacitance | 24 | 0 | 0.994 | 1.004 |
| output capacitance | 12 | 0 | 1.000 | 1.004 |
| output fall_capacitance | 12 | 0 | 1.000 | 1.006 |
| output fall_capacitance_range max | 12 | 0 | 1.000 | 1.006 |
| output fall_capacitance_range min | 12 | 0 | 1.000 | 1.005 |
| output rise_capacitance | 12 | 0 | 1.000 | 1.002 |
| output rise_capacitance_range max | 12 | 0 | 1.000 | 1.000 |
| output rise_capacitance_range min | 12 | 0 | 1.000 | 1.005 |
| three_state_disable cell_fall | 60 | 2 | 1.000 | 1.001 |
| three_state_disable cell_rise | 60 | 0 | 1.000 | 1.001 |
| three_state_disable fall_transition | 60 | 4 | 1.000 | 1.001 |
| three_state_disable rise_transition | 60 | 4 | 1.000 | 1.001 |
| three_state_enable cell_fall | 60 | 0 | 0.999 | 1.000 |
| three_state_enable cell_rise | 60 | 1 | 0.999 | 1.000 |
| three_state_enable fall_transition | 60 | 0 | 1.000 | 1.004 |
| three_state_enable rise_transition | 60 | 0 | 1.000 | 1.003 |

| rise against fall | pairs | decided | in the wrong order |
|---|---|---|---|
| combinational cell_rise / cell_fall | 600 | 584 | 0 |
| combinational rise_transition / fall_transition | 600 | 542 | 0 |
| input rise_capacitance / fall_capacitance | 60 | 28 | 0 |
| input rise_capacitance_range / fall_capacitance_range max | 60 | 17 | 0 |
| input rise_capacitance_range / fall_capacitance_range min | 60 | 29 | 0 |
| internal_power arc | 600 | 517 | 0 |
| internal_power enable | 60 | 59 | 0 |
| output rise_capacitance / fall_capacitance | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range max | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range min | 12 | 0 | 0 |
| three_state_disable cell_rise / cell_fall | 60 | 60 | 0 |
| three_state_disable rise_transition / fall_transition | 60 | 60 | 0 |
| three_state_enable cell_rise / cell_fall | 60 | 60 | 0 |
| three_state_enable rise_transition / fall_transition | 60 | 59 | 0 |

| limit at the tables' edge | judged | tables' edge | off |
|---|---|---|---|
| max_transition | 60 | 2.5074 ns | 0 |
| min_capacitance | 24 | 1 fF | 0 |
| default_max_transition | 1 | 2.5074 ns | 0 |
| default_max_capacitance | 1 | 300 fF | 0 |

5472 entries, 2316 rise/fall pairs, 0 structural findings, 0 failures.

## sel_weave_slow_1p08V_125C.lib (slow)

| entry type | entries | near zero | lowest ratio | highest ratio |
|---|---|---|---|---|
| cell_leakage_power | 24 | 0 | 1.000 | 1.000 |
| combinational cell_fall | 600 | 0 | 0.999 | 1.001 |
| combinational cell_rise | 600 | 0 | 0.999 | 1.002 |
| combinational fall_transition | 600 | 0 | 1.000 | 1.003 |
| combinational rise_transition | 600 | 0 | 1.000 | 1.001 |
| input capacitance | 60 | 0 | 0.995 | 1.016 |
| input fall_capacitance | 60 | 0 | 0.994 | 1.018 |
| input fall_capacitance_range max | 60 | 0 | 1.000 | 1.018 |
| input fall_capacitance_range min | 60 | 0 | 0.960 | 1.051 |
| input rise_capacitance | 60 | 0 | 0.995 | 1.014 |
| input rise_capacitance_range max | 60 | 0 | 1.000 | 1.018 |
| input rise_capacitance_range min | 60 | 0 | 0.960 | 1.038 |
| internal_power arc | 1200 | 0 | 0.995 | 1.013 |
| internal_power disable | 72 | 5 | 0.939 | 1.067 |
| internal_power enable | 120 | 0 | 0.997 | 1.012 |
| internal_power passive | 504 | 252 | 1.000 | 1.004 |
| leakage_power | 144 | 0 | 1.000 | 1.000 |
| max_capacitance | 24 | 0 | 0.995 | 1.003 |
| output capacitance | 12 | 0 | 1.000 | 1.005 |
| output fall_capacitance | 12 | 0 | 1.000 | 1.008 |
| output fall_capacitance_range max | 12 | 0 | 1.000 | 1.009 |
| output fall_capacitance_range min | 12 | 0 | 1.000 | 1.007 |
| output rise_capacitance | 12 | 0 | 1.000 | 1.003 |
| output rise_capacitance_range max | 12 | 0 | 1.000 | 1.000 |
| output rise_capacitance_range min | 12 | 0 | 1.000 | 1.007 |
| three_state_disable cell_fall | 60 | 3 | 1.000 | 1.001 |
| three_state_disable cell_rise | 60 | 3 | 1.000 | 1.000 |
| three_state_disable fall_transition | 60 | 9 | 1.000 | 1.001 |
| three_state_disable rise_transition | 60 | 12 | 1.000 | 1.000 |
| three_state_enable cell_fall | 60 | 0 | 0.999 | 1.000 |
| three_state_enable cell_rise | 60 | 1 | 1.000 | 1.000 |
| three_state_enable fall_transition | 60 | 0 | 1.000 | 1.002 |
| three_state_enable rise_transition | 60 | 0 | 1.000 | 1.001 |

| rise against fall | pairs | decided | in the wrong order |
|---|---|---|---|
| combinational cell_rise / cell_fall | 600 | 583 | 0 |
| combinational rise_transition / fall_transition | 600 | 542 | 0 |
| input rise_capacitance / fall_capacitance | 60 | 28 | 0 |
| input rise_capacitance_range / fall_capacitance_range max | 60 | 17 | 0 |
| input rise_capacitance_range / fall_capacitance_range min | 60 | 29 | 0 |
| internal_power arc | 600 | 489 | 0 |
| internal_power enable | 60 | 60 | 0 |
| output rise_capacitance / fall_capacitance | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range max | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range min | 12 | 0 | 0 |
| three_state_disable cell_rise / cell_fall | 60 | 60 | 0 |
| three_state_disable rise_transition / fall_transition | 60 | 60 | 0 |
| three_state_enable cell_rise / cell_fall | 60 | 60 | 0 |
| three_state_enable rise_transition / fall_transition | 60 | 60 | 0 |

| limit at the tables' edge | judged | tables' edge | off |
|---|---|---|---|
| max_transition | 60 | 2.5074 ns | 0 |
| min_capacitance | 24 | 1 fF | 0 |
| default_max_transition | 1 | 2.5074 ns | 0 |
| default_max_capacitance | 1 | 300 fF | 0 |

5472 entries, 2316 rise/fall pairs, 0 structural findings, 0 failures.

