# sw_mux2i_tg_1

mux2i: `Y = ~(S ? A1 : A0)` — style tg, drive 1. 9 sites (4.32 x 3.78 um, 16.330 um²).

![layout](img/sw_mux2i_tg_1.png)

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
| A0 | 5.77 |
| A1 | 5.36 |
| S | 6.54 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 78 / 79 (25 / 24) | 154 / 150 (120 / 102) | 205 / 194 (193 / 162) | 287 / 268 (313 / 262) |
| A0->Y | A1&!S | combinational | 78 / 79 (25 / 24) | 154 / 150 (120 / 102) | 205 / 194 (193 / 162) | 287 / 268 (313 / 262) |
| A0->Y |  | combinational | 78 / 79 (25 / 24) | 154 / 150 (120 / 102) | 205 / 194 (193 / 162) | 287 / 268 (313 / 262) |
| A1->Y | !A0&S | combinational | 75 / 79 (26 / 24) | 151 / 150 (120 / 102) | 201 / 195 (193 / 162) | 284 / 268 (313 / 262) |
| A1->Y | A0&S | combinational | 75 / 79 (26 / 24) | 151 / 150 (120 / 102) | 201 / 195 (193 / 162) | 284 / 268 (313 / 262) |
| A1->Y |  | combinational | 75 / 79 (26 / 24) | 151 / 150 (120 / 102) | 201 / 195 (193 / 162) | 284 / 268 (313 / 262) |
| S->Y | !A0&A1 | combinational | 118 / 117 (20 / 19) | 193 / 187 (120 / 102) | 243 / 231 (193 / 162) | 326 / 305 (313 / 262) |
| S->Y | A0&!A1 | combinational | 85 / 87 (19 / 18) | 160 / 156 (120 / 102) | 210 / 201 (193 / 162) | 293 / 275 (313 / 262) |
| S->Y |  | combinational | 118 / 117 (20 / 19) | 193 / 187 (120 / 102) | 243 / 231 (193 / 162) | 326 / 305 (313 / 262) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->Y rise when !A1&!S: 1.98
- A0->Y fall when !A1&!S: 1.96
- A0->Y rise when A1&!S: 1.98
- A0->Y fall when A1&!S: 1.96
- A0->Y rise: 1.98
- A0->Y fall: 1.96
- A1->Y rise when !A0&S: 1.94
- A1->Y fall when !A0&S: 1.98
- A1->Y rise when A0&S: 1.94
- A1->Y fall when A0&S: 1.98
- A1->Y rise: 1.94
- A1->Y fall: 1.98
- S->Y rise when !A0&A1: 6.72
- S->Y fall when !A0&A1: 6.82
- S->Y rise when A0&!A1: 5.05
- S->Y fall when A0&!A1: 5.09
- S->Y rise: 5.88
- S->Y fall: 5.96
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
- S (input pin) rise when A0&A1: 3.87
- S (input pin) fall when A0&A1: 3.87

Leakage, average over input states: 0.0851 nW

## Nearest kit cell: sg13g2_mux2_1 (kit Liberty, typ)

Read from the kit's tables by their bilinear interpolation, as a timing tool reads them (the kit's load axes differ per cell).

Area 18.144 um²; input capacitance A0 2.78 fF, A1 2.88 fF, S 5.05 fF.

| arc | when | type | 1 fF rise/fall | 23.4 fF rise/fall | 39 fF rise/fall | 64.8 fF rise/fall |
|---|---|---|---|---|---|---|
| A0->X |  | combinational | 113 / 129 | 183 / 204 | 226 / 242 | 298 / 300 |
| A1->X |  | combinational | 107 / 129 | 182 / 204 | 226 / 242 | 297 / 301 |
| S->X | (!A0 * A1) | combinational | 113 / 139 | 183 / 205 | 227 / 241 | 299 / 299 |
| S->X |  | combinational | 113 / 139 | 183 / 205 | 227 / 241 | 299 / 299 |
| S->X | (A0 * !A1) | combinational | 149 / 172 | 218 / 238 | 262 / 274 | 334 / 332 |

Kit energy per transition (internal, 23.4 fF, fJ): A0->X rise 8.81; A0->X fall 8.79; A1->X rise 8.91; A1->X fall 8.72; S->X rise when (A0 * !A1) 9.59; S->X fall when (A0 * !A1) 9.78; S->X rise when (!A0 * A1) 9.35; S->X fall when (!A0 * A1) 9.05; S->X rise 9.35; S->X fall 9.05; S (input pin) rise when (A0 * A1) 3.75; S (input pin) fall when (A0 * A1) 3.77; S (input pin) rise when (!A0 * !A1) 3.56; S (input pin) fall when (!A0 * !A1) 3.95; S (input pin) rise 3.75; S (input pin) fall 3.95.

Kit leakage, average over input states: 0.246 nW
