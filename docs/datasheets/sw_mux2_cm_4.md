# sw_mux2_cm_4

mux2: `X = S ? A1 : A0` — style cm, drive 4. 13 sites (6.24 x 3.78 um, 23.587 um²).

![layout](img/sw_mux2_cm_4.png)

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
| A0->X | !A1&!S | combinational | 176 / 204 (40 / 47) | 192 / 222 (51 / 58) | 209 / 239 (62 / 69) | 233 / 265 (83 / 88) |
| A0->X | A1&!S | combinational | 176 / 204 (40 / 47) | 192 / 222 (51 / 58) | 209 / 239 (62 / 69) | 233 / 265 (83 / 88) |
| A0->X |  | combinational | 176 / 204 (40 / 47) | 192 / 222 (51 / 58) | 209 / 239 (62 / 69) | 233 / 265 (83 / 88) |
| A1->X | !A0&S | combinational | 174 / 205 (39 / 47) | 190 / 223 (50 / 58) | 206 / 240 (62 / 69) | 230 / 266 (83 / 89) |
| A1->X | A0&S | combinational | 174 / 205 (39 / 47) | 190 / 223 (50 / 58) | 206 / 240 (62 / 69) | 230 / 266 (83 / 89) |
| A1->X |  | combinational | 174 / 205 (39 / 47) | 190 / 223 (50 / 58) | 206 / 240 (62 / 69) | 230 / 266 (83 / 89) |
| S->X | !A0&A1 | combinational | 153 / 176 (39 / 47) | 169 / 193 (50 / 58) | 185 / 211 (62 / 69) | 209 / 236 (83 / 88) |
| S->X | A0&!A1 | combinational | 199 / 231 (40 / 47) | 215 / 249 (51 / 58) | 231 / 266 (62 / 69) | 255 / 292 (83 / 89) |
| S->X |  | combinational | 199 / 231 (40 / 47) | 215 / 249 (51 / 58) | 231 / 266 (62 / 69) | 255 / 292 (83 / 89) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->X rise when !A1&!S: 20.66
- A0->X fall when !A1&!S: 20.85
- A0->X rise when A1&!S: 20.66
- A0->X fall when A1&!S: 20.85
- A0->X rise: 20.66
- A0->X fall: 20.85
- A1->X rise when !A0&S: 20.58
- A1->X fall when !A0&S: 20.79
- A1->X rise when A0&S: 20.58
- A1->X fall when A0&S: 20.79
- A1->X rise: 20.58
- A1->X fall: 20.79
- S->X rise when !A0&A1: 21.18
- S->X fall when !A0&A1: 21.43
- S->X rise when A0&!A1: 24.40
- S->X fall when A0&!A1: 25.02
- S->X rise: 22.79
- S->X fall: 23.22
- A0 (input pin) rise when !A1&S: 0.01
- A0 (input pin) fall when !A1&S: 0.01
- A0 (input pin) rise when A1&S: 0.02
- A0 (input pin) fall when A1&S: 0.02
- A1 (input pin) rise when !A0&!S: 0.01
- A1 (input pin) fall when !A0&!S: 0.01
- A1 (input pin) rise when A0&!S: 0.02
- A1 (input pin) fall when A0&!S: 0.02
- S (input pin) rise when !A0&!A1: 3.74
- S (input pin) fall when !A0&!A1: 3.74
- S (input pin) rise when A0&A1: 3.61
- S (input pin) fall when A0&A1: 3.61

Leakage, average over input states: 0.314 nW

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
