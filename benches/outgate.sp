* ---------------------------------------------------------------
* outgate.sp  bench deck of the output gate and buffer
* ---------------------------------------------------------------
.include @STDCELL@

* supplies, one per block, and bias, ramped from 0 V: the HBT operating point
* converges only through gmin stepping, so the run starts from zero instead
vvcc   vcc    0    pwl(0 0 @RAMP@ {vcc})                 ; outbuf
vvccg  vccg   0    pwl(0 0 @RAMP@ {vcc})                 ; outgate
vvdd   vdd    0    pwl(0 0 @RAMP@ {vdd})                 ; outgate flop
vvddb  vddb   0    pwl(0 0 @RAMP@ {vdd})                 ; bench inverters, outbuf enable
iibo   vcc    ibo  pwl(0 0 @RAMP@ @IBIAS@)               ; bias ib_out
iibg   vccg   ibg  pwl(0 0 @RAMP@ @IBIAS@)               ; bias ib_gate

* tank stand-in, 200 ohm a side
vtp    tsp    0    sin({vdd} @AMP@ @FOUT@ 0 0 0)
vtn    tsn    0    sin({vdd} -@AMP@ @FOUT@ 0 0 0)
rtp    tsp    tp   200
rtn    tsn    tn   200

* d16, OUT_EN and reset through kit inverters
vd16   d16s   0    pwl(@D16@)
xd16   d16    d16s vddb 0  sg13g2_inv_1
vens   ens    0    pwl(@EN@)
xen    en     ens  vddb 0  sg13g2_inv_1
vrsts  rsts   0    pwl(@RST@)
xrst   rst    rsts vddb 0  sg13g2_inv_1

xgate  en d16 rst tp tn gp gn ibg vccg vdd 0  outgate
xbuf   tp tn gp gn op on vddb ibo vcc 0  outbuf

* serializer load
xload  op     on   cparasitic c=60f
xlp    op     0    cparasitic c=5f
xln    on     0    cparasitic c=5f

.options method=trap
.control
set num_threads=1
tran 0.2p @STOP@ 0 @STEP@ uic
set filetype=binary
write out.raw v(op) v(on) v(tp) v(tn) v(gp) v(gn) v(en) v(rst) v(d16) i(vvcc) i(vvccg) i(vvdd)
.endc
