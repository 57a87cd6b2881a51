# sw_mux2i_tg_2

mux2i: `Y = ~(S ? A1 : A0)` — style tg, drive 2. 11 sites (5.28 x 3.78 um, 19.958 um²).

![layout](img/sw_mux2i_tg_2.png)

## Truth table

| A0 | A1 | S | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Pins (typ, 1.20 V, 25 C)

| pin | capacitance (fF) |
|---|---|
| A0 | 7.56 |
| A1 | 7.16 |
| S | 6.54 |

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 83 / 84 (23 / 23) | 102 / 103 (42 / 39) | 121 / 122 (62 / 56) | 155 / 153 (105 / 92) |
| A0->Y | A1&!S | combinational | 83 / 84 (23 / 23) | 102 / 103 (42 / 39) | 121 / 122 (62 / 56) | 155 / 153 (105 / 92) |
| A0->Y |  | combinational | 83 / 84 (23 / 23) | 102 / 103 (42 / 39) | 121 / 122 (62 / 56) | 155 / 153 (105 / 92) |
| A1->Y | !A0&S | combinational | 79 / 85 (23 / 23) | 98 / 104 (42 / 39) | 117 / 123 (62 / 56) | 151 / 154 (105 / 92) |
| A1->Y | A0&S | combinational | 79 / 85 (23 / 23) | 98 / 104 (42 / 39) | 117 / 123 (62 / 56) | 151 / 154 (105 / 92) |
| A1->Y |  | combinational | 79 / 85 (23 / 23) | 98 / 104 (42 / 39) | 117 / 123 (62 / 56) | 151 / 154 (105 / 92) |
| S->Y | !A0&A1 | combinational | 123 / 123 (18 / 18) | 141 / 142 (39 / 36) | 160 / 160 (60 / 55) | 194 / 192 (105 / 92) |
| S->Y | A0&!A1 | combinational | 93 / 98 (17 / 18) | 112 / 116 (38 / 36) | 131 / 135 (60 / 54) | 164 / 166 (105 / 92) |
| S->Y |  | combinational | 123 / 123 (18 / 18) | 141 / 142 (39 / 37) | 160 / 160 (60 / 55) | 194 / 192 (105 / 92) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->Y rise when !A1&!S: 3.06
- A0->Y fall when !A1&!S: 2.99
- A0->Y rise when A1&!S: 3.06
- A0->Y fall when A1&!S: 2.99
- A0->Y rise: 3.06
- A0->Y fall: 2.99
- A1->Y rise when !A0&S: 3.02
- A1->Y fall when !A0&S: 3.05
- A1->Y rise when A0&S: 3.02
- A1->Y fall when A0&S: 3.05
- A1->Y rise: 3.02
- A1->Y fall: 3.05
- S->Y rise when !A0&A1: 7.70
- S->Y fall when !A0&A1: 7.82
- S->Y rise when A0&!A1: 6.00
- S->Y fall when A0&!A1: 6.07
- S->Y rise: 6.85
- S->Y fall: 6.94
- A0 (input pin) rise when !A1&S: -0.00
- A0 (input pin) fall when !A1&S: -0.00
- A0 (input pin) rise when A1&S: -0.00
- A0 (input pin) fall when A1&S: -0.00
- A1 (input pin) rise when !A0&!S: -0.00
- A1 (input pin) fall when !A0&!S: -0.00
- A1 (input pin) rise when A0&!S: -0.00
- A1 (input pin) fall when A0&!S: -0.00
- S (input pin) rise when !A0&!A1: 3.76
- S (input pin) fall when !A0&!A1: 3.76
- S (input pin) rise when A0&A1: 3.88
- S (input pin) fall when A0&A1: 3.88

Leakage, average over input states: 0.125 nW

## Nearest kit cell: sg13g2_mux2_2 (kit Liberty, typ)

Area 19.958 um²; input capacitance A0 2.77 fF, A1 2.88 fF, S 5.04 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A0->X |  | combinational | 127 / 150 | 144 / 169 | 161 / 189 | 196 / 227 |
| A1->X |  | combinational | 120 / 150 | 138 / 169 | 157 / 188 | 194 / 227 |
| S->X | (!A0 * A1) | combinational | 126 / 160 | 144 / 177 | 161 / 195 | 195 / 229 |
| S->X |  | combinational | 126 / 160 | 144 / 177 | 161 / 195 | 195 / 229 |
| S->X | (A0 * !A1) | combinational | 160 / 193 | 177 / 210 | 194 / 227 | 228 / 261 |

Kit energy per transition (internal, 10 fF, fJ): A0->X rise 12.53; A0->X fall 12.36; A1->X rise 12.62; A1->X fall 12.27; S->X rise when (A0 * !A1) 13.12; S->X fall when (A0 * !A1) 13.17; S->X rise when (!A0 * A1) 12.94; S->X fall when (!A0 * A1) 12.45; S->X rise 12.94; S->X fall 12.45; S (input pin) rise when (A0 * A1) 3.75; S (input pin) fall when (A0 * A1) 3.77; S (input pin) rise when (!A0 * !A1) 3.55; S (input pin) fall when (!A0 * !A1) 3.96; S (input pin) rise 3.75; S (input pin) fall 3.96.

Kit leakage, average over input states: 0.309 nW
