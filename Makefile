# ----------------------------------------------------------------------------
# Makefile
# Library build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON        ?= python3
VENV          := build/venv
PY            := $(VENV)/bin/python
CORNERS       := typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C \
                 typ_1p00V_25C slow_0p90V_125C slow_1p08V_150C slow_1p08V_m55C fast_1p32V_m55C
SAMPLE        := typ_1p20V_25C
SAMPLE_FOLDER := sample
CELLS         := sg13g2_inv_8 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_xnor2_1 sg13g2_mux4_1 \
                 sg13g2_a221oi_1 sg13g2_nor4_2
CELL_ARGS     := $(foreach cell,$(CELLS),--cell $(cell))
CORNER_ARGS   := $(foreach corner,$(CORNERS),--corner $(corner))
SAMPLE_ARGS   := $(foreach corner,$(SAMPLE),--corner $(corner))

export TMPDIR ?= /tmp

.PHONY: install tools lib sample fit written test signoff check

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

# Every cell at every corner is one command, so that all decks share one pool.
lib: tools
	$(PY) -m dacorner lib $(CORNER_ARGS) $(CELL_ARGS) --out lib

# Fits of both device types at every corner, committed under models/fitted.
fit: tools
	$(PY) -m dacorner fit $(CORNER_ARGS) $(CELL_ARGS)

# The fitted model compiled for ngspice.
build/models/ekv_fit.osdi: models/ekv_fit.va
	mkdir -p build/models
	openvaf $< -o $@

# The CI sample is simulated on the sub-grids of the committed grids, and the
# centres of every written group are checked in the committed tables.
sample: tools
	$(PY) -m dacorner lib $(SAMPLE_ARGS) $(CELL_ARGS) --out build/lib/sample --grid-from lib --sub-grid

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# Every written group of the committed library of the sample corner and of
# the committed sample library against the modes that the sample measured,
# at every point of the sub-grid.
written: tools
	$(PY) -m dacorner written --lib lib/dacorner_$(SAMPLE).lib --lib lib/$(SAMPLE_FOLDER)/dacorner_$(SAMPLE).lib \
	  --modes build/modes/dacorner_$(SAMPLE).json

test: tools
	$(PY) -m pytest -q

# The playback benches of the sign-off load the fitted model through OSDI.
signoff: install build/models/ekv_fit.osdi
	signoff run signoff/dacorner.toml

check: test sample written signoff
