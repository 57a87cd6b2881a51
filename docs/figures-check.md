# Published figures against the independent bench

Every figure of 27 documents, 6677 figures, re-simulated by `sel_weave.verify.resim` at the point each states (2180 ngspice batches, 927 s on 8 jobs, at 0470c97). Agreement: |stated - computed| <= tolerance x |computed| + half a unit of the last printed digit; delays and transitions 5%, energy, capacitance and leakage 15%, layout and kit-Liberty figures the rounding only, the sign-off error 5 points; near zero a difference within the bench's charge resolution (resim.FLOOR: 0.05 fJ, 0.02 fF, 0.5 pW) counts as agreement, the larger of it and the band (32 figures agree only by it). See the module's docstring for how each figure is defined.

| document | figures | checked | agree | disagree | not checked |
|---|---|---|---|---|---|
| README.md | 29 | 29 | 29 | 0 | 0 |
| docs/datasheets/sw_einv_cm_1.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einv_cm_2.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einv_cm_4.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einv_tg_1.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einv_tg_2.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einv_tg_4.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einvn_cm_1.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einvn_cm_2.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einvn_cm_4.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einvn_tg_1.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einvn_tg_2.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_einvn_tg_4.md | 91 | 91 | 91 | 0 | 0 |
| docs/datasheets/sw_mux2_cm_1.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2_cm_2.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2_cm_4.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2_tg_1.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2_tg_2.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2_tg_4.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2i_cm_1.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2i_cm_2.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2i_cm_4.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2i_tg_1.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2i_tg_2.md | 243 | 243 | 243 | 0 | 0 |
| docs/datasheets/sw_mux2i_tg_4.md | 243 | 243 | 243 | 0 | 0 |
| docs/compare-release1.md | 2544 | 2544 | 2544 | 0 | 0 |
| docs/signoff-summary.md | 96 | 96 | 96 | 0 | 0 |

## Deviation (stated - computed) / computed, per document kind and quantity

| document kind | quantity | figures | lowest | highest | disagree |
|---|---|---|---|---|---|
| README.md | sites | 29 | -0.0% | +0.0% | 0 |
| compare-release1.md | area | 116 | -0.0% | +0.0% | 0 |
| compare-release1.md | area ratio | 96 | -0.3% | +0.8% | 0 |
| compare-release1.md | cap | 224 | -0.5% | +2.4% | 0 |
| compare-release1.md | claim | 2 | - | - | 0 |
| compare-release1.md | delay | 900 | -1.0% | +1.1% | 0 |
| compare-release1.md | delay ratio | 98 | -0.7% | +0.8% | 0 |
| compare-release1.md | energy | 452 | -0.2% | +0.6% | 0 |
| compare-release1.md | energy ratio | 96 | -1.5% | +2.5% | 0 |
| compare-release1.md | leakage | 112 | -0.4% | +0.3% | 0 |
| compare-release1.md | transition | 448 | -2.6% | +2.2% | 0 |
| datasheets | area | 24 | -0.0% | +0.0% | 0 |
| datasheets | cap | 60 | -0.5% | +2.1% | 0 |
| datasheets | delay | 1152 | -1.1% | +0.7% | 0 |
| datasheets | energy | 456 | -100.0% | +164.9% | 0 |
| datasheets | kit Liberty | 1068 | -2.3% | +0.9% | 0 |
| datasheets | leakage | 24 | -0.4% | +0.3% | 0 |
| datasheets | sites | 24 | -0.0% | +0.0% | 0 |
| datasheets | transition | 1152 | -2.7% | +2.1% | 0 |
| datasheets | width | 48 | -0.0% | +0.0% | 0 |
| signoff-summary.md | count | 48 | +0.0% | +0.0% | 0 |
| signoff-summary.md | sites | 24 | -0.0% | +0.0% | 0 |
| signoff-summary.md | worst | 24 | -3.8% | +8.1% | 0 |

## Disagreements (0)


## Inputs of this run

What the results follow from, as the run read it (sha256, its first 16 hex digits): each document's figures as stated (printed text, point, quantity, unit, in order; not its prose), our Liberty files, the bench's source. `figures.stale` compares them with the working tree's (tests/test_figures.py): a report older than one of them fails there until `make figures` is run again.

| input | sha256 |
|---|---|
| README.md (figures stated) | `208f15e061e5f7c5` |
| docs/datasheets/sw_einv_cm_1.md (figures stated) | `11c844cc3ee75d4d` |
| docs/datasheets/sw_einv_cm_2.md (figures stated) | `f14dddd17a29e419` |
| docs/datasheets/sw_einv_cm_4.md (figures stated) | `5710669172b229e2` |
| docs/datasheets/sw_einv_tg_1.md (figures stated) | `a245943ea9054024` |
| docs/datasheets/sw_einv_tg_2.md (figures stated) | `996744d4e37e7a43` |
| docs/datasheets/sw_einv_tg_4.md (figures stated) | `d33e1de458f69b51` |
| docs/datasheets/sw_einvn_cm_1.md (figures stated) | `06bea0c09839cd18` |
| docs/datasheets/sw_einvn_cm_2.md (figures stated) | `12dbef4c20ebca34` |
| docs/datasheets/sw_einvn_cm_4.md (figures stated) | `76b8bc4cfc1d1095` |
| docs/datasheets/sw_einvn_tg_1.md (figures stated) | `e5b190e3229adf63` |
| docs/datasheets/sw_einvn_tg_2.md (figures stated) | `5a10a773f10622a6` |
| docs/datasheets/sw_einvn_tg_4.md (figures stated) | `b78bde3b8efb56ff` |
| docs/datasheets/sw_mux2_cm_1.md (figures stated) | `0a82c64a10bbe28c` |
| docs/datasheets/sw_mux2_cm_2.md (figures stated) | `917a4ae59ccd1335` |
| docs/datasheets/sw_mux2_cm_4.md (figures stated) | `5526a3044a78746a` |
| docs/datasheets/sw_mux2_tg_1.md (figures stated) | `af925944b98c938e` |
| docs/datasheets/sw_mux2_tg_2.md (figures stated) | `f654c01807209b60` |
| docs/datasheets/sw_mux2_tg_4.md (figures stated) | `56e6ff501cf2262e` |
| docs/datasheets/sw_mux2i_cm_1.md (figures stated) | `3377fc67951752d2` |
| docs/datasheets/sw_mux2i_cm_2.md (figures stated) | `0ccc0674a880944f` |
| docs/datasheets/sw_mux2i_cm_4.md (figures stated) | `ed99f06c595b8c7a` |
| docs/datasheets/sw_mux2i_tg_1.md (figures stated) | `840aceb5ed888d95` |
| docs/datasheets/sw_mux2i_tg_2.md (figures stated) | `575740999d39d0ae` |
| docs/datasheets/sw_mux2i_tg_4.md (figures stated) | `64e7c9641bbf1c02` |
| docs/compare-release1.md (figures stated) | `1a70e052cfdff26d` |
| docs/signoff-summary.md (figures stated) | `bed573b49ca97baf` |
| libs/sel_weave_typ_1p20V_25C.lib | `b5ca89e8d666be7f` |
| libs/sel_weave_slow_1p08V_125C.lib | `708fefe831f3919e` |
| sel_weave/verify/resim.py | `569c41e542bc42ba` |
| sel_weave/verify/figures.py | `5f7e0024d7e9c492` |
