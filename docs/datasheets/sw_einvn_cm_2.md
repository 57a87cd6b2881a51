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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 44 / 44 (31 / 25) | 83 / 76 (71 / 55) | 122 / 108 (111 / 84) | 191 / 164 (201 / 152) |
| TE_B->Z |  | three_state_enable | 54 / 90 (24 / 14) | 90 / 118 (69 / 49) | 126 / 145 (115 / 85) | 194 / 200 (211 / 157) |
| TE_B->Z |  | three_state_disable | 187 / 150 (187 / 150) | 187 / 150 (187 / 150) | 187 / 150 (187 / 150) | 187 / 150 (187 / 150) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 2.63
- A->Z fall: 2.71
- TE_B->Z rise: 10.95
- TE_B->Z fall: 11.11
- A (input pin) rise when TE_B: 0.00
- A (input pin) fall when TE_B: 0.00
- TE_B (input pin) rise when !A: -3.21
- TE_B (input pin) rise when A: -2.36

Leakage, average over input states: 0.128 nW

## Nearest kit cell: sg13g2_einvn_2 (kit Liberty, typ)

Area 16.330 um²; input capacitance A 4.08 fF, TE_B 4.86 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 27 / 20 | 61 / 47 | 95 / 74 | 163 / 128 |
| TE_B->Z |  | three_state_disable_rise | 82 / - | 82 / - | 82 / - | 82 / - |
| TE_B->Z |  | three_state_enable_rise | 41 / - | 72 / - | 103 / - | 165 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 2.75; A->Z fall 2.47; TE_B->Z rise 7.64; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -2.11; TE_B (input pin) fall 7.09.

Kit leakage, average over input states: 0.24 nW
