PYTHON ?= python3
CONFIG := signoff/blellipticfilter.toml
CELLS := ota tg tgv clkgen bias
XSCHEM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
TYPICAL_BENCHES := gain stop hd3 wake pd

.PHONY: all setup netlists design check typical signoff pccsteps biassweep reltol clean

all: netlists

# python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

netlists: $(XSCHEM_NETLISTS) build/seq/seq.spice netlist/capbanks.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
		-o ../build/xschem -N $*.spice $*.sch >/dev/null 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

include rtl/seq.mk

netlist/capbanks.spice: design/units.json netlist/mkbanks.py
	$(PYTHON) netlist/mkbanks.py design/units.json $@

# the design script rewrites the unit counts; run it after a change of the plan's figures
design:
	$(PYTHON) design/design.py
	$(PYTHON) netlist/mkbanks.py design/units.json netlist/capbanks.spice
	$(PYTHON) design/plot.py

check: setup netlists
	$(PYTHON) -m pytest -q tests

# the whole filter at typical, one run per bench, no mismatch samples
typical: setup netlists
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# virtual-ground steps of the pcc integrators with and without pcc, outside sign-off
pccsteps: setup netlists
	$(PYTHON) benches/pccsteps.py build/pccsteps

# hd3 of both builds against the ota bias current, outside sign-off
biassweep: setup netlists
	$(PYTHON) benches/biassweep.py tt 2 4 6
	$(PYTHON) benches/biassweep.py ss_cold 4

# hd3 at the default reltol and at half of it, outside sign-off
reltol: setup netlists
	$(PYTHON) benches/reltol.py 1e-3 5e-4

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
