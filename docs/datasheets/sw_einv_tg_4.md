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

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 67 / 64 (49 / 37) | 101 / 91 (89 / 64) | 121 / 108 (120 / 86) | 154 / 135 (172 / 126) |
| TE->Z |  | three_state_enable | 92 / 44 (81 / 26) | 114 / 79 (102 / 56) | 130 / 98 (129 / 82) | 157 / 129 (179 / 125) |
| TE->Z |  | three_state_disable | 71 / 331 (71 / 331) | 71 / 331 (71 / 331) | 71 / 331 (71 / 331) | 71 / 331 (71 / 331) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 15.44
- A->Z fall: 15.78
- TE->Z rise: 15.61
- TE->Z fall: 10.24
- A (input pin) rise when !TE: 8.88
- A (input pin) fall when !TE: 8.88
- TE (input pin) fall when !A: 4.59
- TE (input pin) fall when A: 3.39

Leakage, average over input states: 0.222 nW

## Nearest kit cell: sg13g2_einvn_4 (kit Liberty, typ)

Read from the kit's tables by their bilinear interpolation, as a timing tool reads them (the kit's load axes differ per cell).

Area 23.587 um²; input capacitance A 7.96 fF, TE_B 9.06 fF.

| arc | when | type | 1 fF rise/fall | 23.4 fF rise/fall | 39 fF rise/fall | 64.8 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 26 / 19 | 65 / 50 | 92 / 71 | 136 / 106 |
| TE_B->Z |  | three_state_disable_rise | 83 / - | 83 / - | 83 / - | 83 / - |
| TE_B->Z |  | three_state_enable_rise | 41 / - | 76 / - | 101 / - | 141 / - |

Kit energy per transition (internal, 23.4 fF, fJ): A->Z rise 5.60; A->Z fall 4.88; TE_B->Z rise 15.48; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -4.81; TE_B (input pin) fall 14.07.

Kit leakage, average over input states: 0.477 nW
