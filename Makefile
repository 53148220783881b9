# Cindel build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOOP_DIR := build/signoff/cindel.sim.loop/spec/loop/tt
VCO_DIR := build/signoff/cindel.sim.vco/spec/vco/tt

.PHONY: all setup loop plots test unit signoff clean

# Run the loop at tt and plot its lock transient
all: loop doc/img/lock_tt.png

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

loop: setup
	$(SIGNOFF) sim signoff/cindel.toml loop --corner tt

doc/img/lock_tt.png: $(LOOP_DIR)/lock.csv
	$(PYTHON) doc/plots.py lock $< $@

# Plot the tuning curves from the vco bench at tt
plots: setup
	$(SIGNOFF) sim signoff/cindel.toml vco --corner tt
	$(PYTHON) doc/plots.py tuning $(VCO_DIR)/tuning.csv doc/img/tuning_tt.png

# Run the unit tests, then sign off every configuration
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
