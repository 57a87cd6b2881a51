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

## Delay and transition (ps) at input slew 96.6 ps

Table points of the Liberty, as written (no interpolation).

| arc | when | type | 1 fF rise/fall (tr r/f) | 23.4 fF rise/fall (tr r/f) | 39 fF rise/fall (tr r/f) | 64.8 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 182 / 173 (20 / 19) | 225 / 214 (67 / 60) | 250 / 238 (102 / 89) | 292 / 275 (161 / 138) |
| A0->Y | A1&!S | combinational | 182 / 173 (20 / 19) | 225 / 214 (67 / 60) | 250 / 238 (102 / 89) | 292 / 275 (161 / 138) |
| A0->Y |  | combinational | 182 / 173 (20 / 19) | 225 / 214 (67 / 60) | 250 / 238 (102 / 89) | 292 / 275 (161 / 138) |
| A1->Y | !A0&S | combinational | 183 / 171 (20 / 19) | 226 / 212 (67 / 60) | 252 / 236 (102 / 89) | 293 / 273 (161 / 138) |
| A1->Y | A0&S | combinational | 183 / 171 (20 / 19) | 226 / 212 (67 / 60) | 252 / 236 (102 / 89) | 293 / 273 (161 / 138) |
| A1->Y |  | combinational | 183 / 171 (20 / 19) | 226 / 212 (67 / 60) | 252 / 236 (102 / 89) | 293 / 273 (161 / 138) |
| S->Y | !A0&A1 | combinational | 157 / 150 (20 / 19) | 199 / 191 (67 / 60) | 225 / 214 (102 / 89) | 267 / 251 (161 / 138) |
| S->Y | A0&!A1 | combinational | 211 / 199 (20 / 19) | 254 / 241 (67 / 60) | 279 / 264 (102 / 89) | 321 / 301 (161 / 138) |
| S->Y |  | combinational | 211 / 199 (20 / 19) | 254 / 241 (67 / 60) | 279 / 264 (102 / 89) | 321 / 301 (161 / 138) |

## Energy per transition (internal, 23.4 fF load, fJ)

- A0->Y rise when !A1&!S: 16.54
- A0->Y fall when !A1&!S: 17.16
- A0->Y rise when A1&!S: 16.54
- A0->Y fall when A1&!S: 17.16
- A0->Y rise: 16.54
- A0->Y fall: 17.16
- A1->Y rise when !A0&S: 16.52
- A1->Y fall when !A0&S: 17.14
- A1->Y rise when A0&S: 16.52
- A1->Y fall when A0&S: 17.14
- A1->Y rise: 16.52
- A1->Y fall: 17.14
- S->Y rise when !A0&A1: 17.14
- S->Y fall when !A0&A1: 17.64
- S->Y rise when A0&!A1: 20.89
- S->Y fall when A0&!A1: 21.35
- S->Y rise: 19.01
- S->Y fall: 19.50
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
