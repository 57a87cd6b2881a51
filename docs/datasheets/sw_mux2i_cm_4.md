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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 205 / 199 (25 / 25) | 217 / 211 (35 / 35) | 230 / 224 (45 / 44) | 250 / 244 (65 / 62) |
| A0->Y | A1&!S | combinational | 205 / 199 (25 / 25) | 217 / 211 (35 / 35) | 230 / 224 (45 / 44) | 250 / 244 (65 / 62) |
| A0->Y |  | combinational | 205 / 199 (25 / 25) | 217 / 211 (35 / 35) | 230 / 224 (45 / 44) | 250 / 244 (65 / 62) |
| A1->Y | !A0&S | combinational | 206 / 196 (25 / 25) | 219 / 209 (35 / 35) | 232 / 222 (45 / 44) | 251 / 242 (65 / 62) |
| A1->Y | A0&S | combinational | 206 / 196 (25 / 25) | 219 / 209 (35 / 35) | 232 / 222 (45 / 44) | 251 / 242 (65 / 62) |
| A1->Y |  | combinational | 206 / 196 (25 / 25) | 219 / 209 (35 / 35) | 232 / 222 (45 / 44) | 251 / 242 (65 / 62) |
| S->Y | !A0&A1 | combinational | 180 / 175 (24 / 25) | 192 / 188 (35 / 35) | 205 / 201 (45 / 44) | 224 / 220 (65 / 62) |
| S->Y | A0&!A1 | combinational | 234 / 225 (25 / 25) | 247 / 237 (35 / 35) | 259 / 250 (45 / 44) | 279 / 270 (65 / 62) |
| S->Y |  | combinational | 234 / 225 (25 / 25) | 247 / 237 (35 / 35) | 259 / 250 (45 / 44) | 279 / 270 (65 / 62) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->Y rise when !A1&!S: 23.49
- A0->Y fall when !A1&!S: 24.20
- A0->Y rise when A1&!S: 23.49
- A0->Y fall when A1&!S: 24.20
- A0->Y rise: 23.49
- A0->Y fall: 24.20
- A1->Y rise when !A0&S: 23.47
- A1->Y fall when !A0&S: 24.19
- A1->Y rise when A0&S: 23.47
- A1->Y fall when A0&S: 24.19
- A1->Y rise: 23.47
- A1->Y fall: 24.19
- S->Y rise when !A0&A1: 24.11
- S->Y fall when !A0&A1: 24.69
- S->Y rise when A0&!A1: 27.85
- S->Y fall when A0&!A1: 28.38
- S->Y rise: 25.98
- S->Y fall: 26.54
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

Area 19.958 um²; input capacitance A0 2.77 fF, A1 2.88 fF, S 5.04 fF.

| arc | when | type | 0 fF rise/fall | 10 fF rise/fall | 20 fF rise/fall | 40 fF rise/fall |
|---|---|---|---|---|---|---|
| A0->X |  | combinational | 127 / 150 | 144 / 169 | 161 / 189 | 196 / 227 |
| A1->X |  | combinational | 120 / 150 | 138 / 169 | 157 / 188 | 194 / 227 |
| S->X | (!A0 * A1) | combinational | 126 / 160 | 144 / 177 | 161 / 195 | 195 / 229 |
| S->X |  | combinational | 126 / 160 | 144 / 177 | 161 / 195 | 195 / 229 |
| S->X | (A0 * !A1) | combinational | 160 / 193 | 177 / 210 | 194 / 227 | 228 / 261 |

Kit energy per transition (internal, 10 fF, fJ): A0->X rise 12.53; A0->X fall 12.36; A1->X rise 12.62; A1->X fall 12.27; S->X rise when (A0 * !A1) 13.12; S->X fall when (A0 * !A1) 13.17; S->X rise when (!A0 * A1) 12.94; S->X fall when (!A0 * A1) 12.45; S->X rise 12.94; S->X fall 12.45; S (input pin) rise when (A0 * A1) 3.75; S (input pin) fall when (A0 * A1) 3.77; S (input pin) rise when (!A0 * !A1) 3.55; S (input pin) fall when (!A0 * !A1) 3.96; S (input pin) rise 3.75; S (input pin) fall 3.96.

Kit leakage, average over input states: 0.309 nW
