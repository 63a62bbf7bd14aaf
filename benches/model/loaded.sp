* Loaded DAC fit: the DC transfer of the integrator and DAC in a steady loop

vdd vdd 0 {vdd}
vref vref_src 0 dc 0.4
rref vref_src vref 100
xbias vdd 0 vref ibp ibn vcm bias

* drive -50 % of full scale from 0.7 V through 10 ohm per side, then +50 % from 200 ns
vinp src_p 0 pwl(0 0.65 200n 0.65 200.1n 0.75)
vinn src_n 0 pwl(0 0.75 200n 0.75 200.1n 0.65)
rsrcp src_p res_p 10
rsrcn src_n res_n 10
vsrcp res_p in_p 0
vsrcn res_n in_n 0
xint 0 in_p in_n inn inp load_p load_n cmp_p cmp_n integrator
xota vdd 0 inp inn load_p load_n vcm ibp ota
vtri tri 0 {vdd/2 + 0.21}
xpwm vdd 0 cmp_p cmp_n tri vcm pwm ibp pwm
.ic v(load_p)={vdd/2} v(load_n)={vdd/2}

* clock the window and swap through the kit's buffers
vclkq clkq_src 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
xbclkq clkq clkq_src vdd 0 sg13g2_buf_4
cwclkq clkq 0 24f $ estimate: matched 120 um route
vswap swap_src 0 pulse(0 {vdd} -0.05n 100p 100p 9.9n 20n)
xbswap swap swap_src vdd 0 sg13g2_buf_2
cwswap swap 0 20f $ estimate: 100 um route

* alternate codes 2 and 3, then 4 and 5
* Only one bit moves each clock: b2 until 200 ns, then b5, with b3 high from 200 ns.
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2_src 0 pwl(0 0 10.4n 0 10.5n {vdd} 20.4n {vdd} 20.5n 0 30.4n 0 30.5n {vdd} 40.4n {vdd}
+ 40.5n 0 50.4n 0 50.5n {vdd} 60.4n {vdd} 60.5n 0 70.4n 0 70.5n {vdd} 80.4n {vdd} 80.5n 0
+ 90.4n 0 90.5n {vdd} 100.4n {vdd} 100.5n 0 110.4n 0 110.5n {vdd} 120.4n {vdd} 120.5n 0
+ 130.4n 0 130.5n {vdd} 140.4n {vdd} 140.5n 0 150.4n 0 150.5n {vdd} 160.4n {vdd} 160.5n 0
+ 170.4n 0 170.5n {vdd} 180.4n {vdd} 180.5n 0 190.4n 0 190.5n {vdd})
vb3 b3_src 0 pwl(0 0 200.4n 0 200.5n {vdd})
vb4 b4 0 0
vb5 b5_src 0 pulse(0 {vdd} 210.4n 0.1n 0.1n 9.9n 20n)
vb6 b6 0 0
xbb2 b2 b2_src vdd 0 sg13g2_buf_2
xbb3 b3 b3_src vdd 0 sg13g2_buf_2
xbb5 b5 b5_src vdd 0 sg13g2_buf_2
cwb2 b2 0 20f $ estimate: 100 um route
cwb3 b3 0 20f $ estimate: 100 um route
cwb5 b5 0 20f $ estimate: 100 um route

* place the DAC on the virtual grounds
xdac vdd 0 clkq swap b0 b1 b2 b3 b4 b5 b6 dac_p dac_n cmp_n cmp_p ibn ibp dac
vdacp dac_p inn 0
vdacn dac_n inp 0

.control
save i(vdacp) i(vdacn) i(vsrcp) i(vsrcn) v(b2) v(b5)
tran 0.5n 360n
rusage all

* take the last 12 clocks of each level from 1 ns before a clock edge
let idac = i(vdacp) - i(vdacn)
let iin = i(vsrcp) - i(vsrcn)
meas tran q_dac_m50 integ idac from=79n to=199n
meas tran q_in_m50 integ iin from=79n to=199n
meas tran q_dac_p50 integ idac from=239n to=359n
meas tran q_in_p50 integ iin from=239n to=359n

* find the mean of 2 x code - 7 that balances each input
* The pattern's mean is -2 or +2, and the DAC's charge scales with it.
let dc_units_m50 = 2*q_in_m50/q_dac_m50
let dc_units_p50 = -2*q_in_p50/q_dac_p50
echo "dc_units_m50 = $&dc_units_m50"
echo "dc_units_p50 = $&dc_units_p50"
.endc
.end
