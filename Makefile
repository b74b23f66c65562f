# quadmix build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CELLS := qm_core qm_bias qm_ppf qm_ifbuf qm_lshift
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/trim_decoder.spice build/cosim/trim_decoder.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := python3

.PHONY: all netlists sim test logic check clean

all: netlists

netlists: $(NETLISTS)

# LEAF CELLS
build/netlist/%.spice: cells/%.sch tools/subckt.py
	@mkdir -p build/xschem build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	$(PYTHON) tools/subckt.py build/xschem/$*.spice $@

# TRIM DECODER
build/netlist/trim_decoder.spice: rtl/trim_decoder.sv rtl/synth.tcl rtl/spice_netlist.py
	@mkdir -p build/synth build/netlist
	yosys -q -c rtl/synth.tcl > build/synth/yosys.log 2>&1
	$(PYTHON) rtl/spice_netlist.py build/synth/trim_decoder.json $@

# DECODER RTL FOR d_cosim
# The signal benches run the decoder's RTL in Icarus inside ngspice, since its cells and the
# 17 shifters cost three quarters of a transistor run.
build/cosim/trim_decoder.vvp: benches/trim_decoder_cosim.sv rtl/trim_decoder.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# CHECKS
test: netlists
	$(PYTHON) -m pytest -q tests

logic:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/trim_decoder_tb.vvp tests/logic/trim_decoder_tb.sv rtl/trim_decoder.sv
	vvp -n build/logic/trim_decoder_tb.vvp

sim: netlists
	signoff sim signoff/quadmix.toml mix --corner typ

check: netlists test logic
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
