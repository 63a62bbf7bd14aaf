Modulator DC transfer at three input levels
.include $ROOT/analog/lazuli_gate.sp
.include $ROOT/analog/ring_wires.sp
.csparam supply={vdd}

* Relax reltol for this long run only: it runs in about 60 % of the time, and the
* codes it measures are counts. A stopped ring leaves its stage nodes with no DC
* path, so a 1 Tohm shunt on every node keeps the matrix well conditioned.
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present. Here they
* are only the bridges and the co-simulated logic, whose outputs are ramps, so
* xtrtol restores the usual truncation tolerance.
.option reltol=1e-3 rshunt=1e12 xtrtol=7

* supply ramp over 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vref vref_source 0 0.4
rref vref_source vref 100

* inputs: 0.70 V common mode through 10 ohm per side, zero through the calibration,
* then -50 %, 0 and +50 % of full scale for 80 clocks each
vinp vinp_source 0 pwl(0 0.7 900n 0.7 901n 0.65 1700n 0.65 1701n 0.7 2500n 0.7 2501n 0.75 3300n 0.75)
vinn vinn_source 0 pwl(0 0.7 900n 0.7 901n 0.75 1700n 0.75 1701n 0.7 2500n 0.7 2501n 0.65 3300n 0.65)
rinp vinp_source vinp 10
rinn vinn_source vinn 10

* clk2x at 200 MHz with 50 ps edges
vclk clk2x_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clk2x_source clk2x 50

* reset released half a clk2x period before 0.4 us, so that clk first rises at 0.4 us and
* every later clk edge falls on a multiple of 10 ns; the ring
* calibration then takes at most 48 clocks
vrst rst_source 0 pwl(0 0 397.5n 0 397.55n {vdd})
rrst rst_source rst_n 50

xdut vdd 0 vinp vinn vref clk2x rst_n code0 code1 code2 ready lazuli_gate

.control
save i(vdd) v(xdut.outp) v(xdut.outn) v(xdut.tri) v(xdut.pwm)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6)
+ v(xdut.xloop.xdac.qt) v(xdut.xloop.xdac.qb) v(xdut.xa) v(xdut.xb)
+ v(xdut.run) v(ready) v(xdut.ph0) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2)
+ v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)

* time the run on the wall clock
shell 'date +%s.%N > run_start.txt'
tran 0.5n 3300n
shell 'date +%s.%N > run_stop.txt'
rusage all

* supply power over the measured windows
meas tran i1 avg i(vdd) from=1060n to=1700n
meas tran i2 avg i(vdd) from=1860n to=2500n
meas tran i3 avg i(vdd) from=2660n to=3300n
let power_mw = -(i1 + i2 + i3)/3*supply*1e3
echo "power_mw = $&power_mw"

* ring rate while the gate is open, from the fed-back codes and the duty
let bits = (v(xdut.d0) + v(xdut.d1) + v(xdut.d2) + v(xdut.d3) + v(xdut.d4) + v(xdut.d5) + v(xdut.d6))/supply
meas tran bits_mean avg bits from=1060n to=3300n
meas tran pwm_mean avg v(xdut.pwm) from=1060n to=3300n
let duty = pwm_mean/supply
let ring_mhz = bits_mean/(14*duty*10n)/1e6
echo "duty_mean = $&duty"
echo "ring_mhz = $&ring_mhz"

* calibration: final trim, ready, and the free-running rate in the last count
let half = supply/2
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_run when v(xdut.run)=$&half fall=1
let t_from = t_run - 60n
meas tran t_ph1 when v(xdut.ph0)=$&half rise=1 from=$&t_from to=$&t_run
meas tran t_ph2 when v(xdut.ph0)=$&half rise=2 from=$&t_from to=$&t_run
let cal_mhz = 1e-6/(t_ph2 - t_ph1)
let ready_clocks = (t_ready - 400n)/10n
meas tran b0 find v(xdut.trim0) at=3300n
meas tran b1 find v(xdut.trim1) at=3300n
meas tran b2 find v(xdut.trim2) at=3300n
meas tran b3 find v(xdut.trim3) at=3300n
meas tran b4 find v(xdut.trim4) at=3300n
meas tran b5 find v(xdut.trim5) at=3300n
let trim = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
echo "cal_mhz = $&cal_mhz"
echo "ready_clocks = $&ready_clocks"
echo "trim = $&trim"

* mean differential virtual ground over each measured window
let vg = v(xdut.xa) - v(xdut.xb)
meas tran vg1 avg vg from=1060n to=1700n
meas tran vg2 avg vg from=1860n to=2500n
meas tran vg3 avg vg from=2660n to=3300n
let vg_m50_uv = vg1*1e6
let vg_0_uv = vg2*1e6
let vg_p50_uv = vg3*1e6
echo "vg_m50_uv = $&vg_m50_uv"
echo "vg_0_uv = $&vg_0_uv"
echo "vg_p50_uv = $&vg_p50_uv"

* RZ window centre against the carrier minimum, last eight clocks
* The window opens and closes where the units' window and rest gates cross.
let steer = v(xdut.xloop.xdac.qt) - v(xdut.xloop.xdac.qb)
let offset_sum = 0
let cycle = 0
while cycle < 8
  let t0 = 3220n + cycle*10n
  let t1 = t0 + 10n
  meas tran t_open when steer=0 rise=1 from=$&t0 to=$&t1
  meas tran t_close when steer=0 fall=1 from=$&t_open to=$&t1
  meas tran t_min min_at v(xdut.tri) from=$&t0 to=$&t1
  let offset_sum = offset_sum + t_min - (t_open + t_close)/2
  let cycle = cycle + 1
end
let window_offset_ns = offset_sum/8*1e9
echo "window_offset_ns = $&window_offset_ns"

* records for the code means
echo "period 10e-9" > levels.txt
echo "threshold $&half" >> levels.txt
echo "level -0.1 1060e-9 1700e-9" >> levels.txt
echo "level 0 1860e-9 2500e-9" >> levels.txt
echo "level 0.1 2660e-9 3300e-9" >> levels.txt
let vint = v(xdut.outp) - v(xdut.outn)
linearize v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) vint
wrdata codes.txt v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) vint
.endc
.end
