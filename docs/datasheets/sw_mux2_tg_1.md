# sw_mux2_tg_1

mux2: `X = S ? A1 : A0` — style tg, drive 1. 10 sites (4.80 x 3.78 um, 18.144 um²).

![layout](img/sw_mux2_tg_1.png)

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
| A0 | 3.76 |
| A1 | 3.83 |
| S | 6.78 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->X | !A1&!S | combinational | 126 / 133 (25 / 27) | 207 / 212 (123 / 109) | 257 / 258 (195 / 167) | 340 / 332 (315 / 266) |
| A0->X | A1&!S | combinational | 126 / 133 (25 / 27) | 207 / 212 (123 / 109) | 257 / 258 (195 / 167) | 340 / 332 (314 / 266) |
| A0->X |  | combinational | 126 / 133 (25 / 27) | 207 / 212 (123 / 109) | 257 / 258 (195 / 167) | 340 / 332 (315 / 266) |
| A1->X | !A0&S | combinational | 117 / 127 (24 / 26) | 197 / 206 (123 / 108) | 248 / 252 (195 / 167) | 330 / 326 (314 / 266) |
| A1->X | A0&S | combinational | 117 / 127 (24 / 26) | 197 / 206 (123 / 108) | 248 / 252 (195 / 167) | 331 / 326 (314 / 265) |
| A1->X |  | combinational | 117 / 127 (24 / 26) | 197 / 206 (123 / 108) | 248 / 252 (195 / 167) | 331 / 326 (314 / 266) |
| S->X | !A0&A1 | combinational | 99 / 108 (23 / 25) | 179 / 187 (123 / 109) | 229 / 233 (195 / 167) | 312 / 307 (314 / 266) |
| S->X | A0&!A1 | combinational | 133 / 139 (25 / 26) | 214 / 217 (123 / 108) | 264 / 263 (195 / 167) | 347 / 337 (314 / 265) |
| S->X |  | combinational | 133 / 139 (25 / 26) | 214 / 217 (123 / 109) | 264 / 263 (195 / 167) | 347 / 337 (314 / 266) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->X rise when !A1&!S: 9.97
- A0->X fall when !A1&!S: 9.98
- A0->X rise when A1&!S: 9.97
- A0->X fall when A1&!S: 9.98
- A0->X rise: 9.97
- A0->X fall: 9.98
- A1->X rise when !A0&S: 9.17
- A1->X fall when !A0&S: 9.18
- A1->X rise when A0&S: 9.17
- A1->X fall when A0&S: 9.18
- A1->X rise: 9.17
- A1->X fall: 9.18
- S->X rise when !A0&A1: 9.72
- S->X fall when !A0&A1: 9.77
- S->X rise when A0&!A1: 13.76
- S->X fall when A0&!A1: 13.96
- S->X rise: 11.74
- S->X fall: 11.87
- A0 (input pin) rise when !A1&S: 2.59
- A0 (input pin) fall when !A1&S: 2.59
- A0 (input pin) rise when A1&S: 2.59
- A0 (input pin) fall when A1&S: 2.59
- A1 (input pin) rise when !A0&!S: 2.41
- A1 (input pin) fall when !A0&!S: 2.41
- A1 (input pin) rise when A0&!S: 2.41
- A1 (input pin) fall when A0&!S: 2.41
- S (input pin) rise when !A0&!A1: 3.96
- S (input pin) fall when !A0&!A1: 3.96
- S (input pin) rise when A0&A1: 3.86
- S (input pin) fall when A0&A1: 3.86

Leakage, average over input states: 0.215 nW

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
