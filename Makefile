# busizer: two commands do all the set-up on a fresh machine.
#   make library   build and check the library (the main job)
#   make test      run the tests
# Both create the virtualenv and install the package into it when missing.

PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
STAMP  := $(VENV)/.installed
JOBS   ?= $(shell nproc)

.PHONY: library views test release venv clean adder constraints characterise

$(STAMP): pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "busizer: $(PYTHON) not found: install Python 3.11 or pass PYTHON=/path/to/python3.11" >&2; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $@

venv: $(STAMP)

# Draw every cell and sign it off (DRC x2, LVS; the clocked cells' function
# at tt and ss and one arc each against the committed characterisation
# record, refused when stale), route the demo block and the adder, render
# every view under build/views and compare it with the committed lib/,
# datasheets/ and reports/.
library: $(STAMP)
	$(BIN)/busizer cdl -o build/cdl
	$(BIN)/busizer check -j $(JOBS)
	$(BIN)/busizer block tests/cases/pnr/bz_demo.v
	$(BIN)/busizer block tests/cases/rtl/add8_pfal.v
	$(BIN)/busizer views --check -j $(JOBS)

# the 8-bit ripple adder: RTL -> busizer synth -> OpenROAD -> merged-GDS sign-off
adder: $(STAMP)
	$(BIN)/busizer synth tests/cases/rtl/add8.v --top add8 -o build/synth/add8_pfal.v
	$(BIN)/busizer block build/synth/add8_pfal.v

# search setup/hold of every clocked cell at every corner and tabled ramp and
# rewrite src/busizer/constraints_record.json (hours of ngspice: not in CI,
# which checks the record is fresh; CONSTRAINT_JOBS ngspice runs at a time)
CONSTRAINT_JOBS ?= 3
constraints: $(STAMP)
	$(BIN)/busizer constraints -j $(CONSTRAINT_JOBS) --write-record

# the library's whole characterisation (every clocked cell at every corner,
# ramp, load and context, the static cells, the additivity block) at the
# record's converged settings; rewrites src/busizer/charz_record/ (hours of
# ngspice: a release step, not in CI, which checks the record is fresh and
# renders every view from it)
characterise: $(STAMP)
	$(BIN)/busizer characterise -j $(JOBS)

# rewrite the committed lib/, datasheets/, reports/characterisation.md and
# reports/unmet.md from the drawn cells and the committed characterisation
# record (refused while the record is stale: `make characterise` first)
views: $(STAMP)
	$(BIN)/busizer views -j $(JOBS)

# The tests check what `make library` measured (build/records/) and add the
# damaged copies and the checks of their own; a failing main command fails them.
# One pytest worker per CPU (pytest-xdist): on 2 CPUs the suite takes half the
# time it takes on one worker.
test: library
	$(BIN)/python -m pytest -q -n $(JOBS) --durations=25

# a tag and a tarball under build/release/; refused while reports/unmet.md has a row
release: library
	$(BIN)/busizer release

clean:
	rm -rf build
