CORNER ?= tt
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PATH := $(PATH)
# benches that signoff starts call python3, so the environment's interpreter comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all requirements cosim test loop plot plot-noise bench signoff clean

all: cosim

# the system's Python refuses pip, so the packages go into a virtual environment under build/
requirements: $(VENV)/installed

$(VENV)/installed: requirements.txt
	PATH='$(SYSTEM_PATH)' python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(BUILD)/cosim/stave_ctrl.vvp

$(BUILD)/cosim/stave_ctrl.vvp: rtl/stave_ctrl.sv benches/stave_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s stave_ctrl_cosim rtl/stave_ctrl.sv benches/stave_ctrl_cosim.sv

test: requirements cosim
	$(PYTHON) -m pytest -q tests

loop: requirements cosim
	$(PYTHON) benches/loop.py --corner $(CORNER) --folder $(BUILD)/loop/$(CORNER)

bench: requirements
	$(PYTHON) benches/run_deck.py benches/$(BENCH).sp $(BUILD)/bench/$(BENCH)/$(CORNER) --corner $(CORNER)

plot: requirements
	$(PYTHON) benches/plot_lock.py $(BUILD)/loop/$(CORNER)/lock doc/lock_transient.png \
	  --title "whole loop on transistors, $(CORNER), from a phase error (schematic)"

# the slow corner's TDC step and band, from the model bench at slow
plot-noise: requirements
	$(PYTHON) model/budget.py --corner slow --folder $(BUILD)/budget/slow --tdc-step-ps 13.4 --coarse 63
	$(PYTHON) model/plot_noise.py $(BUILD)/budget/slow/budget.json doc/phase_noise.png

# the oscillator at the crossings of process and temperature that CI's corners leave out, outside CI;
# each run's figures go beside its folder and into doc/crossings.rst, failures too
.PHONY: crossings
crossings: requirements
	mkdir -p $(BUILD)/crossings
	status=0; for corner in slow_cold fast_hot; do \
	  $(PYTHON) benches/dco_bands.py --corner $$corner --folder $(BUILD)/crossings/dco_bands_$$corner \
	    > $(BUILD)/crossings/dco_bands_$$corner.txt || status=1; \
	  cat $(BUILD)/crossings/dco_bands_$$corner.txt; \
	  awk '$$1 == "startup_gain" { found = 1; if (!($$3 >= 3)) { print "start-up gain under 3"; exit 1 } } \
	    END { if (!found) { print "no start-up gain"; exit 1 } }' $(BUILD)/crossings/dco_bands_$$corner.txt || status=1; \
	done; exit $$status

signoff: requirements cosim layout
	for configuration in signoff/*.toml; do \
	  case "$$configuration" in *.limits.toml) continue ;; esac; \
	  signoff run "$$configuration" || exit 1; \
	done

.PHONY: layout layout-picture

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(BUILD)/layout/stave_tdc.gds

$(BUILD)/layout/stave_tdc.gds: layout/stave_tdc.py circuits/stave_tdc.sp
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/stave_tdc.py -rd netlist=circuits/stave_tdc.sp -rd output=$@

layout-picture: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/picture.py -rd gds=$(BUILD)/layout/stave_tdc.gds -rd png=doc/tdc_layout.png

.PHONY: flow-timing

# the logic synthesised with the kit's cells and timed at the slow and fast libraries
flow-timing:
	flow/timing.sh rtl/stave_ctrl.sv $(BUILD)/flow

.PHONY: flow-route

# the logic through the kit's stock OpenROAD flow to routing, timed at the slow and fast libraries
flow-route:
	flow/route.sh rtl/stave_ctrl.sv $(BUILD)/flow_route

clean:
	rm -rf $(BUILD)
