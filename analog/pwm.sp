* PWM comparator
.subckt pwm vdd vss vp vn tri vcm pwm ibp

* bias the local lines
xb0 nb ibp vdd vdd sg13_lv_pmos w=2u l=2u $ one ibp unit, 5.3 uA
xnb nb nb vss vss sg13_lv_nmos w=4u l=1u $ W/L 4: tails keep about 0.1 V at the slow cold corner
xpl1 pl nb vss vss sg13_lv_nmos w=4u l=1u
xpl2 pl pl vdd vdd sg13_lv_pmos w=1u l=0.5u $ unit of the fold sources
xpc1 pcg nb vss vss sg13_lv_nmos w=4u l=1u
xpc2 pcg pcg vdd vdd sg13_lv_pmos w=1u l=1u $ W/L 1: holds the fold nodes about 0.1 V under vdd

* set the level reference, vcm + 0.11 V
* The unit current lifts a mid-supply divider by I_u R/2, which is a resistor ratio
* like the bias current itself, so no device threshold enters the 0.11 V. The vcm
* port is left unused because the divider gives the same vdd/2.
xrp ref ibp vdd vdd sg13_lv_pmos w=2u l=2u $ one unit, 5.25 uA at tt
xrt vdd ref vss rsil w=0.5u l=3112u $ 42 kohm: 21 kohm seen from ref gives 0.11 V
xrv ref vss vss rsil w=0.5u l=3112u
xrc ref vss cap_cmim w=14u l=14u $ 300 fF: absorbs the input pair's kick

* compare vp against tri and ref against vn
* At a crossing the two pairs see equal and opposite inputs, at most a fifth of the
* carrier swing (0.16 V on the 0.81 V carrier at fast_cold). The degeneration must keep
* them linear past that, because a pair that steers its whole tail no longer passes
* the carrier's slope, and the narrow pulses then come out short.
xm1 da vp s1 vss sg13_lv_nmos w=3u l=0.5u $ long L: matching and a low floor at 10 % duty
xm2 db tri s2 vss sg13_lv_nmos w=3u l=0.5u
xt1 s1 nb vss vss sg13_lv_nmos w=4u l=1u m=4 $ four units, 21 uA
xt2 s2 nb vss vss sg13_lv_nmos w=4u l=1u m=4
xrx s1 s2 vss rsil w=0.5u l=607u $ 8.5 kohm, 5.8 kohm at fast_cold
xm3 da ref s3 vss sg13_lv_nmos w=3u l=0.5u
xm4 db vn s4 vss sg13_lv_nmos w=3u l=0.5u
xt3 s3 nb vss vss sg13_lv_nmos w=4u l=1u m=4
xt4 s4 nb vss vss sg13_lv_nmos w=4u l=1u m=4
xry s3 s4 vss rsil w=0.5u l=607u

* lead the carrier
* The capacitor feeds the carrier's slope into the summing node, so the pulse edges
* come about 0.25 ns earlier at the slow corner. Its twin to vss balances the nodes.
xla tri da cap_cmim w=6u l=6u $ 54 fF
xlb vss db cap_cmim w=6u l=6u

* fold the pair currents
* The fold nodes sit near vdd, so the carrier-side device keeps its Vds at the top
* of the fast corner's carrier, where its gate is at 1.1 V.
xfa da pl vdd vdd sg13_lv_pmos w=1u l=0.5u m=12 $ 64 uA: the pairs take 42 uA
xfb db pl vdd vdd sg13_lv_pmos w=1u l=0.5u m=12
xga oa pcg da vdd sg13_lv_pmos w=2u l=0.13u
xgb ob pcg db vdd sg13_lv_pmos w=2u l=0.13u
xna oa oa vss vss sg13_lv_nmos w=1u l=0.13u
xnb2 ob ob vss vss sg13_lv_nmos w=1u l=0.13u

* drive the mirror-image output branches
* Each branch pulls with one side and pushes with the other. The push is 1.5 times the
* pull, so both branches rest high enough to keep the detector's tail working.
xpa outa oa vss vss sg13_lv_nmos w=1.5u l=0.13u
xpb outb ob vss vss sg13_lv_nmos w=1.5u l=0.13u
xea ea oa vss vss sg13_lv_nmos w=1.5u l=0.13u
xeb eb ob vss vss sg13_lv_nmos w=1.5u l=0.13u
xma ea ea vdd vdd sg13_lv_pmos w=2u l=0.13u
xmb eb eb vdd vdd sg13_lv_pmos w=2u l=0.13u
xua outa eb vdd vdd sg13_lv_pmos w=3u l=0.13u
xub outb ea vdd vdd sg13_lv_pmos w=3u l=0.13u

* detect the crossing of the branches
xd1 q outa sd vss sg13_lv_nmos w=1.5u l=0.13u
xd2 qm outb sd vss sg13_lv_nmos w=1.5u l=0.13u
xdt sd nb vss vss sg13_lv_nmos w=4u l=1u m=6 $ 32 uA: q slews 6 V/ns
xdm qm qm vdd vdd sg13_lv_pmos w=1u l=0.13u
xdq q qm vdd vdd sg13_lv_pmos w=1u l=0.13u

* buffer to the ring
xi1n o1 q vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p o1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi3n pwm o2 vss vss sg13_lv_nmos w=2u l=0.13u
xi3p pwm o2 vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire estimates
cwpwm pwm vss 8f $ estimate: 40 um to the ring
cwnb nb vss 1f $ estimate
cwpl pl vss 1f $ estimate
cwpcg pcg vss 1f $ estimate
cwref ref vss 1f $ estimate
cws1 s1 vss 1f $ estimate
cws2 s2 vss 1f $ estimate
cws3 s3 vss 1f $ estimate
cws4 s4 vss 1f $ estimate
cwda da vss 1f $ estimate
cwdb db vss 1f $ estimate
cwoa oa vss 1f $ estimate
cwob ob vss 1f $ estimate
cwea ea vss 1f $ estimate
cweb eb vss 1f $ estimate
cwouta outa vss 1f $ estimate
cwoutb outb vss 1f $ estimate
cwsd sd vss 1f $ estimate
cwqm qm vss 1f $ estimate
cwq q vss 1f $ estimate
cwo1 o1 vss 1f $ estimate
cwo2 o2 vss 1f $ estimate
.ends pwm
