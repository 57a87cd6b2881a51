# sw_mux2i_cm_2

mux2i: `Y = ~(S ? A1 : A0)` — style cm, drive 2. 11 sites (5.28 x 3.78 um, 19.958 um²).

![layout](img/sw_mux2i_cm_2.png)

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
| A0->Y | !A1&!S | combinational | 181 / 173 (18 / 17) | 200 / 191 (39 / 35) | 219 / 209 (60 / 54) | 253 / 240 (104 / 91) |
| A0->Y | A1&!S | combinational | 181 / 173 (18 / 17) | 200 / 191 (39 / 35) | 219 / 209 (60 / 54) | 253 / 240 (104 / 91) |
| A0->Y |  | combinational | 181 / 173 (18 / 17) | 200 / 191 (39 / 35) | 219 / 209 (60 / 54) | 253 / 240 (104 / 91) |
| A1->Y | !A0&S | combinational | 182 / 170 (18 / 17) | 202 / 189 (39 / 35) | 221 / 207 (60 / 53) | 254 / 238 (104 / 91) |
| A1->Y | A0&S | combinational | 182 / 170 (18 / 17) | 202 / 189 (39 / 35) | 221 / 207 (60 / 53) | 254 / 238 (104 / 91) |
| A1->Y |  | combinational | 182 / 170 (18 / 17) | 202 / 189 (39 / 35) | 221 / 207 (60 / 53) | 254 / 238 (104 / 91) |
| S->Y | !A0&A1 | combinational | 156 / 149 (18 / 17) | 175 / 167 (39 / 35) | 194 / 186 (60 / 53) | 228 / 217 (104 / 91) |
| S->Y | A0&!A1 | combinational | 210 / 199 (18 / 17) | 229 / 217 (39 / 35) | 248 / 235 (60 / 54) | 282 / 266 (104 / 91) |
| S->Y |  | combinational | 210 / 199 (18 / 17) | 229 / 217 (39 / 35) | 248 / 235 (60 / 54) | 282 / 266 (104 / 91) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->Y rise when !A1&!S: 16.15
- A0->Y fall when !A1&!S: 16.70
- A0->Y rise when A1&!S: 16.15
- A0->Y fall when A1&!S: 16.70
- A0->Y rise: 16.15
- A0->Y fall: 16.70
- A1->Y rise when !A0&S: 16.13
- A1->Y fall when !A0&S: 16.69
- A1->Y rise when A0&S: 16.13
- A1->Y fall when A0&S: 16.69
- A1->Y rise: 16.13
- A1->Y fall: 16.69
- S->Y rise when !A0&A1: 16.76
- S->Y fall when !A0&A1: 17.19
- S->Y rise when A0&!A1: 20.50
- S->Y fall when A0&!A1: 20.89
- S->Y rise: 18.63
- S->Y fall: 19.04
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

Leakage, average over input states: 0.265 nW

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
