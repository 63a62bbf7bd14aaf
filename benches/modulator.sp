Modulator DC transfer at three input levels
.include $ROOT/analog/lazuli_gate.sp
.csparam supply={vdd}

* Relax reltol for this long run only: it runs in about 60 % of the time, and the
* codes it measures are counts. A stopped ring leaves its stage nodes with no DC
* path, so a 1 Tohm shunt on every node keeps the matrix well conditioned.
.option reltol=1e-3 rshunt=1e12

* supply ramp over 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vref vref_source 0 0.4
rref vref_source vref 100

* inputs: 0.70 V common mode through 10 ohm per side, -50 %, 0, +50 % of full scale
vinp vinp_source 0 pwl(0 0.7 400n 0.7 401n 0.65 1200n 0.65 1201n 0.7 2000n 0.7 2001n 0.75 2800n 0.75)
vinn vinn_source 0 pwl(0 0.7 400n 0.7 401n 0.75 1200n 0.75 1201n 0.7 2000n 0.7 2001n 0.65 2800n 0.65)
rinp vinp_source vinp 10
rinn vinn_source vinn 10

* clk2x at 200 MHz with 50 ps edges
vclk clk2x_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk2x_source clk2x 50

* reset released at 0.4 us, half a clk2x period after a clk edge
vrst rst_source 0 pwl(0 0 402.5n 0 402.55n {vdd})
rrst rst_source rst_n 50

xdut vdd 0 vinp vinn vref clk2x rst_n code0 code1 code2 ready lazuli_gate

.control
save i(vdd) v(xdut.outp) v(xdut.outn) v(xdut.tri) v(xdut.pwm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6)
+ v(xdut.xloop.xdac.xa0.selp) v(xdut.xloop.xdac.xb0.selp)
tran 0.5n 2800n

* supply power over the measured windows
meas tran i1 avg i(vdd) from=560n to=1200n
meas tran i2 avg i(vdd) from=1360n to=2000n
meas tran i3 avg i(vdd) from=2160n to=2800n
let power_mw = -(i1 + i2 + i3)/3*supply*1e3
echo "power_mw = $&power_mw"

* ring rate while the gate is open, from the fed-back codes and the duty
let bits = (v(xdut.d0) + v(xdut.d1) + v(xdut.d2) + v(xdut.d3) + v(xdut.d4) + v(xdut.d5) + v(xdut.d6))/supply
meas tran bits_mean avg bits from=560n to=2800n
meas tran pwm_mean avg v(xdut.pwm) from=560n to=2800n
let duty = pwm_mean/supply
let ring_mhz = bits_mean/(14*duty*10n)/1e6
echo "duty_mean = $&duty"
echo "ring_mhz = $&ring_mhz"

* RZ window centre against the carrier minimum, last eight clocks
let window = abs(v(xdut.xloop.xdac.xa0.selp) - v(xdut.xloop.xdac.xb0.selp))
let half = supply/2
let offset_sum = 0
let cycle = 0
while cycle < 8
  let t0 = 2720n + cycle*10n
  let t1 = t0 + 10n
  meas tran t_open when window=half fall=1 from=$&t0 to=$&t1
  meas tran t_close when window=half rise=1 from=$&t_open to=$&t1
  meas tran t_min min_at v(xdut.tri) from=$&t0 to=$&t1
  let offset_sum = offset_sum + t_min - (t_open + t_close)/2
  let cycle = cycle + 1
end
let window_offset_ns = offset_sum/8*1e9
echo "window_offset_ns = $&window_offset_ns"

* records for the code means
echo "period 10e-9" > levels.txt
echo "threshold $&half" >> levels.txt
echo "level -0.1 560e-9 1200e-9" >> levels.txt
echo "level 0 1360e-9 2000e-9" >> levels.txt
echo "level 0.1 2160e-9 2800e-9" >> levels.txt
let vint = v(xdut.outp) - v(xdut.outn)
linearize v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) vint
wrdata codes.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) vint
.endc
.end
