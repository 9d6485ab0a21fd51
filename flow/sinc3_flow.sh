#!/usr/bin/env bash
# The sinc3 decimator through the kit's stock OpenROAD flow on sky130hd, then its routed block
# timed with OpenSTA (in openroad) at the slow and at the fast Liberty, one corner a session.
#
#   bash flow/sinc3_flow.sh            (from the project's root; everything goes to build/flow/)
#
# Prints, as "name = number": violations (detailed-route DRC errors + antenna-violating nets +
# unrouted nets), setup_slack_ns and hold_slack_ns (the worst of both corners, 5% derate early
# and late), area_um2 and cells. Any failing step exits non-zero before a figure is printed.
set -euo pipefail

root=$(pwd)
test -f "$root/rtl/sinc3.sv" && test -f "$root/flow/config.mk" || { echo "run from the project's root" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/flow
rm -rf "$work" && mkdir -p "$work"
export TMPDIR=/tmp WORK_HOME=$work NUM_CORES=4   # 4 threads: the flow runs beside simulations
run=$work/results/sky130hd/sinc3/base
reports=$work/reports/sky130hd/sinc3/base
logs=$work/logs/sky130hd/sinc3/base

# The stock flow, synthesis to the final GDS (make's own output: build/flow/flow.log).
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=4 > "$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2; echo "the stock flow failed: build/flow/flow.log" >&2; exit 1
fi
for f in 6_final.odb 6_final.gds; do test -s "$run/$f" || { echo "no $f" >&2; exit 1; }; done

# Detailed-route DRC errors: one "violation type" entry per error in the router's last report,
# which must agree with the last count in the route log.
test -f "$reports/5_route_drc.rpt" || { echo "no 5_route_drc.rpt" >&2; exit 1; }
drc_report=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
drc_log=$(grep -oP 'Number of violations = \K[0-9]+' "$logs/5_2_route.log" | tail -n 1 || true)
[[ "$drc_log" =~ ^[0-9]+$ && "$drc_report" =~ ^[0-9]+$ && "$drc_log" == "$drc_report" ]] ||
    { echo "DRC counts unread or unequal: report '$drc_report', log '$drc_log'" >&2; exit 1; }

# One openroad session for each corner on the routed block: the slow Liberty with the kit's
# maximum-RC OpenRCX rules, the fast one with its minimum-RC rules (the flow's own SPEF is at
# nominal RC). The SDC is read with the tree built (port budgets from the registers' mean clock
# arrival), the extracted SPEF read again after it (a set_load read after the parasitics is timed
# wrongly until they are read again), and the 5% derate set once more before the slacks are
# taken. The slow session also counts antenna-violating nets (check_antennas), unrouted nets
# (signal nets of two pins or more without a wire), and the standard cells: taps (CORE_WELLTAP)
# and fill (CORE_SPACER) are not counted, and area_um2 is those cells' own area (not
# report_design_area's, which counts the taps too).
cat > "$work/sta.tcl" <<'EOF'
set run $::env(RUN)
read_db $run/6_final.odb
read_liberty $::env(LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX)
write_spef $::env(SPEF)
set ::clock_tree_built 1
source $::env(ROOT)/flow/constraint.sdc
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1   ;# the reset's release: recovery and removal checks
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
foreach side {max min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} { error "no $side path timed" }
    puts "FIGURE $side $slack"
}
if {$::env(CORNER) eq "slow"} {
    set antenna [check_antennas]
    if {![string is integer -strict $antenna]} { error "check_antennas gave '$antenna'" }
    set unrouted 0; set cells 0; set area 0.0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} { incr unrouted }
    }
    set dbu [[ord::get_db_block] getDbUnitsPerMicron]
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        if {[$master getType] in {CORE_WELLTAP CORE_SPACER}} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    report_design_area
    puts "FIGURE antenna $antenna"
    puts "FIGURE unrouted $unrouted"
    puts "FIGURE cells $cells"
    puts "FIGURE area [format %.1f $area]"
}
EOF
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib rcx=$PDK_ROOT/sky130A/libs.tech/openlane
declare -A liberty=([slow]=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A rules=([slow]=$rcx/rules.openrcx.sky130A.max.calibre [fast]=$rcx/rules.openrcx.sky130A.min.calibre)
for corner in slow fast; do
    if ! (cd "$work" && ROOT=$root RUN=$run CORNER=$corner LIB=${liberty[$corner]} RCX=${rules[$corner]} SPEF=$work/sinc3_$corner.spef \
            openroad -no_init -no_splash -threads 4 -exit "$work/sta.tcl" > "$work/sta_$corner.log" 2>&1) ||
       grep -q '^\[ERROR\|^Error' "$work/sta_$corner.log"; then
        tail -n 20 "$work/sta_$corner.log" >&2; echo "timing at $corner failed: build/flow/sta_$corner.log" >&2; exit 1
    fi
done

# The figures, each read back from its session's log; a missing one fails.
figure() { local v; v=$(grep -oP "^FIGURE $2 \K\S+$" "$work/sta_$1.log" | tail -n 1)
           [[ "$v" =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || { echo "no figure $2 at $1" >&2; return 1; }; echo "$v"; }
setup_slow=$(figure slow max); setup_fast=$(figure fast max)
hold_slow=$(figure slow min);  hold_fast=$(figure fast min)
antenna=$(figure slow antenna); unrouted=$(figure slow unrouted)
cells=$(figure slow cells); area=$(figure slow area)

setup=$(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "%.3f", (a < b ? a : b) }')
hold=$(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "%.3f", (a < b ? a : b) }')
echo "violations = $((drc_report + antenna + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "area_um2 = $area"
echo "cells = $cells"
