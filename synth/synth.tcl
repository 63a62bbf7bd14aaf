# Logic synthesis on the kit's typical Liberty

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $root/build/synth

# Read the cells and the RTL
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS $root/rtl/lazuli_gate_logic.sv --top lazuli_gate_logic
yosys hierarchy -check -top lazuli_gate_logic

# Map to the standard cells
yosys synth -top lazuli_gate_logic -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys setundef -zero
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Report and write the netlist
yosys tee -o $root/build/synth/stat.txt stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr $root/build/synth/lazuli_gate_logic.v
