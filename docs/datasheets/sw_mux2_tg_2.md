# sw_mux2_tg_2

mux2: `X = S ? A1 : A0` — style tg, drive 2. 12 sites (5.76 x 3.78 um, 21.773 um²).

![layout](img/sw_mux2_tg_2.png)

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
| A0->X | !A1&!S | combinational | 137 / 148 (26 / 30) | 160 / 172 (47 / 49) | 183 / 196 (69 / 69) | 219 / 232 (112 / 105) |
| A0->X | A1&!S | combinational | 137 / 148 (26 / 30) | 160 / 172 (47 / 49) | 183 / 196 (69 / 69) | 219 / 232 (112 / 105) |
| A0->X |  | combinational | 137 / 148 (26 / 30) | 160 / 172 (47 / 49) | 183 / 196 (69 / 69) | 219 / 232 (112 / 105) |
| A1->X | !A0&S | combinational | 129 / 143 (25 / 29) | 151 / 167 (46 / 49) | 173 / 191 (68 / 68) | 210 / 226 (112 / 104) |
| A1->X | A0&S | combinational | 129 / 143 (25 / 29) | 151 / 167 (46 / 49) | 173 / 191 (68 / 68) | 210 / 226 (112 / 104) |
| A1->X |  | combinational | 129 / 143 (25 / 29) | 151 / 167 (46 / 49) | 173 / 191 (68 / 68) | 210 / 226 (112 / 104) |
| S->X | !A0&A1 | combinational | 113 / 128 (25 / 29) | 136 / 152 (46 / 49) | 158 / 176 (68 / 68) | 194 / 212 (111 / 105) |
| S->X | A0&!A1 | combinational | 142 / 152 (26 / 29) | 164 / 176 (47 / 48) | 187 / 199 (69 / 68) | 223 / 235 (112 / 104) |
| S->X |  | combinational | 142 / 152 (26 / 29) | 164 / 176 (47 / 49) | 187 / 199 (69 / 68) | 223 / 235 (112 / 105) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->X rise when !A1&!S: 13.54
- A0->X fall when !A1&!S: 13.63
- A0->X rise when A1&!S: 13.54
- A0->X fall when A1&!S: 13.63
- A0->X rise: 13.54
- A0->X fall: 13.63
- A1->X rise when !A0&S: 12.73
- A1->X fall when !A0&S: 12.82
- A1->X rise when A0&S: 12.73
- A1->X fall when A0&S: 12.82
- A1->X rise: 12.73
- A1->X fall: 12.82
- S->X rise when !A0&A1: 13.32
- S->X fall when !A0&A1: 13.44
- S->X rise when A0&!A1: 17.17
- S->X fall when A0&!A1: 17.42
- S->X rise: 15.25
- S->X fall: 15.43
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

Leakage, average over input states: 0.264 nW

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
