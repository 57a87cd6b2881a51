# sw_einv_tg_4

einv: `Z = TE ? ~A : 1'bz` — style tg, drive 4. 14 sites (6.72 x 3.78 um, 25.402 um²).

![layout](img/sw_einv_tg_4.png)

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
| A | 14.37 |
| TE | 9.04 |

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 67 / 63 (48 / 37) | 82 / 76 (66 / 49) | 97 / 88 (84 / 61) | 124 / 110 (122 / 88) |
| TE->Z |  | three_state_enable | 92 / 43 (81 / 26) | 102 / 59 (90 / 39) | 112 / 75 (99 / 53) | 132 / 100 (131 / 84) |
| TE->Z |  | three_state_disable | 71 / 331 (71 / 331) | 71 / 331 (71 / 331) | 71 / 331 (71 / 331) | 71 / 331 (71 / 331) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 15.23
- A->Z fall: 15.60
- TE->Z rise: 15.49
- TE->Z fall: 10.15
- A (input pin) rise when !TE: 8.90
- A (input pin) fall when !TE: 8.90
- TE (input pin) fall when !A: 1.42
- TE (input pin) fall when A: -2.12

Leakage, average over input states: 0.222 nW

## Nearest kit cell: sg13g2_einvn_4 (kit Liberty, typ)

Area 23.587 um²; input capacitance A 7.96 fF, TE_B 9.06 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 25 / 18 | 42 / 32 | 59 / 46 | 94 / 73 |
| TE_B->Z |  | three_state_disable_rise | 84 / - | 84 / - | 84 / - | 84 / - |
| TE_B->Z |  | three_state_enable_rise | 40 / - | 56 / - | 72 / - | 103 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 5.39; A->Z fall 4.57; TE_B->Z rise 15.50; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -4.81; TE_B (input pin) fall 14.07.

Kit leakage, average over input states: 0.477 nW
