# sw_einv_cm_2

einv: `Z = TE ? ~A : 1'bz` — style cm, drive 2. 8 sites (3.84 x 3.78 um, 14.515 um²).

![layout](img/sw_einv_cm_2.png)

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
| A | 5.76 |
| TE | 6.82 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 48 / 46 (35 / 28) | 133 / 118 (124 / 94) | 186 / 160 (197 / 149) | 273 / 229 (317 / 240) |
| TE->Z |  | three_state_enable | 99 / 52 (23 / 22) | 176 / 117 (130 / 97) | 229 / 159 (206 / 153) | 317 / 229 (332 / 248) |
| TE->Z |  | three_state_disable | 112 / 230 (112 / 230) | 112 / 230 (112 / 230) | 112 / 230 (112 / 230) | 112 / 230 (112 / 230) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A->Z rise: 2.96
- A->Z fall: 3.13
- TE->Z rise: 11.88
- TE->Z fall: 10.93
- A (input pin) rise when !TE: -0.00
- A (input pin) fall when !TE: -0.00
- TE (input pin) fall when !A: 1.18
- TE (input pin) fall when A: 1.14

Leakage, average over input states: 0.111 nW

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
