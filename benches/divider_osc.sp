* ---------------------------------------------------------------
* divider_osc.sp  tank source into the divider, D16 into CLK_WD
* ---------------------------------------------------------------
.param fin=@FIN@ amp=@AMP@

* supplies; bias lines and the CLK_WD divider on supplies of their own
vvcc   vcc  0    {vcc}
vvdd   vdd  0    {vdd}
vbcc   bcc  0    {vcc}
vwdd   wdd  0    {vdd}
ven    en   0    {vdd}
@BIAS@

* tank: a differential sine around vdd through its source resistance
vsp    sp   0    dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
vsn    sn   0    dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
rsp    sp   tp   @OHMS@
rsn    sn   tn   @OHMS@

xdiv   tp   tn   d16  en   ib1  ib2  ibc  vcc  vdd  0  divider
xwd    d16  clk_wd clk_wdb wdd 0 tspc_div8
xld16  d16  0    cparasitic c=7f                        $ outgate's retiming flop 2 fF, 50 um of wire
xlwd   clk_wd 0  cparasitic c=15f                       $ logic clock root and its wire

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
write out.raw v(tp) v(tn) v(sp) v(xdiv.d4c) v(d16) v(clk_wd) i(vvcc) i(vvdd)
.endc
