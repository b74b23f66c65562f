# quadmix build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CELLS := qm_core qm_bias qm_ppf qm_ifbuf qm_lshift qm_tapdrive
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/trim_decoder.spice build/cosim/trim_decoder_drive.inc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := python3

.PHONY: all netlists model devices sim settling crossings test logic flow check clean

all: netlists model

netlists: $(NETLISTS)

# MOS, HBT and resistors that every 5 GHz transient carries
devices: $(CELLS:%=build/netlist/%.spice)
	$(PYTHON) tools/devices.py qm_analog spice/qm_analog.spice $^

# LEAF CELLS
build/netlist/%.spice: cells/%.sch tools/subckt.py
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	$(PYTHON) tools/subckt.py build/xschem/$*.spice $@

# VERILOG-A MODEL
model: build/model/quadmix.osdi

build/model/quadmix.osdi: model/quadmix.va
	@mkdir -p build/model
	openvaf $< -o $@

# TRIM DECODER
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELL_MODELS := build/cosim/sg13g2_stdcell.v build/cosim/sg13g2_udp.v

build/synth/trim_decoder.json build/synth/trim_decoder.v &: rtl/trim_decoder.sv rtl/synth.tcl
	@mkdir -p build/synth
	yosys -q -c rtl/synth.tcl > build/synth/yosys.log 2>&1

build/netlist/trim_decoder.spice: build/synth/trim_decoder.json rtl/spice_netlist.py
	@mkdir -p build/netlist
	$(PYTHON) rtl/spice_netlist.py $< $@

# GATE-LEVEL DECODER FOR d_cosim
# Icarus cannot take the kit's specify blocks, so the cell models are copied without them.
build/cosim/sg13g2_stdcell.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p build/cosim
	sed '/^\s*specify\b/,/^\s*endspecify\b/d' $< > $@

build/cosim/sg13g2_udp.v: $(STDCELL)/verilog/sg13g2_udp.v
	@mkdir -p build/cosim
	cp $< $@

build/cosim/trim_decoder.vvp: benches/trim_decoder_cosim.sv build/synth/trim_decoder.v $(CELL_MODELS)
	iverilog -g2012 -s trim_decoder_cosim -o $@ $^

# benches/cosim.inc includes this, so a deck stops at once when the decoder is not built.
build/cosim/trim_decoder_drive.inc: build/synth/trim_decoder.json rtl/output_drive.py build/cosim/trim_decoder.vvp
	$(PYTHON) rtl/output_drive.py $< $@

# CHECKS
test: netlists
	$(PYTHON) -m pytest -q tests

# The decoder testbench on the RTL and on the synthesised cells
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# The stock OpenROAD flow into build/flow, with slack at each corner
flow:
	bash flow/run.sh

sim: netlists
	signoff sim signoff/quadmix.toml mix --corner typ --samples 0

# SETTLING RECORD
# Not part of check: four 600 ns runs, for doc/settling.md
settling: netlists
	signoff sim signoff/quadmix.toml settling --corner typ --samples 0 --out build/signoff/settling_typ
	signoff sim signoff/quadmix.toml settling --corner slow --samples 0 --out build/signoff/settling_slow
	$(PYTHON) tools/settling_plot.py doc/settling.png

# CROSSINGS AND SUPPLY RAMPS
# Not part of check: each block's shortest bench at three process crossings and the supply-ramp
# VCE runs, for doc/crossings.md. About 2 CPU-hours, never more than two ngspice at a time.
crossings: netlists model
	$(PYTHON) tools/crossings.py

check: netlists model devices test logic
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
