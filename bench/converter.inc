* Converter fixture shared by the whole-converter benches: the core, its loads, the clock
* and reset through 50 ohm, and the conversion control co-simulated in Icarus behind
* bridges with standard-cell delay and edges. Needs nodes vinp vinn vref vdda and the
* parameters vdd, period and release (reset is released with a 100 ps edge).

.include ../spice/barmeta_core.spice

* clock and reset, loaded by the flop pins
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
cw_clk clk 0 10f
vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rst_src rst_n 50
cw_rst rst_n 0 10f

* converter
xcore vinp vinn trk clkc swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dl rdy bit vref vdda 0 barmeta_core
cw_rdy rdy 0 3f
cw_bit bit 0 3f

* conversion control
aadc [clk rst_n rdy bit] [dclk drst drdy dbit] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
actrl [dclk drst drdy dbit]
+ [dtrk dclkc dswp6 dswp5 dswp4 dswp3 dswp2 dswp1 dswp0 dswn6 dswn5 dswn4 dswn3 dswn2 dswn1 dswn0
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dflag
+ dforced7 dforced6 dforced5 dforced4 dforced3 dforced2 dforced1 dforced0] control

* DONE's delays from the Liberty corner nearest the supply
* These are .cmodel lines, which numparam leaves as written. In a .model line it takes the '='
* of the plusarg for an expression and the deck stops. ngspice lowercases the line, quotes and
* all, so the files are named relative to the run folder, where measure/ngspice.py links them.
.if (vdd < 1.14)
.cmodel control d_cosim simulation="ivlng" sim_args=["./control.vvp" "+sdf=./sar_ctrl_slow.sdf"] delay=150p
.elseif (vdd < 1.26)
.cmodel control d_cosim simulation="ivlng" sim_args=["./control.vvp" "+sdf=./sar_ctrl_typ.sdf"] delay=150p
.else
.cmodel control d_cosim simulation="ivlng" sim_args=["./control.vvp" "+sdf=./sar_ctrl_fast.sdf"] delay=150p
.endif

adac [dtrk dclkc dswp6 dswp5 dswp4 dswp3 dswp2 dswp1 dswp0 dswn6 dswn5 dswn4 dswn3 dswn2 dswn1 dswn0 dvalid]
+ [trk clkc swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn6 swn5 swn4 swn3 swn2 swn1 swn0 valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=60p t_fall=60p
