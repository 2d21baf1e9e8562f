CELLS := arbwake_reference arbwake_amplifier arbwake_detector arbwake_averager arbwake_comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/arbwake_blanking.v build/netlist/arbwake_blanking.xspice
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
PYTHON ?= python3

.PHONY: all netlists sim test check clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

build/netlist/arbwake_blanking.v build/netlist/arbwake_blanking.json &: rtl/arbwake_blanking.sv scripts/synth_blanking.tcl
	@mkdir -p build/netlist
	TMPDIR=/tmp yosys -q -l build/netlist/arbwake_blanking.yosys.log -c scripts/synth_blanking.tcl

# the chain simulates the logic as xspice gates, since the kit flip-flops stop ngspice
build/netlist/arbwake_blanking.xspice: build/netlist/arbwake_blanking.json scripts/netlist_xspice.py
	$(PYTHON) scripts/netlist_xspice.py $< $@ --top arbwake_blanking

# the comparator's netlist carries its flip-flop
build/netlist/arbwake_comparator.spice: xschem/arbwake_flop.sch xschem/arbwake_flop.sym

sim: netlists
	signoff sim signoff/arbwake.toml chain --corner typical --at amplitude_mv=5

test:
	$(PYTHON) -m pytest -q tests

check: netlists test
	signoff run signoff/arbwake.toml

clean:
	rm -rf build
