# sw_mux2_tg_2

mux2: `X = S ? A1 : A0` — style tg, drive 2. 12 sites (5.76 x 3.78 um, 21.773 um²).

![layout](img/sw_mux2_tg_2.png)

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
| A0->X | !A1&!S | combinational | 138 / 149 (28 / 32) | 189 / 203 (76 / 75) | 216 / 229 (110 / 103) | 259 / 269 (168 / 150) |
| A0->X | A1&!S | combinational | 138 / 149 (28 / 32) | 189 / 203 (76 / 75) | 216 / 229 (110 / 103) | 259 / 269 (168 / 150) |
| A0->X |  | combinational | 138 / 149 (28 / 32) | 189 / 203 (76 / 75) | 216 / 229 (110 / 103) | 259 / 269 (168 / 150) |
| A1->X | !A0&S | combinational | 130 / 145 (27 / 31) | 180 / 197 (75 / 75) | 207 / 224 (109 / 103) | 249 / 264 (167 / 150) |
| A1->X | A0&S | combinational | 130 / 145 (27 / 31) | 180 / 197 (75 / 75) | 207 / 224 (109 / 103) | 249 / 264 (167 / 150) |
| A1->X |  | combinational | 130 / 145 (27 / 31) | 180 / 197 (75 / 75) | 207 / 224 (109 / 103) | 249 / 264 (167 / 150) |
| S->X | !A0&A1 | combinational | 114 / 129 (27 / 31) | 164 / 183 (75 / 75) | 191 / 209 (109 / 103) | 234 / 249 (167 / 150) |
| S->X | A0&!A1 | combinational | 143 / 153 (28 / 31) | 194 / 206 (76 / 75) | 221 / 232 (110 / 103) | 263 / 272 (168 / 150) |
| S->X |  | combinational | 143 / 153 (28 / 31) | 194 / 206 (76 / 75) | 221 / 232 (110 / 103) | 263 / 272 (168 / 150) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->X rise when !A1&!S: 13.81
- A0->X fall when !A1&!S: 13.91
- A0->X rise when A1&!S: 13.81
- A0->X fall when A1&!S: 13.91
- A0->X rise: 13.81
- A0->X fall: 13.91
- A1->X rise when !A0&S: 13.02
- A1->X fall when !A0&S: 13.11
- A1->X rise when A0&S: 13.02
- A1->X fall when A0&S: 13.11
- A1->X rise: 13.02
- A1->X fall: 13.11
- S->X rise when !A0&A1: 13.65
- S->X fall when !A0&A1: 13.78
- S->X rise when A0&!A1: 17.41
- S->X fall when A0&!A1: 17.70
- S->X rise: 15.53
- S->X fall: 15.74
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
- S (input pin) rise when A0&A1: 3.87
- S (input pin) fall when A0&A1: 3.87

Leakage, average over input states: 0.264 nW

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
