* ring (placeholder, being designed)
.subckt ring vdd vss gate run trim0 trim1 trim2 trim3 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6
.ends ring
