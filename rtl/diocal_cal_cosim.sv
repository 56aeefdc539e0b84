// d_cosim wrapper with one input and one output vector, because vlnggen
// reorders the ports of the co-simulated module. d_cosim connects vector bits
// from the top down, so an instance lists rst_n, clk_ref, clk_ring and then
// ref_lost, done, hold, code[5] to code[0].
module diocal_cal_cosim (
  input  logic [2:0] inputs,
  output logic [8:0] outputs
);

  diocal_cal calibration (
    .clk_ring (inputs[0]),
    .clk_ref  (inputs[1]),
    .rst_n    (inputs[2]),
    .code     (outputs[5:0]),
    .hold     (outputs[6]),
    .done     (outputs[7]),
    .ref_lost (outputs[8])
  );

endmodule
