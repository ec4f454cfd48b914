* ---------------------------------------------------------------
* outgate_standby.sp  output path currents with its bias gated
* ---------------------------------------------------------------

* supplies ramp from 0 V: the HBT operating point converges only through gmin stepping
vvcc   vcc    0    pwl(0 0 @RAMP@ {vcc})                 ; outbuf
vvccg  vccg   0    pwl(0 0 @RAMP@ {vcc})                 ; outgate
vvdd   vdd    0    pwl(0 0 @RAMP@ {vdd})                 ; outgate flop
vrst   rst    0    pwl(0 0 @RAMP@ {vdd})                 ; logic holds reset in standby
ven    en     0    0                                     ; OUT_EN and the buffer's enable low
vd16   d16    0    0
vtp    tp     0    pwl(0 0 @RAMP@ {vdd})                 ; oscillator off: tank at its centre tap
vtn    tn     0    pwl(0 0 @RAMP@ {vdd})

* gated bias outputs: leak and pull-down
iibo   vcc    ibo  @IBIAS@
iibg   vccg   ibg  @IBIAS@
xpdo   ibo    vcc  0     0    sg13_hv_nmos w=0.5u l=0.45u
xpdg   ibg    vccg 0     0    sg13_hv_nmos w=0.5u l=0.45u

xgate  en d16 rst tp tn gp gn ibg vccg vdd 0  outgate
xbuf   tp tn gp gn op on en ibo vcc 0  outbuf
xload  op     on   cparasitic c=60f

.options method=trap
.control
set num_threads=1
tran 10p @STOP@ 0 100p uic
set filetype=binary
write standby.raw i(vvcc) i(vvccg) i(vvdd) v(xgate.nl) v(xbuf.nb)
.endc
