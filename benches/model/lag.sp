* Integrator and DAC fit: charge per code, input gain, lag and NRZ step

vdd vdd 0 {vdd}
vref vref_src 0 dc 0.4
rref vref_src vref 100
xbias vdd 0 vref ibp ibn vcm bias

* drive 0.7 V common mode through 10 ohm per side, then one 20 mV differential pulse
vinp src_p 0 dc 0.7 pwl(0 0.7 22n 0.7 22.05n 0.71 32n 0.71 32.05n 0.7)
vinn src_n 0 dc 0.7 pwl(0 0.7 22n 0.7 22.05n 0.69 32n 0.69 32.05n 0.7)
rsrcp src_p res_p 10
rsrcn src_n res_n 10
vsrcp res_p in_p 0
vsrcn res_n in_n 0
xint 0 in_p in_n inn inp load_p load_n cmp_p cmp_n integrator

* give each C_int a DC path of 100 R_in, measured
rdcp inn leak_p 500k
rdcn inp leak_n 500k
vleakp leak_p load_p 0
vleakn leak_n load_n 0

* drive one RZ pulse of code 5 through the kit's clock buffer
vclkq clkq_src 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
xbclkq clkq clkq_src vdd 0 sg13g2_buf_4
cwclkq clkq 0 24f $ estimate: matched 120 um route
vswap swap 0 0
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
vb5 b5 0 0
vb6 b6 0 0
xdac vdd 0 clkq swap b0 b1 b2 b3 b4 b5 b6 dac_p dac_n cmp_n cmp_p ibn ibp dac
vdacp dac_p inn 0
vdacn dac_n inp 0

* amplify, and load with the comparator
xota vdd 0 inp inn load_p load_n vcm ibp ota
vtri tri 0 {vdd/2 + 0.21}
xpwm vdd 0 cmp_p cmp_n tri vcm pwm ibp pwm

* copy one input resistor with its 10 ohm source, for the input's charge per volt
vrin rin_src 0 0.1
rrin rin_src rin_top 10
xrin rin_top 0 0 rsil w=1u l=727.3u

.csparam supply={vdd}

.control
* step of the NRZ units from five bits high to two
op
let vc_five = v(cmp_p) - v(cmp_n)
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
op
let vc_two = v(cmp_p) - v(cmp_n)
let nrz_unit_v = (op1.vc_five - vc_two)/6
echo "nrz_unit_v = $&nrz_unit_v"
alter vb2 dc = $&supply
alter vb3 dc = $&supply
alter vb4 dc = $&supply

* RZ pulse, then the input pulse
save i(vdacp) i(vdacn) i(vleakp) i(vleakn) i(vsrcp) i(vsrcn) v(cmp_p) v(cmp_n) v(clkq) i(vrin)
tran 0.05n 40n
rusage all

* charge into the integrator: the DAC's, the DC path's and all of it
let idac = i(vdacp) - i(vdacn)
let ileak = i(vleakp) - i(vleakn)
let itotal = idac + i(vsrcp) - i(vsrcn) - ileak
let vc = v(cmp_p) - v(cmp_n)
let tidac = time*idac
let titotal = time*itotal
meas tran q_dac integ idac from=8n to=21n
meas tran tq_dac integ tidac from=8n to=21n
meas tran q_pulse integ itotal from=8n to=21n
meas tran tq_pulse integ titotal from=8n to=21n
meas tran q_leak_a integ ileak from=8n to=21n
meas tran q_leak_b integ ileak from=21n to=38n
meas tran vc_a find vc at=8n
meas tran vc_b find vc at=21n
meas tran vc_c find vc at=38n
meas tran vc_integ integ vc from=8n to=21n

* response at the comparator per unit of the DAC and per volt-ns of input
* The DC path's charge is put back, because the modulator has no such path.
let per_charge = (vc_b - vc_a)/q_pulse
let unit_step_v = (vc_b - vc_a + per_charge*q_leak_a)/3
let input_slope = (vc_c - vc_b + per_charge*q_leak_b)/(0.02*10.05)
echo "unit_step_v = $&unit_step_v"
echo "input_slope = $&input_slope"

* the same per unit of DAC charge alone, and the input resistance
* In a steady loop the virtual grounds return to their start every clock, so the charge
* that a single pulse loses through R_in while they move comes back, and the DC
* transfer follows the DAC's charge against the input's.
let charge_step_v = per_charge*q_dac/3
let input_ohm = -0.1/i(vrin)[0]
echo "charge_step_v = $&charge_step_v"
echo "input_ohm = $&input_ohm"
echo "dac_charge = $&q_dac"

* lag of the slope's centroid behind the input charge's, and the DAC behind clkq
let centre_in = tq_pulse/q_pulse
let centre_out = (21n*vc_b - 8n*vc_a - vc_integ)/(vc_b - vc_a)
let lag_ns = (centre_out - centre_in)*1e9
echo "lag_ns = $&lag_ns"
let half = supply/2
meas tran clkq_rise when v(clkq)=$&half rise=1
meas tran clkq_fall when v(clkq)=$&half fall=1
let dac_delay_ns = (tq_dac/q_dac - (clkq_rise + clkq_fall)/2)*1e9
echo "dac_delay_ns = $&dac_delay_ns"
.endc
.end
