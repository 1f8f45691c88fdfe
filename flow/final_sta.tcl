# Final timing of trim_reg at one standard-cell corner, in openroad:
# the routed database, that corner's Liberty alone, the parasitics that the
# flow extracted from the routed wires (OpenRCX, one SPEF for both corners),
# the project's constraints with the tree built (propagated clock, 5 % derate
# early and late). Prints a short report for flow/reports.tcl.
# Environment: TRIM_REG_CORNER TRIM_REG_ODB TRIM_REG_LIB TRIM_REG_SPEF TRIM_REG_SDC
foreach v {TRIM_REG_CORNER TRIM_REG_ODB TRIM_REG_LIB TRIM_REG_SPEF TRIM_REG_SDC} {
    if {![info exists ::env($v)] || ![file exists $::env($v)] && $v ne "TRIM_REG_CORNER"} {
        puts stderr "final_sta: $v is unset or names no file"
        exit 1
    }
}
read_db $::env(TRIM_REG_ODB)
read_liberty $::env(TRIM_REG_LIB)
read_spef $::env(TRIM_REG_SPEF)
set ::clock_tree_built 1
source $::env(TRIM_REG_SDC)

# Every register and output must be timed: unconstrained endpoints or
# clocks that reach no register would leave the slack at infinity.
check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach s [list $setup $hold] {
    if {![string is double -strict $s] || abs($s) > 1e3} {
        puts stderr "final_sta: slack '$s' is not finite: nothing was timed"
        exit 1
    }
}
puts "corner $::env(TRIM_REG_CORNER)"
puts [format "setup_slack_ns %.4f" $setup]
puts [format "hold_slack_ns %.4f" $hold]
