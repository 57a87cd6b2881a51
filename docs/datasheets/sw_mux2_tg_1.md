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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->X | !A1&!S | combinational | 124 / 130 (21 / 23) | 160 / 166 (65 / 60) | 196 / 202 (108 / 97) | 262 / 262 (199 / 171) |
| A0->X | A1&!S | combinational | 124 / 130 (21 / 23) | 160 / 166 (65 / 60) | 196 / 202 (108 / 97) | 262 / 262 (199 / 171) |
| A0->X |  | combinational | 124 / 130 (21 / 23) | 160 / 166 (65 / 60) | 196 / 202 (108 / 97) | 262 / 262 (199 / 171) |
| A1->X | !A0&S | combinational | 115 / 125 (20 / 23) | 151 / 160 (64 / 59) | 186 / 195 (108 / 96) | 252 / 256 (199 / 171) |
| A1->X | A0&S | combinational | 115 / 125 (20 / 23) | 151 / 160 (64 / 59) | 186 / 195 (108 / 96) | 252 / 256 (199 / 171) |
| A1->X |  | combinational | 115 / 125 (20 / 23) | 151 / 160 (64 / 59) | 186 / 195 (108 / 96) | 252 / 256 (199 / 171) |
| S->X | !A0&A1 | combinational | 97 / 106 (19 / 22) | 132 / 141 (63 / 59) | 168 / 176 (108 / 96) | 234 / 237 (199 / 171) |
| S->X | A0&!A1 | combinational | 130 / 136 (21 / 23) | 166 / 171 (65 / 59) | 203 / 206 (109 / 96) | 268 / 267 (199 / 171) |
| S->X |  | combinational | 130 / 136 (21 / 23) | 166 / 171 (65 / 59) | 203 / 206 (109 / 96) | 268 / 267 (199 / 171) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->X rise when !A1&!S: 9.76
- A0->X fall when !A1&!S: 9.74
- A0->X rise when A1&!S: 9.76
- A0->X fall when A1&!S: 9.74
- A0->X rise: 9.76
- A0->X fall: 9.74
- A1->X rise when !A0&S: 8.96
- A1->X fall when !A0&S: 8.95
- A1->X rise when A0&S: 8.96
- A1->X fall when A0&S: 8.95
- A1->X rise: 8.96
- A1->X fall: 8.95
- S->X rise when !A0&A1: 9.48
- S->X fall when !A0&A1: 9.53
- S->X rise when A0&!A1: 13.60
- S->X fall when A0&!A1: 13.75
- S->X rise: 11.54
- S->X fall: 11.64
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

Leakage, average over input states: 0.215 nW

## Nearest kit cell: sg13g2_mux2_1 (kit Liberty, typ)

Area 18.144 um²; input capacitance A0 2.78 fF, A1 2.88 fF, S 5.05 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A0->X |  | combinational | 111 / 126 | 142 / 160 | 173 / 194 | 230 / 245 |
| A1->X |  | combinational | 105 / 126 | 138 / 160 | 171 / 194 | 229 / 246 |
| S->X | (!A0 * A1) | combinational | 111 / 137 | 143 / 166 | 174 / 196 | 231 / 245 |
| S->X |  | combinational | 111 / 137 | 143 / 166 | 174 / 196 | 231 / 245 |
| S->X | (A0 * !A1) | combinational | 147 / 170 | 178 / 199 | 209 / 229 | 266 / 277 |

Kit energy per transition (internal, 10 fF, fJ): A0->X rise 8.61; A0->X fall 8.56; A1->X rise 8.70; A1->X fall 8.48; S->X rise when (A0 * !A1) 9.34; S->X fall when (A0 * !A1) 9.52; S->X rise when (!A0 * A1) 9.13; S->X fall when (!A0 * A1) 8.79; S->X rise 9.13; S->X fall 8.79; S (input pin) rise when (A0 * A1) 3.75; S (input pin) fall when (A0 * A1) 3.77; S (input pin) rise when (!A0 * !A1) 3.56; S (input pin) fall when (!A0 * !A1) 3.95; S (input pin) rise 3.75; S (input pin) fall 3.95.

Kit leakage, average over input states: 0.246 nW
