* ---------------------------------------------------------------
* loop_ref.sp  behavioural reference loop at one lock point
* ---------------------------------------------------------------
* Ideal tank, tanh negative conductance, conductance-pulse injection,
* sampled bang-bang detector and ideal DAC; only track is the product's.
* ton, tshift and tstop come from the bench script, and logic.inc holds
* the tracking logic with its preset.

.param tref     = 1.25n
.param tout     = {tref/16}
.param tfreeze  = {ton + tshift + 24.3*tref}
.param tstep    = {ton + tshift + 25.75*tref}
.param step     = 10p
.param edge     = 20p

* tank: L_diff 0.45 nH, R_p 400 ohm, 687 fF a side at 12.8 GHz
.param ltank    = 0.225n
.param rtank    = 400
.param itank    = 2m
.param vsat     = 150m
.param ctank    = 687f
.param kvar     = 22.5f
.param dacfs    = 0.6
l1    tp   ct    {ltank}
l2    tn   ct    {ltank}
vct   ct   0     {vdd}
rp    tp   tn    {rtank}
ct1   tp   0     {ctank + kvar*dacfs/2}
ct2   tn   0     {ctank + kvar*dacfs/2}
cv1   tp   0     c='-kvar*v(vtune)'
cv2   tn   0     c='-kvar*v(vtune)'
bneg  tp   tn    i='-itank*tanh(v(tp,tn)/vsat)'

* reference, stepped by 10 ps at tstep (the switch-over lies in its low half)
vra   refa 0     pulse(0 1 {ton+tshift} {edge} {edge} {tref/2-edge} {tref})
vrb   refb 0     pulse(0 1 {ton+tshift+step} {edge} {edge} {tref/2-edge} {tref})
bref  ref  0     v='time < tstep ? v(refa) : v(refb)'

* injection: conductance pulse 20 ps wide (the switch conducts for about a
* quarter period), 120 ps after the reference edge
.param gsw      = 15m
.param dpulse   = 120p
.param width    = 20p
.param pedge    = 8p
vpa   pga  0     pulse(0 1 {ton+tshift+dpulse} {pedge} {pedge} {width-pedge} {tref})
vpb   pgb  0     pulse(0 1 {ton+tshift+step+dpulse} {pedge} {pedge} {width-pedge} {tref})
bpg   pg   0     v='time < tstep ? v(pga) : v(pgb)'
bsw   tp   tn    i='gsw*v(pg)*v(tp,tn)'

* sampling clocks: start sampler at the pulse start, centre sampler at its
* centre; each edge leads by 1 ps, which the clock bridge adds back
vsa   csa  0     pulse(0 1 {ton+tshift+dpulse+pedge/2-1p} 2p 2p 100p {tref})
vsb   csb  0     pulse(0 1 {ton+tshift+step+dpulse+pedge/2-1p} 2p 2p 100p {tref})
bcs   cks  0     v='time < tstep ? v(csa) : v(csb)'
vca   cca  0     pulse(0 1 {ton+tshift+dpulse+(width+pedge)/2-1p} 2p 2p 100p {tref})
vcb   ccb  0     pulse(0 1 {ton+tshift+step+dpulse+(width+pedge)/2-1p} 2p 2p 100p {tref})
bcc   ckc  0     v='time < tstep ? v(cca) : v(ccb)'

* bang-bang detector: centre XOR start, retimed on the reference's falling edge
.model sense adc_bridge in_low=-1m in_high=1m rise_delay=1p fall_delay=1p
.model level adc_bridge in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p
btank vd   0     v='v(tp,tn)'
adiff [vd] [tank_d] sense
aclk  [cks ckc ref] [cks_d ckc_d ref_d] level
.model flop d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p
.model exor d_xor rise_delay=5p fall_delay=5p
.model invert d_inverter rise_delay=5p fall_delay=5p
ahigh one  high
.model high d_pullup
alow  zero low
.model low d_pulldown
acen  tank_d ckc_d zero zero centre centre_n flop
asta  tank_d cks_d zero zero start start_n flop
axor  [centre start] bb_x exor
arefn ref_d ref_n invert
aret  bb_x ref_n zero zero bb_d bb_n flop

* dividers: CLK_CTRL is the reference / 8, D16 the tank / 16
.model by8 d_fdiv div_factor=8 high_cycles=4 i_count=0 rise_delay=5p fall_delay=5p
.model by16 d_fdiv div_factor=16 high_cycles=8 i_count=0 rise_delay=5p fall_delay=5p
actl  ref_d clk_ctrl_d by8
ad16  tank_d d16_d by16

* output: a limiting buffer, so the spur is read as the serializer sees it
bout  out  0     v='tanh(v(tp,tn)/0.1)'

* tracking logic and the DAC
vfrz  freeze 0   pwl(0 0 {tfreeze} 0 {tfreeze+20p} 1)
afrz  [freeze] [freeze_d] level
.include logic.inc
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p
aout  [clk_ctrl_d d16_d bb_d] [clk_ctrl d16 bb] to_analog
.model dac_bit dac_bridge out_low=0 out_high={dacfs} out_undef={dacfs/2} t_rise=30p t_fall=30p
abit  [c5 c4 c3 c2 c1 c0] [v5 v4 v3 v2 v1 v0] dac_bit
bdac  vraw 0     v='(32*v(v5)+16*v(v4)+8*v(v3)+4*v(v2)+2*v(v1)+v(v0))/63'
rdac  vraw vtune 53k
cdac  vtune 0    1p

* start-up kick at 0.1 ns; the reference's shift sets the phase at the first pulse
ikick tn   tp    pulse(0 2m 0.1n 10p 10p 50p 1)

.csparam tstop = {tstop}
.control
set num_threads=1
option method=trap
save v(out) v(tp) v(tn) v(pg) v(ref) v(bb) v(clk_ctrl) v(d16) v(vtune) i(vct)
tran 0.39p $&tstop 0 0.39p
set filetype=binary
write out.raw v(out) v(tp) v(tn) v(pg) v(ref) v(bb) v(clk_ctrl) v(d16) v(vtune) i(vct)
.endc
