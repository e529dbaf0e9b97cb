# disgmc: netlists, tests and sign-off

PYTHON ?= /usr/bin/python3
CONFIG := signoff/disgmc.toml
LOGIC_BUILD := build/logic

.PHONY: all netlist netlist-check test test-measure test-logic typical biquad signoff ci clean

all: netlist test

# control logic onto the kit's standard cells
netlist: cells/control.spice

cells/control.spice: rtl/control.sv scripts/synth_control.sh scripts/synth_control.tcl
	bash scripts/synth_control.sh

# the committed netlist must be the one that the RTL gives
netlist-check:
	bash scripts/synth_control.sh
	git diff --exit-code -- cells/control.spice

test: test-measure test-logic

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/control_tb.vvp rtl/control.sv tests/logic/control_tb.sv
	vvp -n $(LOGIC_BUILD)/control_tb.vvp | tee $(LOGIC_BUILD)/control_tb.log
	grep -q " 0 failed" $(LOGIC_BUILD)/control_tb.log

# the main job: whole circuit and held filter at typical
typical:
	signoff sim $(CONFIG) f0 --corner tt --samples 0
	signoff sim $(CONFIG) thd --corner tt --samples 0

# filter alone on a bench bias: section Q and peak gain
biquad:
	signoff sim $(CONFIG) biquad --corner tt

signoff:
	signoff run $(CONFIG)

ci: netlist-check test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
