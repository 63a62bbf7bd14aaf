OTA integrator loop stability and DC gain

* power both integrators
vdd vdd 0 {vdd}

* build the first integrator, for the gain and the differential loop
* vsup carries the OTA supply current alone
vsup vdd vdd_ota 0
vref vref_src 0 dc 0.4
rref vref_src vref 100
xbias vdd 0 vref ibp ibn vcm bias

* drive 0.7 V common mode through 10 ohm per side
vinp src_p 0 dc 0.7 ac 0
vinn src_n 0 dc 0.7 ac 0
rsrcp src_p res_p 10
rsrcn src_n res_n 10
xrinp res_p inn 0 rsil w=1u l=727.3u
xrinn res_n inp 0 rsil w=1u l=727.3u

* integrate on C_int
* 100 R_in across each C_int sets the operating point and leaves the loop open above 120 kHz.
xcintp inn load_p cap_cmim w=41.6u l=41.6u
xcintn inp load_n cap_cmim w=41.6u l=41.6u
rdcp inn load_p 500k
rdcn inp load_n 500k

* hold the DAC in its split state, NRZ bits alternating
vclkq clkq 0 0
vswap swap 0 0
vbit bit 0 {vdd}
xdac vdd 0 clkq swap bit 0 bit 0 bit 0 bit inn inp cmp_n cmp_p ibn ibp dac

* amplify
xota vdd_ota 0 inp inn outp outn vcm ibp ota

* probe the differential loop between the outputs and their loads
vprobep outp load_p dc 0 ac 0
iprobep 0 outp dc 0 ac 0
vproben load_n outn dc 0 ac 0
iproben outn 0 dc 0 ac 0

* connect R_s to the comparator side
xrsp load_n cmp_p 0 rsil w=1u l=727.3u
xrsn load_p cmp_n 0 rsil w=1u l=727.3u

* load with the comparator, its carrier input held 0.1 V above the carrier's mean
vtri tri 0 {vdd/2 + 0.21}
xpwm vdd 0 cmp_p cmp_n tri vcm pwm ibp pwm

* build the second integrator, its OTA opened at the CMFB input
vref2 vref2_src 0 dc 0.4
rref2 vref2_src vref2 100
xbias2 vdd 0 vref2 ibp2 ibn2 vcm2 bias
vinp2 src2_p 0 dc 0.7
vinn2 src2_n 0 dc 0.7
rsrcp2 src2_p res2_p 10
rsrcn2 src2_n res2_n 10
xrinp2 res2_p inn2 0 rsil w=1u l=727.3u
xrinn2 res2_n inp2 0 rsil w=1u l=727.3u
xcintp2 inn2 outp2 cap_cmim w=41.6u l=41.6u
xcintn2 inp2 outn2 cap_cmim w=41.6u l=41.6u
rdcp2 inn2 outp2 500k
rdcn2 inp2 outn2 500k
xdac2 vdd 0 clkq swap bit 0 bit 0 bit 0 bit inn2 inp2 cmp2_n cmp2_p ibn2 ibp2 dac
xopen vdd 0 inp2 inn2 outp2 outn2 vcm2 ibp2 sense sensegate ota_core
xrsp2 outn2 cmp2_p 0 rsil w=1u l=727.3u
xrsn2 outp2 cmp2_n 0 rsil w=1u l=727.3u
xpwm2 vdd 0 cmp2_p cmp2_n tri vcm2 pwm2 ibp2 pwm

* probe the common-mode loop in the CMFB sense line
vprobec sense sensegate dc 0 ac 0
iprobec 0 sense dc 0 ac 0

.control
* find the operating point
op
let idd_ua = i(vsup)*1e6
let vocm_v = (v(outp) + v(outn))/2
let vicm_v = (v(inp) + v(inn))/2
echo "idd_ua = $&idd_ua"
echo "vocm_v = $&vocm_v"
echo "vicm_v = $&vicm_v"

* measure the DC gain at the OTA pins, loop closed through 100 R_in
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 3 10 30
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
alter vinp acmag = 0
alter vinn acmag = 0

* inject voltage, then current, at the outputs (Tian's method)
alter vprobep acmag = 1
alter vproben acmag = 1
ac dec 40 1e5 1e10
let dv = v(outp)
let di = i(vprobep)
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 40 1e5 1e10
let dv = v(outp)
let di = i(vprobep)
alter iprobep acmag = 0
alter iproben acmag = 0
let dq = 2*(ac2.di*dv - ac2.dv*di) + ac2.dv + di
let dloop = -1/(1 - 1/dq)
let dloop_db = db(dloop)
let dloop_ph = 180*cph(dloop)/pi
let dloop_ph = dloop_ph - 360*floor((dloop_ph[0] + 180)/360)
meas ac dm_ugf when dloop_db=0 fall=1
meas ac dm_phase find dloop_ph when dloop_db=0 fall=1
let pm_deg = 180 + dm_phase
let ugf_mhz = dm_ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* estimate the integrator's lag behind an ideal integrator, one loop time constant
let lag_ns = 1e3/(2*pi*ugf_mhz)
echo "lag_ns = $&lag_ns"

* inject the same way in the sense line
alter vprobec acmag = 1
ac dec 40 1e3 1e10
let cv = v(sense)
let ci = i(vprobec)
alter vprobec acmag = 0
alter iprobec acmag = 1
ac dec 40 1e3 1e10
let cv = v(sense)
let ci = i(vprobec)
alter iprobec acmag = 0
let cq = 2*(ac4.ci*cv - ac4.cv*ci) + ac4.cv + ci
let cloop = -1/(1 - 1/cq)
let cloop_db = db(cloop)
let cloop_ph = 180*cph(cloop)/pi
let cloop_ph = cloop_ph - 360*floor((cloop_ph[0] + 180)/360)
meas ac cm_ugf when cloop_db=0 fall=1
meas ac cm_phase find cloop_ph when cloop_db=0 fall=1
let cm_pm_deg = 180 + cm_phase
let cm_ugf_mhz = cm_ugf/1e6
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
