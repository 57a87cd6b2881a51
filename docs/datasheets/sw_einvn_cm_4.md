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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 43 / 42 (31 / 25) | 65 / 61 (50 / 39) | 87 / 80 (68 / 52) | 123 / 109 (109 / 83) |
| TE_B->Z |  | three_state_enable | 53 / 106 (24 / 16) | 72 / 121 (45 / 33) | 91 / 136 (66 / 50) | 125 / 164 (111 / 85) |
| TE_B->Z |  | three_state_disable | 308 / 276 (308 / 276) | 308 / 276 (308 / 276) | 308 / 276 (308 / 276) | 308 / 276 (308 / 276) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 5.11
- A->Z fall: 5.23
- TE_B->Z rise: 20.05
- TE_B->Z fall: 20.40
- A (input pin) rise when TE_B: 0.00
- A (input pin) fall when TE_B: 0.00
- TE_B (input pin) rise when !A: -7.93
- TE_B (input pin) rise when A: -6.23

Leakage, average over input states: 0.217 nW

## Nearest kit cell: sg13g2_einvn_4 (kit Liberty, typ)

Area 23.587 um²; input capacitance A 7.96 fF, TE_B 9.06 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 25 / 18 | 42 / 32 | 59 / 46 | 94 / 73 |
| TE_B->Z |  | three_state_disable_rise | 84 / - | 84 / - | 84 / - | 84 / - |
| TE_B->Z |  | three_state_enable_rise | 40 / - | 56 / - | 72 / - | 103 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 5.39; A->Z fall 4.57; TE_B->Z rise 15.50; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -4.81; TE_B (input pin) fall 14.07.

Kit leakage, average over input states: 0.477 nW
