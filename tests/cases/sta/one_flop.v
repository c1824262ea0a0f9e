// One dfrbp_2 with both outputs on ports, for the arcs from RESET_B.

module one_flop (clk, reset_b, d, q, q_n);
  input clk;
  input reset_b;
  input d;
  output q;
  output q_n;

  sky130_fd_sc_hd__dfrbp_2 flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q), .Q_N(q_n));
endmodule
