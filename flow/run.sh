#!/bin/bash
# Usage: flow/run.sh [WORK]   (WORK defaults to build/flow; the builds go to WORK/rows8 and WORK/rows16)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
top=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# One build of ROWS rows in its own WORK_HOME, with its own report: build ROWS
build() {
  local rows=$1
  local work="$top/rows$rows"
  local orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2
              DHOMARK_ROWS="$rows")

  # STOCK FLOW
  # A stale stage in WORK would be taken as done, so every run starts empty.
  rm -rf "$work"
  mkdir -p "$work"
  if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed at $rows rows, see $work/flow.log" >&2
    return 1
  fi

  setting() {
    "${orfs[@]}" -s "print-$1" | sed -n "s|^$1: ||p"
  }
  local results reports logs
  results=$(setting RESULTS_DIR)
  reports=$(setting REPORTS_DIR)
  logs=$(setting LOG_DIR)

  # ROUTING
  # The detailed router's last report lists each remaining violation under its own header line.
  local drc_report="$reports/5_route_drc.rpt" report rules
  if [ ! -f "$drc_report" ] || ! grep -q "DRT-0199" "$logs/5_2_route.log"; then
    echo "flow: no final detailed-routing report in $reports" >&2
    return 1
  fi
  report="$work/flow_report.txt"
  {
    echo "section routing"
    echo "route_violations $(grep -c '^violation type:' "$drc_report" || true)"
  } > "$report"

  # SIGN-OFF TIMING
  # The committed SDC is read again, so the derate and budgets are the repository's own. The
  # flow extracts at nominal RC only, so each corner gets its own extraction with the kit's
  # OpenRCX rules, maximum RC at slow and minimum RC at fast.
  rules="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A"
  cat > "$work/report.tcl" <<EOF
set out [open $report a]
define_corners slow fast
read_liberty -corner slow $(setting SLOW_LIB_FILES)
read_liberty -corner fast $(setting FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules.max.calibre
write_spef $work/slow.spef
extract_parasitics -ext_model_file $rules.min.calibre
write_spef $work/fast.spef
read_spef -corner slow $work/slow.spef
read_spef -corner fast $work/fast.spef

# Unclocked registers, ports without delays or loops would drop paths and flatter the slack.
sta::redirect_string_begin
check_setup -verbose
set warnings [llength [regexp -all -inline -line {^\S.*\$} [sta::redirect_string_end]]]
puts \$out "section timing"
puts \$out "constraint_warnings \$warnings"
puts \$out "period_ns [get_property [get_clocks clk] period]"
foreach corner {slow fast} {
  report_checks -scenes \$corner -path_delay min_max -format full_clock_expanded -digits 4 \\
    > $work/timing_\$corner.rpt
  puts \$out "setup_slack_\${corner}_ns [format %.4f [sta::worst_slack -scene \$corner -max]]"
  puts \$out "hold_slack_\${corner}_ns [format %.4f [sta::worst_slack -scene \$corner -min]]"
}

# Fill, decap and tap cells have only supply pins, so they are left out of the count.
puts \$out "section design"
set block [ord::get_db_block]
set cells 0
foreach inst [\$block getInsts] {
  foreach iterm [\$inst getITerms] {
    set net [\$iterm getNet]
    if {\$net != "NULL" && [\$net getSigType] ni {POWER GROUND}} {
      incr cells
      break
    }
  }
}
set core [\$block getCoreArea]
set dbu [\$block getDbUnitsPerMicron]
puts \$out "cells \$cells"
puts \$out "core_area_um2 [expr {double([\$core dx]) * [\$core dy] / \$dbu / \$dbu}]"

# The row lines of the routed block show that synthesis took the build's ROWS, and the nine slot
# lines that the top is dh_logic, with the slot generator beside the sequencer.
set ports [dict create trig 0 wl_en 0 slot 0]
foreach bterm [\$block getBTerms] {
  if {[regexp {^(trig|wl_en|slot)\[[0-9]+\]\$} [\$bterm getName] -> bus]} {
    dict incr ports \$bus
  }
}
puts \$out "trig_ports [dict get \$ports trig]"
puts \$out "wl_en_ports [dict get \$ports wl_en]"
puts \$out "slot_ports [dict get \$ports slot]"
close \$out
EOF

  if ! openroad -no_init -no_splash -exit "$work/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    echo "flow: the timing report failed at $rows rows, see $work/report.log" >&2
    return 1
  fi
}

# BOTH BUILDS
# The two builds run side by side on two cores each. The report holds each build's figures after a
# line that names the build.
rm -rf "$top"/logs "$top"/objects "$top"/reports "$top"/results "$top"/flow_report.txt
mkdir -p "$top"
build 8 &
rows8=$!
build 16 &
rows16=$!
status=0
wait "$rows8" || status=1
wait "$rows16" || status=1
if [ "$status" -ne 0 ]; then
  exit 1
fi
for rows in 8 16; do
  echo "build rows$rows"
  cat "$top/rows$rows/flow_report.txt"
done > "$top/flow_report.txt"
cat "$top/flow_report.txt"
