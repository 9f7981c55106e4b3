PDK_ROOT ?= /opt/pdk
KIT_HD   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_V    := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
KIT_LIB  := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON   ?= python3
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test deps build unit signoff table sequencer-bench clean

all: deps build signoff table

test: deps build unit signoff

deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# BUILD
build: build/rtl/wurx_seq_cosim.vvp build/rtl/wurx_seq_tb.vvp build/gates/wurx_seq_gates.spice

build/rtl/wurx_seq_cosim.vvp: rtl/wurx_seq.sv benches/cosim/wurx_seq_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -s wurx_seq_cosim -o $@ $(KIT_V) $^

build/rtl/wurx_seq_tb.vvp: rtl/wurx_seq.sv tests/rtl/wurx_seq_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s wurx_seq_tb -o $@ $(KIT_V) $^

build/gates/wurx_seq.json: rtl/wurx_seq.sv syn/wurx_seq.tcl
	mkdir -p $(@D)
	LIB=$(KIT_LIB) OUT=$@ TMPDIR=/tmp yosys -q -c syn/wurx_seq.tcl

build/gates/wurx_seq_gates.spice: build/gates/wurx_seq.json syn/json2spice.py
	$(PYTHON) syn/json2spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice --top wurx_seq --out $@

sequencer-bench: build/rtl/wurx_seq_tb.vvp
	vvp -n $<

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

table:
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/signoff/$$name/spec/table.md 2>/dev/null || echo "no table for $$name"; done

clean:
	rm -rf build
