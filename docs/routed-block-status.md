# Routed block: status (2026-12-16)

`python -m sel_weave.flow` (or `make -f flow/block.mk block`) places and routes a block with every
release cell among kit cells on ORFS ihp-sg13g2; `tests/test_routed_block.py` runs it in CI.

Measured on this machine (8 cores, quiet), full block (24/24 release cells, 148 instances + 2357 fill,
150 x 150 um die, 5 ns clock): router DRC 0, antenna nets 0, kit DRC (full deck, no density) 0,
kit LVS (deep) MATCH, STA typ WNS +3.33 ns / WHS +0.32 ns, slow WNS +2.94 ns / WHS +0.52 ns,
nothing unlinked or untimed. Flow 115 s (route 29 s, kit DRC 50 s).

## How pin access was fixed
An earlier layout failed global routing (DRT-0073, no access point) on 17 pins:
- inputs whose only Metal1 pad stood beside a full-height Metal2 bridge (A1 of mux2_tg, A of
  einv(n)_tg) or under/beside Z's bridges (A of einv(n)_cm_2/4, einv(n)_tg_2): the pin now reaches
  along the 'mid' track to a second pad over a column with no Metal2 (rail column or uncontacted
  stack node). Cost: one site on sw_mux2_tg_*, sw_einv(n)_tg_* and sw_einv(n)_cm_2/4.
- outputs made of Metal1 pads joined only by Metal2 (Z of einv(n)_cm_2/4, einv(n)_tg_2; Y of
  mux2i_cm_1), and mux2i_tg's A1 bridge: a pin net's Metal2 is now drawn on Metal2 pin (10/2) and
  written as a second PORT layer in the LEF (Via1 stays OBS), so the router lands on it in Metal2.
