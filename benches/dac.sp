Feedback DAC charge per code

* supplies, the DAC on its own
vdd vdd 0 {vdd}
vddd vdd_dac 0 {vdd}

* bias from a 0.4 V reference
vref vref_source 0 0.4
rref vref_source vref 100
xbias vdd 0 vref ibp ibn vcm bias

* replica of R_b at 0.4 V for the ideal unit current
vreplica replica 0 0.4
xrr1 replica rr1 0 rsil w=1u l=727.3u
xrr2 rr1 rr2 0 rsil w=1u l=727.3u
xrr3 rr2 rr3 0 rsil w=1u l=727.3u
xrr4 rr3 rr4 0 rsil w=1u l=727.3u
xrr5 rr4 0 0 rsil w=1u l=4.51u

* virtual grounds held at 0.35 V, their currents are the RZ output
vip ip 0 0.35
vin in 0 0.35

* integrator outputs at vcm through R_s = 1 kohm
vop outp 0 {vdd/2}
von outn 0 {vdd/2}
xrsp outp vp 0 rsil w=1u l=144.4u
xrsn outn vn 0 rsil w=1u l=144.4u

* comparator load, carrier input held 0.1 V above the carrier's mean
vtri tri 0 {vdd/2 + 0.21}
xpwm vdd 0 vp vn tri vcm pwm ibp pwm

* clkq high from 2.5 to 7.5 ns of every 10 ns clock, held low for the first four clocks
vclkq clkq_source 0 pulse(0 {vdd} 42.45n 100p 100p 4.9n 10n)
xbclkq clkq clkq_source vdd 0 sg13g2_buf_4

* swap toggles at every clock edge
vswap swap_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xbswap swap swap_source vdd 0 sg13g2_buf_2

* thermometer code, one step every two clocks from 0 at 40 ns to 7 at 180 ns
* Each bit lags the clock edge by 0.2 ns more than the one before, 0 to 1.2 ns in all.
vd0 d0_source 0 pulse(0 {vdd} 59.95n 100p 100p 1u 2u)
vd1 d1_source 0 pulse(0 {vdd} 80.15n 100p 100p 1u 2u)
vd2 d2_source 0 pulse(0 {vdd} 100.35n 100p 100p 1u 2u)
vd3 d3_source 0 pulse(0 {vdd} 120.55n 100p 100p 1u 2u)
vd4 d4_source 0 pulse(0 {vdd} 140.75n 100p 100p 1u 2u)
vd5 d5_source 0 pulse(0 {vdd} 160.95n 100p 100p 1u 2u)
vd6 d6_source 0 pulse(0 {vdd} 181.15n 100p 100p 1u 2u)
xbd0 d0 d0_source vdd 0 sg13g2_buf_2
xbd1 d1 d1_source vdd 0 sg13g2_buf_2
xbd2 d2 d2_source vdd 0 sg13g2_buf_2
xbd3 d3 d3_source vdd 0 sg13g2_buf_2
xbd4 d4 d4_source vdd 0 sg13g2_buf_2
xbd5 d5 d5_source vdd 0 sg13g2_buf_2
xbd6 d6 d6_source vdd 0 sg13g2_buf_2

* top-cell wires, estimates from the floorplan sketch (0.2 fF per um)
cwclkq clkq 0 24f
cwswap swap 0 20f
cwd0 d0 0 20f
cwd1 d1 0 20f
cwd2 d2 0 20f
cwd3 d3 0 20f
cwd4 d4 0 20f
cwd5 d5 0 20f
cwd6 d6 0 20f
cwvp vp 0 16f
cwvn vn 0 16f

xdut vdd_dac 0 clkq swap d0 d1 d2 d3 d4 d5 d6 ip in vp vn ibn ibp dac

.control
save i(vip) i(vin) i(vreplica) i(vddd) v(vdd) v(vp) v(vn) v(clkq) v(xdut.xa0.selp) v(xdut.xb0.selp)
tran 0.5n 200n
rusage all
let points = length(time)
echo "time_points = $&points"

* ideal charge per code, I_b x T
let period = 10n
meas tran replica_current avg i(vreplica) from=20n to=200n
let unit_ua = -replica_current*1e6
let ideal = -replica_current*period
echo "ideal_unit_ua = $&unit_ua"

* charge drawn from ip less that from in, one clock at a time
let drawn = i(vin) - i(vip)
let total = -(i(vip) + i(vin))
let differential = v(vp) - v(vn)
let level = (v(vp) + v(vn))/2
meas tran supply_level avg v(vdd) from=0 to=200n
let half = supply_level/2
let window = abs(v(xdut.xa0.selp) - v(xdut.xb0.selp))
let charges = vector(16)
let steps = vector(16)
let widths = vector(16)
let clock = 0
while clock < 16
  let t0 = (clock + 4)*period - 1n
  let t1 = t0 + period
  meas tran charge integ drawn from=$&t0 to=$&t1
  let ta = t0 + 4n
  meas tran nrz avg differential from=$&ta to=$&t1
  let tc = t0 + 2n
  meas tran t_open when window=$&half fall=1 from=$&tc to=$&t1
  meas tran t_close when window=$&half rise=1 from=$&t_open to=$&t1
  let charges[clock] = charge
  let steps[clock] = nrz
  let widths[clock] = t_close - t_open
  let clock = clock + 1
end

* average each code over both swap phases
let codes = vector(8)
let code_charges = vector(8)
let code_steps = vector(8)
let swaps = vector(8)
let code = 0
while code < 8
  let code_charges[code] = (charges[2*code] + charges[2*code + 1])/2
  let code_steps[code] = (steps[2*code] + steps[2*code + 1])/2
  let swaps[code] = (charges[2*code + 1] - charges[2*code])/2
  let code = code + 1
end

* fit charge and NRZ level against code
let code_mean = mean(codes)
let spread = mean((codes - code_mean)^2)
let slope = mean((codes - code_mean)*(code_charges - mean(code_charges)))/spread
let mid = mean(code_charges) + slope*(3.5 - code_mean)
let gain_error_pct = (slope/ideal - 1)*100
let offset_codes = mid/ideal
let fitted = mean(code_charges) + slope*(codes - code_mean)
let inl_codes = maximum(abs(code_charges - fitted))/ideal
let swap_codes = mean(swaps)/ideal
let nrz_mv = mean((codes - code_mean)*(code_steps - mean(code_steps)))/spread*1000
let window_ns = mean(widths)*1e9
let window_spread_ps = (maximum(widths) - minimum(widths))*1e12
echo "gain_error_pct = $&gain_error_pct"
echo "offset_codes = $&offset_codes"
echo "inl_codes = $&inl_codes"
echo "swap_codes = $&swap_codes"
echo "window_ns = $&window_ns"
echo "window_spread_ps = $&window_spread_ps"
echo "nrz_mv = $&nrz_mv"

* split state, clkq held low, both swap phases
meas tran split_low integ drawn from=19n to=29n
meas tran split_high integ drawn from=29n to=39n
let split_codes = (split_low + split_high)/2/ideal
let split_swap_codes = (split_high - split_low)/2/ideal
echo "split_codes = $&split_codes"
echo "split_swap_codes = $&split_swap_codes"

* common-mode current, supply current and comparator input level
meas tran total_mean avg total from=39n to=199n
let cm_ua = total_mean*1e6
let unit_error_pct = (total_mean/7/(-replica_current) - 1)*100
meas tran supply avg i(vddd) from=39n to=199n
let idd_ua = -supply*1e6
meas tran level_mean avg level from=39n to=199n
let lift_mv = (level_mean - supply_level/2)*1000
echo "cm_ua = $&cm_ua"
echo "unit_error_pct = $&unit_error_pct"
echo "idd_ua = $&idd_ua"
echo "lift_mv = $&lift_mv"
.endc
.end
