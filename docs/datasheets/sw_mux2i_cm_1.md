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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 73 / 73 (39 / 33) | 141 / 128 (130 / 102) | 210 / 183 (221 / 172) | 344 / 290 (406 / 313) |
| A0->Y | A1&!S | combinational | 73 / 73 (39 / 33) | 141 / 128 (130 / 102) | 210 / 183 (221 / 172) | 344 / 290 (406 / 313) |
| A0->Y |  | combinational | 73 / 73 (39 / 33) | 141 / 128 (130 / 102) | 210 / 183 (221 / 172) | 344 / 290 (406 / 313) |
| A1->Y | !A0&S | combinational | 74 / 72 (39 / 32) | 143 / 126 (131 / 101) | 211 / 181 (222 / 170) | 345 / 288 (408 / 311) |
| A1->Y | A0&S | combinational | 74 / 72 (39 / 32) | 143 / 126 (131 / 101) | 211 / 181 (222 / 170) | 345 / 288 (408 / 311) |
| A1->Y |  | combinational | 74 / 72 (39 / 32) | 143 / 126 (131 / 101) | 211 / 181 (222 / 170) | 345 / 288 (408 / 311) |
| S->Y | !A0&A1 | combinational | 50 / 50 (33 / 27) | 117 / 106 (126 / 98) | 184 / 161 (219 / 169) | 318 / 269 (406 / 311) |
| S->Y | A0&!A1 | combinational | 103 / 100 (35 / 31) | 169 / 152 (128 / 101) | 235 / 204 (221 / 171) | 367 / 308 (408 / 313) |
| S->Y |  | combinational | 103 / 100 (36 / 32) | 169 / 152 (128 / 102) | 235 / 204 (221 / 171) | 367 / 308 (408 / 313) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->Y rise when !A1&!S: 3.71
- A0->Y fall when !A1&!S: 4.11
- A0->Y rise when A1&!S: 3.71
- A0->Y fall when A1&!S: 4.11
- A0->Y rise: 3.71
- A0->Y fall: 4.11
- A1->Y rise when !A0&S: 3.70
- A1->Y fall when !A0&S: 4.09
- A1->Y rise when A0&S: 3.70
- A1->Y fall when A0&S: 4.09
- A1->Y rise: 3.70
- A1->Y fall: 4.09
- S->Y rise when !A0&A1: 4.36
- S->Y fall when !A0&A1: 4.65
- S->Y rise when A0&!A1: 7.87
- S->Y fall when A0&!A1: 8.05
- S->Y rise: 6.12
- S->Y fall: 6.35
- A0 (input pin) rise when !A1&S: 0.01
- A0 (input pin) fall when !A1&S: 0.01
- A0 (input pin) rise when A1&S: 0.02
- A0 (input pin) fall when A1&S: 0.02
- A1 (input pin) rise when !A0&!S: 0.01
- A1 (input pin) fall when !A0&!S: 0.01
- A1 (input pin) rise when A0&!S: 0.02
- A1 (input pin) fall when A0&!S: 0.02
- S (input pin) rise when !A0&!A1: 3.71
- S (input pin) fall when !A0&!A1: 3.71
- S (input pin) rise when A0&A1: 3.59
- S (input pin) fall when A0&A1: 3.59

Leakage, average over input states: 0.117 nW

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
