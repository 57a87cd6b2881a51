# sw_mux2i_tg_4

mux2i: `Y = ~(S ? A1 : A0)` — style tg, drive 4. 14 sites (6.72 x 3.78 um, 25.402 um²).

![layout](img/sw_mux2i_tg_4.png)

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
| A0 | 11.15 |
| A1 | 10.75 |
| S | 6.54 |

## Delay and transition (ps) at input slew 100 ps

| arc | when | type | 0 fF rise/fall (tr r/f) | 10 fF rise/fall (tr r/f) | 20 fF rise/fall (tr r/f) | 40 fF rise/fall (tr r/f) |
|---|---|---|---|---|---|---|
| A0->Y | !A1&!S | combinational | 99 / 101 (27 / 28) | 111 / 114 (37 / 38) | 124 / 127 (47 / 48) | 143 / 146 (68 / 65) |
| A0->Y | A1&!S | combinational | 99 / 101 (27 / 28) | 111 / 114 (37 / 38) | 124 / 127 (47 / 48) | 143 / 146 (68 / 65) |
| A0->Y |  | combinational | 99 / 101 (27 / 28) | 111 / 114 (37 / 38) | 124 / 127 (47 / 48) | 143 / 146 (68 / 65) |
| A1->Y | !A0&S | combinational | 95 / 102 (27 / 29) | 107 / 115 (37 / 38) | 119 / 128 (47 / 48) | 139 / 148 (67 / 66) |
| A1->Y | A0&S | combinational | 95 / 102 (27 / 29) | 107 / 115 (37 / 38) | 119 / 128 (47 / 48) | 139 / 148 (67 / 66) |
| A1->Y |  | combinational | 95 / 102 (27 / 29) | 107 / 115 (37 / 38) | 119 / 128 (47 / 48) | 139 / 148 (67 / 66) |
| S->Y | !A0&A1 | combinational | 139 / 143 (26 / 27) | 151 / 155 (36 / 37) | 164 / 168 (46 / 47) | 183 / 188 (67 / 65) |
| S->Y | A0&!A1 | combinational | 115 / 124 (25 / 27) | 127 / 137 (35 / 37) | 140 / 149 (45 / 46) | 159 / 169 (66 / 65) |
| S->Y |  | combinational | 139 / 143 (26 / 27) | 151 / 155 (36 / 37) | 164 / 168 (46 / 47) | 183 / 188 (67 / 65) |

## Energy per transition (internal, 10 fF load, fJ)

- A0->Y rise when !A1&!S: 6.07
- A0->Y fall when !A1&!S: 5.95
- A0->Y rise when A1&!S: 6.07
- A0->Y fall when A1&!S: 5.95
- A0->Y rise: 6.07
- A0->Y fall: 5.95
- A1->Y rise when !A0&S: 6.02
- A1->Y fall when !A0&S: 6.03
- A1->Y rise when A0&S: 6.02
- A1->Y fall when A0&S: 6.03
- A1->Y rise: 6.02
- A1->Y fall: 6.03
- S->Y rise when !A0&A1: 10.58
- S->Y fall when !A0&A1: 10.78
- S->Y rise when A0&!A1: 8.86
- S->Y fall when A0&!A1: 9.00
- S->Y rise: 9.72
- S->Y fall: 9.89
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
- S (input pin) rise when A0&A1: 3.88
- S (input pin) fall when A0&A1: 3.88

Leakage, average over input states: 0.205 nW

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
