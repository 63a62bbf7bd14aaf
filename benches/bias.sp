Bias start-up and V-to-I loop

* supply ramp from 10 ns over 100 ns
vdd vdd 0 pwl(0 0 10n 0 110n {vdd})
vref vref_src 0 dc 0.4 ac 0
rref vref_src vref 100

xbias vdd 0 vref ibp ibn vcm bias

* mirror loads: DAC half sinks and PMOS units of the other blocks
xln1 dn ibn 0 0 sg13_lv_nmos w=4.5u l=10u m=16
vdn dn 0 0.33
xlp1 dp ibp vdd vdd sg13_lv_pmos w=2u l=2u m=120
vdp dp 0 0.6

* probe units
xpn pn ibn 0 0 sg13_lv_nmos w=4.5u l=10u
vpn pn 0 0.33
xpp pp ibp vdd vdd sg13_lv_pmos w=2u l=2u
vpp pp 0 0.6

* replica of R_b at 0.4 V: the current that the units must copy
vrep rep 0 0.4
xrr1 rep r1 0 rsil w=1u l=727.3u
xrr2 r1 r2 0 rsil w=1u l=727.3u
xrr3 r2 r3 0 rsil w=1u l=727.3u
xrr4 r3 r4 0 rsil w=1u l=727.3u
xrr5 r4 0 0 rsil w=1u l=4.51u

* open loop for the stability run
xopen vdd2 0 vref2 ibp2 ibn2 vcm2 x2 sense2 bias_core
vdd2 vdd2 0 {vdd}
vref2 vref2s 0 dc 0.4
rref2 vref2s vref2 100
lbreak x2 sense2 1e6
cbreak sense2 inj 1
vinj inj 0 dc 0 ac 1
xln2 dn2 ibn2 0 0 sg13_lv_nmos w=4.5u l=10u m=16
vdn2 dn2 0 0.3
xlp2 dp2 ibp2 vdd2 vdd2 sg13_lv_pmos w=2u l=2u m=120
vdp2 dp2 0 0.6

* start the loop copy's operating point at its working point
* Without it the solver stopped on a point that is no solution at ss, bcs, -40 C and
* 1.08 V (x2 at 0.80 V and sense2 at 0.37 V across the closed break), and the loop
* gain from that point never crossed 0 dB.
.nodeset v(x2)=0.4 v(sense2)=0.4

.control
save i(vpn) i(vpp) i(vrep) v(vcm) v(ibn) v(ibp) v(x2) v(sense2)
tran 0.5n 1.5u
meas tran in_final avg i(vpn) from=1.3u to=1.5u
meas tran ip_final avg i(vpp) from=1.3u to=1.5u
meas tran ib_ideal avg i(vrep) from=1.3u to=1.5u
let ibn_error_pct = (2*in_final/ib_ideal - 1)*100
let lo = 0.99*in_final
let hi = 1.01*in_final
meas tran t_lo when i(vpn)=lo cross=last
let t_hi = 0
meas tran t_hi when i(vpn)=hi cross=last
let startup = t_lo
if t_hi > t_lo
  let startup = t_hi
end
let startup_ns = (startup - 10n)*1e9
let in_ua = abs(in_final)*1e6
let ip_ua = abs(ip_final)*1e6
meas tran vcm_v avg v(vcm) from=1.3u to=1.5u
echo "startup_ns = $&startup_ns"
echo "ibn_unit_ua = $&in_ua"
echo "ibp_unit_ua = $&ip_ua"
echo "vcm_v = $&vcm_v"
echo "ibn_error_pct = $&ibn_error_pct"

* check that the loop copy sits at its working point
op
let break_mv = abs(v(x2) - v(sense2))*1000
set break_mv = "$&break_mv"
if break_mv > 1
  echo "loop copy off its working point by $&break_mv mV, no margin printed"
end

ac dec 20 1k 10g
let loop = -v(x2)/v(sense2)
let loopdb = db(loop)
let loopph = 180*cph(loop)/pi
meas ac ugf when loopdb=0 fall=1
meas ac phase find loopph at=ugf
meas ac dc_gain find loopdb at=1k
let pm = 180 + phase
let ugf_mhz = ugf/1e6
let break_ac = $break_mv
if break_ac < 1
  echo "pm_deg = $&pm"
end
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain"
.endc
.end
