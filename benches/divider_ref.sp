* ---------------------------------------------------------------
* divider_ref.sp  reference CML link to refc and CLK_CTRL
* ---------------------------------------------------------------
.param fref=@FREF@ tr=42p                               $ 25 ps 20-80 % edges

* supplies
vvcc   vcc  0    {vcc}
vvdd   vdd  0    {vdd}
vbcc   bcc  0    {vcc}
ibr    bcc  ibr  50u

* reference as refbuf's CML link, through 50 ohm a leg
vrp    rp   0    pulse({vcc-1.35} {vcc-0.95} 0 {tr} {tr} {0.5/fref-tr} {1/fref})
vrn    rn   0    pulse({vcc-0.95} {vcc-1.35} 0 {tr} {tr} {0.5/fref-tr} {1/fref})
rrp    rp   refp 50
rrn    rn   refn 50

* en tied high: the reference path stays on in standby
xc2c   refp refn refc vdd  ibr  vcc  vdd  0    cml2cmos
xdiv   refc clk_ctrl clk_ctrlb vdd 0 tspc_div8
xlrefc refc 0    cparasitic c=18f                       $ bbpd's retime flop 8 fF, 100 um of wire
xlctrl clk_ctrl 0 cparasitic c=15f                      $ logic clock root and its wire

* start state of every latch and flop
@IC@

* a 1 Tohm shunt on every node keeps the first Newton step of a forced start
* from a singular matrix; it draws picoamperes
.options warn=1 maxwarns=10 rshunt=1e12
.control
set num_threads=1
option method=trap
tran @STEP@ @STOP@ 0 @STEP@
set filetype=binary
write out.raw v(refp) v(refn) v(refc) v(clk_ctrl) i(vvcc) i(vvdd)
.endc
