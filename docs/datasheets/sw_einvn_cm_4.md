# sw_einvn_cm_4

einvn: `Z = TE_B ? 1'bz : ~A` — style cm, drive 4. 12 sites (5.76 x 3.78 um, 21.773 um²).

![layout](img/sw_einvn_cm_4.png)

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
| A | 11.49 |
| TE_B | 11.24 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 45 / 44 (33 / 26) | 94 / 85 (74 / 56) | 120 / 107 (107 / 81) | 164 / 142 (166 / 125) |
| TE_B->Z |  | three_state_enable | 54 / 106 (26 / 18) | 96 / 140 (73 / 56) | 122 / 161 (109 / 83) | 166 / 196 (170 / 128) |
| TE_B->Z |  | three_state_disable | 308 / 276 (308 / 276) | 308 / 276 (308 / 276) | 308 / 276 (308 / 276) | 308 / 276 (308 / 276) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 5.49
- A->Z fall: 5.72
- TE_B->Z rise: 20.05
- TE_B->Z fall: 20.40
- A (input pin) rise when TE_B: 0.00
- A (input pin) fall when TE_B: 0.00
- TE_B (input pin) rise when !A: -0.80
- TE_B (input pin) rise when A: -0.70

Leakage, average over input states: 0.217 nW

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
