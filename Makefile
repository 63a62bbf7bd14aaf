# lazuli-gate build and runs

SIGNOFF   ?= signoff
PYTHON_EXE ?= python3
CONFIG    := signoff/lazuli_gate.toml
JOBS      ?= $(shell nproc)
BUILD     := build
RTL       := rtl/lazuli_gate_logic.sv
COSIM     := $(BUILD)/lazuli_gate_cosim
NETLIST   := $(BUILD)/synth/lazuli_gate_logic.v
LAYOUT    := $(BUILD)/layout/ring.gds
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all cosim synth layout layout-png flow logic test modulator-tt sim-tt signoff clean \
	model-fit model-levels model-window model-duty model-dc datasheet-plots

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

# Ring layout from the kit's Magic generators
layout: $(LAYOUT)

# Magic reads its commands from the terminal after a failed script, so stdin is closed
$(LAYOUT): scripts/ring_layout.tcl analog/ring.sp
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/ring_layout.tcl < /dev/null
	test -s $@
	grep -v '^cw' analog/ring.sp > $(BUILD)/layout/ring_lvs.sp

# Picture of the ring layout for the documents
layout-png: doc/ring_layout.png

doc/ring_layout.png: $(LAYOUT) scripts/ring_layout_png.py
	$(PYTHON_EXE) scripts/ring_layout_png.py $(LAYOUT) $@

# Routed logic through the stock OpenROAD flow, slack at the slow and fast corners
flow:
	tclsh scripts/flow.tcl

# Logic bench on the RTL and reset test on the gate netlist, in Icarus
logic:
	tclsh tests/logic/run.tcl

# Measurement tests
test:
	tclsh tests/run.tcl

# Modulator at the typical corner only
modulator-tt: cosim layout
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt --samples 0

# One bench at the typical corner: make sim-tt BENCH=ota
sim-tt: cosim layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner tt --samples 0

# Model fitted at the typical corner, kept for the sweeps
MODEL_CORNER ?= tt
MODEL_RUN    := $(BUILD)/signoff/lazuli_gate.sim.model/spec/model/$(MODEL_CORNER)
MODEL_FIT    := $(BUILD)/model/$(MODEL_CORNER)

model-fit: $(MODEL_FIT)/model_parameters.txt

# signoff sim exits non-zero when a row misses, so the fit is judged by its file
$(MODEL_FIT)/model_parameters.txt: model/lazuli_gate_model.sv model/lazuli_gate_ring_model.sv \
		scripts/model.tcl scripts/lib/model.tcl $(wildcard benches/model/*.sp analog/*.sp)
	-$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0
	test -s $(MODEL_RUN)/model_parameters.txt
	mkdir -p $(MODEL_FIT)
	cp $(MODEL_RUN)/model_parameters.txt $(MODEL_RUN)/noise_sequence.txt $(MODEL_FIT)/

# SNDR against input level, RZ window offset and clk2x duty, into doc/model_sweeps.rst
model-levels model-window model-duty: model-%: $(MODEL_FIT)/model_parameters.txt
	tclsh scripts/model_sweep.tcl $* $(MODEL_FIT) $(MODEL_CORNER)

# State-corrected DC transfer of the model
model-dc: $(MODEL_FIT)/model_parameters.txt
	tclsh scripts/model_dc.tcl $(MODEL_FIT)/model_parameters.txt

# Datasheet plots from a signoff build folder, into doc/
# python3 rather than PYTHON_EXE, because CI installs matplotlib for python3.
SIGNOFF_BUILD ?= $(BUILD)/signoff/lazuli_gate

datasheet-plots:
	python3 scripts/datasheet_plots.py $(SIGNOFF_BUILD)

# Every check at every corner
signoff: all layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/ring.toml -j $(JOBS)

clean:
	rm -rf $(BUILD)
