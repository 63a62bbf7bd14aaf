* ota (placeholder, being designed)
.subckt ota vdd vss inp inn outp outn vcm ibp
.ends ota
