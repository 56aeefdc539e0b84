// the flow builds the clock gate from the platform's integrated clock gating cell, through the
// stock OPENROAD_CLKGATE map, in place of the latch and gate of rtl/diocal_clock_gate.sv
module diocal_clock_gate (
  input  clk,
  input  enable,
  output clk_gated
);

  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(clk_gated));

endmodule
