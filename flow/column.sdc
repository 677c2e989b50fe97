# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# dec comes from the SR latch's NAND pair, which is about as strong as a nand2_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n start mode}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports dec]
set_load 0.02 [get_ports {az cmp_en band trip code[*] valid reset_miss over_range}]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers, so they are
# sourced again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# start, mode and rst_n come from the array's timing and move only mid-way
# between falling edges, at least 5 ns from either one (as in the channel
# testbench). rst_n is timed like data, so recovery and removal are checked at
# its release.
set_input_delay {*}$outside -clock_fall -min 5.0 [get_ports {start mode rst_n}]
set_input_delay {*}$outside -clock_fall -max 15.0 [get_ports {start mode rst_n}]

# dec moves only after the rising edge that fires the StrongARM. The SR output
# settles within about 1.5 ns at the slow corner, and the budget gives the latch
# 5 ns of the half period for small overdrives.
set_input_delay {*}$outside -min 0.0 [get_ports dec]
set_input_delay {*}$outside -max 5.0 [get_ports dec]

# cmp_en is latched by the StrongARM's clock gate while clk is low, and az, band
# and trip drive inverters that must settle before the next decision. All four
# get 2 ns ahead of the rising edge for those inverters and the gate latch's
# setup. They move only at falling edges, half a period from the rising edge, so
# the hold side needs no margin.
set_output_delay {*}$outside -max 2.0 [get_ports {az cmp_en band trip}]
set_output_delay {*}$outside -min 0.0 [get_ports {az cmp_en band trip}]

# code, valid and the flags are loaded at the end edge of a digital conversion,
# and the column bus reads them at the falling edge after valid rises, one
# period later. Half of that period is left to the bus (the column's bus
# driver, the wire across the array and the reading register's setup). The
# reading edge is also the one that drops valid, so the hold side is checked
# against it with no margin, as for the other outputs.
set_output_delay {*}$outside -clock_fall -max 10.0 [get_ports {code[*] valid reset_miss over_range}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {code[*] valid reset_miss over_range}]
