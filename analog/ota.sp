* Integrator OTA
.subckt ota vdd vss inp inn outp outn vcm ibp
* tie the sense line to the CMFB input (the loop bench opens it)
xcore vdd vss inp inn outp outn vcm ibp sense sense ota_core
.ends ota

* Two-stage OTA with the CMFB input brought out
.subckt ota_core vdd vss inp inn outp outn vcm ibp sense sensegate

* bias the tail from a low-overdrive line
xtailu tailref ibp vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ two units, 10 uA
xtailnd tailref tailref vss vss sg13_lv_nmos w=4.5u l=10u $ long L: small mirror error at 0.75 V Vds
xtailns tailbias tailref vss vss sg13_lv_nmos w=4.5u l=10u $ copy of the diode above
xtaild tailbias tailbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ W/L 10: Vds(sat) near 0.1 V

* feed the pair, 140 uA plus the CMFB share
xtail tail tailbias vdd vdd sg13_lv_pmos w=10u l=2u m=28 $ 28 x 5 uA, saturated with the 0.25 V left at slow_cold
xtailcm tail cmout vdd vdd sg13_lv_pmos w=4u l=1u $ copy of a CMFB load: 10 uA nominal, 0 to 20 uA

* amplify with a PMOS pair, bulk on the tail
xpairp drainp inp tail tail sg13_lv_pmos w=280u l=0.5u ng=28 $ 140 um2 against flicker, short L for the least noise per pF
xpairn drainn inn tail tail sg13_lv_pmos w=280u l=0.5u ng=28 $ matches the other side

* cascode the pair
xcascp firstp pcascode drainp drainp sg13_lv_pmos w=60u l=0.15u ng=6 $ Vsg near the pair's, small source capacitance
xcascn firstn pcascode drainn drainn sg13_lv_pmos w=60u l=0.15u ng=6 $ matches the other side

* set the pair cascode gate
* Ten microamperes into three R_in units give 0.16 V at every corner and leave the pair about 0.12 V of Vds.
xpcasu pcascode ibp vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ two units, 10 uA
xpcas1 pcascode pcascode1 vss rsil w=1u l=727.3u $ R_in unit
xpcas2 pcascode1 pcascode2 vss rsil w=1u l=727.3u $ R_in unit
xpcas3 pcascode2 vss vss rsil w=1u l=727.3u $ R_in unit

* copy the pair for the load line
* The replica runs at the tail's current density and Vds, so the loads follow the tail across corners and input common mode.
xrepu replica tailbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ two tail units, 10 uA
xrepp loadtop inp replica replica sg13_lv_pmos w=18.67u l=0.5u ng=2 $ 1/15 of a pair device
xrepn loadtop inn replica replica sg13_lv_pmos w=18.67u l=0.5u ng=2 $ 1/15 of a pair device

* mirror through a cascoded diode
xloadc loadtop ncascode diode vss sg13_lv_nmos w=5.33u l=0.3u ng=2 $ two fingers of a load cascode
xloadd diode loadtop vss vss sg13_lv_nmos w=6u l=5u ng=2 $ two fingers of a load

* load the first stage
xloadp loadp loadtop vss vss sg13_lv_nmos w=45u l=5u ng=15 $ 15 fingers, 75 uA, long L against flicker
xloadn loadn loadtop vss vss sg13_lv_nmos w=45u l=5u ng=15 $ matches the other side
xloadcp firstp ncascode loadp vss sg13_lv_nmos w=40u l=0.3u ng=15 $ weak inversion: low Vgs keeps the load saturated
xloadcn firstn ncascode loadn vss sg13_lv_nmos w=40u l=0.3u ng=15 $ matches the other side

* bias the load cascodes
xncasu ncascode ibp vdd vdd sg13_lv_pmos w=2u l=2u $ one unit, 5 uA
xncasd ncascode ncascode vss vss sg13_lv_nmos w=1.1u l=8u $ puts the loads at 0.28 V (tt) and 0.22 V (slow_cold)

* compensate into the load cascode sources
xccp outp loadp cap_cmim w=22.5u l=22.5u $ 0.76 pF: margin at fast_cold against unity gain at slow_hot
xccn outn loadn cap_cmim w=22.5u l=22.5u $ matches the other side

* drive the outputs
xoutp outp firstp vss vss sg13_lv_nmos w=14u l=0.5u ng=2 $ 155 uA with the comparator lift, gm 1.5 mS
xoutn outn firstn vss vss sg13_lv_nmos w=14u l=0.5u ng=2 $ matches the other side
xsrcp outp ibp vdd vdd sg13_lv_pmos w=2u l=2u m=25 $ 125 uA: sources the 70 uA RZ step with margin
xsrcn outn ibp vdd vdd sg13_lv_pmos w=2u l=2u m=25 $ matches the other side

* sense the output common mode
xsensep outp sense vss rsil w=0.5u l=36.4u b=39 $ 20 kohm: sense pole near 80 MHz, above the CMFB crossover
xsensen outn sense vss rsil w=0.5u l=36.4u b=39 $ matches the other side

* bias the CMFB amplifier
xcmu cmbias ibp vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ two units, 10 uA
xcmd cmbias cmbias vss vss sg13_lv_nmos w=10u l=1u $ wide: low Vds(sat) for the tail below
xcmtail cmtail cmbias vss vss sg13_lv_nmos w=10u l=1u m=2 $ 20 uA

* compare the sensed common mode with vcm
xcmp cmout sensegate cmtail vss sg13_lv_nmos w=10u l=0.5u $ weak inversion: works with vcm at 0.54 V
xcmn cmref vcm cmtail vss sg13_lv_nmos w=10u l=0.5u $ matches the sense side
xcmloadp cmout cmout vdd vdd sg13_lv_pmos w=4u l=1u $ diode: the CMFB path has one pole, far above its crossover
xcmloadn cmref cmref vdd vdd sg13_lv_pmos w=4u l=1u $ balances the sense side
.ends ota_core
