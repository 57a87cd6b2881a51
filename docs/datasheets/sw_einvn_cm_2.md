# sw_einvn_cm_2

einvn: `Z = TE_B ? 1'bz : ~A` — style cm, drive 2. 8 sites (3.84 x 3.78 um, 14.515 um²).

![layout](img/sw_einvn_cm_2.png)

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
| A | 5.76 |
| TE_B | 7.57 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 48 / 46 (35 / 28) | 133 / 117 (124 / 94) | 186 / 159 (197 / 149) | 273 / 229 (317 / 240) |
| TE_B->Z |  | three_state_enable | 57 / 92 (28 / 17) | 137 / 154 (130 / 97) | 190 / 196 (206 / 154) | 277 / 265 (332 / 248) |
| TE_B->Z |  | three_state_disable | 186 / 150 (186 / 150) | 186 / 150 (186 / 150) | 186 / 150 (186 / 150) | 186 / 150 (186 / 150) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 2.97
- A->Z fall: 3.12
- TE_B->Z rise: 10.95
- TE_B->Z fall: 11.11
- A (input pin) rise when TE_B: 0.00
- A (input pin) fall when TE_B: 0.00
- TE_B (input pin) rise when !A: 0.34
- TE_B (input pin) rise when A: 0.38

Leakage, average over input states: 0.128 nW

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
