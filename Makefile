PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= settle
CORNER ?= tt
CORNERS := tt,ss_cold,ss_hot,ff_hot,ss_cold_high
LEAVES := frostamp_opamp frostamp_bias frostamp_wake frostamp_sc
DRAWN := $(LEAVES) frostamp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all check test signoff sim crossings mismatch sizing sizing-data layout layout-png flow seq-netlist seq-spice current-rate plots clean FORCE

all: check

# unit tests, layouts, the sequencer's netlist, then every sign-off configuration
check: test layout seq-netlist signoff

test:
	$(PYTHON) -m pytest -q tests sizing

# the pins' capacitance and the sequencer's running current, datasheet figures that no row holds,
# run in the same target so that one run makes every figure
signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	signoff sim signoff/frostamp.toml pins seq_idd --corner $(CORNERS) --out build/signoff/datasheet

# one bench at one corner while designing
sim:
	signoff sim signoff/frostamp.toml $(BENCH) --corner $(CORNER)

# each script runs in a clean folder, since Magic reads any stale .mag it finds there
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl FORCE
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$* build/gds build/lef
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
		|| { tail -n 30 magic.log; exit 1; }
	test -s $@ || { tail -n 30 build/layout/$*/magic.log; exit 1; }

# the top level reads its leaves' GDS
build/gds/frostamp.gds: $(LEAVES:%=build/gds/%.gds)

# the layout plots in doc/
layout-png: layout
	@set -e; for cell in $(DRAWN); do $(PYTHON_EXE) doc/layout_png.py build/gds/$$cell.gds doc/$$cell.png; done

# outside CI: the crossings of the specification's ranges, and mismatch at ss_cold
crossings: layout
	signoff run crossings/crossings.toml

mismatch: layout
	signoff run crossings/mismatch.toml

sizing:
	$(PYTHON) sizing/size.py

# the reference sweep reads design/frostamp_bias.spice: rerun after the reference changes
sizing-data:
	cd sizing && ngspice -b device.sp && ngspice -b reference.sp && rm -f bsim4v5.out

# the wake sequencer through the stock OpenROAD flow, from scratch in build/flow
flow:
	rm -rf build/flow
	mkdir -p build/flow
	cd build/flow && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow finish

# its cells as the kit's transistor netlists, for the idd testbench; signoff compares the build
# with the committed copy, which seq-spice renews
seq-netlist: flow
	mkdir -p build/seq
	$(PYTHON) flow/seq_spice.py build/flow/results/sky130hd/frostamp_seq/base build/seq/frostamp_seq.spice

seq-spice: seq-netlist
	cp build/seq/frostamp_seq.spice design/frostamp_seq.spice

# outside CI: the datasheet's waveforms from the last sign-off run; name the run with RUN="..."
RUN ?= make signoff at commit $(shell git rev-parse --short HEAD)
plots:
	$(PYTHON) doc/plots.py build/signoff/frostamp/spec "$(RUN)"

# outside CI: supply current against sample rate from the model, with the model and idd benches'
# tt runs of the last sign-off run
MODEL_RUN ?= build/signoff/frostamp/spec/model/tt
IDD_RUN ?= build/signoff/frostamp/spec/idd/tt
current-rate:
	$(PYTHON) doc/current_rate.py $(MODEL_RUN) $(IDD_RUN) doc/current_rate.png "$(RUN)"

clean:
	rm -rf build

FORCE:
