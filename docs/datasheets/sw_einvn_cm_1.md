# sw_einvn_cm_1

einvn: `Z = TE_B ? 1'bz : ~A` — style cm, drive 1. 5 sites (2.40 x 3.78 um, 9.072 um²).

![layout](img/sw_einvn_cm_1.png)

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
| A | 3.14 |
| TE_B | 5.53 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 64 / 60 (44 / 35) | 220 / 187 (240 / 181) | 325 / 270 (385 / 292) | 498 / 408 (625 / 474) |
| TE_B->Z |  | three_state_enable | 67 / 87 (41 / 26) | 223 / 210 (264 / 194) | 331 / 295 (423 / 312) | 509 / 436 (687 / 508) |
| TE_B->Z |  | three_state_disable | 125 / 87 (125 / 87) | 125 / 87 (125 / 87) | 125 / 87 (125 / 87) | 125 / 87 (125 / 87) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 2.28
- A->Z fall: 2.37
- TE_B->Z rise: 6.69
- TE_B->Z fall: 6.86
- A (input pin) rise when TE_B: -0.00
- A (input pin) fall when TE_B: -0.00
- TE_B (input pin) rise when !A: 0.90
- TE_B (input pin) rise when A: 0.91

Leakage, average over input states: 0.0842 nW

## Nearest kit cell: sg13g2_einvn_2 (kit Liberty, typ)

Read from the kit's tables by their bilinear interpolation, as a timing tool reads them (the kit's load axes differ per cell).

Area 16.330 um²; input capacitance A 4.08 fF, TE_B 4.86 fF.

| arc | when | type | 1 fF rise/fall | 23.4 fF rise/fall | 39 fF rise/fall | 64.8 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 30 / 22 | 106 / 82 | 159 / 124 | 240 / 187 |
| TE_B->Z |  | three_state_disable_rise | 81 / - | 81 / - | 81 / - | 81 / - |
| TE_B->Z |  | three_state_enable_rise | 44 / - | 113 / - | 161 / - | 238 / - |

Kit energy per transition (internal, 23.4 fF, fJ): A->Z rise 2.98; A->Z fall 2.80; TE_B->Z rise 7.61; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -2.11; TE_B (input pin) fall 7.09.

Kit leakage, average over input states: 0.24 nW
