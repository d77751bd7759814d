# Enable sequencer constraints, 32 MHz
current_design aegen_ctrl

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set inputs [get_ports {rst_n pa_en backoff[*]}]
set outputs [get_ports {en1 en2 en3 en4}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# The reset and the requests come from outside this clock domain and land on synchronisers.
# They get a 10 ns bound instead of a cycle budget, and no hold check.
set_input_delay 0 -clock clk $inputs
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# The enables drive the stage switches, so we leave them a fifth of the period.
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
