set liberty $::env(SEQ_LIBERTY)
set dont_use {}
foreach cell $::env(SEQ_DONT_USE) {
    lappend dont_use -dont_use $cell
}

yosys read_liberty -lib $liberty
yosys read_slang {*}$::env(SEQ_SOURCES)
yosys synth -top seq -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean

# a port driven by another port becomes a buffer, since SPICE has no alias
yosys insbuf -buf $::env(SEQ_BUFFER) A X
yosys opt_clean
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr $::env(SEQ_NETLIST)
