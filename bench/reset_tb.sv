`timescale 1ns / 1fs

module reset_tb;

  localparam real REFERENCE_PERIOD = 31.25;
  localparam real RING_PERIOD = 1.9;
  localparam int  RESET_CYCLES = 8;
  localparam int  RUN_CYCLES = 96;
  localparam int  OUTPUTS = 11;

  // rst_n is low from time zero with no edge, so the flops start at X and
  // the reset has to reach them through the running clk_ref. With +modes, pd,
  // cal_req and force_en are high from time zero too, and fall after the release.
  logic       clk_ring = 1'b0;
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       cal_req = 1'b0;
  logic       force_en = 1'b0;
  logic [5:0] force_code = 6'd45;
  logic [5:0] code;
  logic       hold;
  logic       done;
  logic       ref_lost;
  logic       range_low;
  logic       range_high;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;
  logic               applied = 1'b0;
  integer             samples = 0;
  integer             modes = 0;
  integer             log;
  string              log_path;

  diocal_cal dut (
    .clk_ring   (clk_ring),
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .pd         (pd),
    .cal_req    (cal_req),
    .force_en   (force_en),
    .force_code (force_code),
    .code       (code),
    .hold       (hold),
    .done       (done),
    .ref_lost   (ref_lost),
    .range_low  (range_low),
    .range_high (range_high)
  );

  assign outputs = {range_high, range_low, ref_lost, done, hold, code};

  initial begin
    if (!$value$plusargs("log=%s", log_path))
      $fatal(1, "no +log given");
    if (!$value$plusargs("modes=%d", modes))
      modes = 0;
    log = $fopen(log_path, "w");
    if (log == 0)
      $fatal(1, "cannot write %s", log_path);
  end

  // clocks
  initial begin
    #7.0;
    forever #(REFERENCE_PERIOD / 2.0) clk_ref = ~clk_ref;
  end

  initial begin
    #3.3;
    forever #(RING_PERIOD / 2.0) clk_ring = ~clk_ring;
  end

  // mode inputs
  initial begin
    #0.5;
    if (modes) begin
      pd       = 1'b1;
      cal_req  = 1'b1;
      force_en = 1'b1;
      wait (rst_n);
      repeat (8) @(posedge clk_ref);
      #5.1 force_en = 1'b0;
      repeat (8) @(posedge clk_ref);
      #9.3 pd = 1'b0;
      repeat (8) @(posedge clk_ref);
      #2.2 cal_req = 1'b0;
    end
  end

  // reset, applied once two clk_ref edges have seen it
  initial begin
    repeat (2) @(posedge clk_ref);
    applied = 1'b1;
    $fdisplay(log, "applied %.6f", $realtime);
    repeat (RESET_CYCLES) @(posedge clk_ref);
    #3.0 rst_n = 1'b1;
    $fdisplay(log, "release %.6f", $realtime);
    repeat (RUN_CYCLES) @(posedge clk_ref);
    #1.0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      $fdisplay(log, "output %s unknown %0d samples %0d", name(bit_index), unknown[bit_index], samples);
    $fdisplay(log, "end %.6f done %b", $realtime, done);
    $fclose(log);
    $finish(0);
  end

  function automatic string name(input int bit_index);
    if (bit_index < 6)
      name = $sformatf("code[%0d]", bit_index);
    else if (bit_index == 6)
      name = "hold";
    else if (bit_index == 7)
      name = "done";
    else if (bit_index == 8)
      name = "ref_lost";
    else if (bit_index == 9)
      name = "range_low";
    else
      name = "range_high";
  endfunction

  // samples
  // every clk_ref edge, and every output change in between
  always @(clk_ref or outputs)
    if (applied) begin
      samples = samples + 1;
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if ($isunknown(outputs[bit_index]))
          unknown[bit_index] = 1'b1;
    end

endmodule
