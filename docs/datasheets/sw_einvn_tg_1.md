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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 69 / 70 (44 / 36) | 120 / 114 (123 / 96) | 171 / 158 (202 / 156) | 274 / 244 (373 / 287) |
| TE_B->Z |  | three_state_enable | 48 / 68 (34 / 41) | 106 / 108 (127 / 104) | 165 / 148 (219 / 167) | 272 / 232 (411 / 307) |
| TE_B->Z |  | three_state_disable | 106 / 43 (106 / 43) | 106 / 43 (106 / 43) | 106 / 43 (106 / 43) | 106 / 43 (106 / 43) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 4.08
- A->Z fall: 4.16
- TE_B->Z rise: 4.40
- TE_B->Z fall: 4.92
- A (input pin) rise when TE_B: 2.17
- A (input pin) fall when TE_B: 2.17
- TE_B (input pin) rise when !A: 0.26
- TE_B (input pin) rise when A: 1.24

Leakage, average over input states: 0.0893 nW

## Nearest kit cell: sg13g2_einvn_2 (kit Liberty, typ)

Area 16.330 um²; input capacitance A 4.08 fF, TE_B 4.86 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 27 / 20 | 61 / 47 | 95 / 74 | 163 / 128 |
| TE_B->Z |  | three_state_disable_rise | 82 / - | 82 / - | 82 / - | 82 / - |
| TE_B->Z |  | three_state_enable_rise | 41 / - | 72 / - | 103 / - | 165 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 2.75; A->Z fall 2.47; TE_B->Z rise 7.64; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -2.11; TE_B (input pin) fall 7.09.

Kit leakage, average over input states: 0.24 nW
