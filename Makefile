# busizer: two commands do all the set-up on a fresh machine.
#   make library   build and check the library (the main job)
#   make test      run the tests
# Both create the virtualenv and install the package into it when missing.

PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
STAMP  := $(VENV)/.installed
JOBS   ?= $(shell nproc)

.PHONY: library views test venv clean

$(STAMP): pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "busizer: $(PYTHON) not found: install Python 3.11 or pass PYTHON=/path/to/python3.11" >&2; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $@

venv: $(STAMP)

library: $(STAMP)
	$(BIN)/busizer cdl -o build/cdl
	$(BIN)/busizer check -j $(JOBS)
	$(BIN)/busizer block tests/cases/pnr/bz_demo.v
	$(BIN)/busizer views -j $(JOBS)

# characterise every cell (tt/ss/ff) and rewrite lib/, datasheets/ and
# reports/characterisation.md
views: $(STAMP)
	$(BIN)/busizer views -j $(JOBS)

test: $(STAMP)
	$(BIN)/python -m pytest -q --durations=25

clean:
	rm -rf build
