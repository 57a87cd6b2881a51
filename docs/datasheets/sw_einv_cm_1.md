# sw_einv_cm_1

einv: `Z = TE ? ~A : 1'bz` — style cm, drive 1. 5 sites (2.40 x 3.78 um, 9.072 um²).

![layout](img/sw_einv_cm_1.png)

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
| A | 3.14 |
| TE | 5.15 |

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 57 / 55 (36 / 29) | 127 / 112 (123 / 94) | 197 / 169 (210 / 159) | 333 / 277 (394 / 299) |
| TE->Z |  | three_state_enable | 90 / 56 (25 / 25) | 159 / 112 (127 / 97) | 228 / 168 (229 / 169) | 366 / 277 (433 / 319) |
| TE->Z |  | three_state_disable | 58 / 150 (58 / 150) | 58 / 150 (58 / 150) | 58 / 150 (58 / 150) | 58 / 150 (58 / 150) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 1.98
- A->Z fall: 2.05
- TE->Z rise: 7.00
- TE->Z fall: 6.66
- A (input pin) rise when !TE: -0.00
- A (input pin) fall when !TE: -0.00
- TE (input pin) fall when !A: -0.55
- TE (input pin) fall when A: -0.67

Leakage, average over input states: 0.0754 nW

## Nearest kit cell: sg13g2_einvn_2 (kit Liberty, typ)

Area 16.330 um²; input capacitance A 4.08 fF, TE_B 4.86 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 27 / 20 | 61 / 47 | 95 / 74 | 163 / 128 |
| TE_B->Z |  | three_state_disable_rise | 82 / - | 82 / - | 82 / - | 82 / - |
| TE_B->Z |  | three_state_enable_rise | 41 / - | 72 / - | 103 / - | 165 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 2.75; A->Z fall 2.47; TE_B->Z rise 7.64; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -2.11; TE_B (input pin) fall 7.09.

Kit leakage, average over input states: 0.24 nW
