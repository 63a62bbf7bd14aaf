* lazuli_gate top cell
.subckt lazuli_gate vdd vss vinp vinn vref clk2x rst_n code0 code1 code2 ready
xloop vdd vss vinp vinn vref clk_b clkq_b swap_b run_b trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b
+ d0_b d1_b d2_b d3_b d4_b d5_b d6_b ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ xa xb outp outn cp cn tri pwm lazuli_gate_loop

* logic inputs
.model lg_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ain [ph6 ph5 ph4 ph3 ph2 ph1 ph0 rst_n clk2x] [dph6 dph5 dph4 dph3 dph2 dph1 dph0 drst dclk2x] lg_in

* flip-flop inputs that the RTL stands for
xlc clk2x_l clk2x vdd vss sg13g2_inv_1
xlr rst_l rst_n vdd vss sg13g2_inv_1
xl0 ph0_l ph0 vdd vss sg13g2_inv_1
xl1 ph1_l ph1 vdd vss sg13g2_inv_1
xl2 ph2_l ph2 vdd vss sg13g2_inv_1
xl3 ph3_l ph3 vdd vss sg13g2_inv_1
xl4 ph4_l ph4 vdd vss sg13g2_inv_1
xl5 ph5_l ph5 vdd vss sg13g2_inv_1
xl6 ph6_l ph6 vdd vss sg13g2_inv_1

* logic as RTL, most significant bit first
.model lg_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/lazuli_gate_cosim"] delay=10p
alogic [dph6 dph5 dph4 dph3 dph2 dph1 dph0 drst dclk2x]
+ [dready dswap dclkq dclk drun dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcode2 dcode1 dcode0
+ dd6 dd5 dd4 dd3 dd2 dd1 dd0] null lg_rtl

* logic outputs
* Edges of the kit's flip-flop: sg13g2_dfrbp_1 into a buffer input gave 64 ps rise and
* 48 ps fall (10 to 90 %) at tt, so the ramps run 80 ps and 60 ps from rail to rail.
.model lg_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=60p)
aout [dready dswap dclkq dclk drun dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcode2 dcode1 dcode0
+ dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [ready swap clkq clk run trim5 trim4 trim3 trim2 trim1 trim0 code2 code1 code0
+ d6 d5 d4 d3 d2 d1 d0] lg_out

* output drivers: the same cell for both clocks keeps the RZ window on the carrier minimum
xbclk clk_b clk vdd vss sg13g2_buf_4
xbclkq clkq_b clkq vdd vss sg13g2_buf_4
xbswap swap_b swap vdd vss sg13g2_buf_2
xbrun run_b run vdd vss sg13g2_buf_2
xbt0 trim0_b trim0 vdd vss sg13g2_buf_2
xbt1 trim1_b trim1 vdd vss sg13g2_buf_2
xbt2 trim2_b trim2 vdd vss sg13g2_buf_2
xbt3 trim3_b trim3 vdd vss sg13g2_buf_2
xbt4 trim4_b trim4 vdd vss sg13g2_buf_2
xbt5 trim5_b trim5 vdd vss sg13g2_buf_2
xbd0 d0_b d0 vdd vss sg13g2_buf_2
xbd1 d1_b d1 vdd vss sg13g2_buf_2
xbd2 d2_b d2 vdd vss sg13g2_buf_2
xbd3 d3_b d3 vdd vss sg13g2_buf_2
xbd4 d4_b d4 vdd vss sg13g2_buf_2
xbd5 d5_b d5 vdd vss sg13g2_buf_2
xbd6 d6_b d6 vdd vss sg13g2_buf_2

* wire estimates, 1 fF a net inside the logic
cwclk clk vss 1f
cwclkq clkq vss 1f
cwswap swap vss 1f
cwrun run vss 1f
cwt0 trim0 vss 1f
cwt1 trim1 vss 1f
cwt2 trim2 vss 1f
cwt3 trim3 vss 1f
cwt4 trim4 vss 1f
cwt5 trim5 vss 1f
cwd0 d0 vss 1f
cwd1 d1 vss 1f
cwd2 d2 vss 1f
cwd3 d3 vss 1f
cwd4 d4 vss 1f
cwd5 d5 vss 1f
cwd6 d6 vss 1f
cwready ready vss 1f
cwclk2xl clk2x_l vss 1f
cwrstl rst_l vss 1f
cwph0l ph0_l vss 1f
cwph1l ph1_l vss 1f
cwph2l ph2_l vss 1f
cwph3l ph3_l vss 1f
cwph4l ph4_l vss 1f
cwph5l ph5_l vss 1f
cwph6l ph6_l vss 1f
cwcode0 code0 vss 1f
cwcode1 code1 vss 1f
cwcode2 code2 vss 1f

* wire estimates, buffered clocks on matched 120 um routes
cwclkb clk_b vss 24f
cwclkqb clkq_b vss 24f

* wire estimates, bits and swap to the DAC, 100 um
cwswapb swap_b vss 20f
cwd0b d0_b vss 20f
cwd1b d1_b vss 20f
cwd2b d2_b vss 20f
cwd3b d3_b vss 20f
cwd4b d4_b vss 20f
cwd5b d5_b vss 20f
cwd6b d6_b vss 20f

* wire estimates, trim and run to the ring, 60 um
cwrunb run_b vss 12f
cwt0b trim0_b vss 12f
cwt1b trim1_b vss 12f
cwt2b trim2_b vss 12f
cwt3b trim3_b vss 12f
cwt4b trim4_b vss 12f
cwt5b trim5_b vss 12f

* wire estimate, reference pin to the bias, 20 um
cwvref vref vss 4f
.ends lazuli_gate

* Analog loop: integrator, PWM, ring and DAC
.subckt lazuli_gate_loop vdd vss vinp vinn vref clk clkq swap run trim0 trim1 trim2 trim3 trim4 trim5
+ d0 d1 d2 d3 d4 d5 d6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 xa xb outp outn cp cn tri pwm

* analog blocks
xint vss vinp vinn xa xb outp outn cp cn integrator
xbias vdd vss vref ibp ibn vcm bias
xota vdd vss xb xa outp outn vcm ibp ota
xcarrier vdd vss clk tri vcm ibp ibn carrier
xpwm vdd vss cp cn tri vcm pwm ibp pwm
xring vdd vss pwm run trim0 trim1 trim2 trim3 trim4 trim5 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring
xringw vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring_wires
xdac vdd vss clkq swap d0 d1 d2 d3 d4 d5 d6 xa xb cn cp ibn ibp dac
.ends lazuli_gate_loop
