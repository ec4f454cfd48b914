* ---------------------------------------------------------------
* track_cosim.sp  track in d_cosim between analog bridges
* ---------------------------------------------------------------
* Runs beside track_cosim.vvp (make track-cosim-run). The resistor R-2R is a
* stand-in load for the logic alone.

.param vdd = 1.2
.param tclk = 10n
.param tedge = 40p

* ---------------------------------------------------------------
* Analog stimulus
* ---------------------------------------------------------------
* CLK_CTRL, first rising edge at 5 ns
vclk clk_ctrl 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})

* reset released at 20.6 ns, between edges; the edge at 25 ns loads the preset
vrst rst_n 0 pwl(0 0 20.6n 0 {20.6n+tedge} {vdd})

* BB moves 625 ps after each rising edge, as retimed on the reference's falling edge
* edges 35-145 ns fast (12), 155-225 slow (8), 235-305 alternate, 315-365 frozen,
* 375-525 alternate with the dither on
vbb bb 0 pwl(0 {vdd}
+ 145.625n {vdd} {145.625n+tedge} 0
+ 225.625n 0 {225.625n+tedge} {vdd}
+ 235.625n {vdd} {235.625n+tedge} 0
+ 245.625n 0 {245.625n+tedge} {vdd}
+ 255.625n {vdd} {255.625n+tedge} 0
+ 265.625n 0 {265.625n+tedge} {vdd}
+ 275.625n {vdd} {275.625n+tedge} 0
+ 285.625n 0 {285.625n+tedge} {vdd}
+ 295.625n {vdd} {295.625n+tedge} 0
+ 365.625n 0 {365.625n+tedge} {vdd}
+ 375.625n {vdd} {375.625n+tedge} 0
+ 385.625n 0 {385.625n+tedge} {vdd}
+ 395.625n {vdd} {395.625n+tedge} 0
+ 405.625n 0 {405.625n+tedge} {vdd}
+ 415.625n {vdd} {415.625n+tedge} 0
+ 425.625n 0 {425.625n+tedge} {vdd}
+ 435.625n {vdd} {435.625n+tedge} 0
+ 445.625n 0 {445.625n+tedge} {vdd}
+ 455.625n {vdd} {455.625n+tedge} 0
+ 465.625n 0 {465.625n+tedge} {vdd}
+ 475.625n {vdd} {475.625n+tedge} 0
+ 485.625n 0 {485.625n+tedge} {vdd}
+ 495.625n {vdd} {495.625n+tedge} 0
+ 505.625n 0 {505.625n+tedge} {vdd}
+ 515.625n {vdd} {515.625n+tedge} 0)
vfrz freeze 0 pwl(0 0 305.625n 0 {305.625n+tedge} {vdd} 365.625n {vdd} {365.625n+tedge} 0)
vdit dither 0 pwl(0 0 365.625n 0 {365.625n+tedge} {vdd})

* ---------------------------------------------------------------
* Bridges and the logic
* ---------------------------------------------------------------
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ain [clk_ctrl rst_n bb freeze dither] [clk_ctrl_d rst_n_d bb_d freeze_d dither_d] to_digital

.model high d_pullup
.model low d_pulldown
ahigh one high
alow zero low

* inputs in port order, vectors MSB first: shift 010, preset 100101
* d_cosim outputs are zero at the operating point and the wrapper sends the code
* XOR the preset, so inverting the preset's ones here starts the DAC at the preset
.model logic d_cosim simulation="ivlng" delay=150p sim_args=["track_cosim.vvp"]
alogic [clk_ctrl_d rst_n_d bb_d freeze_d dither_d zero one zero one zero zero one zero one]
+ [~code5 code4 code3 ~code2 code1 ~code0 rail_d] logic

.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
aout [code5 code4 code3 code2 code1 code0 rail_d] [d5 d4 d3 d2 d1 d0 rail] to_analog

* ---------------------------------------------------------------
* Load: R-2R of plain resistors, 3 MHz filter
* ---------------------------------------------------------------
r5 d5 vtune 20k
r4 d4 n4 20k
r3 d3 n3 20k
r2 d2 n2 20k
r1 d1 n1 20k
r0 d0 n0 20k
rt n0 0 20k
r01 n0 n1 10k
r12 n1 n2 10k
r23 n2 n3 10k
r34 n3 n4 10k
r45 n4 vtune 10k
* ladder output is 10k: 5.3 pF puts the pole at 3 MHz
cf vtune 0 5.3p

.option noinit

.control
set num_threads=1
set filetype=binary
tran 10p 540n 0 20p
meas tran vtune_start find v(vtune) at=0
meas tran vtune_reset_max max v(vtune) from=0 to=30n
meas tran vtune_reset_min min v(vtune) from=0 to=30n
write track_cosim.raw v(clk_ctrl) v(rst_n) v(bb) v(freeze) v(dither) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(rail) v(vtune)
.endc

.end
