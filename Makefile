# Cindel build and test

PYTHON ?= python3
# Python with the klayout module, for the layout plots
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_CONFIG := signoff/cindel.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
# Cores for each smaller configuration, which runs beside the main one
SIDE_CORES ?= 2
LOOP_DIR := build/signoff/cindel.sim.loop/spec/loop/tt
VCO_DIR := build/signoff/cindel.sim.vco/spec/vco/tt
MODEL_DIR := build/signoff/cindel.sim.model/spec/model/tt

.PHONY: all setup loop plots test unit signoff clean

# Run the loop at tt and plot its lock transient with its transistor cycles
all: loop doc/img/lock_tt.png

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

loop: setup model logic-model
	$(SIGNOFF) sim signoff/cindel.toml loop --corner tt

doc/img/lock_tt.png: $(LOOP_DIR)/lock.csv $(LOOP_DIR)/agreement.csv
	$(PYTHON) doc/plots.py lock $^ $@

# Plot the tuning from the vco bench's points and the model bench's curves, and a cold start
# from the model bench, at tt
plots: setup model logic-model
	$(SIGNOFF) sim signoff/cindel.toml vco --corner tt
	$(SIGNOFF) sim signoff/cindel.toml model --corner tt
	$(PYTHON) doc/plots.py tuning $(VCO_DIR)/tuning.csv $(MODEL_DIR)/fits_tuning.csv doc/img/tuning_tt.png
	$(PYTHON) doc/plots.py coldstart $(MODEL_DIR)/coldstart_28.txt doc/img/coldstart_tt.png

# Run the unit tests in the background while every configuration is signed off, and print
# their log at the end, since they need one core for about a minute
test: setup model logic-model layout
	@status=0; mkdir -p build; \
	echo "python3 -m pytest -q tests in the background, log in build/unit.log"; \
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || status=1; \
	echo; echo "python3 -m pytest -q tests"; cat build/unit.log; \
	exit $$status

unit: setup model logic-model
	$(PYTHON) -m pytest -q tests

# Run the smaller configurations in the background while the main one runs,
# because the main one leaves cores idle in its fault runs. Their logs are
# printed when all have ended.
signoff: setup model logic-model layout
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		echo "signoff run -j $(SIDE_CORES) $$config in the background, log in $$log"; \
		$(SIGNOFF) run -j $(SIDE_CORES) $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "signoff run $(MAIN_CONFIG)"; \
	$(SIGNOFF) run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
		echo; echo "signoff run -j $(SIDE_CORES) $$config"; \
		cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

clean:
	rm -rf build

# Compile the behavioural oscillator for ngspice. The object is renamed into
# place, so a running deck never loads it half written.
.PHONY: model
model: build/model/oscillator.osdi

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@.staging
	mv $@.staging $@

# Drawn cells. Magic runs in the build folder, so its .mag and .ext files stay there.
LAYOUT_CELLS := prescaler retimer ring
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 </dev/null
	test -s $@

# Run each block's shortest bench at the crossings and write doc/crossings.rst
.PHONY: crossings
crossings: setup model logic-model layout
	$(PYTHON) crossings/run.py
	$(PYTHON) crossings/run.py --set drawn
	$(PYTHON) crossings/table.py

# Run the noise bench at ss and plot its phase noise by source
NOISE_DIR := build/signoff/cindel.sim.noise/spec/noise/ss
.PHONY: noise-plot
noise-plot: setup model logic-model
	$(SIGNOFF) sim signoff/cindel.toml noise --corner ss
	$(PYTHON) doc/plots.py noise $(NOISE_DIR)/phase_noise.csv doc/img/phase_noise_ss.png

# Write doc/rows.rst, every row at every corner, from the sign-off run in build/signoff/, and the
# README's results tables to build/results.md. ROWS_LABEL names the run, since nothing in
# build/signoff/ says which commit made it.
RUNS := $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))
.PHONY: rows
rows:
	@test -n "$(ROWS_LABEL)" || { echo 'give the run that made build/signoff/, as make rows ROWS_LABEL="CI run of commit 85a63e7"'; exit 1; }
	$(PYTHON) doc/rows.py $(RUNS) --label "$(ROWS_LABEL)" --output doc/rows.rst --markdown build/results.md

# Plot the drawn cells
.PHONY: layout-plots
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/plot.py $$cell build/layout/$$cell.gds doc/img/$${cell}_layout.png; done

# Control logic
RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_DIR := build/logic
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: lint synth logic-model reset-test

# Lint the control logic
lint:
	verilator --lint-only -Wall --top-module cindel_control $(RTL)

# Synthesise to sky130_fd_sc_hd, refusing latches
synth:
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang --top cindel_control $(RTL); \
		synth -top cindel_control -flatten; \
		select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
		tee -o $(LOGIC_DIR)/synth_stat.txt stat -liberty $(LIBERTY); \
		write_verilog -noattr $(LOGIC_DIR)/cindel_control.v"
	@awk '$$NF == "cells" { print "cells = " $$1; exit }' $(LOGIC_DIR)/synth_stat.txt

# Build the logic for d_cosim. vlnggen names its output after the first
# argument ending in .v, so the wrapper goes in under that name and -sv keeps
# it SystemVerilog. The build runs in a staging folder and is renamed into
# place, so a running deck never finds the object half written.
logic-model: $(LOGIC_DIR)/cindel_cosim.so

$(LOGIC_DIR)/cindel_cosim.so: model/cosim.sv $(RTL)
	rm -rf $(LOGIC_DIR)/staging
	mkdir -p $(LOGIC_DIR)/staging
	ln -sf ../../../model/cosim.sv $(LOGIC_DIR)/staging/cindel_cosim.v
	cd $(LOGIC_DIR)/staging && ngspice $(VLNGGEN) -- -sv --top-module cindel_cosim \
		$(addprefix ../../../,$(RTL)) cindel_cosim.v > vlnggen.log 2>&1
	test -f $(LOGIC_DIR)/staging/cindel_cosim.so
	mv $(LOGIC_DIR)/staging/cindel_cosim.so $@

# Count unknown outputs after reset in Icarus
reset-test:
	$(PYTHON) benches/logic_reset.py

# Take the logic through the stock flow in build/flow, and plot the routed block
FLOW_GDS := build/flow/results/sky130hd/cindel_control/base/6_final.gds
.PHONY: flow logic-plot

flow:
	$(PYTHON) flow/run.py

$(FLOW_GDS):
	$(PYTHON) flow/run.py

logic-plot: $(FLOW_GDS)
	$(PYTHON_EXE) layout/plot.py --routed cindel_control $(FLOW_GDS) doc/img/logic_layout.png
