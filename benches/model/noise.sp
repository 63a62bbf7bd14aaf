* Noise fit: input-referred spectrum with the DAC split at mid-code

.include $ROOT/analog/lazuli_gate.sp
.include $ROOT/analog/ring_wires.sp

vdd vdd 0 {vdd}
vref vref_source 0 0.4
rref vref_source vref 100

* differential input source on a 0.70 V common mode, 10 ohm per side
vcm_in common 0 0.7
vid vinp_source common dc 0 ac 1
rinp vinp_source vinp 10
rinn common vinn 10

* logic levels: clkq low holds every RZ unit split, bits at mid-code
vclk clk 0 0
vclkq clkq 0 0
vswap swap 0 0
vrun run 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vt5 trim5 0 0
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

xloop vdd 0 vinp vinn vref clk clkq swap run trim0 trim1 trim2 trim3 trim4 trim5
+ d0 d1 d2 d3 d4 d5 d6 ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ xa xb outp outn cp cn tri pwm lazuli_gate_loop

* The stopped ring and the held carrier leave nodes with no DC path; a 10 Gohm
* shunt on every node gives the operating point one. Gmin and source stepping need
* more iterations here, because the transient fallback can stall at tt, and with the
* drawn ring a 1 Tohm shunt left the operating point unsolved at tt.
.option rshunt=1e10 itl1=1000 gminsteps=50

* DC path of 100 R_in across each C_int, noiseless so it adds nothing
rdcp xa outp 500k noisy=0
rdcn xb outn 500k noisy=0

.control
noise v(cp,cn) vid dec 20 1k 1meg 1
setplot noise2
let vn_uv = inoise_total*1e6
echo "vn_uv = $&vn_uv"
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
