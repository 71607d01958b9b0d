PYTHON ?= python3
CONFIG := signoff/blellipticfilter.toml
CELLS := ota tg tgv clkgen bias
XSCHEM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
TYPICAL_BENCHES := gain stop hd3 wake pd

.PHONY: all setup netlists design check typical signoff pccsteps hiqsection biassweep reltol layout layoutpng clean

all: netlists

# python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

netlists: $(XSCHEM_NETLISTS) build/seq/seq.spice build/seq/seq_logic.spice netlist/capbanks.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/subckt_params.py
	@mkdir -p $(HOME)/.xschem build/xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
		-o ../build/xschem -N $*.spice $*.sch >/dev/null 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }
	@$(PYTHON) xschem/subckt_params.py xschem/$*.sym $@ || { rm -f $@; exit 1; }

include rtl/seq.mk

# the bias cell is typed out from the unit counts of each output
xschem/bias.sch xschem/bias.sym benches/bias_units.spice &: xschem/bias_sch.py design/currents.json
	$(PYTHON) xschem/bias_sch.py xschem/bias.sch xschem/bias.sym design/currents.json

netlist/capbanks.spice: design/units.json netlist/mkbanks.py
	$(PYTHON) netlist/mkbanks.py design/units.json $@

# the design script rewrites the unit counts; run it after a change of the plan's figures.  It runs
# every gate before it writes: a miss that signoff/pending lists by name (the PCC charge gate,
# design_pcc_charge_gate) still writes design/units.json and exits 1; any other miss writes nothing
# and exits 1.  The files below are rebuilt from design/units.json either way, and the target then
# fails with the script's status, so a listed miss stays a failure of `make design`.
design:
	$(PYTHON) design/design.py; status=$$?; \
	$(PYTHON) netlist/mkbanks.py design/units.json netlist/capbanks.spice && \
	$(PYTHON) benches/stbloads.py design/units.json benches/stbloads.spice && \
	$(PYTHON) design/plot.py && exit $$status

check: setup netlists
	$(PYTHON) -m pytest -q tests

# the whole filter at typical, the benches at once (one ngspice process each), one table of figures
typical: setup netlists build/extracted/hiq_core.spice build/extracted/ota.spice
	$(PYTHON) benches/typical.py $(TYPICAL_BENCHES)

# virtual-ground steps of the pcc integrators with and without pcc, outside sign-off
pccsteps: setup netlists
	$(PYTHON) benches/pccsteps.py build/pccsteps

# the same for sec1 and the high-q biquad alone, loaded as in the filter
hiqsection: setup netlists
	$(PYTHON) benches/hiqsection.py build/hiqsection

# hd3 of both builds against the ota bias unit counts at every sign-off corner, outside sign-off;
# rows are appended to build/biassweep/table.md, e.g. make biassweep SETS="--set int2=18,int4=18"
biassweep: setup netlists build/extracted/hiq_core.spice
	$(PYTHON) benches/biassweep.py --corners tt,ss_cold,ss_hot,ff_hot --jobs 2 --extracted build/extracted/hiq_core.spice $(SETS)

# hd3 at the benches' reltol 1e-3 and at half of it, at once (two processes, about 45 minutes),
# outside sign-off
reltol: setup netlists
	$(PYTHON) benches/reltol.py 1e-3 5e-4

# the high-q biquad's core drawn by Magic in batch from design/units.json: build/layout/*.mag, *.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/hiq_core.tcl

# the layout's PNG views in doc/, from the drawn GDS, in a Python with the klayout module
layoutpng: layout
	$${PYTHON_EXE:-python3} layout/png.py

build/layout/hiq_core.gds: layout/hiq_core.tcl design/units.json
	$(MAKE) layout

# the drawn core extracted (capacitance only) as signoff extracts it, for plain-ngspice runs
build/extracted/hiq_core.spice: build/layout/hiq_core.gds netlist/hiq_core.spice netlist/capbanks.spice \
		netlist/branches.spice $(XSCHEM_NETLISTS)
	signoff extract signoff/hiq_core.toml hiq_core

# the OTA drawn alone, extracted (capacitance only) as signoff extracts it for int1, int4 and int5
build/extracted/ota.spice: build/layout/hiq_core.gds $(XSCHEM_NETLISTS)
	signoff extract signoff/hiq_core.toml ota

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
