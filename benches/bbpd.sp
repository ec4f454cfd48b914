* ---------------------------------------------------------------
* bbpd.sp  bench deck of the bang-bang phase detector
* ---------------------------------------------------------------
.include @STDCELL@

* supplies and bias
vvcc   vcc    0    {vcc}
vvdd   vdd    0    {vdd}
vvddb  vddb   0    {vdd}                           ; bench inverter
iib    0      ib   pwl(@BIAS@)

* tank, 16 x ref, phase and swing held around each pulse
vphase phase  0    pwl(@PHASE@)
vswing swing  0    pwl(@SWING@)
btp    tsp    0    v = {vdd} + v(swing) * sin(2 * pi * @FOUT@ * time - v(phase))
btn    tsn    0    v = {vdd} - v(swing) * sin(2 * pi * @FOUT@ * time - v(phase))
rtp    tsp    tp   200
rtn    tsn    tn   200

* replica pulse and start clock through 50 ohm
vpg    pgs    0    @PULSE@
rpg    pgs    pg   50
vcksl  cksl   0    pwl(0 0.8 0.5n @CKSLOW@)
vcks   ckss   cksl @START@
rcks   ckss   cks  50

* reference clock through a kit inverter
vrefs  refs   0    pulse(0 {vdd} @REFDELAY@ 30p 30p 595p @TREF@)
xrefc  refc   refs vddb 0  sg13g2_inv_2

* CLK_CTRL from refc, own supply
vvddd  vddd   0    {vdd}
xdiv   refc   clk  clkb vddd 0  tspc_div8

xdut   tp tn pg cks refc bb ib vcc vdd 0 bbpd
xlogic bb     0    cparasitic  c=12f                ; logic flop and route

.options method=trap
.control
set num_threads=1
tran 0.2p @STOP@ 0 @STEP@
set filetype=binary
write out.raw v(tp) v(tn) v(pg) v(refc) v(bb) v(tsp) v(tsn) i(vvcc) i(vvdd) v(xdut.dp) v(xdut.dn) v(xdut.ob) v(clk)
.endc
