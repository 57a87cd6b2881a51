# sw_mux2_cm_1

mux2: `X = S ? A1 : A0` — style cm, drive 1. 9 sites (4.32 x 3.78 um, 16.330 um²).

![layout](img/sw_mux2_cm_1.png)

## Truth table

| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Pins (typ, 1.20 V, 25 C)

| pin | capacitance (fF) |
|---|---|
| A0 | 3.07 |
| A1 | 3.09 |
| S | 6.48 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->X | !A1&!S | combinational | 124 / 133 (25 / 26) | 204 / 212 (123 / 108) | 255 / 258 (195 / 167) | 338 / 332 (315 / 266) |
| A0->X | A1&!S | combinational | 124 / 133 (25 / 26) | 204 / 212 (123 / 108) | 255 / 258 (195 / 167) | 338 / 332 (315 / 266) |
| A0->X |  | combinational | 124 / 133 (25 / 26) | 204 / 212 (123 / 108) | 255 / 258 (195 / 167) | 338 / 332 (315 / 266) |
| A1->X | !A0&S | combinational | 121 / 134 (25 / 26) | 202 / 213 (123 / 109) | 252 / 259 (195 / 167) | 335 / 333 (315 / 266) |
| A1->X | A0&S | combinational | 121 / 134 (25 / 26) | 202 / 213 (123 / 109) | 252 / 259 (195 / 167) | 335 / 333 (315 / 266) |
| A1->X |  | combinational | 121 / 134 (25 / 26) | 202 / 213 (123 / 109) | 252 / 259 (195 / 167) | 335 / 333 (315 / 266) |
| S->X | !A0&A1 | combinational | 100 / 108 (24 / 25) | 180 / 186 (123 / 108) | 230 / 231 (195 / 166) | 314 / 305 (315 / 265) |
| S->X | A0&!A1 | combinational | 150 / 162 (25 / 26) | 230 / 241 (123 / 109) | 281 / 286 (195 / 167) | 364 / 361 (315 / 266) |
| S->X |  | combinational | 150 / 162 (25 / 26) | 230 / 241 (123 / 109) | 281 / 286 (195 / 167) | 364 / 361 (315 / 266) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->X rise when !A1&!S: 8.81
- A0->X fall when !A1&!S: 8.53
- A0->X rise when A1&!S: 8.80
- A0->X fall when A1&!S: 8.53
- A0->X rise: 8.81
- A0->X fall: 8.53
- A1->X rise when !A0&S: 8.77
- A1->X fall when !A0&S: 8.49
- A1->X rise when A0&S: 8.77
- A1->X fall when A0&S: 8.49
- A1->X rise: 8.77
- A1->X fall: 8.49
- S->X rise when !A0&A1: 9.25
- S->X fall when !A0&A1: 9.07
- S->X rise when A0&!A1: 12.96
- S->X fall when A0&!A1: 12.87
- S->X rise: 11.11
- S->X fall: 10.97
- A0 (input pin) rise when !A1&S: 0.01
- A0 (input pin) fall when !A1&S: 0.01
- A0 (input pin) rise when A1&S: 0.02
- A0 (input pin) fall when A1&S: 0.02
- A1 (input pin) rise when !A0&!S: 0.01
- A1 (input pin) fall when !A0&!S: 0.01
- A1 (input pin) rise when A0&!S: 0.02
- A1 (input pin) fall when A0&!S: 0.02
- S (input pin) rise when !A0&!A1: 3.72
- S (input pin) fall when !A0&!A1: 3.72
- S (input pin) rise when A0&A1: 3.60
- S (input pin) fall when A0&A1: 3.60

Leakage, average over input states: 0.167 nW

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
