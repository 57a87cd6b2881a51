# sw_einvn_tg_1

einvn: `Z = TE_B ? 1'bz : ~A` — style tg, drive 1. 6 sites (2.88 x 3.78 um, 10.886 um²).

![layout](img/sw_einvn_tg_1.png)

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
| A | 3.83 |
| TE_B | 5.55 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 73 / 74 (51 / 41) | 188 / 171 (229 / 176) | 267 / 238 (365 / 280) | 399 / 349 (590 / 453) |
| TE_B->Z |  | three_state_enable | 53 / 72 (43 / 47) | 183 / 160 (251 / 188) | 266 / 227 (401 / 300) | 402 / 339 (649 / 484) |
| TE_B->Z |  | three_state_disable | 106 / 43 (106 / 43) | 106 / 43 (106 / 43) | 106 / 43 (106 / 43) | 106 / 43 (106 / 43) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 4.19
- A->Z fall: 4.26
- TE_B->Z rise: 4.40
- TE_B->Z fall: 4.94
- A (input pin) rise when TE_B: 2.16
- A (input pin) fall when TE_B: 2.16
- TE_B (input pin) rise when !A: 1.68
- TE_B (input pin) rise when A: 2.37

Leakage, average over input states: 0.0893 nW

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
