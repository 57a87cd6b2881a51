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

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 74 / 72 (52 / 40) | 189 / 169 (231 / 175) | 269 / 236 (366 / 279) | 401 / 347 (591 / 451) |
| TE->Z |  | three_state_enable | 76 / 49 (51 / 33) | 184 / 157 (253 / 186) | 265 / 226 (403 / 298) | 400 / 340 (651 / 483) |
| TE->Z |  | three_state_disable | 31 / 124 (31 / 124) | 31 / 124 (31 / 124) | 31 / 124 (31 / 124) | 31 / 124 (31 / 124) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 4.19
- A->Z fall: 4.25
- TE->Z rise: 5.24
- TE->Z fall: 4.01
- A (input pin) rise when !TE: 2.16
- A (input pin) fall when !TE: 2.16
- TE (input pin) fall when !A: 2.54
- TE (input pin) fall when A: 2.27

Leakage, average over input states: 0.0854 nW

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
