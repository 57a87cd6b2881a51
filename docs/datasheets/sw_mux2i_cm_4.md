# sw_mux2i_cm_4

mux2i: `Y = ~(S ? A1 : A0)` — style cm, drive 4. 13 sites (6.24 x 3.78 um, 23.587 um²).

![layout](img/sw_mux2i_cm_4.png)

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
| A0 | 3.05 |
| A1 | 3.09 |
| S | 6.48 |

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 205 / 199 (26 / 26) | 233 / 228 (48 / 48) | 248 / 242 (64 / 62) | 270 / 263 (92 / 85) |
| A0->Y | A1&!S | combinational | 205 / 199 (26 / 26) | 233 / 228 (48 / 48) | 248 / 242 (64 / 62) | 270 / 263 (92 / 85) |
| A0->Y |  | combinational | 205 / 199 (26 / 26) | 233 / 228 (48 / 48) | 248 / 242 (64 / 62) | 270 / 263 (92 / 85) |
| A1->Y | !A0&S | combinational | 206 / 197 (26 / 26) | 235 / 225 (48 / 48) | 250 / 240 (64 / 62) | 272 / 261 (92 / 85) |
| A1->Y | A0&S | combinational | 206 / 197 (26 / 26) | 235 / 225 (48 / 48) | 250 / 240 (64 / 61) | 272 / 261 (92 / 85) |
| A1->Y |  | combinational | 206 / 197 (26 / 26) | 235 / 225 (48 / 48) | 250 / 240 (64 / 62) | 272 / 261 (92 / 85) |
| S->Y | !A0&A1 | combinational | 180 / 175 (25 / 26) | 208 / 204 (48 / 48) | 223 / 218 (64 / 61) | 245 / 239 (92 / 85) |
| S->Y | A0&!A1 | combinational | 234 / 225 (26 / 26) | 263 / 254 (48 / 48) | 277 / 268 (64 / 62) | 299 / 289 (92 / 85) |
| S->Y |  | combinational | 234 / 225 (26 / 26) | 263 / 254 (48 / 48) | 277 / 268 (64 / 62) | 299 / 289 (92 / 85) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->Y rise when !A1&!S: 23.87
- A0->Y fall when !A1&!S: 24.64
- A0->Y rise when A1&!S: 23.87
- A0->Y fall when A1&!S: 24.64
- A0->Y rise: 23.87
- A0->Y fall: 24.64
- A1->Y rise when !A0&S: 23.86
- A1->Y fall when !A0&S: 24.63
- A1->Y rise when A0&S: 23.86
- A1->Y fall when A0&S: 24.63
- A1->Y rise: 23.86
- A1->Y fall: 24.63
- S->Y rise when !A0&A1: 24.48
- S->Y fall when !A0&A1: 25.14
- S->Y rise when A0&!A1: 28.22
- S->Y fall when A0&!A1: 28.82
- S->Y rise: 26.35
- S->Y fall: 26.98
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

Leakage, average over input states: 0.364 nW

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
