# sw_mux2_cm_4

mux2: `X = S ? A1 : A0` — style cm, drive 4. 13 sites (6.24 x 3.78 um, 23.587 um²).

![layout](img/sw_mux2_cm_4.png)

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
| A0->X | !A1&!S | combinational | 177 / 205 (41 / 48) | 213 / 244 (66 / 73) | 231 / 263 (82 / 88) | 256 / 289 (109 / 111) |
| A0->X | A1&!S | combinational | 177 / 205 (41 / 48) | 213 / 244 (66 / 73) | 231 / 263 (82 / 88) | 256 / 289 (109 / 111) |
| A0->X |  | combinational | 177 / 205 (41 / 48) | 213 / 244 (66 / 73) | 231 / 263 (82 / 88) | 256 / 289 (109 / 111) |
| A1->X | !A0&S | combinational | 174 / 206 (40 / 48) | 210 / 245 (66 / 73) | 228 / 264 (82 / 88) | 253 / 290 (109 / 111) |
| A1->X | A0&S | combinational | 174 / 206 (40 / 48) | 210 / 245 (65 / 73) | 228 / 264 (82 / 88) | 253 / 290 (109 / 111) |
| A1->X |  | combinational | 174 / 206 (40 / 48) | 210 / 245 (66 / 73) | 228 / 264 (82 / 88) | 253 / 290 (109 / 111) |
| S->X | !A0&A1 | combinational | 153 / 177 (40 / 48) | 189 / 215 (66 / 73) | 207 / 234 (82 / 87) | 232 / 260 (109 / 111) |
| S->X | A0&!A1 | combinational | 199 / 232 (41 / 48) | 236 / 271 (66 / 73) | 253 / 290 (82 / 88) | 279 / 316 (109 / 111) |
| S->X |  | combinational | 199 / 232 (41 / 48) | 236 / 271 (66 / 73) | 253 / 290 (82 / 88) | 279 / 316 (109 / 111) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->X rise when !A1&!S: 20.68
- A0->X fall when !A1&!S: 20.67
- A0->X rise when A1&!S: 20.68
- A0->X fall when A1&!S: 20.67
- A0->X rise: 20.68
- A0->X fall: 20.67
- A1->X rise when !A0&S: 20.62
- A1->X fall when !A0&S: 20.61
- A1->X rise when A0&S: 20.61
- A1->X fall when A0&S: 20.61
- A1->X rise: 20.61
- A1->X fall: 20.61
- S->X rise when !A0&A1: 21.26
- S->X fall when !A0&A1: 21.27
- S->X rise when A0&!A1: 24.43
- S->X fall when A0&!A1: 24.81
- S->X rise: 22.84
- S->X fall: 23.04
- A0 (input pin) rise when !A1&S: 0.01
- A0 (input pin) fall when !A1&S: 0.01
- A0 (input pin) rise when A1&S: 0.02
- A0 (input pin) fall when A1&S: 0.02
- A1 (input pin) rise when !A0&!S: 0.01
- A1 (input pin) fall when !A0&!S: 0.01
- A1 (input pin) rise when A0&!S: 0.02
- A1 (input pin) fall when A0&!S: 0.02
- S (input pin) rise when !A0&!A1: 3.73
- S (input pin) fall when !A0&!A1: 3.73
- S (input pin) rise when A0&A1: 3.61
- S (input pin) fall when A0&A1: 3.61

Leakage, average over input states: 0.314 nW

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
