# sel-weave: build every cell and its views; run the tests.
#   make all     set up the venv, build every cell and its views into build/ and libs/
#   make test    set up the venv, run the test suite (what CI runs)

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
SHARED  ?= ../shared
NPROC   := $(shell nproc 2>/dev/null || echo 2)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup tools build views verify abut signoff bench-signoff bench-char test references template clean liberty-regen resim figures

all: setup build views verify abut

# Every tool and kit used, checked first (apt-get installs what Debian serves); a missing one
# stops here with one line, so no test is ever skipped for it.
setup: tools $(STAMP)

tools:
	bash scripts/check_tools.sh

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# Layout, netlists and sticks of every release cell (build/).
build: setup
	$(PY) -m sel_weave build

# Library views, committed under libs/: LEF, Verilog, Liberty (typ and slow).
# Liberty first (on Magic-extracted netlists, as the kit characterizes): the Verilog
# specify delays are read from it. About 4 min per corner on 8 cores; --resume keeps each
# job's result in build/char-cache, so an interrupted run picks up where it stopped. The
# footprints are judged against the pins and functions before any view is read from them.
views: build
	$(PY) -m sel_weave.characterize --extracted --resume --jobs $(NPROC) --corner typ --out libs/sel_weave_typ_1p20V_25C.lib
	$(PY) -m sel_weave.characterize --extracted --resume --jobs $(NPROC) --corner slow --out libs/sel_weave_slow_1p08V_125C.lib
	$(PY) -m sel_weave.verify.footprint
	$(PY) -m sel_weave views
	$(PY) -m sel_weave datasheets

# Both Liberty files regenerated whole from scratch into build/liberty-regen and compared byte
# for byte with libs/, naming the first differing entry of each cell (CI runs the same check,
# tests/test_liberty.py).
liberty-regen: build
	$(PY) -m sel_weave.verify.regen --jobs $(NPROC) --out build/liberty-regen

# What characterization costs per cell and corner, and 80 cells x 6 corners projected:
# docs/characterization-time.md. BEFORE=<checkout> measures another tree the same way
# (e.g. git worktree add ../before <rev>). A benchmark, not a test; run it on a quiet machine.
bench-char: setup
	$(PY) -m sel_weave.reports.bench_char --cores 2,8 $(if $(BEFORE),--before $(BEFORE))

# Both Liberty files against the independent re-simulation (sel_weave.verify.resim, which shares
# no code with the characterizer): every cell, every entry type, every slew and every load of each
# table (resim.sampled_points; CI the same points on every cell: the sign-off's Liberty stage); the
# short report is committed (docs/liberty-resim.md).
resim: build
	$(PY) -m sel_weave.verify.resim --jobs $(NPROC) --report docs/liberty-resim.md \
		libs/sel_weave_typ_1p20V_25C.lib libs/sel_weave_slow_1p08V_125C.lib

# Every figure the documents publish, simulated again by that bench at the point it states
# (sel_weave.verify.figures); the short report is committed, with the commit it ran at and what its
# results follow from: CI checks a sample, and that the committed report is current (tests/test_figures.py).
figures: build
	$(PY) -m sel_weave.verify.figures --no-cache --jobs $(NPROC) --report docs/figures-check.md --tsv build/figures/figures-check.tsv

# Kit DRC + kit LVS + functional simulation of every cell, nproc-aware.
verify: setup
	$(PY) -m sel_weave verify

abut: setup
	$(PY) -m sel_weave abut

# The whole sign-off from scratch (build/signoff), then the committed summary.
signoff: setup
	$(PY) -m sel_weave.signoff --summary docs/signoff-summary.md

# What the sign-off's kit DRC and LVS cost, the per-cell way against the library way, on 2 and
# on 8 cores, and per added cell: the "Sign-off cost" section of docs/signoff-summary.md.
# A benchmark, not a test; run it on a quiet machine.
bench-signoff: setup
	$(PY) -m sel_weave.reports.bench_signoff --cores 2,8

# Our cells beside the kit's, both on our bench (extracted and schematic): docs/compare-release1.{md,svg}.
.PHONY: compare
compare: setup
	$(PY) -m sel_weave.reports.compare --jobs $(NPROC)

test: setup
	$(PY) -m pytest -q -rA tests

# Copies of the reference documents (never retyped): committed, checked by a test.
# The old copies are removed first, so a document renamed or withdrawn upstream leaves no stale copy.
references:
	rm -rf docs/references
	mkdir -p docs/references
	cp $(SHARED)/references/*.txt $(SHARED)/references/INDEX.md docs/references/

# The ONE row template, measured from the kit.
template: setup
	$(PY) scripts/extract_row_template.py sel_weave/tech/sg13g2_row.yaml

clean:
	rm -rf build
