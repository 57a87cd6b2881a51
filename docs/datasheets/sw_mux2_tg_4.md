# sw_mux2_tg_4

mux2: `X = S ? A1 : A0` — style tg, drive 4. 15 sites (7.20 x 3.78 um, 27.216 um²).

![layout](img/sw_mux2_tg_4.png)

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
| A0->X | !A1&!S | combinational | 169 / 189 (40 / 48) | 206 / 228 (66 / 73) | 224 / 247 (82 / 88) | 249 / 274 (109 / 112) |
| A0->X | A1&!S | combinational | 169 / 189 (40 / 48) | 206 / 228 (66 / 73) | 224 / 247 (82 / 88) | 249 / 274 (109 / 112) |
| A0->X |  | combinational | 169 / 189 (40 / 48) | 206 / 228 (66 / 73) | 224 / 247 (82 / 88) | 249 / 274 (109 / 112) |
| A1->X | !A0&S | combinational | 161 / 185 (39 / 47) | 197 / 224 (65 / 73) | 214 / 243 (81 / 88) | 239 / 269 (109 / 111) |
| A1->X | A0&S | combinational | 161 / 185 (39 / 47) | 197 / 224 (65 / 73) | 214 / 243 (81 / 88) | 239 / 269 (108 / 111) |
| A1->X |  | combinational | 161 / 185 (39 / 47) | 197 / 224 (65 / 73) | 214 / 243 (81 / 88) | 239 / 269 (109 / 111) |
| S->X | !A0&A1 | combinational | 149 / 175 (39 / 48) | 185 / 215 (65 / 73) | 202 / 234 (81 / 88) | 227 / 260 (108 / 112) |
| S->X | A0&!A1 | combinational | 170 / 191 (40 / 47) | 206 / 229 (66 / 73) | 224 / 248 (82 / 88) | 250 / 274 (109 / 111) |
| S->X |  | combinational | 170 / 191 (40 / 48) | 206 / 229 (66 / 73) | 224 / 248 (82 / 88) | 250 / 274 (109 / 112) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->X rise when !A1&!S: 21.87
- A0->X fall when !A1&!S: 22.17
- A0->X rise when A1&!S: 21.86
- A0->X fall when A1&!S: 22.18
- A0->X rise: 21.86
- A0->X fall: 22.18
- A1->X rise when !A0&S: 21.05
- A1->X fall when !A0&S: 21.36
- A1->X rise when A0&S: 21.04
- A1->X fall when A0&S: 21.37
- A1->X rise: 21.05
- A1->X fall: 21.36
- S->X rise when !A0&A1: 21.76
- S->X fall when !A0&A1: 22.06
- S->X rise when A0&!A1: 25.17
- S->X fall when A0&!A1: 25.64
- S->X rise: 23.47
- S->X fall: 23.85
- A0 (input pin) rise when !A1&S: 2.59
- A0 (input pin) fall when !A1&S: 2.59
- A0 (input pin) rise when A1&S: 2.59
- A0 (input pin) fall when A1&S: 2.59
- A1 (input pin) rise when !A0&!S: 2.41
- A1 (input pin) fall when !A0&!S: 2.41
- A1 (input pin) rise when A0&!S: 2.41
- A1 (input pin) fall when A0&!S: 2.41
- S (input pin) rise when !A0&!A1: 3.97
- S (input pin) fall when !A0&!A1: 3.97
- S (input pin) rise when A0&A1: 3.87
- S (input pin) fall when A0&A1: 3.87

Leakage, average over input states: 0.362 nW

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
