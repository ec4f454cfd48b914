* ---------------------------------------------------------------
* pulsegen_zero.sp  refbuf at zero differential and its hysteresis
* ---------------------------------------------------------------
.param cm = {vcc - 0.4}

vccr  vccr 0 {vcc}
vccb  vccb 0 {vcc}
vstby stby 0 0
ibr   vccb ibr 50u

* common mode plus seeded noise, 1 mV rms a leg, then a slow +-30 mV triangle
vrp   rp 0 pwl(@NOISEP@)
vrn   rn 0 pwl(@NOISEN@)
rsp   rp inp 50
rsn   rn inn 50

xref  inp inn op on stby ibr vccr 0 refbuf
xlp   op 0 cparasitic c=50f                        $ two pulse generator inputs and cml2cmos
xln   on 0 cparasitic c=50f

* refbuf's hysteresis latch starts in a defined state at zero input
.nodeset v(xref.cp)={vcc-0.1} v(xref.cn)={vcc-0.5}

.control
set num_threads=1
option method=trap
* 1 Gohm to ground on every node: the initial point otherwise fails
* in self-heating iterations of the HBTs at some corners
option rshunt=1e9
tran 1p @TSTOP@ 0 5p
set filetype=binary
write out.raw v(inp) v(inn) v(op) v(on)
.endc
