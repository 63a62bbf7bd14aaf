* Bias V-to-I converter
.subckt bias vdd vss vref ibp ibn vcm
* sense tied to the resistor top; the loop bench opens it here
xcore vdd vss vref ibp ibn vcm x x bias_core
.ends bias

* Loop of the V-to-I converter
.subckt bias_core vdd vss vref ibp ibn vcm x sense

* R_b = 4 R_in + 40 ohm, same rsil geometry as R_in
* 4 x 5 kohm: unit of R_in (w=1u l=727.3u)
xrb1 x rb1 vss rsil w=1u l=727.3u
xrb2 rb1 rb2 vss rsil w=1u l=727.3u
xrb3 rb2 rb3 vss rsil w=1u l=727.3u
xrb4 rb3 rb4 vss rsil w=1u l=727.3u
* 40 ohm: four times the 10 ohm source
xrb5 rb4 vss vss rsil w=1u l=4.51u

* master source, 4 units: I_b = 20 uA into R_b
* long L: matched to the NMOS-line feeders within 0.3 %
xmp1 x ibp vdd vdd sg13_lv_pmos w=8u l=8u
xmp2 x ibp vdd vdd sg13_lv_pmos w=8u l=8u
xmp3 x ibp vdd vdd sg13_lv_pmos w=8u l=8u
xmp4 x ibp vdd vdd sg13_lv_pmos w=8u l=8u

* error amplifier, NMOS pair in weak inversion
* wide short pair: low Vgs at a 0.4 V input, low offset
xm1 ibp vref tail vss sg13_lv_nmos w=20u l=1u ng=4
xm2 mir sense tail vss sg13_lv_nmos w=20u l=1u ng=4
* W/L 2 at 10 uA: the current density of the master, no systematic offset
xm3 ibp mir vdd vdd sg13_lv_pmos w=4u l=2u
xm4 mir mir vdd vdd sg13_lv_pmos w=4u l=2u

* tail, 20 uA from four units: slews the 10 pF PMOS line
xmt1 tb ibp vdd vdd sg13_lv_pmos w=2u l=2u m=4
* W/L 40: Vds(sat) near 0.1 V, local line for headroom
xmt2 tb tb vss vss sg13_lv_nmos w=20u l=0.5u
xmt3 tail tb vss vss sg13_lv_nmos w=20u l=0.5u

* dominant pole on the PMOS line, 1 pF
xcc vdd ibp cap_cmim w=25u l=25u

* NMOS line: 4 long units into two composite diodes
xmn1 ibn ibp vdd vdd sg13_lv_pmos w=8u l=8u
xmn2 ibn ibp vdd vdd sg13_lv_pmos w=8u l=8u
xmn3 ibn ibp vdd vdd sg13_lv_pmos w=8u l=8u
xmn4 ibn ibp vdd vdd sg13_lv_pmos w=8u l=8u
* unit sinks; the wide top device holds their Vds near 0.3 V like a DAC sink
xmd1 nd1 ibn vss vss sg13_lv_nmos w=4.5u l=10u
xmc1 ibn ibn nd1 vss sg13_lv_nmos w=30u l=1u
xmd2 nd2 ibn vss vss sg13_lv_nmos w=4.5u l=10u
xmc2 ibn ibn nd2 vss sg13_lv_nmos w=30u l=1u

* start-up: pull the PMOS line down until ibn rises
* weak long pull-up, about 1 uA once running
xms1 start vss vdd vdd sg13_lv_pmos w=0.15u l=8u
* strong against the pull-up once ibn is up
xms2 start ibn vss vss sg13_lv_nmos w=2u l=1u
* small: kicks the loop, cannot hold it against the amplifier
xms3 ibp start vss vss sg13_lv_nmos w=1u l=1u

* mid-supply divider, 2 x 40 kohm (15 uA at 1.2 V)
xrc1 vdd vcm vss rsil w=0.5u l=2920u
xrc2 vcm vss vss rsil w=0.5u l=2920u
* decoupling split to both rails: vcm follows vdd/2
xcm1 vdd vcm cap_cmim w=20u l=20u
xcm2 vcm vss cap_cmim w=20u l=20u

* wire estimates, 1 fF a net
cwx x vss 1f
cwrb1 rb1 vss 1f
cwrb2 rb2 vss 1f
cwrb3 rb3 vss 1f
cwrb4 rb4 vss 1f
cwmir mir vss 1f
cwtail tail vss 1f
cwtb tb vss 1f
cwnd1 nd1 vss 1f
cwnd2 nd2 vss 1f
cwstart start vss 1f

* wire estimates, bias lines to every block
cwibp ibp vss 60f
cwibn ibn vss 60f
cwvcm vcm vss 40f
.ends bias_core
