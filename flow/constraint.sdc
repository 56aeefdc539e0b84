current_design diocal_cal

# clocks
# The ring clock is timed at 1.2 ns. The timing of the slow corner at -40 C sets DIOCAL_RING_PERIOD
# to the slowest ring's top frequency instead.
set ring_period 1.2
if {[info exists ::env(DIOCAL_RING_PERIOD)] && $::env(DIOCAL_RING_PERIOD) ne ""} {
  set ring_period $::env(DIOCAL_RING_PERIOD)
}
create_clock -name clk_ring -period $ring_period [get_ports clk_ring]
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]

# prescaler
# Each ripple stage is clocked by the one before it and gets a divided clock of its own, and the
# upper bits run on the second stage's clock. These are created only once the tree is built,
# because the tree builder crashes on a generated clock on a register's own output. Each takes
# its master's pin as its source, because OpenSTA never returns when the source is the
# register's clock pin. The first stage toggles on rising ring edges through the clock gate,
# the second on falling edges of the first.
proc stage_output {pattern} {
  set pins [get_pins -of_objects [get_cells $pattern] -filter "name == Q"]
  if {[llength $pins] != 1} {
    error "prescaler stage $pattern has [llength $pins] outputs"
  }
  return $pins
}

set ring_clocks {clk_ring}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  foreach counter {even odd} {
    set first [stage_output "counter_$counter.stage_first.stage"]
    create_generated_clock -name ${counter}_div2 -source [get_ports clk_ring] -divide_by 2 $first
    set second [stage_output "counter_$counter.second*"]
    create_generated_clock -name ${counter}_div4 -source $first -edges {2 4 6} $second
    lappend ring_clocks ${counter}_div2 ${counter}_div4
  }
  set half [stage_output "watchdog.divider.stage"]
  create_generated_clock -name watchdog_div2 -source [get_ports clk_ring] -divide_by 2 $half
  lappend ring_clocks watchdog_div2
  set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_input_delay 0 -clock clk_ref [get_ports {rst_n pd cal_req force_en force_code*}]

# The DAC and the fine path take code and hold without a clock, so the outputs only get a
# loose bound against the reference.
set reference_outputs [get_ports {code* hold done range_low range_high}]
set_output_delay -max 10 -clock clk_ref $reference_outputs
set_output_delay -min 0 -clock clk_ref $reference_outputs

# ref_lost comes from the watchdog's flop and the chip takes it as a level, so it is bound from
# that flop alone and not against the reference.
set_output_delay 0 -clock clk_ring [get_ports ref_lost]
set_max_delay 5 -to [get_ports ref_lost]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# crossings
# The reset synchroniser takes the release of rst_n at any time, so only a loose bound is kept.
set_max_delay 2 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd, cal_req and force_en are quasi-static and enter two-flop synchronisers on clk_ref, so they
# get the same loose bound.
set mode_inputs [get_ports {pd cal_req force_en}]
set_max_delay 2 -from $mode_inputs
set_false_path -hold -from $mode_inputs

# force_en selects force_code at the outputs without a clock. These paths are bound to 5 ns in
# the block, as ref_lost is to its output, which with the outputs' 10 ns delay makes 15 ns.
set forcing [get_ports {force_en force_code*}]
set_max_delay 15 -from $forcing -to $reference_outputs
set_false_path -hold -from $forcing

# The gate enters the ring side through a two-flop synchroniser, and the clear is asynchronous.
# Both are bound to one ring period from the reference edge, so the clear is released before
# the first toggle, which comes at least two ring periods after the gate.
set_max_delay $ring_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks $ring_clocks]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks $ring_clocks]

# A count is read half a reference period (15.6 ns) after its gate closes and holds until the
# clear. The last toggle comes at most two ring periods after the gate reaches the synchroniser,
# so the prescaler, the upper bits and the read path, latency included, are bound to 10 ns.
# That holds for a ring down to 450 MHz, or 490 MHz with the 1.5 ns gate bound of the -40 C
# timing. The close decisions come from counts near 128, a ring near 512 MHz. A slower ring counts
# well below 128, where a count read before it settles cannot cross 128.
set_max_delay 10 -from [get_clocks $ring_clocks] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks $ring_clocks] -to [get_clocks clk_ref]

# The watchdog samples clk_ref as data, and its first synchroniser stage takes it at any phase.
# A later sample only moves ref_lost by a ring period, so only a loose bound is kept.
set_max_delay 2 -from [get_ports clk_ref] -to [get_cells watchdog.reference_sync*]
set_false_path -hold -from [get_ports clk_ref] -to [get_cells watchdog.reference_sync*]

# ref_lost asserts and releases the reference side's reset synchroniser at any phase of clk_ref,
# as rst_n does, so it gets the same loose bound.
set_max_delay 2 -ignore_clock_latency -from [get_cells watchdog.ref_lost*] -to [get_cells reset_sync*]
set_false_path -hold -from [get_cells watchdog.ref_lost*] -to [get_cells reset_sync*]

# The ring-rate reset synchroniser releases the watchdog's divider and its half-rate reset
# synchroniser at any phase of the half-rate clock. A divider that starts an edge early or late
# reaches only that synchroniser, so their removal checks are waived and recovery is timed.
set_false_path -hold -from [get_cells watchdog.reset_sync*] \
  -to [get_cells {watchdog.divider.stage watchdog.half_sync*}]
