* carrier (placeholder, being designed)
.subckt carrier vdd vss clk tri vcm ibp ibn
.ends carrier
