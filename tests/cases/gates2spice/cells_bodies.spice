* made-up cell bodies with the kit's pin orders, for the --cell-cap test: nand2 has one internal
* node (between its series nfets), dfrtp two, inv none
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_n1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_n1# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B
+ VGND VNB VPB VPWR Q
X0 a_m# CLK D VNB sky130_fd_pr__nfet_01v8 w=420000u
+ l=150000u
X1 Q a_m# a_s# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_s# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
