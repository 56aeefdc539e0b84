// d_cosim wrapper with one input and one output vector, because vlnggen
// reorders the ports of the co-simulated module. d_cosim connects vector bits
// from the top down, so an instance lists force_code[5] to force_code[0],
// force_en, cal_req, pd, rst_n, clk_ref, clk_ring and then range_high,
// range_low, ref_lost, done, hold, code[5] to code[0].
module diocal_cal_cosim (
  input  logic [11:0] inputs,
  output logic [10:0] outputs
);

  diocal_cal calibration (
    .clk_ring   (inputs[0]),
    .clk_ref    (inputs[1]),
    .rst_n      (inputs[2]),
    .pd         (inputs[3]),
    .cal_req    (inputs[4]),
    .force_en   (inputs[5]),
    .force_code (inputs[11:6]),
    .code       (outputs[5:0]),
    .hold       (outputs[6]),
    .done       (outputs[7]),
    .ref_lost   (outputs[8]),
    .range_low  (outputs[9]),
    .range_high (outputs[10])
  );

endmodule
