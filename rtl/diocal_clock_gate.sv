module diocal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic clk_gated
);

  logic enable_low;

  // enable latched while the clock is low
  always_latch
    if (!clk)
      enable_low = enable;

  assign clk_gated = clk & enable_low;

endmodule
