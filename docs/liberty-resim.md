# Liberty against an independent re-simulation

Run at commit adccc38.

Every sampled Liberty entry beside the independent re-simulation (`sel_weave.verify.resim`),
on Magic-extracted netlists. Tolerances: delays and transitions 5%, power, capacitance and leakage 15% (or, near zero, within a floor: 1 ps, 0.05 fJ, 0.02 fF, 0.5 pW); max_capacitance 2.5% of the load at which the largest transition at the largest table slew reaches max_transition (the table's last load if it never does; a value past that load fails). Ratios are Liberty / re-simulation over the entries at least ten floors from zero; the others (near zero) agree within their floor.
Rise against fall: each pair of entries of one place that differ only in their edge (delays, transitions, internal power of one arc, capacitances and their ranges' min and max) where the re-simulated edges differ by more than the floor ("decided") must be in the same order in the Liberty. Passive and disable energies have no such pair (a passive toggle's cycle energy is split evenly between its edges by definition; a disable group holds the disabling edge alone).
Limits at the tables' edge: each input pin's max_transition must be the largest input slew its tables hold (the least last index_1 of every table its slew indexes), each output's min_capacitance the smallest load its tables hold (the greatest first index_2), the library's default_max_transition and default_max_capacitance the least last slew and load of its templates; within 1e-05 of it on either side.

## sel_weave_typ_1p20V_25C.lib (typ)

| entry type | entries | near zero | lowest ratio | highest ratio |
|---|---|---|---|---|
| cell_leakage_power | 24 | 0 | 1.000 | 1.000 |
| combinational cell_fall | 1680 | 0 | 0.999 | 1.001 |
| combinational cell_rise | 1680 | 0 | 0.999 | 1.002 |
| combinational fall_transition | 1680 | 0 | 0.993 | 1.004 |
| combinational rise_transition | 1680 | 0 | 0.996 | 1.004 |
| input capacitance | 60 | 0 | 0.995 | 1.021 |
| input fall_capacitance | 60 | 0 | 0.993 | 1.024 |
| input fall_capacitance_range max | 60 | 0 | 1.000 | 1.021 |
| input fall_capacitance_range min | 60 | 0 | 0.952 | 1.071 |
| input rise_capacitance | 60 | 0 | 0.995 | 1.018 |
| input rise_capacitance_range max | 60 | 0 | 1.000 | 1.021 |
| input rise_capacitance_range min | 60 | 0 | 0.952 | 1.051 |
| internal_power arc | 3360 | 0 | 0.993 | 1.021 |
| internal_power disable | 168 | 10 | 0.997 | 1.007 |
| internal_power enable | 336 | 0 | 0.995 | 1.021 |
| internal_power passive | 1176 | 588 | 1.000 | 1.006 |
| leakage_power | 144 | 0 | 1.000 | 1.000 |
| max_capacitance | 24 | 0 | 0.994 | 1.004 |
| output capacitance | 12 | 0 | 0.999 | 1.004 |
| output fall_capacitance | 12 | 0 | 0.999 | 1.005 |
| output fall_capacitance_range max | 12 | 0 | 0.999 | 1.006 |
| output fall_capacitance_range min | 12 | 0 | 0.999 | 1.005 |
| output rise_capacitance | 12 | 0 | 1.000 | 1.002 |
| output rise_capacitance_range max | 12 | 0 | 1.000 | 1.000 |
| output rise_capacitance_range min | 12 | 0 | 1.000 | 1.005 |
| three_state_disable cell_fall | 168 | 2 | 0.999 | 1.000 |
| three_state_disable cell_rise | 168 | 2 | 0.999 | 1.003 |
| three_state_disable fall_transition | 168 | 6 | 0.999 | 1.000 |
| three_state_disable rise_transition | 168 | 10 | 0.999 | 1.003 |
| three_state_enable cell_fall | 168 | 0 | 0.997 | 1.003 |
| three_state_enable cell_rise | 168 | 2 | 0.999 | 1.005 |
| three_state_enable fall_transition | 168 | 0 | 0.994 | 1.004 |
| three_state_enable rise_transition | 168 | 0 | 0.998 | 1.004 |

| rise against fall | pairs | decided | in the wrong order |
|---|---|---|---|
| combinational cell_rise / cell_fall | 1680 | 1603 | 0 |
| combinational rise_transition / fall_transition | 1680 | 1447 | 0 |
| input rise_capacitance / fall_capacitance | 60 | 28 | 0 |
| input rise_capacitance_range / fall_capacitance_range max | 60 | 17 | 0 |
| input rise_capacitance_range / fall_capacitance_range min | 60 | 29 | 0 |
| internal_power arc | 1680 | 1377 | 0 |
| internal_power enable | 168 | 167 | 0 |
| output rise_capacitance / fall_capacitance | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range max | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range min | 12 | 0 | 0 |
| three_state_disable cell_rise / cell_fall | 168 | 168 | 0 |
| three_state_disable rise_transition / fall_transition | 168 | 168 | 0 |
| three_state_enable cell_rise / cell_fall | 168 | 168 | 0 |
| three_state_enable rise_transition / fall_transition | 168 | 166 | 0 |

| limit at the tables' edge | judged | tables' edge | off |
|---|---|---|---|
| max_transition | 60 | 2.5074 ns | 0 |
| min_capacitance | 24 | 1 fF | 0 |
| default_max_transition | 1 | 2.5074 ns | 0 |
| default_max_capacitance | 1 | 300 fF | 0 |

13800 entries, 6096 rise/fall pairs, 0 structural findings, 0 failures.

## sel_weave_slow_1p08V_125C.lib (slow)

| entry type | entries | near zero | lowest ratio | highest ratio |
|---|---|---|---|---|
| cell_leakage_power | 24 | 0 | 1.000 | 1.000 |
| combinational cell_fall | 1680 | 0 | 0.999 | 1.002 |
| combinational cell_rise | 1680 | 0 | 0.998 | 1.002 |
| combinational fall_transition | 1680 | 0 | 0.998 | 1.005 |
| combinational rise_transition | 1680 | 0 | 0.999 | 1.004 |
| input capacitance | 60 | 0 | 0.994 | 1.020 |
| input fall_capacitance | 60 | 0 | 0.992 | 1.022 |
| input fall_capacitance_range max | 60 | 0 | 1.000 | 1.022 |
| input fall_capacitance_range min | 60 | 0 | 0.950 | 1.063 |
| input rise_capacitance | 60 | 0 | 0.994 | 1.017 |
| input rise_capacitance_range max | 60 | 0 | 1.000 | 1.022 |
| input rise_capacitance_range min | 60 | 0 | 0.950 | 1.047 |
| internal_power arc | 3360 | 0 | 0.997 | 1.013 |
| internal_power disable | 168 | 16 | 0.985 | 1.012 |
| internal_power enable | 336 | 0 | 0.996 | 1.012 |
| internal_power passive | 1176 | 588 | 1.000 | 1.005 |
| leakage_power | 144 | 0 | 1.000 | 1.000 |
| max_capacitance | 24 | 0 | 0.995 | 1.003 |
| output capacitance | 12 | 0 | 0.999 | 1.005 |
| output fall_capacitance | 12 | 0 | 0.999 | 1.008 |
| output fall_capacitance_range max | 12 | 0 | 0.999 | 1.008 |
| output fall_capacitance_range min | 12 | 0 | 0.999 | 1.007 |
| output rise_capacitance | 12 | 0 | 1.000 | 1.003 |
| output rise_capacitance_range max | 12 | 0 | 1.000 | 1.000 |
| output rise_capacitance_range min | 12 | 0 | 1.000 | 1.006 |
| three_state_disable cell_fall | 168 | 8 | 0.999 | 1.001 |
| three_state_disable cell_rise | 168 | 8 | 0.999 | 1.001 |
| three_state_disable fall_transition | 168 | 20 | 0.999 | 1.000 |
| three_state_disable rise_transition | 168 | 28 | 0.999 | 1.000 |
| three_state_enable cell_fall | 168 | 0 | 0.999 | 1.001 |
| three_state_enable cell_rise | 168 | 1 | 1.000 | 1.001 |
| three_state_enable fall_transition | 168 | 0 | 0.999 | 1.003 |
| three_state_enable rise_transition | 168 | 0 | 0.999 | 1.004 |

| rise against fall | pairs | decided | in the wrong order |
|---|---|---|---|
| combinational cell_rise / cell_fall | 1680 | 1626 | 0 |
| combinational rise_transition / fall_transition | 1680 | 1456 | 0 |
| input rise_capacitance / fall_capacitance | 60 | 28 | 0 |
| input rise_capacitance_range / fall_capacitance_range max | 60 | 17 | 0 |
| input rise_capacitance_range / fall_capacitance_range min | 60 | 29 | 0 |
| internal_power arc | 1680 | 1290 | 0 |
| internal_power enable | 168 | 168 | 0 |
| output rise_capacitance / fall_capacitance | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range max | 12 | 6 | 0 |
| output rise_capacitance_range / fall_capacitance_range min | 12 | 0 | 0 |
| three_state_disable cell_rise / cell_fall | 168 | 168 | 0 |
| three_state_disable rise_transition / fall_transition | 168 | 168 | 0 |
| three_state_enable cell_rise / cell_fall | 168 | 168 | 0 |
| three_state_enable rise_transition / fall_transition | 168 | 166 | 0 |

| limit at the tables' edge | judged | tables' edge | off |
|---|---|---|---|
| max_transition | 60 | 2.5074 ns | 0 |
| min_capacitance | 24 | 1 fF | 0 |
| default_max_transition | 1 | 2.5074 ns | 0 |
| default_max_capacitance | 1 | 300 fF | 0 |

13800 entries, 6096 rise/fall pairs, 0 structural findings, 0 failures.

