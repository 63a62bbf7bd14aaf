* RZ and NRZ feedback DAC
.subckt dac vdd vss clkq swap d0 d1 d2 d3 d4 d5 d6 ip in vp vn ibn ibp

* clkq driver, the same two inverters as the carrier's clk driver
* 1u/2u minimum L: same driver as the carrier, sets the window edges
xqn1 qb clkq vss vss sg13_lv_nmos w=1u l=0.13u
xqp1 qb clkq vdd vdd sg13_lv_pmos w=2u l=0.13u
xqn2 q qb vss vss sg13_lv_nmos w=1u l=0.13u
xqp2 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* swap complement
* small: swap settles in the split phase, far from the window
xsn1 swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u

* RZ units: half A rests on ip unless swapped, half B on in
xa0 vdd vss q qb d0 swapb ip in ibn dac_half
xb0 vdd vss q qb d0 swap ip in ibn dac_half
xa1 vdd vss q qb d1 swapb ip in ibn dac_half
xb1 vdd vss q qb d1 swap ip in ibn dac_half
xa2 vdd vss q qb d2 swapb ip in ibn dac_half
xb2 vdd vss q qb d2 swap ip in ibn dac_half
xa3 vdd vss q qb d3 swapb ip in ibn dac_half
xb3 vdd vss q qb d3 swap ip in ibn dac_half
xa4 vdd vss q qb d4 swapb ip in ibn dac_half
xb4 vdd vss q qb d4 swap ip in ibn dac_half
xa5 vdd vss q qb d5 swapb ip in ibn dac_half
xb5 vdd vss q qb d5 swap ip in ibn dac_half
xa6 vdd vss q qb d6 swapb ip in ibn dac_half
xb6 vdd vss q qb d6 swap ip in ibn dac_half

* NRZ units into the comparator inputs
xe0 vdd vss d0 vp vn ibp dac_nrz
xe1 vdd vss d1 vp vn ibp dac_nrz
xe2 vdd vss d2 vp vn ibp dac_nrz
xe3 vdd vss d3 vp vn ibp dac_nrz
xe4 vdd vss d4 vp vn ibp dac_nrz
xe5 vdd vss d5 vp vn ibp dac_nrz
xe6 vdd vss d6 vp vn ibp dac_nrz

* comparator input lift, 4 units (21 uA) per side plus the NRZ mean of 3.5 uA
* ibp units: the lift tracks R_s through I_b
xlp vp ibp vdd vdd sg13_lv_pmos w=2u l=2u m=4
xln vn ibp vdd vdd sg13_lv_pmos w=2u l=2u m=4
.ends dac

* RZ half unit: 10 uA to ip while sel is high
.subckt dac_half vdd vss q qb d rest ip in ibn

* window mux: bit while clkq is high, resting side otherwise
* near-minimum gates: light load on the shared clkq driver
xtwn sel q d vss sg13_lv_nmos w=0.3u l=0.13u
xtwp sel qb d vdd sg13_lv_pmos w=0.6u l=0.13u
xtrn sel qb rest vss sg13_lv_nmos w=0.3u l=0.13u
xtrp sel q rest vdd sg13_lv_pmos w=0.6u l=0.13u

* switch drivers, 0.3u/0.6u: a steering gate is a few fF
xin1 selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin2 selp selb vss vss sg13_lv_nmos w=0.3u l=0.13u
xip2 selp selb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* steering pair: 1u keeps the drop near 10 mV at the 0.35 V virtual ground
xswp ip selp tail vss sg13_lv_nmos w=1u l=0.13u
xswn in selb tail vss sg13_lv_nmos w=1u l=0.13u

* unit sink, 45 um2: flicker share within budget
xsink tail ibn vss vss sg13_lv_nmos w=4.5u l=10u
.ends dac_half

* NRZ unit: 1 uA to vp while d is high
.subckt dac_nrz vdd vss d vp vn ibp
* near-minimum inverter for the complement bit
xdn db d vss vss sg13_lv_nmos w=0.3u l=0.13u
xdp db d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* a fifth of a unit: 10 mV per code into R_s = 5 kohm
xsrc top ibp vdd vdd sg13_lv_pmos w=0.4u l=2u
* PMOS steering, 0.5u: 1 uA needs no more, little charge into vp and vn
xsvp vp db top vdd sg13_lv_pmos w=0.5u l=0.13u
xsvn vn d top vdd sg13_lv_pmos w=0.5u l=0.13u
.ends dac_nrz
