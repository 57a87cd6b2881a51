# sw_mux2_cm_2

mux2: `X = S ? A1 : A0` — style cm, drive 2. 10 sites (4.80 x 3.78 um, 18.144 um²).

![layout](img/sw_mux2_cm_2.png)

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
| A0->X | !A1&!S | combinational | 139 / 154 (26 / 29) | 161 / 177 (47 / 49) | 184 / 201 (69 / 68) | 220 / 237 (112 / 104) |
| A0->X | A1&!S | combinational | 139 / 154 (26 / 29) | 161 / 177 (47 / 49) | 184 / 201 (69 / 68) | 220 / 237 (112 / 104) |
| A0->X |  | combinational | 139 / 154 (26 / 29) | 161 / 177 (47 / 49) | 184 / 201 (69 / 68) | 220 / 237 (112 / 104) |
| A1->X | !A0&S | combinational | 136 / 155 (26 / 30) | 158 / 178 (47 / 49) | 181 / 202 (68 / 68) | 217 / 238 (112 / 104) |
| A1->X | A0&S | combinational | 136 / 155 (26 / 30) | 158 / 178 (47 / 49) | 181 / 202 (68 / 68) | 217 / 238 (112 / 104) |
| A1->X |  | combinational | 136 / 155 (26 / 30) | 158 / 178 (47 / 49) | 181 / 202 (68 / 68) | 217 / 238 (112 / 104) |
| S->X | !A0&A1 | combinational | 115 / 128 (25 / 28) | 137 / 151 (47 / 48) | 160 / 175 (68 / 67) | 196 / 210 (112 / 103) |
| S->X | A0&!A1 | combinational | 163 / 182 (26 / 30) | 185 / 206 (47 / 49) | 208 / 229 (69 / 68) | 244 / 265 (112 / 104) |
| S->X |  | combinational | 163 / 182 (26 / 30) | 185 / 206 (47 / 49) | 208 / 229 (69 / 68) | 244 / 265 (112 / 104) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->X rise when !A1&!S: 12.37
- A0->X fall when !A1&!S: 12.14
- A0->X rise when A1&!S: 12.37
- A0->X fall when A1&!S: 12.14
- A0->X rise: 12.37
- A0->X fall: 12.14
- A1->X rise when !A0&S: 12.31
- A1->X fall when !A0&S: 12.08
- A1->X rise when A0&S: 12.31
- A1->X fall when A0&S: 12.08
- A1->X rise: 12.31
- A1->X fall: 12.08
- S->X rise when !A0&A1: 12.83
- S->X fall when !A0&A1: 12.69
- S->X rise when A0&!A1: 16.37
- S->X fall when A0&!A1: 16.42
- S->X rise: 14.60
- S->X fall: 14.55
- A0 (input pin) rise when !A1&S: 0.01
- A0 (input pin) fall when !A1&S: 0.01
- A0 (input pin) rise when A1&S: 0.02
- A0 (input pin) fall when A1&S: 0.02
- A1 (input pin) rise when !A0&!S: 0.01
- A1 (input pin) fall when !A0&!S: 0.01
- A1 (input pin) rise when A0&!S: 0.02
- A1 (input pin) fall when A0&!S: 0.02
- S (input pin) rise when !A0&!A1: 3.73
- S (input pin) fall when !A0&!A1: 3.73
- S (input pin) rise when A0&A1: 3.60
- S (input pin) fall when A0&A1: 3.60

Leakage, average over input states: 0.216 nW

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
