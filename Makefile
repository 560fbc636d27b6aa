# frostamp build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= settle
CORNER ?= tt

.PHONY: all check test signoff sim sizing sizing-data clean

all: check

# unit tests, then every sign-off configuration
check: test signoff

test:
	$(PYTHON) -m pytest -q tests sizing

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# one bench at one corner while designing
sim:
	signoff sim signoff/frostamp.toml $(BENCH) --corner $(CORNER)

sizing:
	$(PYTHON) sizing/size.py

# the reference sweep reads design/frostamp_bias.spice: rerun after the reference changes
sizing-data:
	cd sizing && ngspice -b device.sp && ngspice -b reference.sp && rm -f bsim4v5.out

clean:
	rm -rf build
