# Serlume build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
VENV := build/venv
CONFIG := signoff/serlume.toml

.PHONY: all rtl synth layout extract layout-plot venv plots plots-check test test-python test-logic conversion bench hg-offset array-separate signoff clean

all: rtl synth layout extract

# The logic as Icarus code for d_cosim (every transistor bench) and for its own bench.
rtl: build/rtl/serlume_logic.vvp

build/rtl/serlume_logic.vvp: rtl/*.sv rtl/build.sh benches/logic_cosim.sv
	bash rtl/build.sh

# The counter mapped to sg13g2_stdcell, as a SPICE netlist for the power bench.
synth: build/rtl/counter_syn.spice

build/rtl/counter_syn.spice: rtl/counter.sv flow/synth_counter.sh
	bash flow/synth_counter.sh

# The column core from the kit's PCells, and two abutted copies for the DRC of the abutment.
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/layout/column.gds

build/layout/column.gds: layout/column.py layout/ties.py cells/pixel.spice cells/col_sink.spice cells/colamp.spice cells/comparator.spice \
		cells/lvlshift.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/column.py

# The drawn column's C-only extraction (Magic, by the sign-off's extract command, which also matches
# it against the schematic) with parallel fingers merged into one device each: every bench simulates
# this netlist. A fault that redraws the layout (make layout) leaves it as it was.
extract: build/extracted/column_merged.spice

build/extracted/column_merged.spice: build/layout/column.gds layout/extracted.py
	$(SIGNOFF) extract -D merged= signoff/column.toml column
	$(PYTHON) layout/extracted.py build/extracted/column.spice $@

# The layout's picture in doc/ (committed), from the drawn column.
layout-plot: doc/column_layout.png

doc/column_layout.png: build/layout/column.gds layout/render.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/render.py

# Python for the product code and its tests, with the packages that the project imports.
venv: $(VENV)/.installed

$(VENV)/.installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy pytest
	touch $@

# The datasheet's plots in doc/ from the spec folder of a run, at one corner:
# make plots RUN=build/signoff/serlume/spec C=tt. RUN may name several folders (each `signoff sim`
# has its own); each bench's output is taken from the first that holds it. matplotlib is installed
# for these targets only, since CI does not draw. plots-check draws the transfer from a test file.
RUN ?= build/signoff/serlume/spec
PLOTS_VENV := $(VENV)/.plots

$(PLOTS_VENV): $(VENV)/.installed
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check matplotlib
	touch $@

plots: $(PLOTS_VENV)
	$(VENV)/bin/python doc/plots.py $(foreach run,$(RUN),--run $(run)) --corner $(C) --out doc

plots-check: $(PLOTS_VENV)
	$(VENV)/bin/python doc/plots.py --run tests/cases --corner $(C) --out build/plots-check \
		--transfer tests/cases/model_transfer.csv --only transfer

test: test-python test-logic

test-python: venv
	$(VENV)/bin/python -m pytest -q tests

test-logic: rtl
	bash benches/logic_run.sh

# One transistor conversion of the 100 mV step at typical (untrimmed code 16), printing the code.
conversion: all
	$(SIGNOFF) sim $(CONFIG) conv --corner tt

# One bench at one corner: make bench B=noise C=tt
B ?= noise
C ?= tt
bench: all
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(C)

# The x8 dark bench (rows hg_offset_sigma, hg_stage_offset_sigma, hg_dark_landing, hg_cmp_clear) at
# the corners that CI leaves out for its time, 20 mismatch samples each; the datasheet gives the results.
hg-offset: all
	for c in ss_cold ss_hot ff_hot; do $(SIGNOFF) sim $(CONFIG) dark_hg --corner $$c --samples 20 -j 3 || exit 1; done

# The trim bench with 39 separate columns on the lines in place of 39 in parallel (about ten times
# the CPU time of the CI's trim bench, several hours): make array-separate C=ff_hot
array-separate: all
	SERLUME_ARRAY=separate $(SIGNOFF) sim $(CONFIG) trim --corner $(C) --out build/signoff/array_separate_$(C)

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
