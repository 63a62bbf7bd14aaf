* Carrier and comparator fit: swing, level, apex and delay against crossing level

* supplies, one for each block under test
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}

* reference and bias
vref vrefs 0 0.4
rref vrefs vref 100
xbias vdd 0 vref ibp ibn vcm bias

* 100 MHz clock through the kit buffer, 5.0 ns high at the 50 % points
vclk clks 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xbuf clk clks vdd 0 sg13g2_buf_4

* carrier
xcar vddc 0 clk tri vcm ibp ibn carrier

* integrator outputs through R_s = 1 kohm, at vcm + 0.11 V
* The length is scaled from the 5 kohm unit (w=1u l=727.3u) less its 11 ohm of end
* resistance; a DC run gives 1.00 kohm at tt.
vvp vps 0 {vdd/2+0.11}
vvn vns 0 {vdd/2+0.11}
xrsp vps vp 0 rsil w=1u l=144.2u
xrsn vns vn 0 rsil w=1u l=144.2u
cwvp vp 0 16f $ estimate: 80 um from R_s to the comparator
cwvn vn 0 16f $ estimate

* comparator, loaded by a NOR input like the ring's gate input
* The ring itself would triple the run time.
xpwm vddp 0 vp vn tri vcm pwm ibp pwm
xload ring_enb pwm 0 vdd 0 sg13g2_nor2_1

* Start the servo's integrator near its working point; this run covers the
* steady state, and the modulator testbench covers start-up.
.ic v(xcar.hold)=0.35

.control
save v(vdd) v(tri) v(clk) v(pwm) v(vp) v(vn) v(vcm) v(xcar.hold) v(xpwm.ref) i(vddc) i(vddp)

* settle the carrier and its level servo for 50 periods
stop when time > 0.5u
tran 50p 0.66u
rusage all

* carrier in steady state, over the last 10 periods
meas tran vsupply avg v(vdd) from=0.4u to=0.5u
meas tran vcmv avg v(vcm) from=0.4u to=0.5u
meas tran trimax max v(tri) from=0.4u to=0.5u
meas tran trimin min v(tri) from=0.4u to=0.5u
meas tran triavg avg v(tri) from=0.4u to=0.5u
meas tran icar avg i(vddc) from=0.4u to=0.5u
meas tran ipwm avg i(vddp) from=0.4u to=0.5u
let pp_v = trimax - trimin
let idd_carrier_ua = -icar*1e6
let idd_pwm_ua = -ipwm*1e6
echo "idd_carrier_ua = $&idd_carrier_ua"
echo "idd_pwm_ua = $&idd_pwm_ua"
meas tran pwmref avg v(xpwm.ref) from=0.4u to=0.5u
let pwm_ref_offset_mv = (pwmref - vcmv - 0.11)*1000
echo "pwm_ref_offset_mv = $&pwm_ref_offset_mv"
let mean_offset_mv = (triavg - vcmv)*1000
echo "pp_v = $&pp_v"
echo "mean_offset_mv = $&mean_offset_mv"

* carrier minimum against the clk falling edge at the block pin
* The minimum is taken as the midpoint of the ramp crossings 10 % above the
* bottom, so it is the apex of the ramps as the comparator sees them.
let vhalf = vsupply/2
let low10 = trimin + 0.1*pp_v
meas tran tclkf when v(clk)=$&vhalf fall=1 from=0.49u to=0.5u
meas tran tmf when v(tri)=$&low10 fall=1 from=0.49u to=0.5u
meas tran tmr when v(tri)=$&low10 rise=1 from=0.49u to=0.5u
let tmin_ns = ((tmf + tmr)/2 - tclkf)*1e9
echo "tmin_ns = $&tmin_ns"

* comparator at duty 10, 30, 50, 70 and 90 %, three periods each
* The differential input for each duty comes from this run's carrier extremes.
* The first period of a level settles, the next two are searched for pulses, and
* the delays come from the last whole period.
let tend = 0.5u
let delays = vector(10)
let centres = vector(5)
let k = 0
let nvalid = 0
let lost_pulses = 0
foreach duty 10 30 50 70 90
  let thr = trimin + $duty/100*pp_v
  let diff = thr - vcmv - 0.11
  let vpset = vsupply/2 + 0.11 + diff/2
  let vnset = vsupply/2 + 0.11 - diff/2
  alter vvp dc = $&vpset
  alter vvn dc = $&vnset
  let tstart = tend
  let tend = tend + 30n
  delete all
  stop when time > $&tend
  resume

* count the periods without a rising pwm edge
  let high = v(pwm) gt vhalf
  let npts = length(high)
  let edge = (high[1,npts-1] - high[0,npts-2]) gt 0.5
  let tedge = time[1,npts-1]
  let period = 1
  while period < 3
    let ta = tstart + period*10n
    let tb = ta + 10n
    let inside = (tedge ge ta) and (tedge lt tb)
    let nedge = mean(edge*inside)*(npts-1)
    if nedge < 0.5
      let lost_pulses = lost_pulses + 1
    end
    let period = period + 1
  end

* measure in the last whole period before tend
  let tp = tend - 20n
  let tq = tend - 10n
  meas tran vpv avg v(vp) from=$&tp to=$&tend
  meas tran vnv avg v(vn) from=$&tp to=$&tend
  meas tran vcmk avg v(vcm) from=$&tp to=$&tend
  let thrk = vcmk + 0.11 + vpv - vnv
  meas tran bot min v(tri) from=$&tp to=$&tq
  meas tran top max v(tri) from=$&tp to=$&tq
  let lowk = bot + 0.1*(top - bot)
  meas tran tbf when v(tri)=$&lowk fall=1 from=$&tp to=$&tq
  meas tran tbr when v(tri)=$&lowk rise=1 from=$&tp to=$&tq
  let tbot = (tbf + tbr)/2
* find the carrier crossings
* A carrier that no longer reaches the level counts as a lost pulse, not as a
* failed measure.
  meas tran topf max v(tri) from=$&tp to=$&tbot
  meas tran topr max v(tri) from=$&tbot to=$&tq
  let ok = 0
  if topf > thrk & topr > thrk & bot < thrk
    meas tran tcf when v(tri)=$&thrk fall=1 from=$&tp to=$&tbot
    meas tran tcr when v(tri)=$&thrk rise=1 from=$&tbot to=$&tq

* Each edge is looked for only where the pwm level shows one, because a failed
* measure would keep the previous level's value. A narrow pulse can rise after
* the rising crossing, so its fall is looked for after its rise.
    let tcf3 = tcf + 3n
    meas tran pwmcf find v(pwm) at=$&tcf
    meas tran pwmhi max v(pwm) from=$&tcf to=$&tcf3
    if pwmcf < vhalf & pwmhi > vhalf
      meas tran tpr when v(pwm)=$&vhalf rise=1 from=$&tcf to=$&tcf3
      let tfs = tcr
      if tpr > tcr
        let tfs = tpr + 20p
      end
      let tfs3 = tcr + 3n
      meas tran pwmfs find v(pwm) at=$&tfs
      meas tran pwmlo min v(pwm) from=$&tfs to=$&tfs3
      if pwmfs > vhalf & pwmlo < vhalf
        meas tran tpf when v(pwm)=$&vhalf fall=1 from=$&tfs to=$&tfs3
        let ok = 1
      end
    end
  end

  if ok = 1
    let dr = (tpr - tcf)*1e9
    let df = (tpf - tcr)*1e9
    let ce = ((tpr + tpf)/2 - tbot)*1e9
    let dt = (tpf - tpr)/10n*100
    echo "delay_rise_{$duty}_ns = $&dr"
    echo "delay_fall_{$duty}_ns = $&df"
    echo "centre_{$duty}_ns = $&ce"
    echo "duty_{$duty}_pct = $&dt"
    let delays[2*nvalid] = dr
    let delays[2*nvalid+1] = df
    let centres[nvalid] = ce
    let nvalid = nvalid + 1
  else
    echo "pwm pulse at duty $duty % has no edges in the last period"
  end
  let k = k + 1
end
echo "lost_pulses = $&lost_pulses"

* spread over the levels that have both edges; a lost level is counted above
if nvalid > 0
  let last = 2*nvalid - 1
  let found = delays[0,last]
  let delay_spread_ns = vecmax(found) - vecmin(found)
  let lastc = nvalid - 1
  let foundc = centres[0,lastc]
  let centre_spread_ns = vecmax(foundc) - vecmin(foundc)
  echo "delay_spread_ns = $&delay_spread_ns"
  echo "centre_spread_ns = $&centre_spread_ns"
end

.endc
.end
