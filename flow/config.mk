# Logic flow settings for the stock ihp-sg13g2 platform

export DESIGN_NAME     = lazuli_gate_logic
export DESIGN_NICKNAME = lazuli_gate_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LAZULI_ROOT)/rtl/lazuli_gate_logic.sv
export SDC_FILE           = $(LAZULI_ROOT)/constraints/lazuli_gate_logic.sdc
export LAZULI_SDC         = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Repair at both Liberty corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Build the tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing once the forwarded clock exists
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LAZULI_ROOT)/flow/post_cts.tcl

# Put the tracks on the cells' grid
export MAKE_TRACKS   = $(LAZULI_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LAZULI_ROOT)/flow/fastroute.tcl

# Fill the rows with decap cells first, for their Activ and GatPoly
export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1

# Fill the metals, of which scripts/block_fill.py redraws Metal1 to Metal5 denser
export USE_FILL = 1
