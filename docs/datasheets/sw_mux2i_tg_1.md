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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 76 / 77 (21 / 21) | 110 / 109 (64 / 56) | 144 / 140 (106 / 90) | 209 / 199 (197 / 166) |
| A0->Y | A1&!S | combinational | 76 / 77 (21 / 21) | 110 / 109 (64 / 56) | 144 / 140 (106 / 90) | 209 / 199 (197 / 166) |
| A0->Y |  | combinational | 76 / 77 (21 / 21) | 110 / 109 (64 / 56) | 144 / 140 (106 / 90) | 209 / 199 (197 / 166) |
| A1->Y | !A0&S | combinational | 72 / 77 (22 / 21) | 106 / 109 (64 / 56) | 141 / 140 (106 / 91) | 206 / 199 (197 / 166) |
| A1->Y | A0&S | combinational | 72 / 77 (22 / 21) | 106 / 109 (64 / 56) | 141 / 140 (106 / 91) | 206 / 199 (197 / 166) |
| A1->Y |  | combinational | 72 / 77 (22 / 21) | 106 / 109 (64 / 56) | 141 / 140 (106 / 91) | 206 / 199 (197 / 166) |
| S->Y | !A0&A1 | combinational | 116 / 115 (15 / 15) | 149 / 146 (60 / 52) | 183 / 177 (105 / 89) | 248 / 235 (197 / 166) |
| S->Y | A0&!A1 | combinational | 82 / 85 (15 / 15) | 116 / 116 (60 / 52) | 149 / 147 (105 / 89) | 214 / 205 (197 / 166) |
| S->Y |  | combinational | 116 / 115 (15 / 15) | 149 / 146 (60 / 52) | 183 / 177 (105 / 89) | 248 / 235 (197 / 166) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->Y rise when !A1&!S: 1.84
- A0->Y fall when !A1&!S: 1.80
- A0->Y rise when A1&!S: 1.84
- A0->Y fall when A1&!S: 1.80
- A0->Y rise: 1.84
- A0->Y fall: 1.80
- A1->Y rise when !A0&S: 1.80
- A1->Y fall when !A0&S: 1.84
- A1->Y rise when A0&S: 1.80
- A1->Y fall when A0&S: 1.84
- A1->Y rise: 1.80
- A1->Y fall: 1.84
- S->Y rise when !A0&A1: 6.52
- S->Y fall when !A0&A1: 6.60
- S->Y rise when A0&!A1: 4.81
- S->Y fall when A0&!A1: 4.86
- S->Y rise: 5.67
- S->Y fall: 5.73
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
