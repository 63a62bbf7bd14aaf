Gated ring phase against PWM duty

* trim near the calibrated rate at tt, and timing
.param code=20 clocks=10 warmup=2 tfree=90n
.param burst={clocks*10n}
.csparam clocks={clocks} warmup={warmup} tfree={tfree} burst={burst} supply={vdd}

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
vg2 g2 g1 pulse(0 {vdd} {tfree+1*burst+5n-1.0n-25p} 50p 50p {2n-50p} 10n {clocks})
vg3 g3 g2 pulse(0 {vdd} {tfree+2*burst+5n-1.5n-25p} 50p 50p {3n-50p} 10n {clocks})
vg4 g4 g3 pulse(0 {vdd} {tfree+3*burst+5n-2.0n-25p} 50p 50p {4n-50p} 10n {clocks})
vg5 g5 g4 pulse(0 {vdd} {tfree+4*burst+5n-2.5n-25p} 50p 50p {5n-50p} 10n {clocks})
vg6 g6 g5 pulse(0 {vdd} {tfree+5*burst+5n-3.0n-25p} 50p 50p {6n-50p} 10n {clocks})
vg7 g7 g6 pulse(0 {vdd} {tfree+6*burst+5n-3.5n-25p} 50p 50p {7n-50p} 10n {clocks})
vg8 g8 g7 pulse(0 {vdd} {tfree+7*burst+5n-4.0n-25p} 50p 50p {8n-50p} 10n {clocks})
vg9 g9 g8 pulse(0 {vdd} {tfree+8*burst+5n-4.5n-25p} 50p 50p {9n-50p} 10n {clocks})
xbgate gate g9 vdd 0 sg13g2_buf_2

xring vddr 0 gate run trim0 trim1 trim2 trim3 trim4 trim5 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring

* flip-flop inputs of the logic
xl0 q0 ph0 vdd 0 sg13g2_buf_1
xl1 q1 ph1 vdd 0 sg13g2_buf_1
xl2 q2 ph2 vdd 0 sg13g2_buf_1
xl3 q3 ph3 vdd 0 sg13g2_buf_1
xl4 q4 ph4 vdd 0 sg13g2_buf_1
xl5 q5 ph5 vdd 0 sg13g2_buf_1
xl6 q6 ph6 vdd 0 sg13g2_buf_1

* Stopped ring nodes have no DC path. The shunt gives the operating point one;
* 1 pA at 1 V does not move a stopped node measurably within a clock.
.option rshunt=1e12

.control
set num_threads=1
let half = supply/2
let tstop = tfree + 9*burst + 1n
tran 100p $&tstop

* free-running period at that trim
meas tran free_start when v(ph0)=$&half rise=2
meas tran free_end when v(ph0)=$&half rise=3
let freq_mhz = 1e-6/(free_end - free_start)
echo "freq_mhz = $&freq_mhz"
meas tran ring_current avg i(vring) from=free_start to=free_end
let idd_ua = -1e6*ring_current
echo "idd_ua = $&idd_ua"

* Write the records for the phase script. Each record runs from pulse centre to
* pulse centre, because a stopped ring sits slightly off its running cycle and
* its phase reads less exactly there.
echo "supply $&supply" > ring_windows.txt
echo "free $&free_start $&tfree" >> ring_windows.txt
let k = 1
while k <= 9
  let start = tfree + (k - 1)*burst + warmup*10n + 5n
  let stop = tfree + k*burst - 5n
  let duty = k/10
  let count = clocks - warmup - 1
  echo "duty $&duty $&start $&stop $&count" >> ring_windows.txt
  let k = k + 1
end
wrdata ring_wave.txt v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)

* free-running frequency at both ends of the trim
* Slow silicon at 85 C runs near 16 MHz at trim 0, so the third rising edge of ph0
* needs close to 300 ns. Hold run high for all of it by moving the bursts out of the
* run, because an edge after the 90 ns free-running window would be timed across them.
alterparam tfree = 400n
foreach trim 0 63
  alterparam code = $trim
  reset
  tran 100p 300n
  let free_start = 0
  let free_end = 0
  meas tran free_start when v(ph0)=$&half rise=2
  meas tran free_end when v(ph0)=$&half rise=3
  if free_end > free_start
    let freq_mhz = 1e-6/(free_end - free_start)
    echo "freq_mhz_trim$trim = $&freq_mhz"
  else
    echo "ring: no free-running period at trim $trim"
  end
end
.endc

.end
