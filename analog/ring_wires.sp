* Ring phase routes to the logic
* These 60 um routes to the logic lie outside the ring's drawing, so their estimates sit
* here, beside every ring instance, and the drawn ring's extraction can replace ring.sp alone.
.subckt ring_wires vss ph0 ph1 ph2 ph3 ph4 ph5 ph6

* wire estimates, phases to the logic, 60 um
cwph0 ph0 vss 12f
cwph1 ph1 vss 12f
cwph2 ph2 vss 12f
cwph3 ph3 vss 12f
cwph4 ph4 vss 12f
cwph5 ph5 vss 12f
cwph6 ph6 vss 12f
.ends ring_wires
