* Gated ring oscillator
.subckt ring vdd vss gate run trim0 trim1 trim2 trim3 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6

* trim unit
* bias unit: 5 uA from the PMOS line
xmpu nu ibp vdd vdd sg13_lv_pmos w=2u l=2u
* 19 fingers: 0.26 uA per trim unit, sets the ring rate
xmnu nu nu vss vss sg13_lv_nmos w=19u l=2u ng=19

* trim
* 14 units: trim base
xmnb pl nu tb vss sg13_lv_nmos w=14u l=2u ng=14
* always on: matches the drop of the trim switches
xmsb tb vdd vss vss sg13_lv_nmos w=2u l=0.13u
* 1 unit: trim0
xmn0 pl nu t0 vss sg13_lv_nmos w=1u l=2u ng=1
* minimum L: switch
xms0 t0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u
* 2 units: trim1
xmn1 pl nu t1 vss sg13_lv_nmos w=2u l=2u ng=2
* minimum L: switch
xms1 t1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u
* 4 units: trim2
xmn2 pl nu t2 vss sg13_lv_nmos w=4u l=2u ng=4
* minimum L: switch
xms2 t2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u
* 8 units: trim3
xmn3 pl nu t3 vss sg13_lv_nmos w=8u l=2u ng=8
* wider: carries 8 units
xms3 t3 trim3 vss vss sg13_lv_nmos w=2u l=0.13u

* starving lines
* same as a stage's starving device: the stages source the trim current
xmpd pl pl vdd vdd sg13_lv_pmos w=0.5u l=0.25u
* same as xmpd: copies the trim current to the NMOS line
xmpm nl pl vdd vdd sg13_lv_pmos w=0.5u l=0.25u
* same as a stage's starving device: the stages sink the trim current
xmnd nl nl vss vss sg13_lv_nmos w=0.2u l=0.25u
* 150 fF: holds the lines against the starving devices' drain steps
xcp pl vdd cap_cmim w=10u l=10u
* 150 fF: as xcp
xcn nl vss cap_cmim w=10u l=10u

* enable, gate or run
* minimum L: logic
xmpo1 eo gate vdd vdd sg13_lv_pmos w=1u l=0.13u
* minimum L: logic
xmpo2 enb run eo vdd sg13_lv_pmos w=1u l=0.13u
* minimum L: logic
xmno1 enb gate vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum L: logic
xmno2 enb run vss vss sg13_lv_nmos w=0.5u l=0.13u
* minimum L: drives the seven NMOS switches
xmpe en enb vdd vdd sg13_lv_pmos w=1u l=0.13u
* minimum L: drives the seven NMOS switches
xmne en enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* start state
* Off-state leakage pulls n0 low while the ring is stopped. Without it every stage
* settles to the same voltage and the ring starts from its metastable point.
* Minimum W, long L: its leakage must not move a stopped node within a clock.
xmk n0 vss vss vss sg13_lv_nmos w=0.15u l=1u

* stages
xs0 vdd vss n6 n0 pl nl en enb ph0 ring_stage
xs1 vdd vss n0 n1 pl nl en enb ph1 ring_stage
xs2 vdd vss n1 n2 pl nl en enb ph2 ring_stage
xs3 vdd vss n2 n3 pl nl en enb ph3 ring_stage
xs4 vdd vss n3 n4 pl nl en enb ph4 ring_stage
xs5 vdd vss n4 n5 pl nl en enb ph5 ring_stage
xs6 vdd vss n5 n6 pl nl en enb ph6 ring_stage
.ends ring

* Current-starved stage with its phase buffer
* The gating switch sits between the starving device and the inverter. A switch
* at the starving device's source leaves that device's gate capacitance on the
* switched node, and the frozen output then creeps on by up to 0.2 code.
.subckt ring_stage vdd vss in out pl nl en enb ph

* small area, short L: little charge on the switched node
xmpt mp pl vdd vdd sg13_lv_pmos w=0.5u l=0.25u
* minimum size: gating switch
xmps dp enb mp vdd sg13_lv_pmos w=0.3u l=0.13u
* strong against the starving current: the rate follows the current at every corner
xmpi out in dp vdd sg13_lv_pmos w=3u l=0.13u
* strong against the starving current, half the PMOS width
xmni out in dn vss sg13_lv_nmos w=1.5u l=0.13u
* minimum size: gating switch
xmns dn en mn vss sg13_lv_nmos w=0.3u l=0.13u
* small area, short L: little charge on the switched node
xmnt mn nl vss vss sg13_lv_nmos w=0.2u l=0.25u

* phase buffer with hysteresis
* small input stack: light load on the ring node
xmp1 pm out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* small input stack: light load on the ring node
xmp2 x out pm vdd sg13_lv_pmos w=0.3u l=0.13u
* small input stack: light load on the ring node
xmn2 x out nm vss sg13_lv_nmos w=0.3u l=0.13u
* small input stack: light load on the ring node
xmn1 nm out vss vss sg13_lv_nmos w=0.3u l=0.13u
* equal to the stack: sets the hysteresis
xmp3 pm x vss vdd sg13_lv_pmos w=0.3u l=0.13u
* equal to the stack: sets the hysteresis
xmn3 nm x vdd vss sg13_lv_nmos w=0.3u l=0.13u
* minimum L: drives a flip-flop input
xmpo ph x vdd vdd sg13_lv_pmos w=1u l=0.13u
* minimum L: drives a flip-flop input
xmno ph x vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ring_stage
