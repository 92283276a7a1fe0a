# ==============================================================================
# Makefile   build, main run and tests of agate-zerocross
# ==============================================================================

SHELL   := /bin/bash
BUILD   := build
COSIM   := $(BUILD)/cosim/calibration_cosim.so
CONFIG  := signoff/zerocross.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
PYTHON_EXE ?= python3
export TMPDIR := /tmp

RTL     := rtl/calibration.sv rtl/calibration_cosim.sv

.PHONY: all cosim lint layout channel sim plots test pytest signoff clean

all: cosim lint layout

# ------------------------------------------------------------------ logic
# vlnggen builds the Verilator model that d_cosim loads in every bench. It
# names the library after a source ending in .v, so the wrapper is linked
# under that name and read as SystemVerilog.

cosim: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && rm -rf calibration_cosim_obj_dir && \
	    ln -sf $(CURDIR)/rtl/calibration_cosim.sv calibration_cosim.v && \
	    ngspice vlnggen +systemverilogext+v calibration_cosim.v \
	        $(CURDIR)/rtl/calibration.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }

lint: $(RTL)
	@mkdir -p $(BUILD)
	verilator --lint-only -Wall rtl/calibration.sv --top-module calibration
	yosys -q -p 'read_slang rtl/calibration.sv; synth -top calibration; stat' \
	    > $(BUILD)/synth.log

# ------------------------------------------------------------------ layout
# The drawn differentiator and comparator, for their own sign-off and the
# channel benches. PYTHON_EXE must have the klayout module. The scripts run in
# about a second each, so they run every time.

layout:
	@mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) layout/differentiator.py $(BUILD)/gds/differentiator.gds
	$(PYTHON_EXE) layout/comparator.py $(BUILD)/gds/comparator.gds

# ------------------------------------------------------------------ runs

channel: all
	signoff sim $(CONFIG) channel --corner $(CORNER)

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots:
	PYTHONPATH=. python3 doc/plot_channel.py build/signoff/zerocross/spec/channel/tt/channel.txt

# ------------------------------------------------------------------ records
# Long runs outside CI. Each writes doc/records/NAME.rst from its own sign-off
# run, misses included, and fails after writing it if that run failed.
# JOBS=N limits the cores a run takes. `make records` runs them all, about
# five CPU-hours.

RECORDS := crossings mismatch threshold04 schematic noise_supply
.PHONY: records $(RECORDS)

title_crossings   := Crossings of the operating range
title_mismatch    := Mismatch of the whole channel
title_threshold04 := Threshold near 0.4 MIP
title_schematic   := Every row on the schematic
title_noise_supply := Seeded noise, supply steps and the supply ramp

records: $(RECORDS)

$(RECORDS): all
	@mkdir -p doc/records
	@status=0; signoff run records/$@.toml $(if $(JOBS),-j $(JOBS)) || status=$$?; \
	python3 records/table.py build/signoff/$@_record/spec "$(title_$@)" \
	    "make $@ at commit $$(git rev-parse --short HEAD)" > doc/records/$@.rst || exit 1; \
	exit $$status

# ------------------------------------------------------------------ tests

pytest:
	python3 -m pytest -q tests

# Every configuration in signoff/ is run whole, and a failed one does not
# stop the others. The open items follow, because only SIGNOFF PASS is
# signed off.
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "==== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "==== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

test: all pytest signoff

clean:
	rm -rf $(BUILD)
