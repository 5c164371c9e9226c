XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota cap_array tgate nswitch tswitch comparator bias_bank
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/semper_cycle.toml
SIM      := signoff sim $(CONFIG)

export TMPDIR := /tmp

.PHONY: all netlists rtl model plots controller fault-model convert test unit signoff technique clean layout lvs-netlist png offset-run crossings sig-kick

all: netlists rtl model layout lvs-netlist

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# DRAWN CORE
# The layout script writes build/layout/core.mag (with its subcells) and core.gds.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := ota cap_array tgate nswitch tswitch

layout: build/layout/core.gds

png: layout/core.png

build/layout/core.gds: layout/core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && CORE_PASS=1 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > pass1.log 2>&1 || { tail -30 pass1.log; exit 1; }
	@grep -q '^tracks counted' build/layout/pass1.log || { tail -30 build/layout/pass1.log; exit 1; }
	cd build/layout && rm -rf devices && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > core.log 2>&1 || { tail -30 core.log; exit 1; }
	@grep -q '^core written' build/layout/core.log || { tail -30 build/layout/core.log; exit 1; }

# Picture of the drawn core, committed beside the script
layout/core.png: build/layout/core.gds layout/core_png.py
	klayout -zz -r layout/core_png.py

# Schematic netlist of the core for LVS: the leaf netlists as subcircuits, then spice/core.spice.
lvs-netlist: build/core/core.spice build/core/surroundings.spice

build/core/core.spice: spice/core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/core
	{ echo '* core: leaf netlists from xschem and spice/core.spice, for LVS'; \
	  for leaf in $(CORE_LEAVES); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\* sch_path/d' build/xschem/$$leaf.spice; \
	  done; cat spice/core.spice; } > $@

# The bias bank and comparators stay schematic beside the drawn core, so the core's own benches include them.
build/core/surroundings.spice: build/xschem/bias_bank.spice build/xschem/comparator.spice
	@mkdir -p build/core
	for leaf in bias_bank comparator; do \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\* sch_path/d' build/xschem/$$leaf.spice; \
	done > $@

# CONTROLLER FOR D_COSIM
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# REAL-NUMBER MODEL AND ITS TESTBENCH
model: build/model/model_tb.vvp

build/model/model_tb.vvp: rtl/controller.sv model/semper_model.sv model/model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

# CONTROLLER BENCHES
controller:
	bash tb/run.sh

# MAIN JOB
convert: all
	$(SIM) convert --corner tt --samples 0

# TESTS
unit:
	@set -e; for test in tests/test_*.py; do echo "== $$test"; python3 $$test; done

# Every configuration in signoff/ is run, each to its own verdict; a failed one stops the target.
signoff: all
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config; done

test: all unit signoff
	@echo "== signoff/pending"; cat signoff/pending

# THRESHOLDS DISPLACED BY 50 MV
technique: all
	$(SIM) convert --corner tt --samples 0 --at threshold_shift=0.05
	$(SIM) convert --corner tt --samples 0 --at threshold_shift=-0.05

# RUNS OUTSIDE CI
# These configurations sit outside signoff/, so CI never runs them.
offset-run: all
	signoff run runs/offset.toml -j 3 --out build/runs/offset

sig-kick: all
	signoff sim runs/kick.toml sig_kick --corner ff_hot -j 1 --out build/runs/kick_ff_hot
	signoff sim runs/kick.toml sig_kick --corner ss_hot -j 1 --out build/runs/kick_ss_hot

crossings: all
	signoff run runs/crossings.toml -j 3 --out build/runs/crossings

# DATASHEET PLOTS
# Read from the run folders of the last make signoff; matplotlib comes from the registry into build/.
plots:
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet matplotlib numpy
	build/plotenv/bin/python doc/plots.py

# The bias bank fault in a copy of the sources, with the model bench at the corner where it bites hardest.
# The model's rows miss under the fault, so signoff sim exits 1; the target holds only that model_inl was
# measured and missed, so a crash or an unmeasured row still stops it.
fault-model:
	rm -rf build/fault_copy && mkdir -p build/fault_copy build/runs
	git archive HEAD | tar -x -C build/fault_copy
	cd build/fault_copy && patch -p1 < tests/faults/bias_diode_narrow.patch && $(MAKE) all
	cd build/fault_copy && { signoff sim signoff/semper_cycle.toml model --corner ff_hot --samples 0 --at fast=1 -j 1 --out ../runs/fault_model > ../runs/fault_model.log 2>&1; cat ../runs/fault_model.log; }
	grep -q '^row model_inl, missed' build/runs/fault_model.log

clean:
	rm -rf build
