#!/usr/bin/env tclsh
# The command bench `flow`: trim_reg through the kit's stock
# OpenROAD-flow-scripts (platform sky130hd, flow/config.mk), then its final
# timing at the slow and at the fast corner, one openroad session each
# (flow/final_sta.tcl), and the detailed route's violations.
# Prints setup_slack_ns, hold_slack_ns (the worst of both corners, 5 % derate)
# and route_violations. Exits non-zero when the flow or a timing run fails, or
# when a report is missing or can't be read (flow/reports.tcl).
# Work area: build/flow (WORK_HOME), emptied first.
set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir reports.tcl]

proc fail {msg} { puts stderr "run_flow: $msg"; exit 1 }

foreach v {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)] || ![file isdirectory $::env($v)]} { fail "$v is unset or names no folder" }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

set work [file join $root build flow]
set config [file join $flow_dir config.mk]
foreach d {logs reports results objects} { file delete -force [file join $work $d] }
file mkdir $work

# yosys-abc writes its temporaries under TMPDIR; openroad takes NUM_CORES threads
set ::env(TMPDIR) /tmp
if {![info exists ::env(NUM_CORES)]} { set ::env(NUM_CORES) [string trim [exec nproc]] }
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work]

# The flow's own names for its folders and corner libraries.
proc flow_var {name} {
    global make
    if {[catch {exec {*}$make -s print-$name 2>@1} out]} { fail "make print-$name: $out" }
    if {![regexp -line "^$name: *(.*)$" $out -> value]} { fail "make print-$name gave: $out" }
    return [string trim $value]
}

set start [clock seconds]
set log [file join $work make.log]
if {[catch {exec {*}$make >& $log}]} {
    set f [open $log r]; set lines [split [read $f] "\n"]; close $f
    puts stderr [join [lrange $lines end-40 end] "\n"]
    fail "the stock flow failed (see $log)"
}
set wall [expr {[clock seconds] - $start}]

set results [flow_var RESULTS_DIR]
set reports_dir [flow_var REPORTS_DIR]
set logs [flow_var LOG_DIR]
set odb  [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach f [list $odb $spef] { if {![file isfile $f]} { fail "the flow wrote no $f" } }

set timed {}
foreach corner {slow fast} {
    set lib [flow_var [string toupper $corner]_LIB_FILES]
    if {[llength $lib] != 1 || ![file isfile $lib]} { fail "$corner corner: Liberty '$lib'" }
    set sta_log [file join $work sta_$corner.log]
    set ::env(TRIM_REG_CORNER) $corner
    set ::env(TRIM_REG_ODB) $odb
    set ::env(TRIM_REG_LIB) $lib
    set ::env(TRIM_REG_SPEF) $spef
    set ::env(TRIM_REG_SDC) [file join $flow_dir constraint.sdc]
    if {[catch {exec openroad -no_init -exit [file join $flow_dir final_sta.tcl] >& $sta_log}]} {
        fail "final timing at $corner failed (see $sta_log)"
    }
    if {[catch {flow_read_sta_report $sta_log} r]} { fail $r }
    if {[dict get $r corner] ne $corner} { fail "$sta_log is the report of corner [dict get $r corner]" }
    puts [format "flow: %s corner (%s): setup slack %.4f ns, hold slack %.4f ns" \
              $corner [file tail $lib] [dict get $r setup] [dict get $r hold]]
    lappend timed $r
}
set worst [flow_worst_slacks $timed]

if {[catch {flow_route_violations [file join $reports_dir 5_route_drc.rpt] \
                [file join $logs 5_2_route.json]} violations]} { fail $violations }

# Run the reset test on the routed netlist, with the kit's cell models in
# Icarus (functional, a unit delay a cell: each look waits LOOK_NS)
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set gl [file join $results 6_final.v]
if {![file isfile $gl]} { fail "the flow wrote no $gl" }
set cells_v [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set gl_vvp [file join $work reset_routed.vvp]
set gl_log [file join $work reset_routed.log]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DLOOK_NS=5 -o $gl_vvp \
        [file join $cells_v primitives.v] [file join $cells_v sky130_fd_sc_hd.v] $gl \
        [file join $root tb trim_reg_reset_tb.sv] >& [file join $work reset_routed.compile.log]}]} {
    fail "the reset test does not compile on the routed netlist (see [file join $work reset_routed.compile.log])"
}
if {[catch {exec vvp -n $gl_vvp >& $gl_log}]} { fail "the reset test failed on the routed netlist (see $gl_log)" }
if {[catch {flow_reset_unknowns $gl_log} reset_unknowns]} { fail $reset_unknowns }

# Size, for the record: standard cells without fill and taps, and the die.
set metrics [flow_read_file [file join $logs 6_report.json]]
set cells "?"; set die "?"
if {[regexp {"finish__design__instance__count": *(\d+)} $metrics -> all] &&
    [regexp {"finish__design__instance__count__class:fill_cell": *(\d+)} $metrics -> fill] &&
    [regexp {"finish__design__instance__count__class:tap_cell": *(\d+)} $metrics -> tap]} {
    set cells [expr {$all - $fill - $tap}]
}
regexp {"finish__design__die__area": *([0-9.eE+-]+)} $metrics -> die
puts "flow: $cells cells without fill and taps, die area $die um2, wall time $wall s"
puts [format "flow: worst setup at %s, worst hold at %s" \
          [dict get $worst setup_corner] [dict get $worst hold_corner]]
puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
puts "route_violations = $violations"
puts "reset_unknowns_routed = $reset_unknowns"
