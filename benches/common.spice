* bench surroundings of the macro: supply, vcm, clocks, enable and the adc load

* with every switch open at power-up most capacitor plates float, and the operating point
* fails without a path to ground: 10 Gohm from each node draws at most 0.2 nA a node
.options rshunt=1e10
* the sequencer's nets carry 10 fF each in its own netlist (rtl/seq.mk); no shunt capacitance
* on the filter's nodes, which would load the clock phases and the virtual grounds
* klu takes the same time steps as the default sparse solver and factors the whole filter's
* matrix faster (1.25 to 1.5 times the transient's speed); no deck that includes this file runs
* .noise, which klu breaks
.options klu
.param tclk={1/600k} tedge=5n tgap=20n
vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 500

* two-phase clocks, 20 ns non-overlap, through 100 ohm
vck1 ck1src 0 pulse(0 {vdd} {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck2 ck2src 0 pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck1b ck1bsrc 0 pulse({vdd} 0 {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck2b ck2bsrc 0 pulse({vdd} 0 {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
rck1 ck1src clk1 100
rck2 ck2src clk2 100
rck1b ck1bsrc clk1b 100
rck2b ck2bsrc clk2b 100

* adc: 2 pF a side, reset to vcm in clk1, sampling the output in clk2
xadcsp outp adcp clk2 clk2b vdd vss tg
xadcsn outn adcn clk2 clk2b vdd vss tg
xadcrp adcp vcm clk1 clk1b vdd vss tg
xadcrn adcn vcm clk1 clk1b vdd vss tg
cadcp adcp vss 2p
cadcn adcn vss 2p

xdut vdd vss inp inn outp outn vcm clk1 clk2 en ready blellipticfilter
cready ready vss 20f
