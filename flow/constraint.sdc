# trim_reg: timing constraints for the stock OpenROAD flow and for the
# final timing of flow/final_sta.tcl. Times in ns, loads in pF.
current_design trim_reg

# 50 MHz: the tester's clock for loading the trim code.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Once the tree is built (the flow's post-CTS step and the final timing set
# ::clock_tree_built), time the clock through it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Sign-off derate: 5 % on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester's pins: load, code and the reset arrive up to 20 % of the period
# after the clock edge, and as early as the edge itself (hold at -min 0).
set inputs [list [get_ports load] [get_ports {code[*]}] [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The six trim pins drive trim_dac's local inverters in the macro: a few
# gates and a short wire, 10 fF. Static in use; timed as 20 % budgets all the same.
set_load 0.010 [get_ports {trim[*]}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*]}]
