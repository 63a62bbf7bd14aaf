* lazuli_gate top cell
.subckt lazuli_gate vdd vss vinp vinn vref clk2x rst_n code0 code1 code2 ready
xloop vdd vss vinp vinn vref clk_b clkq_b swap_b run_b trim0_b trim1_b trim2_b trim3_b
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
+ [dready dswap dclkq dclk drun dtrim3 dtrim2 dtrim1 dtrim0 dcode2 dcode1 dcode0
+ dd6 dd5 dd4 dd3 dd2 dd1 dd0] null lg_rtl

* logic outputs
.model lg_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
aout [dready dswap dclkq dclk drun dtrim3 dtrim2 dtrim1 dtrim0 dcode2 dcode1 dcode0
+ dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [ready swap clkq clk run trim3 trim2 trim1 trim0 code2 code1 code0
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
xbd0 d0_b d0 vdd vss sg13g2_buf_2
xbd1 d1_b d1 vdd vss sg13g2_buf_2
xbd2 d2_b d2 vdd vss sg13g2_buf_2
xbd3 d3_b d3 vdd vss sg13g2_buf_2
xbd4 d4_b d4 vdd vss sg13g2_buf_2
xbd5 d5_b d5 vdd vss sg13g2_buf_2
xbd6 d6_b d6 vdd vss sg13g2_buf_2
.ends lazuli_gate

* Analog loop: integrator, PWM, ring and DAC
.subckt lazuli_gate_loop vdd vss vinp vinn vref clk clkq swap run trim0 trim1 trim2 trim3
+ d0 d1 d2 d3 d4 d5 d6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 xa xb outp outn cp cn tri pwm

* analog blocks
xint vss vinp vinn xa xb outp outn cp cn integrator
xbias vdd vss vref ibp ibn vcm bias
xota vdd vss xb xa outp outn vcm ibp ota
xcarrier vdd vss clk tri vcm ibp ibn carrier
xpwm vdd vss cp cn tri vcm pwm ibp pwm
xring vdd vss pwm run trim0 trim1 trim2 trim3 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ring
xdac vdd vss clkq swap d0 d1 d2 d3 d4 d5 d6 xa xb cn cp ibn ibp dac
.ends lazuli_gate_loop
