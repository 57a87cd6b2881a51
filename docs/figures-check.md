# Published figures against the independent bench

Every figure of 27 documents, 6677 figures, re-simulated by `sel_weave.verify.resim` at the point each states (2180 ngspice batches, 390 s on 8 jobs). Agreement: |stated - computed| <= tolerance x |computed| + half a unit of the last printed digit; delays and transitions 5%, energy, capacitance and leakage 15%, layout and kit-Liberty figures the rounding only, the sign-off error 5 points; near zero a difference within the bench's charge resolution (resim.FLOOR: 0.05 fJ, 0.02 fF, 0.5 pW) counts as agreement, the larger of it and the band (24 figures agree only by it). See the module's docstring for how each figure is defined.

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
| compare-release1.md | cap | 224 | -0.4% | +1.9% | 0 |
| compare-release1.md | claim | 2 | - | - | 0 |
| compare-release1.md | delay | 900 | -1.0% | +0.9% | 0 |
| compare-release1.md | delay ratio | 98 | -0.7% | +0.8% | 0 |
| compare-release1.md | energy | 452 | -0.3% | +0.6% | 0 |
| compare-release1.md | energy ratio | 96 | -1.3% | +2.6% | 0 |
| compare-release1.md | leakage | 112 | -0.4% | +0.3% | 0 |
| compare-release1.md | transition | 448 | -1.7% | +2.5% | 0 |
| datasheets | area | 24 | -0.0% | +0.0% | 0 |
| datasheets | cap | 60 | -0.5% | +1.7% | 0 |
| datasheets | delay | 1152 | -1.1% | +1.0% | 0 |
| datasheets | energy | 456 | -100.0% | +100.8% | 0 |
| datasheets | kit Liberty | 1068 | -2.3% | +0.9% | 0 |
| datasheets | leakage | 24 | -0.4% | +0.3% | 0 |
| datasheets | sites | 24 | -0.0% | +0.0% | 0 |
| datasheets | transition | 1152 | -1.9% | +3.1% | 0 |
| datasheets | width | 48 | -0.0% | +0.0% | 0 |
| signoff-summary.md | count | 48 | +0.0% | +0.0% | 0 |
| signoff-summary.md | sites | 24 | -0.0% | +0.0% | 0 |
| signoff-summary.md | worst | 24 | -12.8% | +6.7% | 0 |

## Disagreements (0)

