`timescale 1ns / 1fs

module logic_tb;

  localparam real REFERENCE_PERIOD = 31.25;

  logic       clk_ring;
  logic       clk_ref;
  logic       rst_n;
  logic       pd;
  logic       cal_req;
  logic       force_en;
  logic [5:0] force_code;
  logic [5:0] code;
  logic       hold;
  logic       done;
  logic       ref_lost;
  logic       range_low;
  logic       range_high;

  string  law_path;
  string  log_path;
  string  events_path;
  integer log;
  real    period [0:63];
  real    ring_phase;
  real    release_at;
  real    reassert_at;
  real    reassert_for;
  real    stop_at;
  real    lose_at;
  real    return_at;
  integer ring_edges;
  integer ring_on;
  integer reference_on;
  integer reference_level;
  integer lose_level;
  integer asleep;
  integer sleeping = 0;
  integer sleep_edges = 0;

  diocal_cal dut (
    .clk_ring (clk_ring),
    .clk_ref  (clk_ref),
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

  // case settings
  initial begin
    integer fd;
    real    f_mhz;

    if (!$value$plusargs("law=%s", law_path))
      $fatal(1, "no +law given");
    if (!$value$plusargs("log=%s", log_path))
      $fatal(1, "no +log given");
    if (!$value$plusargs("ring_phase=%f", ring_phase))
      $fatal(1, "no +ring_phase given");
    if (!$value$plusargs("release=%f", release_at))
      $fatal(1, "no +release given");
    if (!$value$plusargs("stop=%f", stop_at))
      $fatal(1, "no +stop given");
    if (!$value$plusargs("ring=%d", ring_on))
      ring_on = 1;
    if (!$value$plusargs("reference=%d", reference_on))
      reference_on = 1;
    if (!$value$plusargs("reference_level=%d", reference_level))
      reference_level = 0;
    if (!$value$plusargs("reassert=%f", reassert_at))
      reassert_at = -1.0;
    if (!$value$plusargs("reassert_for=%f", reassert_for))
      reassert_for = 0.0;
    if (!$value$plusargs("lose=%f", lose_at))
      lose_at = -1.0;
    if (!$value$plusargs("lose_level=%d", lose_level))
      lose_level = 0;
    if (!$value$plusargs("return=%f", return_at))
      return_at = 1.0e9;

    fd = $fopen(law_path, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s", law_path);
    for (int index = 0; index < 64; index++) begin
      if ($fscanf(fd, "%f", f_mhz) != 1 || f_mhz <= 0.0)
        $fatal(1, "%s: no frequency for code %0d", law_path, index);
      period[index] = 1000.0 / f_mhz;
    end
    $fclose(fd);

    log = $fopen(log_path, "w");
    if (log == 0)
      $fatal(1, "cannot write %s", log_path);
  end

  // reference clock
  // a lost reference stops at the first edge from +lose on that leaves it at +lose_level, so
  // that no edge comes early, and toggles again from +return on
  initial begin
    clk_ref = 1'b0;
    #0.001;
    if (reference_on) begin
      forever begin
        #(REFERENCE_PERIOD / 2.0) clk_ref = ~clk_ref;
        if (lose_at >= 0.0 && $realtime >= lose_at && clk_ref == lose_level[0]) begin
          $fdisplay(log, "stop %.6f %0d", $realtime, clk_ref);
          lose_at = -1.0;
          #(return_at - $realtime) clk_ref = ~clk_ref;
          $fdisplay(log, "resume %.6f", $realtime);
        end
      end
    end else begin
      clk_ref = reference_level[0];
    end
  end

  // ring periods since the last reference edge or reset release
  initial ring_edges = 0;

  always @(posedge clk_ring)
    ring_edges = ring_edges + 1;

  always @(clk_ref or posedge rst_n)
    ring_edges = 0;

  // ring clock
  // each half period is taken from the code at the edge that starts it, so a new
  // code acts from the next ring edge on, as in the ring. The ring stops while pd is
  // high: an edge due after pd rose is dropped, and the ring starts again with a
  // fresh half period when pd falls.
  initial begin
    real half;
    clk_ring = 1'b0;
    #0.001;
    if (ring_on) begin
      #(ring_phase);
      forever begin
        if ($isunknown(code)) begin
          $fdisplay(log, "unknown %.6f code", $realtime);
          half = period[32] / 2.0;
        end else begin
          half = period[code] / 2.0;
        end
        asleep = 0;
        #(half);
        if (pd || asleep)
          wait (!pd);
        else
          clk_ring = ~clk_ring;
      end
    end
  end

  // ring edges in power-down, which must be none
  always @(posedge pd) begin
    asleep      = 1;
    sleeping    = 1;
    sleep_edges = 0;
  end

  always @(posedge clk_ring)
    if (pd)
      sleep_edges = sleep_edges + 1;

  always @(negedge pd)
    if (sleeping) begin
      $fdisplay(log, "sleep %.6f %0d", $realtime, sleep_edges);
      sleeping = 0;
    end

  // mode inputs
  // each line of +events gives a time in ns, an input and its new value
  initial begin
    integer fd;
    integer got;
    integer level;
    real    at;
    string  name;

    pd         = 1'b0;
    cal_req    = 1'b0;
    force_en   = 1'b0;
    force_code = 6'd0;
    if ($value$plusargs("events=%s", events_path)) begin
      fd = $fopen(events_path, "r");
      if (fd == 0)
        $fatal(1, "cannot open %s", events_path);
      forever begin
        got = $fscanf(fd, "%f %s %d\n", at, name, level);
        if (got == -1)
          break;
        if (got != 3)
          $fatal(1, "%s: cannot read an event", events_path);
        if (at < $realtime)
          $fatal(1, "%s: event at %f ns out of order", events_path, at);
        #(at - $realtime);
        // Icarus cannot take a string as a case expression
        if (name == "pd")
          pd = level[0];
        else if (name == "cal_req")
          cal_req = level[0];
        else if (name == "force_en")
          force_en = level[0];
        else if (name == "force_code")
          force_code = level[5:0];
        else
          $fatal(1, "%s: no input %s", events_path, name);
        $fdisplay(log, "drive %.6f %s %0d", $realtime, name, level);
      end
      $fclose(fd);
    end
  end

  // reset
  initial begin
    rst_n = 1'b1;
    #0.001 rst_n = 1'b0;
    #(release_at - 0.001) rst_n = 1'b1;
    $fdisplay(log, "release %.6f", $realtime);
    if (reassert_at > release_at) begin
      #(reassert_at - release_at) rst_n = 1'b0;
      $fdisplay(log, "assert %.6f", $realtime);
      #1 $fdisplay(log, "reset %.6f %0d %b %b %b %b %b %b", $realtime, code, hold, done, ref_lost,
                   range_low, range_high, dut.request);
      #(reassert_for - 1.0) rst_n = 1'b1;
      $fdisplay(log, "release %.6f", $realtime);
    end
  end

  // counts as the search reads them
  // the counters and events are read before the edge's own updates, which is
  // what the design's flops see at that edge, and the code is the search's own,
  // which force_code can hide at the output
  always @(posedge clk_ref)
    if (dut.event_rise === 1'b1)
      $fdisplay(log, "read %.6f rise %0d %0d %0d", $realtime, dut.code_search, dut.count_even, dut.count_odd);

  always @(negedge clk_ref)
    if (dut.event_fall === 1'b1)
      $fdisplay(log, "read %.6f fall %0d %0d %0d", $realtime, dut.code_search, dut.count_even, dut.count_odd);

  // outputs
  always @(code)
    $fdisplay(log, "code %.6f %0d", $realtime, code);

  always @(hold)
    $fdisplay(log, "hold %.6f %b", $realtime, hold);

  always @(done)
    $fdisplay(log, "done %.6f %b", $realtime, done);

  always @(ref_lost)
    $fdisplay(log, "lost %.6f %b %0d", $realtime, ref_lost, ring_edges);

  always @(range_low or range_high)
    $fdisplay(log, "range %.6f %b %b", $realtime, range_low, range_high);

  // the reference side's own reset, which marks where each search starts, and
  // the kept request
  always @(dut.reset_n)
    $fdisplay(log, "reference %.6f %b", $realtime, dut.reset_n);

  always @(dut.request)
    $fdisplay(log, "request %.6f %b", $realtime, dut.request);

  initial begin
    #(stop_at);
    $fdisplay(log, "end %.6f", $realtime);
    $fclose(log);
    $finish(0);
  end

endmodule
