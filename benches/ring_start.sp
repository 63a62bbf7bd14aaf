Free-running ring at trim 0
.include $ROOT/analog/bias.sp
.include $ROOT/analog/ring_wires.sp

* supplies, the ring on its own
vdd vdd 0 {vdd}
vring vddr 0 {vdd}

* bias from the reference
vref vrefs 0 0.4
rref vrefs vref 100
xbias vdd 0 vref ibp ibn vcm bias

* trim 0, run high, gate low
vlow low 0 0
xbt0 trim0 low vdd 0 sg13g2_buf_2
xbt1 trim1 low vdd 0 sg13g2_buf_2
xbt2 trim2 low vdd 0 sg13g2_buf_2
xbt3 trim3 low vdd 0 sg13g2_buf_2
xbt4 trim4 low vdd 0 sg13g2_buf_2
xbt5 trim5 low vdd 0 sg13g2_buf_2
vrun runs 0 pulse(0 {vdd} 1n 50p 50p 1 2 1)
xbrun run runs vdd 0 sg13g2_buf_2
xbgate gate low vdd 0 sg13g2_buf_2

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

.option rshunt=1e12
.csparam supply={vdd}

.control
set num_threads=1
let half = supply/2
* Slow silicon at 85 C runs near 16 MHz at trim 0, so the fourth rising edge of ph0
* needs close to 300 ns.
tran 100p 300n
meas tran free_start when v(ph0)=$&half rise=2
meas tran free_end when v(ph0)=$&half rise=3
let freq_mhz = 1e-6/(free_end - free_start)
echo "freq_mhz = $&freq_mhz"
.endc

.end
