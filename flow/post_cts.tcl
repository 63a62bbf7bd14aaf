# Timing repair after the clock tree

# Read the constraints again for the built tree
# The clkq window is left to the one-corner timing at the end, where the
# forwarded clock's latency comes from a single corner.
set ::clock_tree_built 1
set ::multi_corner_session 1
read_sdc $::env(LAZULI_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose

# Balance the clk and clkq output drivers by hand
# The window checks each clkq edge against both clk edges, and the registers'
# outputs rise slower than they fall. Of the pairs timed one corner at a time,
# buf_1 on clk and buf_2 on clkq left the least skew at both corners.
foreach {port cell} {clk sg13g2_buf_1 clkq sg13g2_buf_2} {
    set net [get_nets $port]
    foreach pin [get_pins -of_objects $net -filter "direction == output"] {
        set driver [get_cells -of_objects $pin]
        puts "output driver of $port: [get_full_name $driver] to $cell"
        replace_cell $driver $cell
        set_dont_touch $driver
    }
}
detailed_placement
check_placement -verbose
