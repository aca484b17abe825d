# seishuntmod

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CHECKED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup modulator test pytest signoff pending switch-ron crossings common-mode clean model-build model-sweeps plots logic-reset logic-bench flow

# Install the Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# Whole modulator on transistors at the typical corner
modulator: setup layout model-build
	$(SIGNOFF) sim signoff/seishuntmod.toml modulator_dc --corner tt --out build/modulator

# Everything that CI runs
test: setup pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff: layout model-build
	@for config in $(CHECKED); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Switch on-resistance over each switch's voltage range at ss_cold
switch-ron:
	$(SIGNOFF) sim signoff/seishuntmod.toml switch_ron --corner ss_cold --out build/switch_ron

# Shortest bench of each block at the crossings of the specification's ranges
CROSSING_BENCHES := bias_startup ota1_loop ota2_loop ota_swing comparator_decision clockgen_phases integrator1_step integrator2_step summer_weights
crossings: setup
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner ss_cold,ss_cold_bcs,ff_hot_lowv,ff_hot_wcs --samples 0 --out build/crossings -j $(JOBS)

# First-integrator benches at both ends of the input common-mode range, every corner
COMMON_MODE_BENCHES := integrator1_offset integrator1_step integrator1_cal
common-mode: setup
	$(SIGNOFF) sim signoff/seishuntmod.toml $(COMMON_MODE_BENCHES) --corner tt,ss_cold,ff_hot --at vcm=-0.1,0.1 --samples 0 --out build/common_mode -j $(JOBS)

clean:
	rm -rf build

# First-integrator layout, Magic's extraction and its merged netlist (build/layout, never committed)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: layout layout-gds layout-plot
layout-gds:
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -n sg13g2 -r layout/integrator1.py

# Clear the reduced netlists for the extraction, so that Magic's own netlist is written
layout: layout-gds
	$(SIGNOFF) extract signoff/integrator1.toml ota1 switchcap1 -D ota1_reduced= -D switchcap1_reduced=
	for cell in ota1 switchcap1; do \
		$(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/layout/$$cell.spice || exit 1; \
	done
	$(PYTHON) layout/coupling.py build/extracted/ota1.spice --pair CH CHB --victims cmfb vcn1 vcn2 vcp

# Pictures of the first-integrator layout for the documents
layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -n sg13g2 -r layout/plot.py

# Real-number model and the calibration logic's testbench, built once before sign-off
VERILATOR_FLAGS := --binary --timing -O2 -j 2 --timescale 1ns/1ps
model-build:
	mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module model_tb -Mdir build/model/obj_model -o ../Vmodel_tb \
		model/modulator.sv model/model_tb.sv rtl/offset_cal.sv > build/model/model_tb.log 2>&1 \
		|| { tail -n 20 build/model/model_tb.log; exit 1; }
	verilator $(VERILATOR_FLAGS) --top-module logic_bench -Mdir build/model/obj_logic -o ../logic_bench \
		rtl/offset_cal.sv model/modulator.sv benches/logic_bench.sv > build/model/logic_bench.log 2>&1 \
		|| { tail -n 20 build/model/logic_bench.log; exit 1; }

# Model without chopping, DC sweep, overload recovery and SNDR against level, with every block run
model-sweeps: setup layout model-build
	$(SIGNOFF) sim signoff/seishuntmod.toml model_sweeps --corner tt,ss_cold,ff_hot --samples 0 --out build/model_sweeps -j $(JOBS)

# Datasheet plots from the last sign-off run and make model-sweeps
plots: setup
	$(PYTHON) doc/plots.py

# Calibration logic: Icarus reset test, Verilator testbench around the model, OpenROAD flow
logic-reset:
	bash benches/logic_reset.sh

logic-bench: model-build
	bash benches/logic_bench.sh

flow:
	bash flow/run.sh
