* Gated ring oscillator
.subckt ring vdd vss gate run trim0 trim1 trim2 trim3 trim4 trim5 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6

* trim unit
xmpu nu ibp vdd vdd sg13_lv_pmos w=2u l=2u $ bias unit: 5 uA from the PMOS line
xmnu nu nu vss vss sg13_lv_nmos w=38u l=2u ng=38 $ 38 fingers: 0.13 uA per trim unit sets the rate step near 3 %

* trim, base 20 units and six binary bits
xmnb pl nu tb vss sg13_lv_nmos w=20u l=2u ng=20 $ base: fast silicon at -40 C and 1.08 V stays below the band at code 0
xmsb tb vdd vss vss sg13_lv_nmos w=1u l=0.13u $ always on: matches the drop of the trim switches
xmn0 pl nu t0 vss sg13_lv_nmos w=1u l=2u
xms0 t0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u $ minimum L: switch
xmn1 pl nu t1 vss sg13_lv_nmos w=2u l=2u ng=2
xms1 t1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u
xmn2 pl nu t2 vss sg13_lv_nmos w=4u l=2u ng=4
xms2 t2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u
xmn3 pl nu t3 vss sg13_lv_nmos w=8u l=2u ng=8
xms3 t3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u
xmn4 pl nu t4 vss sg13_lv_nmos w=16u l=2u ng=16
xms4 t4 trim4 vss vss sg13_lv_nmos w=2u l=0.13u $ wider: carries 16 units
xmn5 pl nu t5 vss sg13_lv_nmos w=32u l=2u ng=32
xms5 t5 trim5 vss vss sg13_lv_nmos w=4u l=0.13u $ wider: carries 32 units

* starving lines
xmpd pl pl vdd vdd sg13_lv_pmos w=0.5u l=0.25u $ a stage's starving device: the stages source the trim current
xmpm nl pl vdd vdd sg13_lv_pmos w=0.5u l=0.25u $ copies the trim current to the NMOS line
xmnd nl nl vss vss sg13_lv_nmos w=0.2u l=0.25u $ a stage's starving device: the stages sink the trim current
xcp pl vdd cap_cmim w=10u l=10u $ 150 fF: holds the lines against the starving devices' drain steps
xcn nl vss cap_cmim w=10u l=10u

* enable, gate or run
xmpo1 eo gate vdd vdd sg13_lv_pmos w=3u l=0.13u $ minimum L: logic, three times the unit to drive the drawn enb line (about 25 fF)
xmpo2 enb run eo vdd sg13_lv_pmos w=3u l=0.13u
xmno1 enb gate vss vss sg13_lv_nmos w=1.5u l=0.13u
xmno2 enb run vss vss sg13_lv_nmos w=1.5u l=0.13u
xmpe en enb vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the seven NMOS switches and the drawn en line (about 20 fF)
xmne en enb vss vss sg13_lv_nmos w=1.5u l=0.13u

* start state
* Off-state leakage pulls n0 low while the ring is stopped. Without it every stage
* settles to the same voltage and the ring starts from its metastable point.
xmk n0 vss vss vss sg13_lv_nmos w=0.15u l=1u $ minimum W, long L: must not move a stopped node within a clock

* stages
xs0 vdd vss n6 n0 pl nl en enb ph0 ring_stage
xs1 vdd vss n0 n1 pl nl en enb ph1 ring_stage
xs2 vdd vss n1 n2 pl nl en enb ph2 ring_stage
xs3 vdd vss n2 n3 pl nl en enb ph3 ring_stage
xs4 vdd vss n3 n4 pl nl en enb ph4 ring_stage
xs5 vdd vss n4 n5 pl nl en enb ph5 ring_stage
xs6 vdd vss n5 n6 pl nl en enb ph6 ring_stage

* wire estimates, 1 fF a net
cwnu nu vss 1f
cwtb tb vss 1f
cwt0 t0 vss 1f
cwt1 t1 vss 1f
cwt2 t2 vss 1f
cwt3 t3 vss 1f
cwt4 t4 vss 1f
cwt5 t5 vss 1f
cwpl pl vss 1f
cwnl nl vss 1f
cweo eo vss 1f
cwenb enb vss 1f
cwen en vss 1f
.ends ring

* Current-starved stage with its phase buffer
* The gating switch sits between the starving device and the inverter. A switch
* at the starving device's source leaves that device's gate capacitance on the
* switched node, and the frozen output then creeps on by up to 0.2 code.
.subckt ring_stage vdd vss in out pl nl en enb ph

* starve and gate the inverter
xmpt mp pl vdd vdd sg13_lv_pmos w=0.5u l=0.25u $ small area, short L: little charge on the switched node
xmps dp enb mp vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum size: gating switch
xmpi out in dp vdd sg13_lv_pmos w=3u l=0.13u $ strong against the starving current: the rate follows the current at every corner
xmni out in dn vss sg13_lv_nmos w=1.5u l=0.13u $ half the PMOS width
xmns dn en mn vss sg13_lv_nmos w=0.3u l=0.13u
xmnt mn nl vss vss sg13_lv_nmos w=0.2u l=0.25u

* read the phase
xbuf vdd vss out ph ring_buffer

* wire estimates, 1 fF a net
cwout out vss 1f
cwmp mp vss 1f
cwdp dp vss 1f
cwdn dn vss 1f
cwmn mn vss 1f
.ends ring_stage

* Phase buffer with hysteresis
* A stopped stage can park its node at any level and kicks it by tens of millivolts at
* each stop and start, which a plain buffer passes on as extra edges. The keeper opens
* a window 0.19 to 0.33 V wide around the threshold. It acts on x rather than on the
* ring node and its long devices bound its current, because a Schmitt trigger on the
* ring node stalled ngspice's step control at its snap.
.subckt ring_buffer vdd vss in ph

* sense the ring node
xmp1 x in vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ weak, so the keeper can shift its threshold
xmn1 x in vss vss sg13_lv_nmos w=0.15u l=0.5u

* drive the logic
xmpo ph x vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum L: drives a flip-flop input
xmno ph x vss vss sg13_lv_nmos w=0.5u l=0.13u

* keep the level
xmpk x ph vdd vdd sg13_lv_pmos w=0.15u l=2u $ long L: bounded feedback current
xmnk x ph vss vss sg13_lv_nmos w=0.15u l=6u $ longer than xmpk: centres the window

* wire estimates, 1 fF a net
cwx x vss 1f
.ends ring_buffer
