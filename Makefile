PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
KIT_HD   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_V    := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v
KIT_LIB  := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON   ?= python3
PYTHON_EXE ?= $(PYTHON)
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0
# The sequencer bench reads a parameter file written by the fit
SEQ_MODEL  ?= model/wurx_model.sv
SEQ_PARAMS ?= build/model/wurx_params.txt
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
JOBS     ?= $(shell nproc)
# The OpenROAD flow's own make breaks when it joins our job server, so tools start without it
NO_JOBSERVER := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL

.PHONY: all test deps build flow layout merged layout-png unit signoff table sequencer-bench model-tb chain-transistors full-bit tick60 crossings yield clean

all: deps
	$(MAKE) -j$(JOBS) signoff
	$(MAKE) table

# The build's steps, the unit tests and the configurations run side by side
test: deps
	$(MAKE) -k -j$(JOBS) --output-sync=target unit signoff

deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# BUILD
build: build/rtl/wurx_seq_cosim.vvp build/rtl/wurx_seq_tb.vvp build/gates/wurx_seq_gates.spice

build/rtl/wurx_seq_cosim.vvp: rtl/wurx_seq.sv benches/cosim/wurx_seq_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -s wurx_seq_cosim -o $@ $(KIT_V) $^

build/rtl/wurx_seq_tb.vvp: rtl/wurx_seq.sv tests/rtl/wurx_seq_tb.sv $(SEQ_MODEL)
	mkdir -p $(@D)
	$(IVERILOG) -s wurx_seq_tb -o $@ $(KIT_V) $^

# SEQUENCER FLOW
# The power run simulates the flow's final netlist. Tap and fill cells are not in it, because
# the flow writes only cells with logic into 6_final.v.
FLOW_OUT     := build/flow
FLOW_FINAL   := $(FLOW_OUT)/results/sky130hd/wurx_seq/base/6_final.v
FLOW_SOURCES := rtl/wurx_seq.sv $(wildcard flow/*) measure/flow.py

flow: $(FLOW_OUT)/figures.txt

$(FLOW_OUT)/figures.txt: $(FLOW_SOURCES)
	mkdir -p $(@D)
	$(NO_JOBSERVER) $(PYTHON) measure/flow.py $(FLOW_OUT) > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

$(FLOW_FINAL): $(FLOW_OUT)/figures.txt
	test -s $@

build/gates/wurx_seq.json: $(FLOW_FINAL)
	mkdir -p $(@D)
	yosys -q -p "read_liberty -lib $(KIT_LIB); read_verilog $<; hierarchy -check -top wurx_seq; tee -o $@.stat stat; write_json $@"

build/gates/wurx_seq_gates.spice: build/gates/wurx_seq.json syn/json2spice.py
	$(PYTHON) syn/json2spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice --top wurx_seq --out $@

sequencer-bench: build/rtl/wurx_seq_tb.vvp
	vvp -n $< +wurx_params=$(SEQ_PARAMS)

# CHAIN MODEL
# The model bench compiles its own copy into its run folder (MODEL_OUT). A sequencer with a wake
# word gets it sent ahead of the counted bits.
MODEL_OUT ?= build/model
MODEL_WAKE = $(if $(shell grep -l WAKE_WORD rtl/wurx_seq.sv),-DWURX_WAKE_WORD)

model-tb: $(MODEL_OUT)/wurx_model_tb.vvp

$(MODEL_OUT)/wurx_model_tb.vvp: rtl/wurx_seq.sv model/wurx_model.sv model/wurx_model_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(MODEL_WAKE) -s wurx_model_tb -o $@ $(KIT_V) $^

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS := wurx_envdet wurx_sh wurx_slicer wurx_ring wurx_ifamp

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# The chain configuration's netlists of the drawn blocks, from their layouts
merged: $(LAYOUT_CELLS:%=build/merged/%.spice)

# Magic exits 0 on a script error, so an old GDS is removed first and never passes for the new one
build/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && OUT=. $(MAGIC) $(abspath $<) > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# The chain benches simulate Magic's extraction with each transistor's fingers merged into one
# device, because ngspice's time grows with every device and Magic writes one a finger.
build/merged/%.spice: build/layout/%.gds layout/merge_fingers.py
	mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice --out $@

layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/snapshot.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, so one failed row hides no other verdict. A drawn block's configuration
# starts once its layout is extracted and takes two cores. The chain's waits for the whole build and
# takes every core.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
CHAIN_CONFIG := wurx

signoff: $(SIGNOFF_RUNS)

signoff-$(CHAIN_CONFIG): build merged
	$(NO_JOBSERVER) signoff run signoff/$(CHAIN_CONFIG).toml -j $(JOBS)

signoff-%: build/merged/%.spice
	$(NO_JOBSERVER) signoff run signoff/$*.toml -j 2

table:
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/signoff/$$name/spec/table.md 2>/dev/null || echo "no table for $$name"; done

# OUTSIDE CI
# Long runs at tt, whose results are written into doc/. They take the same combined models as the
# sign-off runs, because the kit's other library gives a different chain gain.
OUTSIDE  := build/outside
BLOCKS   := $(addprefix spice/,wurx_bias.spice wurx_mixer.spice wurx_ring.spice wurx_ifamp.spice wurx_envdet.spice wurx_sh.spice wurx_slicer.spice)
TT_CODE  ?= 9

$(OUTSIDE)/header_tt.spice: benches/header_tt.spice.in
	mkdir -p $(@D)
	sed 's|@KIT@|$(PDK_ROOT)/sky130A/libs.tech/combined|' $< > $@

$(OUTSIDE)/cells.spice: $(BLOCKS)
	mkdir -p $(@D)
	cat $^ > $@

chain-transistors: build $(OUTSIDE)/header_tt.spice $(OUTSIDE)/cells.spice
	mkdir -p $(OUTSIDE)/chain
	SIGNOFF_DIR=$(abspath $(OUTSIDE)/chain) SIGNOFF_VDD=1.4 SIGNOFF_HEADER=$(abspath $(OUTSIDE)/header_tt.spice) \
	SIGNOFF_NETLIST=$(abspath $(OUTSIDE)/cells.spice) \
	$(PYTHON) benches/decode.py --pin-dbm -55 --code $(TT_CODE) --gates-in-chain | tee $(OUTSIDE)/chain/result.txt

full-bit: build $(OUTSIDE)/header_tt.spice $(OUTSIDE)/cells.spice
	mkdir -p $(OUTSIDE)/full_bit
	SIGNOFF_VDD=1.4 SIGNOFF_HEADER=$(abspath $(OUTSIDE)/header_tt.spice) SIGNOFF_NETLIST=$(abspath $(OUTSIDE)/cells.spice) \
	$(PYTHON) benches/full_bit.py --out $(OUTSIDE)/full_bit --code $(TT_CODE) | tee $(OUTSIDE)/full_bit/result.txt

tick60: build $(OUTSIDE)/header_tt.spice $(OUTSIDE)/cells.spice
	mkdir -p $(OUTSIDE)/tick60
	SIGNOFF_VDD=1.4 SIGNOFF_HEADER=$(abspath $(OUTSIDE)/header_tt.spice) SIGNOFF_NETLIST=$(abspath $(OUTSIDE)/cells.spice) \
	$(PYTHON) benches/tick60.py --out $(OUTSIDE)/tick60 --code $(TT_CODE) | tee $(OUTSIDE)/tick60/result.txt

CROSSING_BENCHES := startup trim slicer stepif carry supply noise
CROSSING_RUN := signoff sim crossings/wurx_crossings.toml $(CROSSING_BENCHES) -j 4 --out build/crossings

crossings: merged
	-$(CROSSING_RUN)
	$(PYTHON) measure/crossings.py crossings/wurx_crossings.toml build/crossings/spec/values.csv \
		--command "make crossings  # $(CROSSING_RUN)" --out doc/crossings.rst \
		--commit $$(git rev-parse --short HEAD)

# The mismatch bench at ss_cold and 1.3 V with more samples than CI's 40 at each temperature end,
# with the same fixed seeds as CI.
YIELD_SAMPLES ?= 200
# The commit is read when make starts, because the run is long and work goes on beside it.
YIELD_COMMIT := $(shell git describe --always --dirty)
YIELD_RUN := signoff sim signoff/wurx.toml mismatch --corner ss_cold --samples $(YIELD_SAMPLES) --at temp=0,70 -j $(JOBS) --out build/yield

yield: build/rtl/wurx_seq_cosim.vvp merged
	$(NO_JOBSERVER) $(YIELD_RUN)
	$(PYTHON) -m measure.yieldstats build/yield --command "make yield  # $(YIELD_RUN)" \
		--commit $(YIELD_COMMIT) --out doc/yield_long.rst

clean:
	rm -rf build
