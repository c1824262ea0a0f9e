// Two reset flops in series, a dfrtp_1 feeding a dfrbp_2.

module two_flops (clk, reset_b, d, q);
  input clk;
  input reset_b;
  input d;
  output q;

  wire stage;

  sky130_fd_sc_hd__dfrtp_1 first (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(stage));
  sky130_fd_sc_hd__dfrbp_2 second (.CLK(clk), .D(stage), .RESET_B(reset_b), .Q(q), .Q_N());
endmodule
