# sw_mux2_cm_2

mux2: `X = S ? A1 : A0` — style cm, drive 2. 10 sites (4.80 x 3.78 um, 18.144 um²).

![layout](img/sw_mux2_cm_2.png)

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
| A0->X | !A1&!S | combinational | 140 / 155 (28 / 31) | 190 / 208 (76 / 74) | 217 / 234 (110 / 102) | 260 / 274 (168 / 150) |
| A0->X | A1&!S | combinational | 140 / 155 (28 / 31) | 190 / 208 (76 / 74) | 217 / 234 (110 / 102) | 260 / 274 (168 / 150) |
| A0->X |  | combinational | 140 / 155 (28 / 31) | 190 / 208 (76 / 74) | 217 / 234 (110 / 102) | 260 / 274 (168 / 150) |
| A1->X | !A0&S | combinational | 137 / 156 (28 / 31) | 187 / 209 (75 / 75) | 214 / 235 (110 / 103) | 257 / 275 (168 / 150) |
| A1->X | A0&S | combinational | 137 / 156 (28 / 31) | 187 / 209 (75 / 75) | 214 / 235 (110 / 103) | 257 / 275 (168 / 150) |
| A1->X |  | combinational | 137 / 156 (28 / 31) | 187 / 209 (75 / 75) | 214 / 235 (110 / 103) | 257 / 275 (168 / 150) |
| S->X | !A0&A1 | combinational | 116 / 129 (27 / 30) | 166 / 181 (75 / 74) | 193 / 208 (109 / 102) | 236 / 247 (168 / 149) |
| S->X | A0&!A1 | combinational | 164 / 183 (28 / 31) | 215 / 236 (76 / 75) | 242 / 263 (110 / 103) | 284 / 302 (168 / 150) |
| S->X |  | combinational | 164 / 183 (28 / 31) | 215 / 236 (76 / 75) | 242 / 263 (110 / 103) | 284 / 302 (168 / 150) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->X rise when !A1&!S: 12.66
- A0->X fall when !A1&!S: 12.46
- A0->X rise when A1&!S: 12.66
- A0->X fall when A1&!S: 12.46
- A0->X rise: 12.66
- A0->X fall: 12.46
- A1->X rise when !A0&S: 12.61
- A1->X fall when !A0&S: 12.40
- A1->X rise when A0&S: 12.61
- A1->X fall when A0&S: 12.40
- A1->X rise: 12.61
- A1->X fall: 12.40
- S->X rise when !A0&A1: 13.17
- S->X fall when !A0&A1: 13.03
- S->X rise when A0&!A1: 16.65
- S->X fall when A0&!A1: 16.74
- S->X rise: 14.91
- S->X fall: 14.88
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
- S (input pin) rise when A0&A1: 3.60
- S (input pin) fall when A0&A1: 3.60

Leakage, average over input states: 0.216 nW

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
