* PWM comparator
.subckt pwm vdd vss vp vn tri vcm pwm ibp

* local NMOS line
* one unit: 5.3 uA
xb0 nb ibp vdd vdd sg13_lv_pmos w=2u l=2u
* W/L 2: tails sit near 0.15 V at the slow cold corner
xnb nb nb vss vss sg13_lv_nmos w=2u l=1u

* level reference, vcm + 0.11 V, the same circuit as in the carrier
* one unit: 5.3 uA through the resistor
xrp ref ibp vdd vdd sg13_lv_pmos w=2u l=2u
* 18.8 kohm: 0.1 V at the unit current plus 10 mV from the followers
xrr ref x vss rsil w=0.5u l=1372u
* W/L 2 at 8 um: weak inversion, the pair's Vgs differ by under 10 mV
xrb x x a vss sg13_lv_nmos w=16u l=8u
* same as xrb: follower from vcm
xra vdd vcm a vss sg13_lv_nmos w=16u l=8u
* 2 units: one for each follower
xrs a nb vss vss sg13_lv_nmos w=2u l=1u m=2
* 150 fF: absorbs the input pair's kick on ref
xrc ref vss cap_cmim w=10u l=10u

* input pairs, vp against tri and ref against vn
* At a crossing both pairs sit at (vn - ref), half the differential input,
* so the degeneration only has to keep them linear over +-0.17 V.
* L 4x minimum: matching; longer costs delay
xm1 da vp s1 vss sg13_lv_nmos w=2u l=0.5u
* same as xm1
xm2 db tri s2 vss sg13_lv_nmos w=2u l=0.5u
* 2 units: 10.6 uA split tail
xt1 s1 nb vss vss sg13_lv_nmos w=2u l=1u m=2
* same as xt1
xt2 s2 nb vss vss sg13_lv_nmos w=2u l=1u m=2
* 10 kohm: linear range about 0.17 V at 10.6 uA
xrx s1 s2 vss rsil w=0.5u l=715u
* same as xm1
xm3 da ref s3 vss sg13_lv_nmos w=2u l=0.5u
* same as xm1
xm4 db vn s4 vss sg13_lv_nmos w=2u l=0.5u
* same as xt1
xt3 s3 nb vss vss sg13_lv_nmos w=2u l=1u m=2
* same as xt1
xt4 s4 nb vss vss sg13_lv_nmos w=2u l=1u m=2
* same as xrx
xry s3 s4 vss rsil w=0.5u l=715u

* diode loads
* minimum L: fast, low impedance
xla da da vdd vdd sg13_lv_pmos w=1u l=0.13u
* same as xla
xlb db db vdd vdd sg13_lv_pmos w=1u l=0.13u

* mirror-image output branches
* Each branch pushes with one side and pulls with the other, and the detector
* below switches where the branches cross, so both pwm edges take the same path.
* copy 1: a side to outa
xca1 outa da vdd vdd sg13_lv_pmos w=1u l=0.13u
* copy 1: a side to the NMOS mirror of branch b
xca2 ea da vdd vdd sg13_lv_pmos w=1u l=0.13u
* copy 1: b side to outb
xcb1 outb db vdd vdd sg13_lv_pmos w=1u l=0.13u
* copy 1: b side to the NMOS mirror of branch a
xcb2 eb db vdd vdd sg13_lv_pmos w=1u l=0.13u
* half the PMOS width: diode of the pull-down mirror
xea ea ea vss vss sg13_lv_nmos w=0.5u l=0.13u
* same as xea
xeb eb eb vss vss sg13_lv_nmos w=0.5u l=0.13u
* same as xea: pulls outa with the b-side current
xmra outa eb vss vss sg13_lv_nmos w=0.5u l=0.13u
* same as xea: pulls outb with the a-side current
xmrb outb ea vss vss sg13_lv_nmos w=0.5u l=0.13u

* crossing detector
* minimum L: fast pair
xd1 q outa sd vss sg13_lv_nmos w=1u l=0.13u
* same as xd1
xd2 qm outb sd vss sg13_lv_nmos w=1u l=0.13u
* 2 units: 10.6 uA tail
xdt sd nb vss vss sg13_lv_nmos w=2u l=1u m=2
* minimum L: fast mirror
xdm qm qm vdd vdd sg13_lv_pmos w=2u l=0.13u
* same as xdm
xdq q qm vdd vdd sg13_lv_pmos w=2u l=0.13u

* output inverters, fan-out near 2
* smallest: light load on q
xi1n o1 q vss vss sg13_lv_nmos w=0.5u l=0.13u
* PMOS twice the NMOS: balanced edges
xi1p o1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
* twice the first stage
xi2n o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u
* twice the first stage
xi2p o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* twice the second stage: drives the ring's gate input
xi3n pwm o2 vss vss sg13_lv_nmos w=2u l=0.13u
* twice the second stage
xi3p pwm o2 vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends pwm
