CELLS := arbwake_reference arbwake_amplifier arbwake_detector arbwake_averager arbwake_comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/arbwake_blanking.v build/netlist/arbwake_blanking.xspice \
	build/netlist/arbwake_reference_live.spice
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
PYTHON ?= python3
JOBS ?= 4

.PHONY: all netlists layout picture sim test check phases strong stimuli crossings clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# the comparator benches include the reference as a plain subcircuit, since the
# comparator's configuration lists the drawn core alone and xschem comments out
# a top cell's .subckt and .ends
build/netlist/arbwake_reference_live.spice: build/netlist/arbwake_reference.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt arbwake_reference ' $@ && grep -q '^\.ends$$' $@ || { echo "no live subcircuit in $@"; rm -f $@; exit 1; }

build/netlist/arbwake_blanking.v build/netlist/arbwake_blanking.json &: rtl/arbwake_blanking.sv scripts/synth_blanking.tcl
	@mkdir -p build/netlist
	TMPDIR=/tmp yosys -q -l build/netlist/arbwake_blanking.yosys.log -c scripts/synth_blanking.tcl

# the chain simulates the logic as xspice gates, since the kit flip-flops stop ngspice
build/netlist/arbwake_blanking.xspice: build/netlist/arbwake_blanking.json scripts/netlist_xspice.py
	$(PYTHON) scripts/netlist_xspice.py $< $@ --top arbwake_blanking

# the comparator's netlist carries its flip-flop
build/netlist/arbwake_comparator.spice: xschem/arbwake_flop.sch xschem/arbwake_flop.sym

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/arbwake_comparator.gds

build/layout/arbwake_comparator.gds: layout/arbwake_comparator.tcl
	@rm -rf build/layout && mkdir -p build/layout
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# the datasheet's picture of the drawn core, committed
picture: build/layout/arbwake_comparator.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/layout.png --width 1000

sim: netlists layout
	signoff sim signoff/arbwake.toml chain --corner typical --at amplitude_mv=5

# records made outside ci, each written by its target
RECORDS := doc/records
CLK_DELAYS := 0.0000e+00,1.9073e-06,3.8147e-06,5.7220e-06,7.6294e-06,9.5367e-06,1.1444e-05,1.3351e-05,1.5259e-05,1.7166e-05,1.9073e-05,2.0981e-05,2.2888e-05,2.4796e-05,2.6703e-05,2.8610e-05
CROSSINGS := slow_cold,slow_cold_high,fast_hot_low,sf,fs,slow_cold_low_passives,fast_hot_high_passives

phases: netlists layout
	@mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) signoff/arbwake.toml chain --corner typical --at amplitude_mv=5,10 --at clk_delay=$(CLK_DELAYS) \
		--out build/phases | tee build/phases.log
	{ echo "# written by make phases: chain at 5 and 10 mV, typical, 16 CLK phases (extracted comparator)"; grep '^chain ' build/phases.log; } > $(RECORDS)/phases.txt

strong: netlists layout
	@mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) signoff/arbwake.toml chain --corner slow_cold,fast_hot --at amplitude_mv=20,30,50,100 \
		--at clk_delay=0,7.6294e-06,1.5259e-05,2.2888e-05 --out build/strong | tee build/strong.log
	{ echo "# written by make strong: chain at 20, 30, 50 and 100 mV, slow_cold and fast_hot, 4 CLK phases (extracted comparator)"; grep '^chain ' build/strong.log; } > $(RECORDS)/strong.txt

stimuli: netlists layout
	@mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) signoff/arbwake.toml chain --corner typical --at amplitude_mv=5 --at toff=0,0.3,0.6 \
		--out build/stimuli/toff | tee build/stimuli.log
	signoff sim -j $(JOBS) signoff/arbwake.toml chain --corner typical --at amplitude_mv=5 --at clk_hz=31785,33751 --at start=1.8e-3 \
		--out build/stimuli/clock | tee -a build/stimuli.log
	{ echo "# written by make stimuli: chain at 5 mV, typical, TOFF 0 to 0.6 V and CLK within 3% (extracted comparator)"; \
		grep '^chain ' build/stimuli.log; } > $(RECORDS)/stimuli_5mv.txt

crossings: netlists layout
	@mkdir -p $(RECORDS)
	signoff sim -j $(JOBS) benches/crossings.toml reference_startup amplifier_loop detector_step averager_step \
		--corner $(CROSSINGS) --out build/crossings/blocks | tee build/crossings.log
	signoff sim -j $(JOBS) benches/crossings_comparator.toml comparator_offset comparator_timing --corner $(CROSSINGS) --samples 0 \
		--out build/crossings/comparator | tee -a build/crossings.log
	{ echo "# written by make crossings: each block's shortest bench at the corner crossings (extracted comparator)"; \
		grep -E '^(reference_startup|amplifier_loop|detector_step|averager_step|comparator_offset|comparator_timing) |^row |error|void' build/crossings.log; } > $(RECORDS)/crossings.txt

test:
	$(PYTHON) -m pytest -q tests

check: netlists layout test
	signoff run signoff/arbwake_comparator.toml
	signoff run signoff/arbwake.toml

clean:
	rm -rf build
