# sw_einvn_tg_4

einvn: `Z = TE_B ? 1'bz : ~A` — style tg, drive 4. 14 sites (6.72 x 3.78 um, 25.402 um²).

![layout](img/sw_einvn_tg_4.png)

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
| A | 14.37 |
| TE_B | 10.25 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 63 / 68 (46 / 41) | 94 / 97 (83 / 71) | 114 / 115 (112 / 94) | 146 / 143 (165 / 134) |
| TE_B->Z |  | three_state_enable | 47 / 86 (31 / 80) | 88 / 107 (75 / 89) | 112 / 121 (110 / 106) | 149 / 144 (166 / 142) |
| TE_B->Z |  | three_state_disable | 278 / 84 (278 / 84) | 278 / 84 (278 / 84) | 278 / 84 (278 / 84) | 278 / 84 (278 / 84) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 15.44
- A->Z fall: 15.77
- TE_B->Z rise: 10.95
- TE_B->Z fall: 13.58
- A (input pin) rise when TE_B: 8.89
- A (input pin) fall when TE_B: 8.89
- TE_B (input pin) rise when !A: 1.64
- TE_B (input pin) rise when A: 4.79

Leakage, average over input states: 0.237 nW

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
