# Reading the flow's reports for the command bench `flow` (flow/run_flow.tcl).
# Each procedure raises an error on a missing file, a missing line or a
# value that is not a number; nothing unread becomes a zero.

proc flow_read_file {path} {
    if {![file isfile $path]} { error "no report $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc flow_number {text what} {
    # a plain decimal: no infinity, no NaN, no unit
    if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]} {
        error "$what: '$text' is not a number"
    }
    return $text
}

# The timing report of one corner from flow/final_sta.tcl: the lines
#   corner NAME
#   setup_slack_ns X
#   hold_slack_ns Y
# each once. Returns {corner NAME setup X hold Y}.
proc flow_read_sta_report {path} {
    set text [flow_read_file $path]
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp {^(corner|setup_slack_ns|hold_slack_ns) +(\S+) *$} $line -> key value]} continue
        if {[dict exists $found $key]} { error "$path: '$key' is given twice" }
        dict set found $key $value
    }
    foreach key {corner setup_slack_ns hold_slack_ns} {
        if {![dict exists $found $key]} { error "$path: no '$key' line" }
    }
    return [dict create corner [dict get $found corner] \
                setup [flow_number [dict get $found setup_slack_ns] "$path setup_slack_ns"] \
                hold  [flow_number [dict get $found hold_slack_ns] "$path hold_slack_ns"]]
}

# The worst (least) setup and hold slack over the corners' reports, with the
# corner that gives each. Returns {setup X setup_corner C hold Y hold_corner D}.
proc flow_worst_slacks {reports} {
    if {![llength $reports]} { error "no corner was timed" }
    set worst {}
    foreach r $reports {
        foreach kind {setup hold} {
            set v [dict get $r $kind]
            if {![dict exists $worst $kind] || $v < [dict get $worst $kind]} {
                dict set worst $kind $v
                dict set worst ${kind}_corner [dict get $r corner]
            }
        }
    }
    return $worst
}

# Detailed-route violations: the count in the route step's metrics
# (detailedroute__route__drc_errors) and the entries of its DRC report
# ("violation type:" lines) must both be there and agree.
proc flow_route_violations {drc_report metrics_json} {
    set report [flow_read_file $drc_report]
    set metrics [flow_read_file $metrics_json]
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([^,\s]+)} $metrics -> count]} {
        error "$metrics_json: no detailedroute__route__drc_errors"
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "$metrics_json: detailedroute__route__drc_errors is '$count'"
    }
    set entries [regexp -all -line {^\s*violation type:} $report]
    if {$entries != $count} {
        error "$drc_report lists $entries violations, the metrics $count"
    }
    return $count
}

# The reset test's log (tb/trim_reg_reset_tb.sv run on the routed netlist):
# exactly one line "reset_unknowns = N", N a count. Returns N.
proc flow_reset_unknowns {log} {
    set text [flow_read_file $log]
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^reset_unknowns = *(.*)$} $line -> value]} { lappend found [string trim $value] }
    }
    if {[llength $found] != 1} { error "$log: [llength $found] reset_unknowns lines, not one" }
    set n [lindex $found 0]
    if {![string is integer -strict $n] || $n < 0} { error "$log: reset_unknowns '$n' is not a count" }
    return $n
}
