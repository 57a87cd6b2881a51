# sw_einv_tg_1

einv: `Z = TE ? ~A : 1'bz` — style tg, drive 1. 6 sites (2.88 x 3.78 um, 10.886 um²).

![layout](img/sw_einv_tg_1.png)

## Truth table

| A | TE | Z |
|---|---|---|
| 0 | 0 | z |
| 0 | 1 | 1 |
| 1 | 0 | z |
| 1 | 1 | 0 |

## Pins (typ, 1.20 V, 25 C)

| pin | capacitance (fF) |
|---|---|
| A | 3.83 |
| TE | 5.27 |

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 70 / 69 (45 / 35) | 122 / 113 (124 / 95) | 173 / 156 (204 / 154) | 275 / 242 (375 / 285) |
| TE->Z |  | three_state_enable | 72 / 45 (42 / 27) | 121 / 94 (132 / 95) | 169 / 142 (222 / 163) | 271 / 232 (412 / 305) |
| TE->Z |  | three_state_disable | 31 / 125 (31 / 125) | 31 / 125 (31 / 125) | 31 / 125 (31 / 125) | 31 / 125 (31 / 125) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 4.08
- A->Z fall: 4.16
- TE->Z rise: 5.22
- TE->Z fall: 4.00
- A (input pin) rise when !TE: 2.16
- A (input pin) fall when !TE: 2.16
- TE (input pin) fall when !A: 1.56
- TE (input pin) fall when A: 0.85

Leakage, average over input states: 0.0854 nW

## Nearest kit cell: sg13g2_einvn_2 (kit Liberty, typ)

Area 16.330 um²; input capacitance A 4.08 fF, TE_B 4.86 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 27 / 20 | 61 / 47 | 95 / 74 | 163 / 128 |
| TE_B->Z |  | three_state_disable_rise | 82 / - | 82 / - | 82 / - | 82 / - |
| TE_B->Z |  | three_state_enable_rise | 41 / - | 72 / - | 103 / - | 165 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 2.75; A->Z fall 2.47; TE_B->Z rise 7.64; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -2.11; TE_B (input pin) fall 7.09.

Kit leakage, average over input states: 0.24 nW
