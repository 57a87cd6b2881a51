```
make all
make test
```

# sel-weave

Mux and tri-state standard cells for the IHP SG13G2 130 nm open PDK, generated from one
description per function. Cells sit in the kit's 3.78 um rows (0.48 um `CoreSite`) and abut
`sg13g2_stdcell`.

`make all` creates the virtual environment `.venv` (Hdl21 7.0.0, ihp-hdl21 7.0.0, klayout,
PyYAML from PyPI), builds every release cell into `build/` (GDS, CDL, SPICE, sticks), regenerates
the library views in `libs/`, and runs the kit DRC, kit LVS, functional simulation and the
abutment array. `make test` runs the test suite; CI (`.ci/run`) runs exactly that.

Needs on the machine (used where they lie, never copied): `$PDK_ROOT/ihp-sg13g2` (0.3.0),
`$PYTHON_EXE` with the kit's `run_drc.py`/`run_lvs.py` requirements, ngspice 45, Magic,
iverilog, OpenSTA (`sta`), OpenROAD.

## Pipeline

```
cells/    description per function (pins, logic, styles)  ──┬─> netlist/  Hdl21 -> CDL (LVS) + SPICE (ngspice)
                                                            └─> sticks/   stick diagram (plain data, printable)
tech/     sg13g2_row.yaml: the ONE row template, measured from the kit by scripts/extract_row_template.py
compact/  frame.py (vertical plan of the row) + compactor.py (klayout.db: sticks -> polygons)
views/    LEF, Verilog (specify), Liberty (our ngspice characterization)
verify/   kit DRC, kit LVS (verdict from the .lvsdb, never the exit code), ngspice, abutment, extraction
```

Cell names: `sw_<function>_<style>_<drive>`, styles `cm` (complementary CMOS), `tg`
(transmission gate); `ptl`, `cpl`, `bst` are named but not yet described.

```
.venv/bin/sel-weave list                 # release cells
.venv/bin/sel-weave sticks sw_mux2_cm_1  # the stick diagram as text
.venv/bin/sel-weave verify sw_mux2_cm_1  # kit DRC + LVS + functional sim
.venv/bin/sel-weave abut                 # abutment array with kit cells, kit DRC
```

## Floor plan of a cell

N diffusion above the substrate-tie strip, P diffusion below the well tie (both strips as the
kit's cells carry them, full width, contacted every site). Between them a channel with three
tracks (`lo`, `mid`, `hi`) carries poly contacts, Metal1 wires and jogs, poly jogs, and Metal2
bridges. A node that other nets must cross (the mux's output node, a transmission gate's input)
is joined N-to-P in Metal2 instead of a Metal1 strap; those Metal2 pieces are OBS in the LEF.
Pins are Metal1 only.

## Cells (Release 1: 24 of 24 described and built)

Widths in 0.48 um sites; every cell below is 0 errors in the kit DRC (`run_drc.py --no_density`,
full deck), matches in the kit LVS against its Hdl21 netlist, and works over every input vector in
ngspice (schematic and Magic-extracted, tt and ss). Kit cells for scale: `sg13g2_mux2_1` 10,
`sg13g2_mux2_2` 11, `sg13g2_einvn_2` 9, `sg13g2_einvn_4` 13, `sg13g2_ebufn_2` 10.

| function | style | drive 1 | drive 2 | drive 4 |
|---|---|---|---|---|
| mux2  (X = S ? A1 : A0)      | cm | 9 | 10 | 13 |
| mux2  | tg | 9 | 11 | 14 |
| mux2i (Y = !(S ? A1 : A0))   | cm | 7 (unbuffered) | 11 | 13 |
| mux2i | tg | 9 | 11 | 14 |
| einvn (Z = TE_B ? z : !A)    | cm | 5 | 7 | 11 |
| einvn | tg | 5 | 7 | 13 |
| einv  (Z = TE ? !A : z)      | cm | 5 | 7 | 11 |
| einv  | tg | 5 | 7 | 13 |

## Known limits (measured, not hidden)

- Gate widths are 0.58 um (N) / 0.96 um (P) per finger, narrower than the kit's 0.74 / 1.12:
  rules pSD.i / pSD.j and the three-track channel leave 1.55 um of N+P width per gate. Drives 2
  and 4 fold the output stage into 2 or 4 fingers (`ng`); input stages stay at drive 1.
- `sw_mux2i_cm_1` is unbuffered (its output is the select stack itself); drives 2 and 4 of the
  CMOS mux2i are buffered (two more stages), so they are slower but stronger.
- Some internal nodes are joined in Metal2 (bridges); they appear as Metal2/Via1 OBS in the LEF.
  Pins are Metal1 only.
- The styles `ptl`, `cpl` and `bst` are named but not yet described (Release 2).
- References in `docs/references/` are copies made by `make references`.
