* blellipticfilter: fifth-order fully differential switched-capacitor elliptic low-pass
* the output is valid at the rising edge of clk1; en low is power-down

.subckt blellipticfilter vdd vss inp inn outp outn vcm clk1 clk2 en ready
* control
xseq clk1 en bias_en int_rst clk_en ready vdd vss seq
xrstb int_rst vss vss vdd vdd int_rstb sky130_fd_sc_hd__inv_2
xclk vdd vss clk1 clk2 clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdd vss bias_en clk1 clk2 ib1 ib2 ib3 ib4 ib5 bias

* sections
xs1 vdd vss inp inn o1p o1n vcm ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst int_rstb sec1
xhq vdd vss o1p o1n o3p o3n vcm ib2 ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst int_rstb hiq
xlq vdd vss o3p o3n outp outn vcm ib4 ib5 p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst int_rstb loq

* clock and bias wiring, estimated
cwp1 p1 vss 200f
cwp1b p1b vss 200f
cwp2 p2 vss 200f
cwp2b p2b vss 200f
cwp1e p1e vss 150f
cwp1eb p1eb vss 150f
cwp2e p2e vss 150f
cwp2eb p2eb vss 150f
.ends
