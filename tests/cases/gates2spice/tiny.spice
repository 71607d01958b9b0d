.subckt tiny clk rstn q y vdd vss
X_1_ q_1 q_0 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1
X_2_ _0_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1
X_3_ clk vdd rstn vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1
Xq_reg_1_ clk q_0 rstn vss vss vdd vdd q_1 sky130_fd_sc_hd__dfrtp_1
.ends
