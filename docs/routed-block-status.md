# Routed block: status (2026-12-16)

`python -m sel_weave.flow` (or `make -f flow/block.mk block`) places and routes a block with every
release cell among kit cells on ORFS ihp-sg13g2. Measured:

- Full block (24 cells, 148 instances, 150 x 150 um die, 5 ns clock): synthesis, floorplan,
  placement and CTS pass (setup slack +3.17 ns at CTS, typ); **global routing fails: DRT-0073, no
  access point on 17 pins of 17 cells**:
  - inputs beside a full-height internal Metal2 bridge: `A1` of sw_mux2_tg_{1,2,4} and
    sw_mux2i_tg_{1,2,4}; `A` of sw_einv_tg_{1,4} and sw_einvn_tg_{1,4};
  - outputs made of two Metal1 pads joined only by a Metal2 bridge (OBS in the LEF): `Z` of
    sw_einv_cm_{2,4}, sw_einvn_cm_{2,4}, sw_einv_tg_2, sw_einvn_tg_2; `Y` of sw_mux2i_cm_1.
  Declaring a pin's own Metal2 in the LEF makes the outputs reachable but not the inputs: the cells
  need input pins clear of the bridges (or bridges moved off Metal2's first tracks).
- 7-cell block (sw_mux2_cm_{1,2,4}, sw_mux2i_cm_{2,4}, sw_einvn_cm_1, sw_einv_cm_1): router 0 DRC,
  kit DRC (full deck, no density) 0 items, kit LVS (deep) match, STA typ WNS +3.363 ns, slow
  +2.996 ns, nothing unlinked. No DRC item at any boundary between our cells and kit cells.

The block test (`flow/pending/test_routed_block.py`) is kept out of CI until every cell routes: it
fails today on the cells above, and no cell is left out to make it pass.
