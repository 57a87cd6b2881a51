# sw_mux2i_tg_4

mux2i: `Y = ~(S ? A1 : A0)` — style tg, drive 4. 14 sites (6.72 x 3.78 um, 25.402 um²).

![layout](img/sw_mux2i_tg_4.png)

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
| A0 | 11.15 |
| A1 | 10.75 |
| S | 6.54 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 99 / 101 (28 / 29) | 126 / 129 (50 / 51) | 141 / 144 (66 / 64) | 163 / 165 (94 / 88) |
| A0->Y | A1&!S | combinational | 99 / 101 (28 / 29) | 126 / 129 (50 / 51) | 141 / 144 (66 / 64) | 163 / 165 (94 / 88) |
| A0->Y |  | combinational | 99 / 101 (28 / 29) | 126 / 129 (50 / 51) | 141 / 144 (66 / 64) | 163 / 165 (94 / 88) |
| A1->Y | !A0&S | combinational | 95 / 102 (27 / 29) | 122 / 131 (50 / 51) | 136 / 145 (66 / 65) | 158 / 167 (94 / 88) |
| A1->Y | A0&S | combinational | 95 / 102 (27 / 29) | 122 / 131 (50 / 51) | 136 / 146 (66 / 65) | 158 / 167 (94 / 88) |
| A1->Y |  | combinational | 95 / 102 (27 / 29) | 122 / 131 (50 / 51) | 136 / 146 (66 / 65) | 158 / 167 (94 / 88) |
| S->Y | !A0&A1 | combinational | 139 / 142 (26 / 28) | 167 / 171 (50 / 50) | 181 / 186 (66 / 64) | 203 / 207 (94 / 87) |
| S->Y | A0&!A1 | combinational | 115 / 124 (25 / 28) | 142 / 152 (49 / 50) | 157 / 167 (65 / 64) | 179 / 188 (93 / 87) |
| S->Y |  | combinational | 139 / 142 (26 / 28) | 167 / 171 (50 / 50) | 181 / 186 (66 / 64) | 203 / 207 (94 / 87) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->Y rise when !A1&!S: 6.12
- A0->Y fall when !A1&!S: 6.00
- A0->Y rise when A1&!S: 6.12
- A0->Y fall when A1&!S: 5.99
- A0->Y rise: 6.12
- A0->Y fall: 6.00
- A1->Y rise when !A0&S: 6.07
- A1->Y fall when !A0&S: 6.07
- A1->Y rise when A0&S: 6.07
- A1->Y fall when A0&S: 6.07
- A1->Y rise: 6.07
- A1->Y fall: 6.07
- S->Y rise when !A0&A1: 10.97
- S->Y fall when !A0&A1: 11.20
- S->Y rise when A0&!A1: 9.29
- S->Y fall when A0&!A1: 9.43
- S->Y rise: 10.13
- S->Y fall: 10.32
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

Leakage, average over input states: 0.205 nW

## Nearest kit cell: sg13g2_mux2_2 (kit Liberty, typ)

Read from the kit's tables by their bilinear interpolation, as a timing tool reads them (the kit's load axes differ per cell).

Area 19.958 um²; input capacitance A0 2.77 fF, A1 2.88 fF, S 5.04 fF.

| arc | when | type | 1 fF rise/fall | 23.4 fF rise/fall | 39 fF rise/fall | 64.8 fF rise/fall |
|---|---|---|---|---|---|---|
| A0->X |  | combinational | 128 / 151 | 166 / 194 | 193 / 224 | 231 / 262 |
| A1->X |  | combinational | 121 / 150 | 162 / 194 | 191 / 224 | 231 / 262 |
| S->X | (!A0 * A1) | combinational | 127 / 161 | 165 / 199 | 192 / 226 | 231 / 261 |
| S->X |  | combinational | 127 / 161 | 165 / 199 | 192 / 226 | 231 / 261 |
| S->X | (A0 * !A1) | combinational | 161 / 193 | 199 / 232 | 226 / 259 | 264 / 294 |

Kit energy per transition (internal, 23.4 fF, fJ): A0->X rise 12.71; A0->X fall 12.52; A1->X rise 12.81; A1->X fall 12.43; S->X rise when (A0 * !A1) 13.37; S->X fall when (A0 * !A1) 13.38; S->X rise when (!A0 * A1) 13.15; S->X fall when (!A0 * A1) 12.66; S->X rise 13.15; S->X fall 12.66; S (input pin) rise when (A0 * A1) 3.75; S (input pin) fall when (A0 * A1) 3.77; S (input pin) rise when (!A0 * !A1) 3.55; S (input pin) fall when (!A0 * !A1) 3.96; S (input pin) rise 3.75; S (input pin) fall 3.96.

Kit leakage, average over input states: 0.309 nW
