# ----------------------------------------------------------------------------
# Makefile
# Library build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON        ?= python3
VENV          := build/venv
PY            := $(VENV)/bin/python
CORNERS       := typ_1p20V_25C
SAMPLE        := typ_1p20V_25C
CELLS         := sg13g2_inv_8 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_xnor2_1 sg13g2_mux4_1
CELL_ARGS     := $(foreach cell,$(CELLS),--cell $(cell))

export TMPDIR ?= /tmp

.PHONY: install tools lib sample test signoff check

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

tools: install
	$(PY) -m dacorner tools

# ----------------------------------------------------------------------------
# Libraries
# ----------------------------------------------------------------------------

lib: tools
	for corner in $(CORNERS); do \
	  $(PY) -m dacorner lib --corner $$corner $(CELL_ARGS) --out lib || exit 1; \
	done

# The CI sample is simulated on the grids of the committed libraries.
sample: tools
	for corner in $(SAMPLE); do \
	  $(PY) -m dacorner lib --corner $$corner $(CELL_ARGS) --out build/lib --grid-from lib || exit 1; \
	done

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: tools
	$(PY) -m pytest -q

signoff:
	signoff run signoff/dacorner.toml

check: test sample signoff
