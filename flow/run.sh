#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/sky130hd/diocal_cal/base
logs=$work/logs/sky130hd/diocal_cal/base
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"

# stock flow, from a clean work area
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow stopped (log in $work/flow.log)"
fi

# router violations after the last iteration, and antenna violations
drt=$(grep -h "DRT-0199" "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*violations = ([0-9]+)\./\1/' || true)
antenna=$(grep -h "ANT-0002" "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*Found ([0-9]+) net violations\./\1/' || true)
[[ $drt =~ ^[0-9]+$ ]] || fail "no violation count in 5_2_route.log"
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in 5_2_route.log"

# kit deck on the final layout
# The deck asks for four threads, and a run-time copy runs it on one.
sed -E 's/^threads\([0-9]+\)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
grep -q "^threads(1)" "$work/drc.lydrc" || fail "the kit deck sets no thread count"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" -r "$work/drc.lydrc" \
  > "$work/drc.log" 2>&1 || fail "KLayout DRC stopped (log in $work/drc.log)"
[[ -s $work/drc.lyrdb ]] || fail "KLayout DRC wrote no report"
drc=$(grep -c "<item>" "$work/drc.lyrdb" || true)

# one corner per session, because generated clocks mix the latencies of corners loaded together
time_corner() {
  local corner=$1 liberty=$2 period=${3:-}
  cat > "$work/timing_$corner.tcl" <<EOF
read_liberty $libraries/$liberty
read_verilog $results/6_final.v
link_design diocal_cal
set ::clock_tree_built 1
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -min_pulse_width -violators
foreach {name check} {setup max hold min} {
  set slack [sta::worst_slack_cmd \$check]
  if {\$slack > 1} {
    error "no \$name path is constrained"
  }
  puts "result \$name [sta::format_time \$slack 4]"
}
set area 0
set cells 0
foreach cell [get_cells *] {
  set area [expr {\$area + [get_property [get_property \$cell liberty_cell] area]}]
  incr cells
}
puts "result cells \$cells"
puts "result area [format %.1f \$area]"
exit
EOF
  DIOCAL_RING_PERIOD=$period sta -no_init -exit "$work/timing_$corner.tcl" > "$work/timing_$corner.log" 2>&1 \
    || fail "OpenSTA stopped at the $corner corner (log in $work/timing_$corner.log)"
}

# sign-off corners, and the fast one hot as well
time_corner slow_hot sky130_fd_sc_hd__ss_100C_1v60.lib
time_corner fast_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
time_corner fast_hot sky130_fd_sc_hd__ff_100C_1v95.lib

# The slow corner at -40 C, where the logic calibrates too, is slower still at 1.6 V. Its ring
# tops out at 598.5 MHz at code 63 (dac bench, ss_cold), so the ring clock is timed there at
# 1.5 ns, 11 % faster.
time_corner slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib 1.5

figure() {
  local value
  value=$(awk -v key="$2" '$1 == "result" && $2 == key { print $3 }' "$work/timing_$1.log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 figure in timing_$1.log"
  echo "$value"
}

worse() {
  awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

for corner in slow_hot slow_cold fast_cold fast_hot; do
  for check in setup hold; do
    printf -v "${check}_${corner}" '%s' "$(figure "$corner" "$check")"
  done
done
cells=$(figure slow_hot cells)
area=$(figure slow_hot area)

echo "route_violations = $((drt + antenna + drc))"
echo "setup_slack_slow_ns = $setup_slow_hot"
echo "hold_slack_slow_ns = $hold_slow_hot"
echo "setup_slack_fast_ns = $(worse "$setup_fast_cold" "$setup_fast_hot")"
echo "hold_slack_fast_ns = $(worse "$hold_fast_cold" "$hold_fast_hot")"
echo "setup_slack_slow_cold_ns = $setup_slow_cold"
echo "hold_slack_slow_cold_ns = $hold_slow_cold"
echo "cells = $cells"
echo "area_um2 = $area"
