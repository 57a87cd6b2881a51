# sw_mux2i_cm_1

mux2i: `Y = ~(S ? A1 : A0)` — style cm, drive 1. 7 sites (3.36 x 3.78 um, 12.701 um²).

![layout](img/sw_mux2i_cm_1.png)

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
| A0 | 3.01 |
| A1 | 3.09 |
| S | 6.48 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 79 / 77 (48 / 39) | 232 / 200 (252 / 195) | 336 / 284 (397 / 306) | 509 / 421 (637 / 488) |
| A0->Y | A1&!S | combinational | 79 / 77 (48 / 39) | 232 / 200 (252 / 195) | 336 / 284 (397 / 306) | 509 / 421 (637 / 488) |
| A0->Y |  | combinational | 79 / 77 (48 / 39) | 232 / 200 (252 / 195) | 336 / 284 (397 / 306) | 509 / 421 (637 / 488) |
| A1->Y | !A0&S | combinational | 80 / 76 (48 / 39) | 233 / 198 (253 / 193) | 338 / 282 (398 / 304) | 510 / 419 (639 / 486) |
| A1->Y | A0&S | combinational | 80 / 76 (48 / 39) | 233 / 198 (253 / 193) | 338 / 282 (398 / 304) | 510 / 419 (639 / 486) |
| A1->Y |  | combinational | 80 / 76 (48 / 39) | 233 / 198 (253 / 193) | 338 / 282 (398 / 304) | 510 / 419 (639 / 486) |
| S->Y | !A0&A1 | combinational | 56 / 55 (42 / 33) | 205 / 179 (251 / 193) | 310 / 263 (397 / 304) | 483 / 400 (637 / 486) |
| S->Y | A0&!A1 | combinational | 109 / 105 (44 / 38) | 257 / 220 (253 / 195) | 360 / 302 (398 / 306) | 530 / 438 (639 / 488) |
| S->Y |  | combinational | 109 / 105 (44 / 38) | 257 / 220 (253 / 195) | 360 / 302 (398 / 306) | 530 / 438 (639 / 488) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->Y rise when !A1&!S: 3.81
- A0->Y fall when !A1&!S: 4.21
- A0->Y rise when A1&!S: 3.81
- A0->Y fall when A1&!S: 4.21
- A0->Y rise: 3.81
- A0->Y fall: 4.21
- A1->Y rise when !A0&S: 3.79
- A1->Y fall when !A0&S: 4.19
- A1->Y rise when A0&S: 3.79
- A1->Y fall when A0&S: 4.19
- A1->Y rise: 3.79
- A1->Y fall: 4.19
- S->Y rise when !A0&A1: 4.56
- S->Y fall when !A0&A1: 4.92
- S->Y rise when A0&!A1: 7.71
- S->Y fall when A0&!A1: 7.59
- S->Y rise: 6.14
- S->Y fall: 6.25
- A0 (input pin) rise when !A1&S: 0.01
- A0 (input pin) fall when !A1&S: 0.01
- A0 (input pin) rise when A1&S: 0.02
- A0 (input pin) fall when A1&S: 0.02
- A1 (input pin) rise when !A0&!S: 0.01
- A1 (input pin) fall when !A0&!S: 0.01
- A1 (input pin) rise when A0&!S: 0.02
- A1 (input pin) fall when A0&!S: 0.02
- S (input pin) rise when !A0&!A1: 3.70
- S (input pin) fall when !A0&!A1: 3.70
- S (input pin) rise when A0&A1: 3.58
- S (input pin) fall when A0&A1: 3.58

Leakage, average over input states: 0.117 nW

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
