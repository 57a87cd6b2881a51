# sw_einvn_tg_2

einvn: `Z = TE_B ? 1'bz : ~A` — style tg, drive 2. 8 sites (3.84 x 3.78 um, 14.515 um²).

![layout](img/sw_einvn_tg_2.png)

## Truth table

| A | TE_B | Z |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | z |
| 1 | 0 | 0 |
| 1 | 1 | z |

## Pins (typ, 1.20 V, 25 C)

| pin | capacitance (fF) |
|---|---|
| A | 7.63 |
| TE_B | 6.91 |

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 61 / 64 (42 / 35) | 88 / 88 (78 / 62) | 115 / 112 (114 / 90) | 167 / 155 (195 / 151) |
| TE_B->Z |  | three_state_enable | 41 / 72 (28 / 54) | 75 / 91 (70 / 74) | 109 / 109 (112 / 95) | 165 / 148 (201 / 156) |
| TE_B->Z |  | three_state_disable | 145 / 57 (145 / 57) | 145 / 57 (145 / 57) | 145 / 57 (145 / 57) | 145 / 57 (145 / 57) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 6.93
- A->Z fall: 7.09
- TE_B->Z rise: 5.74
- TE_B->Z fall: 6.57
- A (input pin) rise when TE_B: 4.81
- A (input pin) fall when TE_B: 4.81
- TE_B (input pin) rise when !A: -0.21
- TE_B (input pin) rise when A: 1.79

Leakage, average over input states: 0.139 nW

## Nearest kit cell: sg13g2_einvn_2 (kit Liberty, typ)

Area 16.330 um²; input capacitance A 4.08 fF, TE_B 4.86 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 27 / 20 | 61 / 47 | 95 / 74 | 163 / 128 |
| TE_B->Z |  | three_state_disable_rise | 82 / - | 82 / - | 82 / - | 82 / - |
| TE_B->Z |  | three_state_enable_rise | 41 / - | 72 / - | 103 / - | 165 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 2.75; A->Z fall 2.47; TE_B->Z rise 7.64; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -2.11; TE_B (input pin) fall 7.09.

Kit leakage, average over input states: 0.24 nW
