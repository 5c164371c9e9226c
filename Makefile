XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota cap_array tgate nswitch tswitch comparator bias_bank
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/semper_cycle.toml
SIM      := signoff sim $(CONFIG)

export TMPDIR := /tmp

.PHONY: all netlists rtl convert test unit signoff technique clean

all: netlists rtl

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# CONTROLLER FOR D_COSIM
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# MAIN JOB
convert: all
	$(SIM) convert --corner tt

# TESTS
unit:
	@set -e; for test in tests/test_*.py; do echo "== $$test"; python3 $$test; done

signoff: all
	signoff run $(CONFIG)

test: all unit signoff
	@echo "== signoff/pending"; cat signoff/pending

# THRESHOLDS DISPLACED BY 50 MV
technique: all
	$(SIM) convert --corner tt --at threshold_shift=0.05
	$(SIM) convert --corner tt --at threshold_shift=-0.05

clean:
	rm -rf build
