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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 62 / 68 (46 / 40) | 76 / 81 (62 / 54) | 91 / 94 (78 / 67) | 116 / 117 (115 / 96) |
| TE_B->Z |  | three_state_enable | 45 / 86 (30 / 81) | 64 / 96 (50 / 84) | 83 / 105 (69 / 88) | 115 / 123 (112 / 107) |
| TE_B->Z |  | three_state_disable | 278 / 84 (278 / 84) | 278 / 84 (278 / 84) | 278 / 84 (278 / 84) | 278 / 84 (278 / 84) |

## Energy per transition (internal, 10 fF load, fJ)

- A->Z rise: 15.23
- A->Z fall: 15.58
- TE_B->Z rise: 10.86
- TE_B->Z fall: 13.46
- A (input pin) rise when TE_B: 8.91
- A (input pin) fall when TE_B: 8.91
- TE_B (input pin) rise when !A: -3.69
- TE_B (input pin) rise when A: 0.83

Leakage, average over input states: 0.237 nW

## Nearest kit cell: sg13g2_einvn_4 (kit Liberty, typ)

Area 23.587 um²; input capacitance A 7.96 fF, TE_B 9.06 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A->Z |  | combinational | 25 / 18 | 42 / 32 | 59 / 46 | 94 / 73 |
| TE_B->Z |  | three_state_disable_rise | 84 / - | 84 / - | 84 / - | 84 / - |
| TE_B->Z |  | three_state_enable_rise | 40 / - | 56 / - | 72 / - | 103 / - |

Kit energy per transition (internal, 10 fF, fJ): A->Z rise 5.39; A->Z fall 4.57; TE_B->Z rise 15.50; TE_B->Z fall 0.00; A (input pin) rise 0.00; A (input pin) fall 0.00; TE_B (input pin) rise -4.81; TE_B (input pin) fall 14.07.

Kit leakage, average over input states: 0.477 nW
