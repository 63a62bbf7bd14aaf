Feedback DAC charge per code

* power the DAC on its own
vdd vdd 0 {vdd}
vddd vdd_dac 0 {vdd}

* bias from a 0.4 V reference
vref vref_source 0 0.4
rref vref_source vref 100
xbias vdd 0 vref ibp ibn vcm bias

* copy R_b for the ideal current
vreplica replica 0 0.4
xrr1 replica rr1 0 rsil w=1u l=727.3u
xrr2 rr1 rr2 0 rsil w=1u l=727.3u
xrr3 rr2 rr3 0 rsil w=1u l=727.3u
xrr4 rr3 rr4 0 rsil w=1u l=727.3u
xrr5 rr4 0 0 rsil w=1u l=4.51u

* hold the virtual grounds at 0.35 V
vip ip 0 0.35
vin in 0 0.35

* feed vp and vn through R_s
vop outp 0 {vdd/2}
von outn 0 {vdd/2}
xrsp outp vp 0 rsil w=1u l=144.4u
xrsn outn vn 0 rsil w=1u l=144.4u

* load with the comparator
* Its carrier input is held 0.1 V above the carrier's mean, so its output stays still.
vtri tri 0 {vdd/2 + 0.21}
xpwm vdd 0 vp vn tri vcm pwm ibp pwm

* drive clkq in quadrature
* clkq stays low for the first four clocks, which hold the split state alone.
vclkq clkq_source 0 pulse(0 {vdd} 42.45n 100p 100p 4.9n 10n)
xbclkq clkq clkq_source vdd 0 sg13g2_buf_4

* toggle swap every clock
vswap swap_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xbswap swap swap_source vdd 0 sg13g2_buf_2

* step a thermometer code, then toggle d0 at mid-scale
* The code steps every three clocks, from 0 at 40 ns to 7 at 250 ns. Each bit lags
* the clock edge by 0.2 ns more than the one before, 0 to 1.2 ns in all. At 280 ns d4 to d6
* fall. From 290 ns d0 toggles every clock, 16 edges, rests one clock so that swap meets the
* other code, and toggles 16 edges more, so 33 clocks hold codes 3 and 4 and 32 bit edges.
* Codes 4 and 3 are then held for 17 clocks each as the reference. Near mid-scale the
* differential charge is small, so the solver's relative error stays below the edge charge.
vd0 d0_source 0 pwl(0 0 69.95n 0 70.05n {vdd} 290.10n {vdd} 290.20n 0 300.10n 0
+ 300.20n {vdd} 310.10n {vdd} 310.20n 0 320.10n 0 320.20n {vdd} 330.10n {vdd}
+ 330.20n 0 340.10n 0 340.20n {vdd} 350.10n {vdd} 350.20n 0 360.10n 0
+ 360.20n {vdd} 370.10n {vdd} 370.20n 0 380.10n 0 380.20n {vdd} 390.10n {vdd}
+ 390.20n 0 400.10n 0 400.20n {vdd} 410.10n {vdd} 410.20n 0 420.10n 0
+ 420.20n {vdd} 430.10n {vdd} 430.20n 0 440.10n 0 440.20n {vdd} 460.10n {vdd}
+ 460.20n 0 470.10n 0 470.20n {vdd} 480.10n {vdd} 480.20n 0 490.10n 0
+ 490.20n {vdd} 500.10n {vdd} 500.20n 0 510.10n 0 510.20n {vdd} 520.10n {vdd}
+ 520.20n 0 530.10n 0 530.20n {vdd} 540.10n {vdd} 540.20n 0 550.10n 0
+ 550.20n {vdd} 560.10n {vdd} 560.20n 0 570.10n 0 570.20n {vdd} 580.10n {vdd}
+ 580.20n 0 590.10n 0 590.20n {vdd} 600.10n {vdd} 600.20n 0 610.10n 0
+ 610.20n {vdd} 780.10n {vdd} 780.20n 0)
vd1 d1_source 0 pulse(0 {vdd} 100.15n 100p 100p 1u 2u)
vd2 d2_source 0 pulse(0 {vdd} 130.35n 100p 100p 1u 2u)
vd3 d3_source 0 pulse(0 {vdd} 160.55n 100p 100p 1u 2u)
vd4 d4_source 0 pulse(0 {vdd} 190.75n 100p 100p 89.7n 2u)
vd5 d5_source 0 pulse(0 {vdd} 220.95n 100p 100p 59.7n 2u)
vd6 d6_source 0 pulse(0 {vdd} 251.15n 100p 100p 29.7n 2u)
xbd0 d0 d0_source vdd 0 sg13g2_buf_2
xbd1 d1 d1_source vdd 0 sg13g2_buf_2
xbd2 d2 d2_source vdd 0 sg13g2_buf_2
xbd3 d3 d3_source vdd 0 sg13g2_buf_2
xbd4 d4 d4_source vdd 0 sg13g2_buf_2
xbd5 d5 d5_source vdd 0 sg13g2_buf_2
xbd6 d6 d6_source vdd 0 sg13g2_buf_2

* load the top-cell wires
* These are estimates from the floorplan sketch, 0.2 fF per um.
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

* place the DAC
xdut vdd_dac 0 clkq swap d0 d1 d2 d3 d4 d5 d6 ip in vp vn ibn ibp dac

* load a second DAC with the integrator
* The virtual grounds of the loop lag the input and DAC currents by their slope over the
* OTA's unity gain, about 4 mV at +-50 % of full scale, and every window edge shares the
* tail capacitance between them. A copy of the DAC therefore drives its own OTA and
* integrator network from a 0.7 V input through 10 ohm per side, with alternating codes
* whose mean matches the input, and its charge is taken against that of the input.
xbias2 vdd 0 vref ibp2 ibn2 vcm2 bias
xota2 vdd 0 lxb lxa loutp loutn vcm2 ibp2 ota
xint2 0 lvinp lvinn lxa lxb loutp loutn lcp lcn integrator
vlinp lvinp_source 0 pwl(0 0.7 80n 0.7 80.1n 0.65 280n 0.65 280.1n 0.7 480n 0.7 480.1n 0.75)
vlinn lvinn_source 0 pwl(0 0.7 80n 0.7 80.1n 0.75 280n 0.75 280.1n 0.7 480n 0.7 480.1n 0.65)
rinp lvinp_source lvinp 10
rinn lvinn_source lvinn 10
vtri2 tri2 0 {vdd/2 + 0.21}
xpwm2 vdd 0 lcp lcn tri2 vcm2 pwm2 ibp2 pwm
xbclkq2 clkq2 clkq_source vdd 0 sg13g2_buf_4
xbswap2 swap2 swap_source vdd 0 sg13g2_buf_2
cwclkq2 clkq2 0 24f
cwswap2 swap2 0 20f
.ic v(loutp)={vdd/2} v(loutn)={vdd/2}

* alternate the codes of each level
* From 40 ns codes 3 and 4 alternate, then 2 and 3 at -50 % of full scale from 80 ns,
* 3 and 4 at 0 from 280 ns, and 4 and 5 at +50 % from 480 ns. Only one bit moves each clock.
ve0 e0 0 {vdd}
ve1 e1 0 {vdd}
ve2 e2_source 0 pwl(0 {vdd} 80.3n {vdd} 80.4n 0 90.3n 0 90.4n {vdd} 100.3n {vdd}
+ 100.4n 0 110.3n 0 110.4n {vdd} 120.3n {vdd} 120.4n 0 130.3n 0 130.4n {vdd} 140.3n {vdd}
+ 140.4n 0 150.3n 0 150.4n {vdd} 160.3n {vdd} 160.4n 0 170.3n 0 170.4n {vdd} 180.3n {vdd}
+ 180.4n 0 190.3n 0 190.4n {vdd} 200.3n {vdd} 200.4n 0 210.3n 0 210.4n {vdd} 220.3n {vdd}
+ 220.4n 0 230.3n 0 230.4n {vdd} 240.3n {vdd} 240.4n 0 250.3n 0 250.4n {vdd} 260.3n {vdd}
+ 260.4n 0 270.3n 0 270.4n {vdd})
ve3 e3_source 0 pwl(0 0 40.4n 0 40.5n {vdd} 50.4n {vdd} 50.5n 0 60.4n 0 60.5n {vdd} 70.4n {vdd}
+ 70.5n 0 290.4n 0 290.5n {vdd} 300.4n {vdd} 300.5n 0 310.4n 0 310.5n {vdd} 320.4n {vdd}
+ 320.5n 0 330.4n 0 330.5n {vdd} 340.4n {vdd} 340.5n 0 350.4n 0 350.5n {vdd} 360.4n {vdd}
+ 360.5n 0 370.4n 0 370.5n {vdd} 380.4n {vdd} 380.5n 0 390.4n 0 390.5n {vdd} 400.4n {vdd}
+ 400.5n 0 410.4n 0 410.5n {vdd} 420.4n {vdd} 420.5n 0 430.4n 0 430.5n {vdd} 440.4n {vdd}
+ 440.5n 0 450.4n 0 450.5n {vdd} 460.4n {vdd} 460.5n 0 470.4n 0 470.5n {vdd})
ve4 e4_source 0 0
ve5 e5_source 0 pwl(0 0 490.4n 0 490.5n {vdd} 500.4n {vdd} 500.5n 0 510.4n 0 510.5n {vdd}
+ 520.4n {vdd} 520.5n 0 530.4n 0 530.5n {vdd} 540.4n {vdd} 540.5n 0 550.4n 0 550.5n {vdd}
+ 560.4n {vdd} 560.5n 0 570.4n 0 570.5n {vdd} 580.4n {vdd} 580.5n 0 590.4n 0 590.5n {vdd}
+ 600.4n {vdd} 600.5n 0 610.4n 0 610.5n {vdd} 620.4n {vdd} 620.5n 0 630.4n 0 630.5n {vdd}
+ 640.4n {vdd} 640.5n 0 650.4n 0 650.5n {vdd} 660.4n {vdd} 660.5n 0 670.4n 0 670.5n {vdd})
ve6 e6 0 0
xbe2 e2 e2_source vdd 0 sg13g2_buf_2
xbe3 e3 e3_source vdd 0 sg13g2_buf_2
xbe4 e4 e4_source vdd 0 sg13g2_buf_2
xbe5 e5 e5_source vdd 0 sg13g2_buf_2
cwe2 e2 0 20f
cwe3 e3 0 20f
cwe4 e4 0 20f
cwe5 e5 0 20f
xloaded vdd_dac 0 clkq2 swap2 e0 e1 e2 e3 e4 e5 e6 lxad lxbd lcn lcp ibn2 ibp2 dac
vxa lxa lxad 0
vxb lxb lxbd 0

.control
save i(vip) i(vin) i(vreplica) i(vddd) v(vdd) v(vp) v(vn) v(xdut.qt) v(xdut.qb)
+ i(vlinp) i(vlinn) i(vxa) i(vxb)
tran 0.5n 960n
rusage all
let points = length(time)
echo "time_points = $&points"

* find the ideal charge per code
let period = 10n
meas tran replica_current avg i(vreplica) from=20n to=280n
let ideal = -replica_current*period
let ideal_unit_ua = -replica_current*1e6
echo "ideal_unit_ua = $&ideal_unit_ua"

* integrate each clock
* The charge is that drawn from ip less that from in. Each clock is taken from 1 ns before its edge, where the split state is quiet.
* The window runs from the rising to the falling crossing of qt and qb, the
* gates of the two clock switches in every half-cell.
let drawn = i(vin) - i(vip)
let window = v(xdut.qt) - v(xdut.qb)
let differential = v(vp) - v(vn)
let charges = vector(24)
let steps = vector(24)
let widths = vector(24)
let centres = vector(24)
let clock = 0
while clock < 24
  let t0 = (clock + 4)*period - 1n
  let t1 = t0 + period
  meas tran charge integ drawn from=$&t0 to=$&t1
  let ta = t0 + 4n
  meas tran nrz avg differential from=$&ta to=$&t1
  let tc = t0 + 2n
  meas tran t_open when window=0 rise=1 from=$&tc to=$&t1
  meas tran t_close when window=0 fall=1 from=$&t_open to=$&t1
  let charges[clock] = charge
  let steps[clock] = nrz
  let widths[clock] = t_close - t_open
  let centres[clock] = (t_open + t_close)/2 - t0 - 6n
  let clock = clock + 1
end

* average each code over both swap phases
* A code is taken from its last two clocks. Its first clock holds the charge of the
* bit edge, a first difference that leaves the mean code, which is printed on its own.
let codes = vector(8)
let code_charges = vector(8)
let code_steps = vector(8)
let swaps = vector(8)
let edges = vector(7)
let code = 0
while code < 8
  let first = 3*code
  let code_charges[code] = (charges[first + 1] + charges[first + 2])/2
  let code_steps[code] = (steps[first + 1] + steps[first + 2])/2
  let swaps[code] = (charges[first + 1] - charges[first + 2])/2
  if code - 2*floor(code/2) > 0
    let swaps[code] = -swaps[code]
  end
  if code > 0
    let edges[code - 1] = charges[first] - charges[first + 2]
  end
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
let edge_codes = mean(edges)/ideal
let nrz_mv = mean((codes - code_mean)*(code_steps - mean(code_steps)))/spread*1000
echo "gain_error_pct = $&gain_error_pct"
echo "offset_codes = $&offset_codes"
echo "inl_codes = $&inl_codes"
echo "swap_codes = $&swap_codes"
echo "edge_codes = $&edge_codes"
echo "nrz_mv = $&nrz_mv"

* find the charge a bit edge leaves
* Rising and falling edges are equal in number, so only the charge that both leave alike remains.
* Each held code is taken from the 16 clocks after the one with its edge.
meas tran toggled integ drawn from=289n to=619n
meas tran held_4 integ drawn from=619n to=779n
meas tran held_3 integ drawn from=789n to=949n
let toggle_codes = (toggled - held_3 - 17*held_4/16)/32/ideal
echo "toggle_codes = $&toggle_codes"

* weigh offset, gain error and edges
* This is the error at +-50 % of full scale, one code being 25 % of full scale. The
* edges are taken at their highest rate, seven a clock.
let edge_offset_pct = 25*7*abs(toggle_codes)
let static_error_pct = 25*abs(offset_codes) + abs(gain_error_pct)/4 + edge_offset_pct
echo "edge_offset_pct = $&edge_offset_pct"
echo "static_error_pct = $&static_error_pct"

* weigh the loaded DAC against its input
* Each level is taken over its last 16 clocks, from 1 ns before a clock edge. A charge
* left over on the integrator moves the loop's mean code by that charge over the charge of
* one code, towards mid-scale where the DAC gives too much.
let balance = i(vxa) - i(vxb) + i(vlinp) - i(vlinn)
meas tran left_m50 integ balance from=119n to=279n
meas tran left_0 integ balance from=319n to=479n
meas tran left_p50 integ balance from=519n to=679n
let loaded_m50_codes = -left_m50/16/ideal
let loaded_0_codes = -left_0/16/ideal
let loaded_p50_codes = -left_p50/16/ideal
echo "loaded_m50_codes = $&loaded_m50_codes"
echo "loaded_0_codes = $&loaded_0_codes"
echo "loaded_p50_codes = $&loaded_p50_codes"
let loaded_worst = abs(loaded_m50_codes)
if abs(loaded_0_codes) > loaded_worst
  let loaded_worst = abs(loaded_0_codes)
end
if abs(loaded_p50_codes) > loaded_worst
  let loaded_worst = abs(loaded_p50_codes)
end
let dc_error_pct = 25*loaded_worst + edge_offset_pct
echo "dc_error_pct = $&dc_error_pct"

* measure the unit current
* Every unit steers to ip in the window of code 7.
meas tran window_current avg drawn from=273.5n to=276.5n
let unit_error_pct = (window_current/7/(-replica_current) - 1)*100
echo "unit_error_pct = $&unit_error_pct"

* measure the window
* The width is taken as the charge sees it and as the clock switches see it. The centre is taken against that of the clkq source.
let window_charge_ns = slope/(2*window_current/7)*1e9
echo "window_charge_ns = $&window_charge_ns"
let window_ns = mean(widths)*1e9
let window_spread_ps = (maximum(widths) - minimum(widths))*1e12
let window_centre_ns = mean(centres)*1e9
echo "window_ns = $&window_ns"
echo "window_spread_ps = $&window_spread_ps"
echo "window_centre_ns = $&window_centre_ns"

* integrate the split state
meas tran split_low integ drawn from=19n to=29n
meas tran split_high integ drawn from=29n to=39n
let split_codes = (split_low + split_high)/2/ideal
let split_swap_codes = (split_high - split_low)/2/ideal
echo "split_codes = $&split_codes"
echo "split_swap_codes = $&split_swap_codes"

* measure common mode and supply
let total = -(i(vip) + i(vin))
let level = (v(vp) + v(vn))/2
meas tran total_mean avg total from=39n to=279n
meas tran supply avg i(vddd) from=39n to=279n
meas tran level_mean avg level from=39n to=279n
meas tran supply_level avg v(vdd) from=39n to=279n
let cm_ua = total_mean*1e6
let idd_ua = -supply*1e6
let lift_mv = (level_mean - supply_level/2)*1000
echo "cm_ua = $&cm_ua"
echo "idd_ua = $&idd_ua"
echo "lift_mv = $&lift_mv"
.endc
.end
