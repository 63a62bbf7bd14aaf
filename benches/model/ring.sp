* Ring fit: rate at trim 0, then phase against duty near the calibrated rate

.include $ROOT/analog/ring_wires.sp

* trim, free run and bursts of five clocks at each duty
.param code=0 clocks=5 warmup=2 tfree=400n
.param burst={clocks*10n}
.csparam clocks={clocks} warmup={warmup} burst={burst} supply={vdd}

* supplies, the ring on its own for its current
vdd vdd 0 {vdd}
vring vddr 0 {vdd}

* bias from the reference
vref vrefs 0 0.4
rref vrefs vref 100
xbias vdd 0 vref ibp ibn vcm bias

* trim bits
vt0 ts0 0 {vdd*(code%2)}
vt1 ts1 0 {vdd*(floor(code/2)%2)}
vt2 ts2 0 {vdd*(floor(code/4)%2)}
vt3 ts3 0 {vdd*(floor(code/8)%2)}
vt4 ts4 0 {vdd*(floor(code/16)%2)}
vt5 ts5 0 {vdd*(floor(code/32)%2)}
xbt0 trim0 ts0 vdd 0 sg13g2_buf_2
xbt1 trim1 ts1 vdd 0 sg13g2_buf_2
xbt2 trim2 ts2 vdd 0 sg13g2_buf_2
xbt3 trim3 ts3 vdd 0 sg13g2_buf_2
xbt4 trim4 ts4 vdd 0 sg13g2_buf_2
xbt5 trim5 ts5 vdd 0 sg13g2_buf_2

* run high until the bursts start
vrun runs 0 pulse(0 {vdd} 1n 50p 50p {tfree-1n-50p} 1 1)
xbrun run runs vdd 0 sg13g2_buf_2

* gate, one burst per duty, pulses centred on 5 ns of each clock
vg1 g1 0 pulse(0 {vdd} {tfree+0*burst+5n-0.5n-25p} 50p 50p {1n-50p} 10n {clocks})
vg3 g3 g1 pulse(0 {vdd} {tfree+1*burst+5n-1.5n-25p} 50p 50p {3n-50p} 10n {clocks})
vg5 g5 g3 pulse(0 {vdd} {tfree+2*burst+5n-2.5n-25p} 50p 50p {5n-50p} 10n {clocks})
vg7 g7 g5 pulse(0 {vdd} {tfree+3*burst+5n-3.5n-25p} 50p 50p {7n-50p} 10n {clocks})
vg9 g9 g7 pulse(0 {vdd} {tfree+4*burst+5n-4.5n-25p} 50p 50p {9n-50p} 10n {clocks})
xbgate gate g9 vdd 0 sg13g2_buf_2

xring vddr 0 gate run trim0 trim1 trim2 trim3 trim4 trim5 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring
xringw 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring_wires

* flip-flop inputs of the logic
xl0 q0 ph0 vdd 0 sg13g2_buf_1
xl1 q1 ph1 vdd 0 sg13g2_buf_1
xl2 q2 ph2 vdd 0 sg13g2_buf_1
xl3 q3 ph3 vdd 0 sg13g2_buf_1
xl4 q4 ph4 vdd 0 sg13g2_buf_1
xl5 q5 ph5 vdd 0 sg13g2_buf_1
xl6 q6 ph6 vdd 0 sg13g2_buf_1

* Stopped ring nodes have no DC path; 1 pA at 1 V moves none within a clock.
.option rshunt=1e12

.control
let half = supply/2

* free-running rate at trim 0
save v(ph0)
tran 100p 320n
rusage all
meas tran free_start when v(ph0)=$&half rise=2
meas tran free_end when v(ph0)=$&half rise=3
let f0_mhz = 1e-6/(free_end - free_start)
echo "f0_mhz = $&f0_mhz"

* trim that brings the ring nearest 44.6 MHz, with the logic's exponent
let target = ceil(20*(44.6/f0_mhz)^(1/0.852) - 20)
if target < 0
  let target = 0
end
if target > 63
  let target = 63
end
echo "fit_trim = $&target"
alterparam code = $&target
alterparam tfree = 150n
reset

* free run, then the bursts, then the stopped ring
let tstop = 150n + 5*burst + 20n
save all
tran 100p $&tstop
rusage all
let tfree = 150n
let tstop = tfree + 5*burst + 20n
meas tran free_start when v(ph0)=$&half rise=2
meas tran free_end when v(ph0)=$&half rise=3
let fit_mhz = 1e-6/(free_end - free_start)
echo "fit_mhz = $&fit_mhz"
meas tran ring_current avg i(vring) from=free_start to=free_end
let tquiet = tstop - 10n
meas tran quiet_current avg i(vring) from=tquiet to=tstop
let run_ua = -1e6*ring_current
let stopped_ua = -1e6*quiet_current
echo "run_ua = $&run_ua"
echo "stopped_ua = $&stopped_ua"

* records for the phase script, pulse centre to pulse centre
echo "supply $&supply" > ring_windows.txt
echo "free $&free_start $&tfree" >> ring_windows.txt
let k = 1
while k <= 5
  let start = tfree + (k - 1)*burst + warmup*10n + 5n
  let stop = tfree + k*burst - 5n
  let duty = (2*k - 1)/10
  let count = clocks - warmup - 1
  echo "duty $&duty $&start $&stop $&count" >> ring_windows.txt
  let k = k + 1
end
wrdata ring_wave.txt v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
.endc
.end
