# sw_einv_tg_2

einv: `Z = TE ? ~A : 1'bz` — style tg, drive 2. 8 sites (3.84 x 3.78 um, 14.515 um²).

![layout](img/sw_einv_tg_2.png)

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
| A | 7.63 |
| TE | 6.33 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 65 / 64 (46 / 36) | 126 / 115 (128 / 95) | 166 / 149 (193 / 145) | 232 / 204 (304 / 230) |
| TE->Z |  | three_state_enable | 78 / 42 (56 / 27) | 126 / 104 (131 / 95) | 163 / 139 (200 / 147) | 228 / 196 (318 / 238) |
| TE->Z |  | three_state_disable | 44 / 175 (44 / 175) | 44 / 175 (44 / 175) | 44 / 175 (44 / 175) | 44 / 175 (44 / 175) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 7.11
- A->Z fall: 7.24
- TE->Z rise: 7.60
- TE->Z fall: 5.15
- A (input pin) rise when !TE: 4.80
- A (input pin) fall when !TE: 4.80
- TE (input pin) fall when !A: 3.09
- TE (input pin) fall when A: 2.70

Leakage, average over input states: 0.131 nW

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
