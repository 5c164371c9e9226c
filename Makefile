XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ota cap_array tgate nswitch tswitch comparator bias_bank
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/semper_cycle.toml
SIM      := signoff sim $(CONFIG)

export TMPDIR := /tmp

.PHONY: all netlists rtl model plots controller fault-model convert test unit signoff technique clean layout lvs-netlist png offset-run crossings sig-kick convert-slow offset-sources

all: netlists rtl model layout lvs-netlist

# LEAF NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# DRAWN CELLS
# Each layout script runs in its own folder under build/layout (subcells, generator cells and logs) and
# its GDS is copied up to build/layout/CELL.gds, which the configurations read.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CORE_LEAVES := ota cap_array tgate nswitch tswitch
DRAWN := core bias_bank comparator

layout: $(DRAWN:%=build/layout/%.gds)

png: $(DRAWN:%=layout/%.png)

# The core script runs twice: the first pass counts the channel tracks that the second one draws.
build/layout/core.gds: layout/core.tcl layout/basics.tcl
	rm -rf build/layout/core && mkdir -p build/layout/core
	cd build/layout/core && CORE_PASS=1 $(MAGIC) ../../../layout/core.tcl < /dev/null > pass1.log 2>&1 || { tail -30 pass1.log; exit 1; }
	@grep -q '^tracks counted' build/layout/core/pass1.log || { tail -30 build/layout/core/pass1.log; exit 1; }
	cd build/layout/core && rm -rf devices && $(MAGIC) ../../../layout/core.tcl < /dev/null > core.log 2>&1 || { tail -30 core.log; exit 1; }
	@grep -q '^core written' build/layout/core/core.log || { tail -30 build/layout/core/core.log; exit 1; }
	cp build/layout/core/core.gds $@

build/layout/comparator.gds: layout/comparator.tcl layout/basics.tcl
	rm -rf build/layout/comparator && mkdir -p build/layout/comparator
	cd build/layout/comparator && $(MAGIC) ../../../layout/comparator.tcl < /dev/null > comparator.log 2>&1 || { tail -30 comparator.log; exit 1; }
	@grep -q '^comparator written' build/layout/comparator/comparator.log || { tail -30 build/layout/comparator/comparator.log; exit 1; }
	cp build/layout/comparator/comparator.gds $@

build/layout/bias_bank.gds: layout/bias_bank.tcl layout/basics.tcl
	rm -rf build/layout/bias_bank && mkdir -p build/layout/bias_bank
	cd build/layout/bias_bank && $(MAGIC) ../../../layout/bias_bank.tcl < /dev/null > bias_bank.log 2>&1 || { tail -30 bias_bank.log; exit 1; }
	@grep -q '^bias_bank written' build/layout/bias_bank/bias_bank.log || { tail -30 build/layout/bias_bank/bias_bank.log; exit 1; }
	cp build/layout/bias_bank/bias_bank.gds $@

# Pictures of the drawn cells, committed beside their scripts
layout/%.png: build/layout/%.gds layout/png.py
	klayout -zz -rd cell=$* -r layout/png.py

# Schematic netlist of the core for LVS: the leaf netlists as subcircuits, then spice/core.spice.
lvs-netlist: build/core/core.spice build/core/surroundings.spice build/bias_bank/bias_bank.spice build/comparator/comparator.spice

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

# Schematic netlist of the drawn bias bank, for its own configuration
build/bias_bank/bias_bank.spice: build/xschem/bias_bank.spice
	@mkdir -p build/bias_bank
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\* sch_path/d' $< > $@

# Schematic netlist of the drawn comparator, for its own configuration
build/comparator/comparator.spice: build/xschem/comparator.spice
	@mkdir -p build/comparator
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\* sch_path/d' $< > $@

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

# The OTA's input-referred offset split into the pair's and the mirror's share, schematic at tt
offset-sources: all
	signoff sim runs/offset.toml offset_sources --corner tt --schematic -j 1 --out build/runs/offset_sources

sig-kick: all
	signoff sim runs/kick.toml sig_kick --corner ff_hot -j 1 --out build/runs/kick_ff_hot
	signoff sim runs/kick.toml sig_kick --corner ss_hot -j 1 --out build/runs/kick_ss_hot

crossings: all
	signoff run runs/crossings.toml -j 3 --out build/runs/crossings

# One slow-mode run is about 40 CPU-minutes, so both corners run side by side.
convert-slow: all
	@mkdir -p build/runs
	signoff sim runs/slow.toml convert_slow --corner ss_hot --samples 0 -j 1 --out build/runs/slow_ss_hot > build/runs/slow_ss_hot.log 2>&1 & first=$$!; \
	signoff sim runs/slow.toml convert_slow --corner ff_hot --samples 0 -j 1 --out build/runs/slow_ff_hot > build/runs/slow_ff_hot.log 2>&1 & second=$$!; \
	wait $$first; a=$$?; wait $$second; b=$$?; cat build/runs/slow_ss_hot.log build/runs/slow_ff_hot.log; [ $$a -eq 0 ] && [ $$b -eq 0 ]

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
