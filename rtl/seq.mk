PYTHON ?= python3
SEQ_SOURCES ?= rtl/seq.sv
SEQ_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELL_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_DONT_USE ?= sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__clk* sky130_fd_sc_hd__probe_* sky130_fd_sc_hd__dly*
SEQ_BUFFER ?= sky130_fd_sc_hd__buf_1

# abc hangs when TMPDIR is long
build/seq/seq.v: $(SEQ_SOURCES) rtl/synth.tcl rtl/seq.mk
	@mkdir -p build/seq
	TMPDIR=/tmp SEQ_SOURCES='$(SEQ_SOURCES)' SEQ_LIBERTY='$(SEQ_LIBERTY)' SEQ_DONT_USE='$(SEQ_DONT_USE)' \
		SEQ_BUFFER='$(SEQ_BUFFER)' SEQ_NETLIST='$@' yosys -q -l build/seq/synth.log -c rtl/synth.tcl

# the kit's cell netlists carry no junction or wiring capacitance, and their latches then resolve
# wrongly at the time steps of the analog circuit (a node's charge falls under ngspice's default
# charge tolerance of 1e-14 C): 10 fF on each of the sequencer's nets and on each internal node of
# its cells (copies of the kit's cells, written into build/seq/seq.spice) stands in, on the
# sequencer only, so that the filter's own nodes and clock phases carry no added load
build/seq/seq.spice: build/seq/seq.v rtl/gates2spice.py $(SEQ_CELL_SPICE)
	$(PYTHON) rtl/gates2spice.py $< $@ --cells $(SEQ_CELL_SPICE) --top seq \
		--ports clk rstn bias_en int_rst clk_en ready --net-cap 10f --cell-cap 10f

# the same gate netlist as XSPICE logic, for the long tone benches
build/seq/seq_logic.spice: build/seq/seq.v rtl/gates2xspice.py rtl/gates2spice.py
	$(PYTHON) rtl/gates2xspice.py $< $@ --top seq --ports clk rstn bias_en int_rst clk_en ready
