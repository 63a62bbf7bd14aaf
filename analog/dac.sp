* RZ and NRZ feedback DAC
.subckt dac vdd vss clkq swap d0 d1 d2 d3 d4 d5 d6 ip in vp vn ibn ibp

* drive the rest and window switches
* Two inverters follow clkq, as two follow clk in the carrier, so the window tracks the
* carrier's minimum over the corners. qt and qb are the only clocks of the units, so every
* unit opens and closes its window on the same two crossings.
xqn qb clkq vss vss sg13_lv_nmos w=4u l=0.13u
xqp qb clkq vdd vdd sg13_lv_pmos w=14u l=0.13u $ sets the width: the integrator's virtual grounds add 1.4 % at the window edges, so I_b x T/2 per code is reached loaded
xtn qt qb vss vss sg13_lv_nmos w=4u l=0.13u
xtp qt qb vdd vdd sg13_lv_pmos w=12u l=0.13u $ drives 28 um of window gates

* invert swap
xsn swapb swap vss vss sg13_lv_nmos w=2u l=0.13u $ drives 20 um of crossbar gate
xsp swapb swap vdd vdd sg13_lv_pmos w=4u l=0.13u

* steer the rest lines, exchanged at every clk edge
xrap ip swapb resta vss sg13_lv_nmos w=10u l=0.13u $ 70 uA at the 7 mV drop of a data switch
xran in swap resta vss sg13_lv_nmos w=10u l=0.13u
xrbp ip swap restb vss sg13_lv_nmos w=10u l=0.13u
xrbn in swapb restb vss sg13_lv_nmos w=10u l=0.13u

* build the units
xu0 vdd vss qt qb d0 ip in vp vn resta restb ibn ibp dac_unit
xu1 vdd vss qt qb d1 ip in vp vn resta restb ibn ibp dac_unit
xu2 vdd vss qt qb d2 ip in vp vn resta restb ibn ibp dac_unit
xu3 vdd vss qt qb d3 ip in vp vn resta restb ibn ibp dac_unit
xu4 vdd vss qt qb d4 ip in vp vn resta restb ibn ibp dac_unit
xu5 vdd vss qt qb d5 ip in vp vn resta restb ibn ibp dac_unit
xu6 vdd vss qt qb d6 ip in vp vn resta restb ibn ibp dac_unit

* lift the comparator inputs
* 17.5 ibp units per side and the NRZ mean of 3.5 units give 110 mV across R_s = 1 kohm.
xlp vp ibp vdd vdd sg13_lv_pmos w=2u l=2u m=17
xlph vp ibp liftp vdd sg13_lv_pmos w=2u l=2u $ two units in series: half a unit
xlpl liftp ibp vdd vdd sg13_lv_pmos w=2u l=2u
xln vn ibp vdd vdd sg13_lv_pmos w=2u l=2u m=17
xlnh vn ibp liftn vdd sg13_lv_pmos w=2u l=2u
xlnl liftn ibp vdd vdd sg13_lv_pmos w=2u l=2u

* wire estimates for a 50 um row of switches beside the sink array
cwclkq clkq vss 10f $ estimate, clkq inside the block
cwqb qb vss 10f $ estimate
cwqt qt vss 10f $ estimate
cwresta resta vss 10f $ estimate
cwrestb restb vss 10f $ estimate
cwswapb swapb vss 1f $ estimate
cwliftp liftp vss 1f $ estimate
cwliftn liftn vss 1f $ estimate
.ends dac

* One unit: two RZ half-cells and an NRZ cell
.subckt dac_unit vdd vss qt qb d ip in vp vn resta restb ibn ibp

* invert the bit for both DACs
xdn db d vss vss sg13_lv_nmos w=0.5u l=0.13u
xdp db d vdd vdd sg13_lv_pmos w=1u l=0.13u

* sink half of I_b in each half-cell
xsa taila ibn vss vss sg13_lv_nmos w=4.5u l=10u $ the bias unit, 45 um2: 90 um2 a unit against flicker
xsb tailb ibn vss vss sg13_lv_nmos w=4.5u l=10u

* join both halves while qt is high
xwa data qt taila vss sg13_lv_nmos w=2u l=0.13u
xwb data qt tailb vss sg13_lv_nmos w=2u l=0.13u

* rest each half on its own line while qb is high
xra resta qb taila vss sg13_lv_nmos w=2u l=0.13u
xrb restb qb tailb vss sg13_lv_nmos w=2u l=0.13u

* drive the steering gates, break before make
* Each steering switch must open and close with the data node floating, so that its channel
* charge leaves and returns through its own virtual ground. An inverted bit alone overlaps the
* switches on one edge and parts them on the other, and that pumped 0.014 code an edge between the virtual grounds.
xgin gi db vss vss sg13_lv_nmos w=1u l=0.13u $ opens the switch fast
xgip gi db vdd vdd sg13_lv_pmos w=0.3u l=0.6u $ weak: closes it late, so the other one is open first
xgon go d vss vss sg13_lv_nmos w=1u l=0.13u
xgop go d vdd vdd sg13_lv_pmos w=0.3u l=0.6u

* steer by the bit
* The bit settles in the first quarter of the clock, while no current flows here.
xdi ip gi data vss sg13_lv_nmos w=4u l=0.13u $ 20 uA with a 7 mV drop, small load on the virtual ground
xdo in go data vss sg13_lv_nmos w=4u l=0.13u

* steer one ibp unit into vp or vn for the whole clock
xnrz top ibp vdd vdd sg13_lv_pmos w=2u l=2u
xnp vp db top vdd sg13_lv_pmos w=0.5u l=0.13u
xnn vn d top vdd sg13_lv_pmos w=0.5u l=0.13u

* wire estimates inside the unit
cwdb db vss 2f $ estimate
cwtaila taila vss 4f $ estimate, sink to switch row
cwtailb tailb vss 4f $ estimate
cwdata data vss 1f $ estimate
cwgi gi vss 1f $ estimate
cwgo go vss 1f $ estimate
cwtop top vss 1f $ estimate
.ends dac_unit
