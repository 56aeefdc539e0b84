// the flow builds the first prescaler stage as one kit flop whose inverted output feeds its own
// input, so that the toggle loop carries none of the stage's load at the 1.2 ns ring period
module diocal_toggle (
  input  clk,
  input  clear,
  output q
);

  wire clear_n;
  wire q_n;

  assign clear_n = ~clear;

  sky130_fd_sc_hd__dfrbp_1 stage (.CLK(clk), .D(q_n), .RESET_B(clear_n), .Q(q), .Q_N(q_n));

endmodule
