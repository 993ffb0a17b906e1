#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  stock flow run, route and slack figures
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build}
mkdir -p "$out"
work=$(cd "$out" && pwd)/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

orfs=(make --no-print-directory --file="$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

flow_variable() {
    "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"
}

# ---------------------------------------------------------------- flow
# Every run starts empty, so no figure can come from an earlier run. The
# flow runs from inside its own folder (flow under $SIGNOFF_DIR, or
# build/flow) because it writes scratch files into its working folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "run.sh: flow finished in $(( $(date +%s) - start )) s" >&2

results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
slow_lib=$(flow_variable SLOW_LIB_FILES)
fast_lib=$(flow_variable FAST_LIB_FILES)
status=0

# ---------------------------------------------------------------- route violations
# The detailed router lists each violation it leaves under a
# "violation type" line, and writes the report empty when none is left.
drc_report=$reports/5_route_drc.rpt
if [[ ! -f $drc_report || ! -f $results/5_route.odb ]]; then
    echo "run.sh: no routed design or route report in $reports" >&2
    status=1
else
    violations=$(grep -c '^ *violation type' "$drc_report" || true)
    if [[ $violations -eq 0 && -s $drc_report ]]; then
        echo "run.sh: $drc_report holds text but no violation entry" >&2
        status=1
    else
        echo "route_violations = $violations"
    fi
fi

# ---------------------------------------------------------------- slack
# One Liberty corner a session, on the final netlist with the flow's own
# extraction, against the committed constraints.
slack() {
    local lib=$1 delay=$2 name=$3
    local script=$work/sta/$name.tcl log=$work/sta/$name.log
    mkdir -p "$work/sta"
    cat >"$script" <<EOF
if {[catch {
    read_liberty $lib
    read_verilog $results/6_final.v
    link_design calla_ctrl
    read_sdc $root/flow/constraint.sdc
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef
    set_timing_derate -late  1.05
    set_timing_derate -early 0.95

    # A driver left without parasitics would be timed with no wire at
    # all. Only outputs with no load may stay so, such as the unused side
    # of a tie cell or a half adder's unused sum, whose net holds the
    # driver alone and is left out of the SPEF.
    with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
    puts \$annotation
    foreach line [split \$annotation "\n"] {
        if {![regexp {^ (\S+)\$} \$line -> driver]} continue
        set pin [get_pins -quiet \$driver]
        if {[llength \$pin] != 1} { error "\$driver has no parasitics" }
        set net [\$pin net]
        if {\$net eq "NULL"} continue
        set loads [llength [get_pins -quiet -of_objects \$net -filter {direction == input}]]
        incr loads [llength [get_ports -quiet -of_objects \$net]]
        if {\$loads > 0} { error "\$driver has no parasitics" }
    }
    check_setup -verbose
    report_checks -path_delay $delay -group_path_count 5 -format full_clock_expanded \\
        -fields {slew cap input_pins} -digits 3

    # one path for each group, so the least of them is the worst
    set paths [find_timing_paths -path_delay $delay]
    if {[llength \$paths] == 0} { error "no constrained path" }
    set worst [get_property [lindex \$paths 0] slack]
    foreach path \$paths { set worst [expr {min(\$worst, [get_property \$path slack])}] }
    puts "figure $name \$worst"
} message]} {
    puts "error: \$message"
    exit 1
}
exit 0
EOF
    if ! sta -no_init -no_splash -exit "$script" >"$log" 2>&1; then
        echo "run.sh: timing of $name failed, see $log" >&2
        return 1
    fi
    local value
    value=$(sed -n "s/^figure $name \([-+0-9.eE]*\)$/\1/p" "$log")
    if [[ ! $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "run.sh: no slack figure in $log" >&2
        return 1
    fi
    echo "$name = $value"
}

for required in "$results/6_final.v" "$results/6_final.spef" "$slow_lib" "$fast_lib"; do
    if [[ ! -f $required ]]; then
        echo "run.sh: $required is missing" >&2
        exit 1
    fi
done

slack "$slow_lib" max setup_slack_ns || status=1
slack "$fast_lib" min hold_slack_ns || status=1

exit $status
