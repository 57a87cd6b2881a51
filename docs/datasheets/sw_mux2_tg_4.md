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

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->X | !A1&!S | combinational | 169 / 189 (39 / 47) | 185 / 206 (51 / 58) | 202 / 224 (62 / 69) | 226 / 250 (83 / 89) |
| A0->X | A1&!S | combinational | 169 / 189 (39 / 47) | 185 / 206 (51 / 58) | 202 / 224 (62 / 69) | 226 / 250 (83 / 89) |
| A0->X |  | combinational | 169 / 189 (39 / 47) | 185 / 206 (51 / 58) | 202 / 224 (62 / 69) | 226 / 250 (83 / 89) |
| A1->X | !A0&S | combinational | 160 / 185 (38 / 46) | 177 / 202 (50 / 58) | 193 / 220 (61 / 69) | 217 / 245 (82 / 88) |
| A1->X | A0&S | combinational | 160 / 185 (38 / 46) | 177 / 202 (50 / 58) | 193 / 220 (61 / 69) | 217 / 245 (82 / 88) |
| A1->X |  | combinational | 160 / 185 (38 / 46) | 177 / 202 (50 / 58) | 193 / 220 (61 / 69) | 217 / 245 (82 / 88) |
| S->X | !A0&A1 | combinational | 148 / 175 (38 / 47) | 164 / 192 (50 / 58) | 180 / 210 (61 / 69) | 204 / 236 (82 / 89) |
| S->X | A0&!A1 | combinational | 170 / 190 (39 / 46) | 186 / 207 (51 / 58) | 202 / 225 (62 / 69) | 226 / 250 (83 / 88) |
| S->X |  | combinational | 170 / 190 (39 / 47) | 186 / 207 (51 / 58) | 202 / 225 (62 / 69) | 226 / 250 (83 / 89) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->X rise when !A1&!S: 21.81
- A0->X fall when !A1&!S: 22.36
- A0->X rise when A1&!S: 21.81
- A0->X fall when A1&!S: 22.36
- A0->X rise: 21.81
- A0->X fall: 22.36
- A1->X rise when !A0&S: 20.97
- A1->X fall when !A0&S: 21.53
- A1->X rise when A0&S: 20.97
- A1->X fall when A0&S: 21.53
- A1->X rise: 20.97
- A1->X fall: 21.53
- S->X rise when !A0&A1: 21.64
- S->X fall when !A0&A1: 22.19
- S->X rise when A0&!A1: 25.14
- S->X fall when A0&!A1: 25.82
- S->X rise: 23.39
- S->X fall: 24.01
- A0 (input pin) rise when !A1&S: 2.59
- A0 (input pin) fall when !A1&S: 2.59
- A0 (input pin) rise when A1&S: 2.59
- A0 (input pin) fall when A1&S: 2.59
- A1 (input pin) rise when !A0&!S: 2.41
- A1 (input pin) fall when !A0&!S: 2.41
- A1 (input pin) rise when A0&!S: 2.41
- A1 (input pin) fall when A0&!S: 2.41
- S (input pin) rise when !A0&!A1: 3.98
- S (input pin) fall when !A0&!A1: 3.98
- S (input pin) rise when A0&A1: 3.87
- S (input pin) fall when A0&A1: 3.87

Leakage, average over input states: 0.362 nW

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
