module diocal_cal (
  input  logic       clk_ring,
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       cal_req,
  input  logic       force_en,
  input  logic [5:0] force_code,
  output logic [5:0] code,
  output logic       hold,
  output logic       done,
  output logic       ref_lost,
  output logic       range_low,
  output logic       range_high
);

  // wake-up preset after power-down
  // 63 counts behind the synchroniser and the hold flop's half cycle make hold fall 64.5 to
  // 65.5 reference cycles after pd
  localparam logic [5:0] WAKE = 6'd63;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       reference_clear_n;

  logic [1:0] pd_sync;
  logic [1:0] force_sync;
  logic [2:0] request_sync;
  logic       request_rise;
  logic       request;
  logic       serve;
  logic       pending;
  logic       stop;
  logic [5:0] wake;

  logic [5:0] code_search;
  logic       holding;
  logic       finished;
  logic       low_kept;
  logic       high_kept;
  logic       odd_below;

  logic       started;
  logic       gate_even;
  logic [2:0] timer_even;
  logic       clear_even;
  logic       odd_seen;
  logic [1:0] step_rise;
  logic [5:0] code_rise;
  logic [5:0] last_odd_code;
  logic [8:0] near_low;
  logic [8:0] near_high;

  logic       gate_odd;
  logic [2:0] timer_odd;
  logic       clear_odd;
  logic       even_seen;
  logic [1:0] step_fall;
  logic [5:0] code_fall;

  logic [8:0] count_even;
  logic [8:0] count_odd;
  logic [5:0] next_rise;
  logic [5:0] next_fall;
  logic       event_rise;
  logic       event_fall;
  logic       start_even;
  logic       start_odd;
  logic       last_window;

  // a count as read, with every count from 256 up, where the top bit sticks, as 256
  function automatic logic [8:0] saturated(input logic [8:0] count);
    saturated = count[8] ? 9'd256 : count;
  endfunction

  function automatic logic [5:0] search(input logic [5:0] current, input logic [2:0] window,
                                        input logic low);
    logic [5:0] mask;
    logic [5:0] decided;
    mask    = 6'b100000 >> window;
    decided = (current & ~mask) | (low ? mask : 6'd0);
    if (window < 3'd5)
      search = decided | (mask >> 1);
    else if (low && decided != 6'd63)
      search = decided + 6'd1;
    else
      search = decided;
  endfunction

  // the bracket decision
  // the odd window's count c sets the band 128 - |c - 128| to 128 + |c - 128| when it is read,
  // so that the last window's count is only compared with two held bounds: inside the band it
  // is nearer 128, on an edge it ties and the lower code is kept
  function automatic logic [5:0] nearer(input logic [5:0] current, input logic [8:0] count_current,
                                        input logic [5:0] other);
    logic [8:0] count;
    count = saturated(count_current);
    if (count > near_low && count < near_high)
      nearer = current;
    else if (count == near_low || count == near_high)
      nearer = (current < other) ? current : other;
    else
      nearer = other;
  endfunction

  // reset synchroniser
  // ref_lost holds the reference side in reset during a search, because the stopped clk_ref
  // cannot clock anything, and the search restarts through this synchroniser once it falls.
  // The gate cannot glitch, because ref_lost and finished never change in the same instant.
  // finished rises only at a reference edge with ref_lost low, ref_lost rises only 64 ring
  // periods after the last edge, and finished falls only while rst_n is low or just after a
  // reference edge that saw stop.
  assign reference_clear_n = rst_n & ~(ref_lost & ~finished);

  // stop holds the synchroniser clear from the next edge on, for power-down and force during
  // a search and for a served request. It acts synchronously, so that it stays off the 2 ns
  // paths of ref_lost and rst_n into the clear.
  always_ff @(posedge clk_ref or negedge reference_clear_n)
    if (!reference_clear_n)
      reset_sync <= 2'b00;
    else if (stop)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // mode inputs
  // These flops are released by rst_n directly, because behind the first synchroniser stages
  // each one keeps its reset value at the first edge after the release. The request
  // synchroniser is set in reset, so that a cal_req held high through the release is not
  // taken for a request.
  assign request_rise = request_sync[1] & ~request_sync[2];
  assign serve        = (request | request_rise) & ~pd_sync[1] & ~force_sync[1] & ~stop;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      pd_sync      <= 2'b00;
      force_sync   <= 2'b00;
      request_sync <= 3'b111;
      request      <= 1'b0;
      pending      <= 1'b0;
      stop         <= 1'b0;
      wake         <= 6'd0;
    end else begin
      pd_sync      <= {pd_sync[0], pd};
      force_sync   <= {force_sync[0], force_en};
      request_sync <= {request_sync[1:0], cal_req};

      // a request is dropped while stop is high, because the search restarts then anyway,
      // and pending holds until the restart has cleared finished
      request <= (request | request_rise) & ~stop;
      pending <= (request | request_rise | (pending & finished)) & ~pd_sync[0];
      stop    <= ((pd_sync[1] | force_sync[1]) & ~finished) | serve;

      if (pd_sync[1])
        wake <= finished ? WAKE : 6'd0;
      else if (serve)
        wake <= 6'd0;
      else if (wake != 6'd0)
        wake <= wake - 6'd1;
    end

  diocal_cal_outputs outputs (
    .force_en    (force_en),
    .force_code  (force_code),
    .code_search (code_search),
    .holding     (holding),
    .finished    (finished),
    .pending     (pending),
    .low_kept    (low_kept),
    .high_kept   (high_kept),
    .code        (code),
    .hold        (hold),
    .done        (done),
    .range_low   (range_low),
    .range_high  (range_high)
  );

  // code register over both reference edges
  // each edge owns one half and writes the new code xor the other half, so
  // one flop per bit changes at an update and the output cannot glitch.
  assign code_search = code_rise ^ code_fall;

  assign event_rise  = odd_seen & ~gate_odd;
  assign event_fall  = even_seen & ~gate_even;
  assign start_even  = ~started | event_rise;
  assign last_window = step_fall == 2'd3;
  assign start_odd   = event_fall & ~last_window;

  assign next_rise = search(code_search, {step_rise, 1'b1}, count_odd < 9'd128);
  assign next_fall = last_window ? nearer(code_search, count_even, last_odd_code)
                                 : search(code_search, {step_fall, 1'b0}, count_even < 9'd128);

  // even windows, rising edge
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      started       <= 1'b0;
      gate_even     <= 1'b0;
      timer_even    <= 3'd0;
      clear_even    <= 1'b1;
      odd_seen      <= 1'b0;
      step_rise     <= 2'd0;
      code_rise     <= 6'd32;
      last_odd_code <= 6'd0;
      near_low      <= 9'd128;
      near_high     <= 9'd128;
      odd_below     <= 1'b0;
    end else begin
      started  <= 1'b1;
      odd_seen <= gate_odd;

      if (start_even) begin
        gate_even  <= 1'b1;
        timer_even <= 3'd0;
      end else if (gate_even) begin
        timer_even <= timer_even + 3'd1;
        if (timer_even == 3'd7)
          gate_even <= 1'b0;
      end

      // clear from a cycle after the read to the next window
      clear_even <= ~gate_even & ~start_even;

      if (event_rise) begin
        step_rise     <= step_rise + 2'd1;
        code_rise     <= next_rise ^ code_fall;
        last_odd_code <= code_search;
        odd_below     <= saturated(count_odd) < 9'd128;
        if (saturated(count_odd) < 9'd128) begin
          near_low  <= saturated(count_odd);
          near_high <= 9'd256 - saturated(count_odd);
        end else begin
          near_low  <= 9'd256 - saturated(count_odd);
          near_high <= saturated(count_odd);
        end
      end
    end

  // odd windows, falling edge
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      gate_odd  <= 1'b0;
      timer_odd <= 3'd0;
      clear_odd <= 1'b1;
      even_seen <= 1'b0;
      step_fall <= 2'd0;
      code_fall <= 6'd0;
      holding   <= 1'b1;
      finished  <= 1'b0;
      low_kept  <= 1'b0;
      high_kept <= 1'b0;
    end else begin
      even_seen <= gate_even;

      if (start_odd) begin
        gate_odd  <= 1'b1;
        timer_odd <= 3'd0;
      end else if (gate_odd) begin
        timer_odd <= timer_odd + 3'd1;
        if (timer_odd == 3'd7)
          gate_odd <= 1'b0;
      end

      // the count of window 5 is kept for the bracket decision
      clear_odd <= ~gate_odd & ~start_odd & ~last_window;

      if (event_fall) begin
        code_fall <= next_fall ^ code_rise;
        // range flags
        // code 0 is only ever measured in the last window. Code 63 is measured in window 5,
        // and once more in the last window when its count there is below 128, so both
        // counts must be below 128.
        if (last_window) begin
          holding   <= 1'b0;
          finished  <= 1'b1;
          low_kept  <= next_fall == 6'd0 && count_even > 9'd128;
          high_kept <= next_fall == 6'd63 && odd_below && count_even < 9'd128;
        end else begin
          step_fall <= step_fall + 2'd1;
        end
      end else if (finished) begin
        holding <= wake != 6'd0;
      end
    end

  // ring counters
  // the reference side reads a count half a reference period after its gate closes. The
  // synchroniser's two ring periods, the prescaler and the read logic fit in that half period
  // for a ring above about 490 MHz at the slow corner, and the close decisions come from a ring
  // near 512 MHz. A slower ring counts far below 128, where a count read before it settles
  // cannot cross 128.
  diocal_cal_counter counter_even (
    .clk_ring (clk_ring),
    .reset_n  (reset_n),
    .gate     (gate_even),
    .clear    (clear_even),
    .count    (count_even)
  );

  diocal_cal_counter counter_odd (
    .clk_ring (clk_ring),
    .reset_n  (reset_n),
    .gate     (gate_odd),
    .clear    (clear_odd),
    .count    (count_odd)
  );

  diocal_cal_watchdog watchdog (
    .clk_ring (clk_ring),
    .clk_ref  (clk_ref),
    .rst_n    (rst_n),
    .ref_lost (ref_lost)
  );

endmodule

// force_en selects force_code without a clock edge, so that it works with clk_ref stopped,
// and in reset as well. Gated by rst_n, it would let done through for the reset's own delay.
// pending masks done from a request until the restart has cleared it, so that done does not
// come back for the reference cycles between the fall of force_en and the restart.
module diocal_cal_outputs (
  input  logic       force_en,
  input  logic [5:0] force_code,
  input  logic [5:0] code_search,
  input  logic       holding,
  input  logic       finished,
  input  logic       pending,
  input  logic       low_kept,
  input  logic       high_kept,
  output logic [5:0] code,
  output logic       hold,
  output logic       done,
  output logic       range_low,
  output logic       range_high
);

  assign code       = force_en ? force_code : code_search;
  assign hold       = holding | force_en | pending;
  assign done       = finished & ~force_en & ~pending;
  assign range_low  = low_kept & ~force_en & ~pending;
  assign range_high = high_kept & ~force_en & ~pending;

endmodule

module diocal_cal_watchdog (
  input  logic clk_ring,
  input  logic clk_ref,
  input  logic rst_n,
  output logic ref_lost
);

  // the state 31 steps after the seed, so that ref_lost rises at the 32nd half-rate edge
  localparam logic [5:0] SEED = 6'b000001;
  localparam logic [5:0] LAST = 6'b100100;

  logic [1:0] reset_sync;
  logic       clear;
  logic       clk_half;
  logic [1:0] half_sync;
  logic       reset_n;
  logic [2:0] reference_sync;
  logic       changed;
  logic [5:0] quiet;

  // reset synchronisers
  // the ring-rate one releases the divider, and the half-rate one, on falling edges, releases
  // the watchdog. A divider that starts an edge early or late, or gives a runt pulse, is then
  // absorbed by the half-rate synchroniser.
  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign clear = ~reset_sync[1];

  diocal_toggle divider (
    .clk   (clk_ring),
    .clear (clear),
    .q     (clk_half)
  );

  always_ff @(negedge clk_half or posedge clear)
    if (clear)
      half_sync <= 2'b00;
    else
      half_sync <= {half_sync[0], 1'b1};

  assign reset_n = half_sync[1];

  // reference edges
  assign changed = reference_sync[2] ^ reference_sync[1];

  // half-rate periods since the last reference edge
  // the watchdog runs at half the ring rate, because a reset flop alone fills the 1.2 ns ring
  // period at the slow corner. At the slowest ring (131 MHz half rate, code 0 at ss_cold) each
  // 15.6 ns half period of clk_ref is sampled only about twice, and the edge detector needs each
  // level sampled once. A six-bit LFSR counts, because its next state is one XOR deep. ref_lost rises after
  // 32 half-rate periods, 64 ring periods. The fastest ring (742 MHz at code 63, ff_hot) runs at
  // most 14 periods in half a reference period even at 900 MHz, and 64 periods of the slowest
  // ring (262 MHz at code 0, ss_cold) last 245 ns.
  always_ff @(posedge clk_half or negedge reset_n)
    if (!reset_n) begin
      reference_sync <= 3'b000;
      quiet          <= SEED;
      ref_lost       <= 1'b0;
    end else begin
      reference_sync <= {reference_sync[1:0], clk_ref};
      if (changed) begin
        quiet    <= SEED;
        ref_lost <= 1'b0;
      end else begin
        quiet <= {quiet[4:0], quiet[5] ^ quiet[4]};
        if (quiet == LAST)
          ref_lost <= 1'b1;
      end
    end

endmodule

module diocal_cal_counter (
  input  logic       clk_ring,
  input  logic       reset_n,
  input  logic       gate,
  input  logic       clear,
  output logic [8:0] count
);

  logic [1:0] gate_sync;
  logic       clk_first;
  logic       first;
  logic       second;
  logic [6:0] upper;

  // gate synchroniser
  // the second stage has no reset, because a reset flop's slower output leaves the clock gate's
  // setup no room at the slow corner. It follows the first stage, which is reset, from the first
  // ring edge on, and the clear holds the count meanwhile.
  always_ff @(posedge clk_ring or negedge reset_n)
    if (!reset_n)
      gate_sync[0] <= 1'b0;
    else
      gate_sync[0] <= gate;

  always_ff @(posedge clk_ring)
    gate_sync[1] <= gate_sync[0];

  // prescaler clock gate
  // the gate stops the first stage's clock instead of its toggle, so the stage never sees a runt
  // pulse and its toggle passes only an inverter, which a 1.2 ns ring period at the slow corner
  // leaves no room to widen. Clear is released while the gate is low.
  diocal_clock_gate gate_first (
    .clk       (clk_ring),
    .enable    (gate_sync[1]),
    .clk_gated (clk_first)
  );

  // ripple prescaler, two stages
  diocal_toggle stage_first (
    .clk   (clk_first),
    .clear (clear),
    .q     (first)
  );

  always_ff @(negedge first or posedge clear)
    if (clear)
      second <= 1'b0;
    else
      second <= ~second;

  // upper bits, counted synchronously on the prescaler's output, top bit sticky
  // the count settles within three flop delays of the last ring edge, where nine ripple
  // stages took 9.6 ns at the slow corner
  always_ff @(negedge second or posedge clear)
    if (clear)
      upper <= 7'd0;
    else
      upper <= {upper[6] | (&upper[5:0]), upper[5:0] + 6'd1};

  assign count = {upper, second, first};

endmodule
