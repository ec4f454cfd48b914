* ---------------------------------------------------------------
* outbuf.sp  bench deck of the output buffer, gate open
* ---------------------------------------------------------------
.include @STDCELL@

* supplies and bias ramped from 0 V: the HBT operating point converges only through gmin stepping
vvcc   vcc    0    pwl(0 0 @RAMP@ {vcc})                 ; outbuf
vvccg  vccg   0    pwl(0 0 @RAMP@ {vcc})                 ; outgate
vvdd   vdd    0    pwl(0 0 @RAMP@ {vdd})                 ; outgate flop
vvddb  vddb   0    pwl(0 0 @RAMP@ {vdd})                 ; bench inverters, outbuf enable
iibo   vcc    ibo  pwl(0 0 @RAMP@ @IBIAS@)               ; bias ib_out
iibg   vccg   ibg  pwl(0 0 @RAMP@ @IBIAS@)               ; bias ib_gate

* tank stand-in, 200 ohm a side, ammeters at each block's pins
vtp    tsp    0    sin({vdd} @AMP@ @FOUT@ 0 0 0)
vtn    tsn    0    sin({vdd} -@AMP@ @FOUT@ 0 0 0)
rtp    tsp    tp   200
rtn    tsn    tn   200
vmbp   tp     btp  0
vmbn   tn     btn  0
vmgp   tp     gtp  0
vmgn   tn     gtn  0

* gate held open: OUT_EN high, reset low, d16 running
vd16   d16s   0    pulse(0 {vdd} 0.1n 30p 30p @HALF@ @TD16@)
xd16   d16    d16s vddb 0  sg13g2_inv_1
xen    en     0    vddb 0  sg13g2_inv_1
xrst   rst    vddb vddb 0  sg13g2_inv_1

xgate  en d16 rst gtp gtn gp gn ibg vccg vdd 0  outgate
xbuf   btp btn gp gn op on vddb ibo vcc 0  outbuf

* serializer load
xload  op     on   cparasitic c=60f
xlp    op     0    cparasitic c=5f
xln    on     0    cparasitic c=5f

.options method=trap
.control
set num_threads=1
tran 0.2p @STOP@ 0 @STEP@ uic
set filetype=binary
write out.raw v(op) v(on) v(btp) v(btn) i(vmbp) i(vmbn) i(vmgp) i(vmgn) i(vvcc) v(gp) v(gn)
.endc
