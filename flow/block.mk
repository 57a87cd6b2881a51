# The routed sel_weave block (ORFS ihp-sg13g2 -> kit DRC, kit LVS, OpenSTA typ/slow).
# Standalone: make -f flow/block.mk block     (or include it from the top Makefile)
# Results: build/flow/ (ORFS work dir, DRC/LVS/STA runs, block_report.json).
PY    ?= .venv/bin/python
NPROC ?= $(shell nproc 2>/dev/null || echo 2)

export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: block
block:
	$(PY) -m sel_weave.flow -j $(NPROC)
