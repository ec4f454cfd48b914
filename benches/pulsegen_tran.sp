* ---------------------------------------------------------------
* pulsegen_tran.sp  injection path in operation
* ---------------------------------------------------------------
.param cm = {vcc - 0.4}
.param swing = 0.125
.param edge = 41.7p
.param t0 = 0.3n

* supplies, one a block for its current
vccr  vccr 0 {vcc}
vccm  vccm 0 {vcc}
vcch  vcch 0 {vcc}
vccd  vccd 0 {vcc}
vccb  vccb 0 {vcc}
vdd   vdd 0 {vdd}
ven   en 0 @EN@
vstby stby 0 @STBY@

* bias currents stand in for the bias block
ibr   vccb ibr 50u
ibm   vccb ibm @IBM@
ibh   vccb ibh 50u
ibd   vccb ibd 50u

* reference: CML, 25 ps 20-80 % edges, 50 ohm a leg, starts at its common mode
vrp   rp 0 pwl(0 {cm} {t0} {cm} {t0+edge/2} {cm+swing} {t0+625p-edge/2} {cm+swing}
+ {t0+625p+edge/2} {cm-swing} {t0+1250p-edge/2} {cm-swing} {t0+1250p} {cm}) r={t0}
vrn   rn 0 pwl(0 {cm} {t0} {cm} {t0+edge/2} {cm-swing} {t0+625p-edge/2} {cm-swing}
+ {t0+625p+edge/2} {cm+swing} {t0+1250p-edge/2} {cm+swing} {t0+1250p} {cm}) r={t0}
rsp   rp inp 50
rsn   rn inn 50

* reference clock of the detector's retime flop, CMOS, 10 ps edges
vrefc refc 0 pulse(0 {vdd} {t0+100p} 10p 10p 615p 1250p)

* tank stand-in: 12.8 GHz, 0.5 V a side around vdd, 200 ohm a side
vtp   tps 0 sin({vdd} 0.5 12.8g 0 0 @PHASE@)
vtn   tns 0 sin({vdd} 0.5 12.8g 0 0 {@PHASE@+180})
rtp   tps tp 200
rtn   tns tn 200

* injection path
xref  inp inn op on stby ibr vccr 0 refbuf
xc2c  op 0 cparasitic c=10f                       $ cml2cmos input estimate
xc2cn on 0 cparasitic c=10f
xpg   op on en pgm ibm vccm vdd 0 pulsegen
xsw   tp tn pgm 0 inj_switch
xwpg  pgm 0 cparasitic c=3f                        $ top-level route to the switch
xrep  op on vdd pgr ckr ibh vcch vdd 0 pulsegen_half
xdum  vdd vdd pgr 0 inj_switch                     $ dummy: channel strapped to the tank centre
xwrep pgr 0 cparasitic c=4f                        $ top-level route to the detector
xwck  ckr 0 cparasitic c=4f                        $ top-level route of the start clock
xbb   tp tn pgr ckr refc bb ibd vccd vdd 0 bbpd    $ both sampler clocks, as in the top netlist

* refbuf's hysteresis latch starts in a defined state at zero input
.nodeset v(xref.cp)={vcc-0.1} v(xref.cn)={vcc-0.5}

.control
set num_threads=1
option method=trap
* 1 Gohm to ground on every node: the initial point otherwise fails
* in self-heating iterations of the HBTs at some corners
option rshunt=1e9
tran 0.1p @TSTOP@ 0 @TMAX@
set filetype=binary
write out.raw v(pgm) v(pgr) v(op) v(on) v(tp) v(tn) i(vccr) i(vccm) i(vcch) i(vccd) v(xbb.vref) v(ckr)
.endc
