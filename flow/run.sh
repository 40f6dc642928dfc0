#!/usr/bin/env bash
# ==============================================================================
# run.sh   ORFS flow and corner timing of addleak_digital
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/addleak_digital/base
logs=$work/logs/sky130hd/addleak_digital/base
reports=$work/reports/sky130hd/addleak_digital/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
derate_setting=5

fail() {
    echo "flow: $*" >&2
    exit 1
}

number() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1 is not a number: '$2'"
}

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# Every run starts from an empty folder, so that no stale result is read. The
# calling make's flags are dropped because the ORFS Makefile would take its
# command-line variables as its own.
rm -rf "$work"
mkdir -p "$work"
touch "$work/start"
(
    cd "$work"
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
) >"$work/flow.log" 2>&1 || {
    tail -n 20 "$work/flow.log" >&2
    fail "the ORFS flow stopped (build/flow/flow.log)"
}
written=$(find "$FLOW_HOME" -newer "$work/start" -print -quit)
[[ -z $written ]] || fail "the ORFS flow wrote under FLOW_HOME: $written"
for file in 6_final.odb 6_final.gds; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
[[ -f $reports/5_route_drc.rpt ]] || fail "the flow left no 5_route_drc.rpt"
route_violations=$(sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
number route_violations "$route_violations"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[[ $listed == "$route_violations" ]] ||
    fail "the route log counts $route_violations violations and 5_route_drc.rpt lists $listed"

# ------------------------------------------------------------------------------
# Timing and power sessions
# ------------------------------------------------------------------------------
cat >"$work/session.tcl" <<'EOF'
read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIBERTY)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(RCX)
if {![check_setup -verbose]} { error "check_setup found unclocked or unconstrained points" }

if {$env(ROLE) eq "timing"} {
    set derate [expr {$env(DERATE_PCT) / 100.0}]
    set_timing_derate -early -cell_delay -net_delay [expr {1.0 - $derate}]
    set_timing_derate -late  -cell_delay -net_delay [expr {1.0 + $derate}]
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
        -digits 4 > $env(OUT)_setup.rpt
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
        -digits 4 > $env(OUT)_hold.rpt
    report_check_types -max_slew -max_capacitance -violators > $env(OUT)_electrical.rpt
    set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
    if {$electrical > 0} { error "$electrical slew or capacitance violations" }

    # The worst setup and hold paths are reported again, with and without
    # the derate, so that the derate is read back from their delays. Six
    # digits keep the rounding of a 1 ns path far below 0.01 %.
    foreach delay {max min} {
        set worst [lindex [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack] 0]
        set through($delay) {}
        foreach point [get_property $worst points] {
            lappend through($delay) -through [get_property $point pin]
        }
    }
    foreach state {derated plain} {
        if {$state eq "plain"} { unset_timing_derate }
        foreach delay {max min} {
            report_checks -path_delay $delay {*}$through($delay) -format full_clock_expanded \
                -fields {slew cap} -digits 6 > $env(OUT)_${delay}_$state.rpt
        }
    }
} else {
    # COMP and RECHARGE change at most once a cycle. RST_N and RANGE stay put.
    set_power_activity -input_ports {comp} -activity 1.0 -duty 0.5 -clock CLK
    set_power_activity -input_ports {rst_n range} -activity 0.0
    set_power_activity -pins [all_registers -clock CLK_S -output_pins] -activity 1.0 -duty 0.5 -clock CLK_S
    report_power > $env(OUT)_power.rpt
    report_power -format json > $env(OUT)_power.json

    set block [ord::get_db_block]
    set cells 0
    set area 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ne "CORE"} continue
        incr cells
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
    set die [$block getDieArea]
    puts "cells = $cells"
    puts "area_um2 = [format %.1f $area]"
    puts "die_um = [format %.2f [ord::dbu_to_microns [expr {max([$die dx], [$die dy])}]]]"
}
EOF

session() {
    local corner=$1 role=$2 lib=$3 rc=$4
    RESULTS=$results SDC=$root/flow/constraint.sdc LIBERTY=${liberty}__$lib.lib RCX=$rcx.$rc.calibre \
        ROLE=$role DERATE_PCT=$derate_setting OUT=$work/$corner \
        openroad -exit -no_init -threads 2 "$work/session.tcl" >"$work/$corner.log" 2>&1 || {
        tail -n 5 "$work/$corner.log" >&2
        fail "the $corner session stopped (build/flow/$corner.log)"
    }
    if grep -q '^\[WARNING STA' "$work/$corner.log"; then
        grep '^\[WARNING STA' "$work/$corner.log" | head -n 5 >&2
        fail "the $corner session warned while reading the design or SDC"
    fi
}

figure() {
    local value
    value=$(sed -n "s/^$2 = //p" "$work/$1.log" | tail -n 1)
    number "$2 at $1" "$value"
    echo "$value"
}

report_figure() {
    python3 "$root/scripts/sta_report.py" "$@" || fail "the timing reports cannot be read (build/flow/*.rpt)"
}

session slow    timing ss_100C_1v60 max
session fast    timing ff_n40C_1v95 min
session typical power  tt_025C_1v80 nom

# worst slack over both corners, and the smallest derate read back
setup_slack_ns=$(report_figure slack --kind max "$work/slow_setup.rpt" "$work/fast_setup.rpt")
hold_slack_ns=$(report_figure slack --kind min "$work/slow_hold.rpt" "$work/fast_hold.rpt")
derate_pct=$(report_figure derate "$work/slow_max_derated.rpt" "$work/slow_max_plain.rpt" \
    "$work/slow_min_derated.rpt" "$work/slow_min_plain.rpt" \
    "$work/fast_max_derated.rpt" "$work/fast_max_plain.rpt" \
    "$work/fast_min_derated.rpt" "$work/fast_min_plain.rpt")
number setup_slack_ns "$setup_slack_ns"
number hold_slack_ns "$hold_slack_ns"
number derate_pct "$derate_pct"

power_uw=$(python3 -c 'import json, sys; print("%.3f" % (json.load(open(sys.argv[1]))["Total"]["total"] * 1e6))' \
    "$work/typical_power.json") || fail "no total in typical_power.json"
number power_uw "$power_uw"
area_um2=$(figure typical area_um2)
cells=$(figure typical cells)
die_um=$(figure typical die_um)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
echo "route_violations = $route_violations"
echo "setup_slack_ns = $setup_slack_ns"
echo "hold_slack_ns = $hold_slack_ns"
echo "derate_pct = $derate_pct"
echo "area_um2 = $area_um2"
echo "cells = $cells"
echo "power_uw = $power_uw"
echo "die_um = $die_um"
