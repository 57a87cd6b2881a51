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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 44 / 44 (31 / 25) | 83 / 76 (71 / 55) | 121 / 108 (111 / 84) | 191 / 164 (201 / 152) |
| TE->Z |  | three_state_enable | 97 / 50 (18 / 20) | 131 / 79 (66 / 53) | 166 / 109 (114 / 86) | 234 / 163 (211 / 157) |
| TE->Z |  | three_state_disable | 111 / 230 (111 / 230) | 111 / 230 (111 / 230) | 111 / 230 (111 / 230) | 111 / 230 (111 / 230) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 2.63
- A->Z fall: 2.71
- TE->Z rise: 11.88
- TE->Z fall: 10.93
- A (input pin) rise when !TE: -0.00
- A (input pin) fall when !TE: -0.00
- TE (input pin) fall when !A: -1.86
- TE (input pin) fall when A: -2.01

Leakage, average over input states: 0.111 nW

## Nearest kit cell: sg13g2_einvn_2 (kit Liberty, typ)

Area 16.330 um²; input capacitance A 4.08 fF, TE_B 4.86 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 27 / 20 | 61 / 47 | 95 / 74 | 163 / 128 |
| TE_B->Z |  | three_state_disable_rise | 82 / - | 82 / - | 82 / - | 82 / - |
| TE_B->Z |  | three_state_enable_rise | 41 / - | 72 / - | 103 / - | 165 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 2.75; A->Z fall 2.47; TE_B->Z rise 7.64; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -2.11; TE_B (input pin) fall 7.09.

Kit leakage, average over input states: 0.24 nW
