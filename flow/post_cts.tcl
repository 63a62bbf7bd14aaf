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
