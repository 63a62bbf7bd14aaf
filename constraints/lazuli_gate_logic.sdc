# Logic timing constraints

set period 5.0
set clocked_outputs [get_ports {dac[*] swap code[*] trim[*] run ready}]

# Define the clocks
create_clock -name clk2x -period $period [get_ports clk2x]
create_generated_clock -name clk -source [get_ports clk2x] -divide_by 2 [get_pins clock_root/X]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.030 [get_ports {clk clkq}]
set_load 0.025 [get_ports {dac[*] swap}]
set_load 0.015 [get_ports {trim[*] run}]
set_load 0.010 [get_ports {code[*] ready}]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The ring phases are asynchronous and sampled on purpose, so they need no timing.
set_false_path -from [get_ports {ph[*]}]

# The reset is asynchronous and released through the two-stage synchroniser.
set_false_path -from [get_ports rst_n]

# Settle the outputs before the RZ window
# The DAC takes dac and swap when clkq rises T/4 after clk, so every output
# must settle within 2.5 ns of the ideal clk edge.
set_output_delay -clock clk -max 7.5 $clocked_outputs
set_output_delay -clock clk -min 0.0 $clocked_outputs

# Hold clkq at T/4 after clk
# clk is forwarded as a clock on its port, and clkq must follow each of its
# edges by 2.5 ns within 0.1 ns. The output delays below turn that window into
# a setup and a hold check against both edges. The forwarded clock is created
# once the tree is built, because the tree builder stops on it, and only with
# one corner loaded, because a session with several mixes their latencies.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
set corners_mixed [expr {[info exists ::multi_corner_session] && $::multi_corner_session}]
if {$tree_built && !$corners_mixed} {
    create_generated_clock -name clk_out -source [get_ports clk2x] -divide_by 2 [get_ports clk]
    set_output_delay -clock clk_out -max 2.4 [get_ports clkq]
    set_output_delay -clock clk_out -max 2.4 -clock_fall -add_delay [get_ports clkq]
    set_output_delay -clock clk_out -min -2.4 -add_delay [get_ports clkq]
    set_output_delay -clock clk_out -min -2.4 -clock_fall -add_delay [get_ports clkq]
}
