OTA integrator loop stability, DC gain, start-up and lag

* power both integrators
* The AC runs use the DC value. The start-up run sets it to zero so that the ramp starts cold.
vdd vdd 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})

* build the first integrator, for the gain, the differential loop and the lag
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
xint 0 res_p res_n inn inp load_p load_n cmp_p cmp_n integrator

* give each C_int a DC path
* 100 R_in across each C_int sets the operating point and leaves the loop open above 120 kHz.
* vleakp and vleakn measure its current for the lag.
rdcp inn leak_p 500k
rdcn inp leak_n 500k
vleakp leak_p load_p 0
vleakn leak_n load_n 0

* drive one RZ pulse of code 5 through the kit's clock buffer
* The bits put five units on one side. clkq stays low until the lag run sets its 5 ns pulse.
vclkq clkq_src 0 pwl(0 0 10n 0 10.05n 0 15n 0 15.05n 0)
xbclkq clkq clkq_src vdd 0 sg13g2_buf_4
cwclkq clkq 0 24f
vswap swap 0 0
vone one 0 {vdd}
xdac vdd 0 clkq swap one one one one one 0 0 dac_p dac_n cmp_n cmp_p ibn ibp dac
vdacp dac_p inn 0
vdacn dac_n inp 0

* amplify
xota vdd_ota 0 inp inn outp outn vcm ibp ota

* probe the differential loop between the outputs and their loads
vprobep outp load_p dc 0 ac 0
iprobep 0 outp dc 0 ac 0
vproben load_n outn dc 0 ac 0
iproben outn 0 dc 0 ac 0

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
xint2 0 res2_p res2_n inn2 inp2 outp2 outn2 cmp2_p cmp2_n integrator
rdcp2 inn2 outp2 500k
rdcn2 inp2 outn2 500k
vzero zero 0 0
xdac2 vdd 0 zero zero one zero one zero one zero one inn2 inp2 cmp2_n cmp2_p ibn2 ibp2 dac
xopen vdd 0 inp2 inn2 outp2 outn2 vcm2 ibp2 sense sensegate ota_core
xpwm2 vdd 0 cmp2_p cmp2_n tri vcm2 pwm2 ibp2 pwm

* probe the common-mode loop in the CMFB sense line
vprobec sense sensegate dc 0 ac 0
iprobec 0 sense dc 0 ac 0

.control
* find the operating point
op
let supply = v(vdd)
set supply_v = "$&supply"
let idd_ua = i(vsup)*1e6
let vocm_v = (v(outp) + v(outn))/2
let vicm_v = (v(inp) + v(inn))/2
let vcp_v = (v(cmp_p) + v(cmp_n))/2
echo "idd_ua = $&idd_ua"
echo "vocm_v = $&vocm_v"
echo "vicm_v = $&vicm_v"
echo "vcp_v = $&vcp_v"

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

* ramp the supply from zero
alter vdd dc = 0
save i(vsup)
tran 1n 1200n

* time the OTA supply current into 1 % of its final value
meas tran idd_final avg i(vsup) from=1100n to=1200n
let lo = 0.99*idd_final
let hi = 1.01*idd_final
meas tran t_lo when i(vsup)=lo cross=last
let t_hi = 0
meas tran t_hi when i(vsup)=hi cross=last
let startup = t_lo
if t_hi > t_lo
  let startup = t_hi
end
let startup_ns = (startup - 10n)*1e9
echo "startup_ns = $&startup_ns"

* hold the supply and fire one RZ pulse, 5 ns wide, from the operating point
alter vdd dc = $supply_v
alter @vdd[pwl] = [ 0 $supply_v 1e-6 $supply_v ]
alter @vclkq[pwl] = [ 0 0 10e-9 0 10.05e-9 $supply_v 15e-9 $supply_v 15.05e-9 0 ]
save i(vdacp) i(vdacn) i(vleakp) i(vleakn) v(cmp_p) v(cmp_n)
tran 0.05n 24n

* centroid of the integrator's input current against that of the slope at cp - cn
* The bench's DC path counts as input, because the modulator has no such path.
* An ideal integrator's slope is its input current, so the centroids differ by the lag.
let t_from = 8n
let t_to = 22n
let iin = i(vdacp) - i(vdacn) + i(vleakp) - i(vleakn)
let tiin = time*iin
meas tran q_in integ iin from=$&t_from to=$&t_to
meas tran tq_in integ tiin from=$&t_from to=$&t_to
let vc = v(cmp_p) - v(cmp_n)
meas tran vc_from find vc at=$&t_from
meas tran vc_to find vc at=$&t_to
meas tran vc_integ integ vc from=$&t_from to=$&t_to
let centre_in = tq_in/q_in
let centre_out = (t_to*vc_to - t_from*vc_from - vc_integ)/(vc_to - vc_from)
let lag_signed_ns = (centre_out - centre_in)*1e9
let lag_ns = abs(lag_signed_ns)
let step_mv = (vc_to - vc_from)*1e3
echo "lag_signed_ns = $&lag_signed_ns"
echo "lag_ns = $&lag_ns"
echo "pulse_step_mv = $&step_mv"
.endc
.end
