# lazuli-gate build and runs

SIGNOFF   ?= signoff
CONFIG    := signoff/lazuli_gate.toml
JOBS      ?= $(shell nproc)
BUILD     := build
RTL       := rtl/lazuli_gate_logic.sv
COSIM     := $(BUILD)/lazuli_gate_cosim
NETLIST   := $(BUILD)/synth/lazuli_gate_logic.v

.PHONY: all cosim synth flow test modulator-tt sim-tt signoff clean

all: cosim synth

# RTL for ngspice's d_cosim
cosim: $(COSIM)

$(COSIM): rtl/lazuli_gate_cosim.sv $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/lazuli_gate_cosim.sv $(RTL)

# Gate netlist on the kit's Liberty
synth: $(NETLIST)

$(NETLIST): synth/synth.tcl $(RTL)
	TMPDIR=/tmp yosys -q -c synth/synth.tcl

# Routed logic through the stock OpenROAD flow, slack at the slow and fast corners
flow:
	tclsh scripts/flow.tcl

# Measurement tests
test:
	tclsh tests/run.tcl

# Modulator at the typical corner only
modulator-tt: cosim
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --samples 0

# One bench at the typical corner: make sim-tt BENCH=ota
sim-tt: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner tt --samples 0

# Every check at every corner
signoff: all
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

clean:
	rm -rf $(BUILD)
