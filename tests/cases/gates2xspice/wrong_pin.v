/* Gate netlist in Yosys's form (test case): two flops in series after a constant one, y is their AND */

module shift(clk, rstn, y);
  input clk;
  wire clk;
  input rstn;
  wire rstn;
  output y;
  wire y;
  wire q0;
  wire q1;
  wire _0_;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(1'h1),
    .Q(q0),
    .RESET_B(rstn)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(q0),
    .Q(q1),
    .RESET_B(rstn)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(q0),
    .C(q1),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(_0_),
    .Y(y)
  );
endmodule
