PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all cosim test loop plot bench signoff clean

all: cosim

cosim: $(BUILD)/cosim/stave_ctrl.vvp

$(BUILD)/cosim/stave_ctrl.vvp: rtl/stave_ctrl.sv benches/stave_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s stave_ctrl_cosim rtl/stave_ctrl.sv benches/stave_ctrl_cosim.sv

test: cosim
	$(PYTHON) -m pytest -q tests

loop: cosim
	$(PYTHON) benches/loop.py --corner $(CORNER) --folder $(BUILD)/loop/$(CORNER)

bench:
	$(PYTHON) benches/run_deck.py benches/$(BENCH).sp $(BUILD)/bench/$(BENCH)/$(CORNER) --corner $(CORNER)

plot:
	$(PYTHON) benches/plot_lock.py $(BUILD)/loop/$(CORNER)/lock doc/lock_transient.png \
	  --title "whole loop on transistors, $(CORNER), from a phase error (schematic)"

signoff: cosim
	signoff run signoff/stave.toml

clean:
	rm -rf $(BUILD)
