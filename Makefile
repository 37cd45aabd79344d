# phonoramp build: cell netlists from xschem, the co-simulated controller,
# the synthesised controller as kit cells, and the checks

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Python for the model, the tests and the command benches: a virtual environment on Debian's
# own python3, which refuses pip outside one; its packages come from the system where present
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CELLS := bias trim_dac ramp string_dac comparator level_shifter pulser_input
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/phonoramp_ctrl.sv rtl/phonoramp_clock_gate.sv
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all cells rtl synth layout logic test channel crossings clean python

all: python cells rtl synth layout

python: $(VENV)/ready

$(VENV)/ready:
	$(SYSTEM_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest
	touch $@

cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@test -s $@ || (cat build/cells/$*.log; exit 1)

rtl: build/rtl/phonoramp_cosim.so

# vlnggen names its library after the first .v file, so the wrapper is linked under that name
build/rtl/phonoramp_cosim.so: $(RTL) rtl/phonoramp_cosim.sv
	@rm -rf build/rtl && mkdir -p build/rtl
	ln -s ../../rtl/phonoramp_cosim.sv build/rtl/phonoramp_cosim.v
	cd build/rtl && TMPDIR=/tmp ngspice vlnggen phonoramp_cosim.v $(RTL:%=../../%) >vlnggen.log 2>&1
	@test -s $@ || (cat build/rtl/vlnggen.log; exit 1)

synth: build/synth/phonoramp_ctrl.spice

build/synth/phonoramp_ctrl.v: $(RTL) flow/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp TERM=xterm yosys -q -l build/synth/yosys.log -c flow/synth.tcl

# estimated wiring: about 10 um of Metal2 for each cell pin on a net at about 0.15 fF/um, so the
# clock net, on every flip-flop, carries the most; an estimate, not an extraction
WIRE_FF_PER_PIN := 1.5

build/synth/phonoramp_ctrl.spice: build/synth/phonoramp_ctrl.v flow/netlist_spice.py netlist/ctrl_cosim.spice Makefile | $(VENV)/ready
	$(PYTHON) flow/netlist_spice.py $< --kit $(KIT_CELLS) --like netlist/ctrl_cosim.spice --wire-ff-per-pin $(WIRE_FF_PER_PIN) -o $@

layout: build/layout/trim_dac.gds

build/layout/trim_dac.gds: layout/trim_dac.tcl
	@rm -f $@ && mkdir -p build/layout
	echo 'source layout/trim_dac.tcl' | magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc >build/layout/magic.log 2>&1
	@test -s $@ || (cat build/layout/magic.log; exit 1)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

channel: all
	signoff sim signoff/phonoramp.toml channel_k10 --corner typical

# outside CI: corner crossings of the block benches, written to doc/crossings.rst
crossings: all
	sh crossings/run.sh

# the synthesised controller through the kit's OpenROAD flow, in build/flow
.PHONY: flow
flow: build/synth/phonoramp_ctrl.v | $(VENV)/ready
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/run_flow.py

# the routed controller as SPICE: the flow's final netlist with its clock tree and buffers, and
# each net's extracted capacitance to vss; the Verilog is copied beside it, so that a later flow
# run, which empties build/flow/results first, cannot pull it from under a simulation
FLOW_RESULTS := build/flow/results/ihp-sg13g2/phonoramp_ctrl/base
ROUTED := build/flow/phonoramp_ctrl_routed
TYPICAL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: routed
all: routed
routed: $(ROUTED).spice

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: build/synth/phonoramp_ctrl.v flow/run_flow.py flow/config.mk \
		$(wildcard flow/*.tcl flow/*.sdc)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/run_flow.py

$(ROUTED).v: $(FLOW_RESULTS)/6_final.v
	cp $< $@

$(ROUTED).spice: $(ROUTED).v $(FLOW_RESULTS)/6_final.spef flow/netlist_spice.py netlist/ctrl_cosim.spice
	$(PYTHON) flow/netlist_spice.py $< --kit $(KIT_CELLS) --like netlist/ctrl_cosim.spice --drop-empty \
	  --spef $(FLOW_RESULTS)/6_final.spef --liberty $(TYPICAL_LIBERTY) -o $@

# outside CI: the active bench's window with the routed controller at transistor level in place of
# the co-simulation, about four hours of CPU; it takes the header and cells of a finished run of
# the active bench and rewrites the record that the bench compares its split with
ACTIVE_RUN ?= $(SIGNOFF_RUN)/active/typical

.PHONY: active-full
active-full: routed
	$(PYTHON) benches/active.py --full $(ACTIVE_RUN)

# outside CI: the model bench at each corner, then 1000 model channels a corner under
# mismatch against the transistor samples of the last whole sign-off run
MODEL_RUNS := build/model
SIGNOFF_RUN := build/signoff/phonoramp/spec

.PHONY: model-mismatch datasheet-plots
model-mismatch: all
	for corner in typical slow fast; do \
	  signoff sim signoff/phonoramp.toml model --corner $$corner --out $(MODEL_RUNS)/$$corner || exit 1; done
	$(PYTHON) -m model.montecarlo $(MODEL_RUNS)/typical/spec/model/typical $(MODEL_RUNS)/slow/spec/model/slow \
	  $(MODEL_RUNS)/fast/spec/model/fast --transistor $(SIGNOFF_RUN)/mismatch -o doc/model_mismatch.txt

# the datasheet's plots from the last whole sign-off run
datasheet-plots:
	$(PYTHON) doc/plots.py --model $(SIGNOFF_RUN)/model --values $(SIGNOFF_RUN)/values.csv -o doc

logic: build/logic/logic_tb
	vvp -n $<

build/logic/logic_tb: benches/logic_tb.sv $(RTL)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
