* the macro and its cells
.include build/xschem/ota.spice
.include build/xschem/tg.spice
.include build/xschem/tgv.spice
.include build/xschem/clkgen.spice
.include build/xschem/bias.spice
.include netlist/capbanks.spice
.include netlist/branches.spice
.include netlist/sec1.spice
.include netlist/hiq.spice
.include netlist/hiq_core.spice
.include netlist/loq.spice
.include netlist/blellipticfilter.spice
