module diocal_toggle (
  input  logic clk,
  input  logic clear,
  output logic q
);

  always_ff @(posedge clk or posedge clear)
    if (clear)
      q <= 1'b0;
    else
      q <= ~q;

endmodule
