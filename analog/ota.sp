* Integrator OTA
.subckt ota vdd vss inp inn outp outn vcm ibp
* tie the sense line to the CMFB input (the loop bench opens it)
xcore vdd vss inp inn outp outn vcm ibp sense sense ota_core
.ends ota

* Two-stage OTA with the CMFB input brought out
.subckt ota_core vdd vss inp inn outp outn vcm ibp sense sensegate

* set a transconductance that follows 1/R of rsil
* This beta multiplier's PMOS run at the input pair's L and current density, so the
* pair's gm follows 1/R as theirs does, and the loop's unity gain follows 1/(R C).
xgma gmp gmp vdd vdd sg13_lv_pmos w=25u l=0.5u ng=2 $ 10 uA: the input pair's density
xgmb gmn gmp gmr gmr sg13_lv_pmos w=100u l=0.5u ng=8 $ four times wider, bulk on its source
xgmr vdd gmr vss rsil w=1u l=900u $ 6.25 kohm
xgmna gmp gmn vss vss sg13_lv_nmos w=4.5u l=10u $ long L: small mirror error across the two drains
xgmnb gmn gmn vss vss sg13_lv_nmos w=4.5u l=10u

* start the beta multiplier
xgms1 gmstart vss vdd vdd sg13_lv_pmos w=0.15u l=8u $ weak pull-up, about 1 uA
xgms2 gmstart gmn vss vss sg13_lv_nmos w=2u l=1u $ holds the pull-up low once gmn is up
xgms3 gmp gmstart vss vss sg13_lv_nmos w=1u l=1u $ small: kicks the loop, cannot hold it

* bias the tail from a low-overdrive line
xtailns tailbias gmn vss vss sg13_lv_nmos w=4.5u l=10u $ copy of the beta multiplier current
xtaild tailbias tailbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ W/L 10: Vds(sat) near 0.1 V

* feed the pair, 140 uA plus the CMFB share
xtail tail tailbias vdd vdd sg13_lv_pmos w=10u l=2u m=28 $ 28 x 5 uA, saturated with the 0.25 V left at slow_cold
xtailcm tail cmout vdd vdd sg13_lv_pmos w=4u l=1u $ copy of a CMFB load: 10 uA nominal, 0 to 20 uA

* amplify with a PMOS pair, bulk on the tail
* The pair's gate capacitance sets the pole that R_z adds to the feedback factor, so
* the pair holds 100 um2 rather than more.
xpairp drainp inp tail tail sg13_lv_pmos w=200u l=0.5u ng=20 $ 100 um2 against flicker, short L for the least noise per pF
xpairn drainn inn tail tail sg13_lv_pmos w=200u l=0.5u ng=20

* cascode the pair
xcascp firstp pcascode drainp drainp sg13_lv_pmos w=60u l=0.15u ng=6 $ Vsg near the pair's, small source capacitance
xcascn firstn pcascode drainn drainn sg13_lv_pmos w=60u l=0.15u ng=6

* set the pair cascode gate
* Ten microamperes into three R_in units give 0.15 V at every corner and leave the pair about 0.12 V of Vds.
xpcasu pcascode ibp vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ two units, 10 uA
xpcas1 pcascode pcascode1 vss rsil w=1u l=727.3u $ R_in unit
xpcas2 pcascode1 pcascode2 vss rsil w=1u l=727.3u
xpcas3 pcascode2 vss vss rsil w=1u l=727.3u

* copy the pair for the load line
* The replica runs at the tail's current density and Vds, so the loads follow the tail across corners and input common mode.
xrepu replica tailbias vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ two tail units, 10 uA
xrepp loadtop inp replica replica sg13_lv_pmos w=13.33u l=0.5u ng=2 $ 1/15 of a pair device
xrepn loadtop inn replica replica sg13_lv_pmos w=13.33u l=0.5u ng=2

* mirror through a cascoded diode
xloadc loadtop ncascode diode vss sg13_lv_nmos w=5.33u l=0.3u ng=2 $ two fingers of a load cascode
xloadd diode loadtop vss vss sg13_lv_nmos w=6u l=5u ng=2 $ two fingers of a load

* load the first stage
xloadp loadp loadtop vss vss sg13_lv_nmos w=45u l=5u ng=15 $ 15 fingers, 75 uA, long L against flicker
xloadn loadn loadtop vss vss sg13_lv_nmos w=45u l=5u ng=15
xloadcp firstp ncascode loadp vss sg13_lv_nmos w=40u l=0.3u ng=15 $ weak inversion: low Vgs keeps the load saturated
xloadcn firstn ncascode loadn vss sg13_lv_nmos w=40u l=0.3u ng=15

* bias the load cascodes
xncasu ncascode ibp vdd vdd sg13_lv_pmos w=2u l=2u $ one unit, 5 uA
xncasd ncascode ncascode vss vss sg13_lv_nmos w=1.1u l=8u $ puts the loads at 0.28 V (tt) and 0.22 V (slow_cold)

* compensate into the load cascode sources
xccp outp loadp cap_cmim w=22.5u l=22.5u $ 0.76 pF: cap_cmim, so the unity gain follows 1/(R C) with the pair's gm
xccn outn loadn cap_cmim w=22.5u l=22.5u

* drive the outputs
* Each output sinks its source and the comparator lift, about 110 uA through R_s.
xoutp outp firstp vss vss sg13_lv_nmos w=14u l=0.35u ng=2 $ 235 uA, short L keeps the first stage's node light
xoutn outn firstn vss vss sg13_lv_nmos w=14u l=0.35u ng=2
xsrcp outp ibp vdd vdd sg13_lv_pmos w=2u l=2u m=25 $ 125 uA: sources the 70 uA RZ step with margin
xsrcn outn ibp vdd vdd sg13_lv_pmos w=2u l=2u m=25

* sense the output common mode
xsensep outp sense vss rsil w=0.5u l=36.4u b=39 $ 20 kohm: sense pole near 80 MHz, above the CMFB crossover
xsensen outn sense vss rsil w=0.5u l=36.4u b=39

* bias the CMFB amplifier
xcmu cmbias ibp vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ two units, 10 uA
xcmd cmbias cmbias vss vss sg13_lv_nmos w=10u l=1u $ wide: low Vds(sat) for the tail below
xcmtail cmtail cmbias vss vss sg13_lv_nmos w=10u l=1u m=2 $ 20 uA

* compare the sensed common mode with vcm
xcmp cmout sensegate cmtail vss sg13_lv_nmos w=10u l=0.5u $ weak inversion: works with vcm at 0.54 V
xcmn cmref vcm cmtail vss sg13_lv_nmos w=10u l=0.5u
xcmloadp cmout cmout vdd vdd sg13_lv_pmos w=4u l=1u $ diode: the CMFB path has one pole, far above its crossover
xcmloadn cmref cmref vdd vdd sg13_lv_pmos w=4u l=1u

* wire loads, estimates
cwgmp gmp vss 1f
cwgmn gmn vss 1f
cwgmr gmr vss 1f
cwgmstart gmstart vss 1f
cwtailbias tailbias vss 1f
cwtail tail vss 1f
cwdrainp drainp vss 1f
cwdrainn drainn vss 1f
cwfirstp firstp vss 1f
cwfirstn firstn vss 1f
cwpcascode pcascode vss 1f
cwpcascode1 pcascode1 vss 1f
cwpcascode2 pcascode2 vss 1f
cwreplica replica vss 1f
cwloadtop loadtop vss 1f
cwdiode diode vss 1f
cwloadp loadp vss 1f
cwloadn loadn vss 1f
cwncascode ncascode vss 1f
cwsense sense vss 1f
cwcmbias cmbias vss 1f
cwcmtail cmtail vss 1f
cwcmout cmout vss 1f
cwcmref cmref vss 1f
.ends ota_core
