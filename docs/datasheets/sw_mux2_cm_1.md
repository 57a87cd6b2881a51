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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->X | !A1&!S | combinational | 121 / 131 (21 / 23) | 157 / 166 (65 / 59) | 193 / 201 (108 / 96) | 259 / 262 (200 / 171) |
| A0->X | A1&!S | combinational | 121 / 131 (21 / 23) | 157 / 166 (65 / 59) | 193 / 201 (108 / 96) | 259 / 262 (200 / 171) |
| A0->X |  | combinational | 121 / 131 (21 / 23) | 157 / 166 (65 / 59) | 193 / 201 (108 / 96) | 259 / 262 (200 / 171) |
| A1->X | !A0&S | combinational | 119 / 132 (20 / 23) | 155 / 167 (64 / 59) | 191 / 202 (108 / 96) | 256 / 263 (200 / 171) |
| A1->X | A0&S | combinational | 119 / 132 (20 / 23) | 155 / 167 (64 / 59) | 191 / 202 (108 / 96) | 256 / 263 (200 / 171) |
| A1->X |  | combinational | 119 / 132 (20 / 23) | 155 / 167 (64 / 59) | 191 / 202 (108 / 96) | 256 / 263 (200 / 171) |
| S->X | !A0&A1 | combinational | 97 / 106 (20 / 21) | 133 / 140 (64 / 58) | 169 / 175 (108 / 95) | 235 / 235 (200 / 170) |
| S->X | A0&!A1 | combinational | 147 / 160 (21 / 23) | 183 / 195 (65 / 59) | 219 / 230 (108 / 96) | 285 / 290 (200 / 171) |
| S->X |  | combinational | 147 / 160 (21 / 23) | 183 / 195 (65 / 59) | 219 / 230 (109 / 96) | 285 / 290 (200 / 171) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->X rise when !A1&!S: 8.58
- A0->X fall when !A1&!S: 8.27
- A0->X rise when A1&!S: 8.58
- A0->X fall when A1&!S: 8.27
- A0->X rise: 8.58
- A0->X fall: 8.27
- A1->X rise when !A0&S: 8.54
- A1->X fall when !A0&S: 8.22
- A1->X rise when A0&S: 8.53
- A1->X fall when A0&S: 8.22
- A1->X rise: 8.54
- A1->X fall: 8.22
- S->X rise when !A0&A1: 9.01
- S->X fall when !A0&A1: 8.82
- S->X rise when A0&!A1: 12.76
- S->X fall when A0&!A1: 12.60
- S->X rise: 10.89
- S->X fall: 10.71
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
