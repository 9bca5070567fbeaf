# ==============================================================================
# flow_timing.tcl : routed logic slack at each flow corner
# ==============================================================================

# Run through the flow's own "make run", which sets the corner and result
# variables that config.mk gives.
foreach name {SCRIPTS_DIR RESULTS_DIR SDC_FILE CORNERS LOGIC_TIMING_REPORT} {
    if {![info exists ::env($name)]} {
        error "flow_timing: $name is not set"
    }
}

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# ------------------------------------------------------------------------------
# Routed design
# ------------------------------------------------------------------------------
# The project's own constraints are read, not the flow's copy, so the slack
# is judged against the budgets as written.

read_db   $::env(RESULTS_DIR)/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Slack and coverage
# ------------------------------------------------------------------------------

# The report is written only once every query has answered, so a failure
# part way leaves no file rather than a short one.
set lines {}

foreach corner $::env(CORNERS) {
    lappend lines [format "setup %-6s %.4f" $corner [sta::worst_slack -corner $corner -max]]
    lappend lines [format "hold  %-6s %.4f" $corner [sta::worst_slack -corner $corner -min]]

    # outputs lacking a max or a min path
    set unconstrained 0
    foreach port [get_ports -filter "direction == output" *] {
        foreach check {max min} {
            if {[llength [find_timing_paths -to $port -corner $corner -path_delay $check]] == 0} {
                incr unconstrained
            }
        }
    }
    lappend lines [format "unconstrained %-6s %d" $corner $unconstrained]
}

# Any timing arc from EN to a tap select lets an EN edge glitch the taps.
set enable_paths [find_timing_paths -from [get_ports en] -to [get_ports {sel_n[*]}] \
                      -unconstrained -group_path_count 1000]
lappend lines [format "enable_select_paths %d" [llength $enable_paths]]

set report [open $::env(LOGIC_TIMING_REPORT) w]
puts $report [join $lines "\n"]
close $report
