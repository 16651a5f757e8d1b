current_design mocvf_cal

# CLOCK
# 4 MHz chip clock
set clock_period 250.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# OUTPUTS
# Each output feeds one level shifter of the analog macro; a fifth of the period is its budget.
set_output_delay -max [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# fout comes from the converter, chop_run and track_run from ties or registers of the chip and
# rst_n from the chip's reset, all taken as unrelated to clk. Each reaches only the first flop of
# its own synchroniser (fout, chop_run and track_run their D pins, rst_n the clear pins of the reset
# synchroniser), so they get no hold check. A 10 ns bound in place of the period keeps each
# wire short, so that nearly the whole period is left for the first flop to settle.
set asynchronous_inputs [get_ports {fout chop_run track_run rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
