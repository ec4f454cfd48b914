* ---------------------------------------------------------------
* bias.sp  bench deck of the bandgap and the bias mirrors
* ---------------------------------------------------------------

* supplies ramp from 0 V, enables follow vdd and drop to gate the outputs
vvcc   vcc    0    pwl(0 0 @RAMP@ {vcc})
vvccg  vccg   0    pwl(0 0 @RAMP@ {vcc})                 ; bandgap supply
vvdd   vdd    0    pwl(0 0 @RAMP@ {vdd})
ven    en     0    pwl(0 0 @RAMP@ {vdd} @GATE@ {vdd} @GATEEND@ 0)

xbg    vbg    irefg  vccg  0    bandgap
virf   irefg  iref   0
xbias  iref   en en en en  ib_vco ib_ref ib_pg ib_rep ib_bbpd ib_div1 ib_div2
+      ib_c2co ib_c2cr ib_out ib_gate  vcc vdd 0  bias

* tail references as the blocks draw them
.subckt npnload a vss
xq     a      a      e      vss  npn13G2 Nx=1
xre    e      vss    vss    rppd w=0.5u l=19u               ; 10 kohm degeneration
.ends npnload
.subckt npnhelp a vcc vss
xq     a      b      vss    vss  npn13G2 Nx=1
xqh    vcc    a      b      vss  npn13G2 Nx=1               ; base-current helper, a at two Vbe
xrh    b      vss    vss    rppd w=0.5u l=192u
.ends npnhelp

vmvco  ib_vco  lvco   0
xlvco  lvco    lvco   0     0    sg13_lv_nmos w=2u l=0.5u    ; vco_core's tail diode
vmref  ib_ref  lref   0
xlref  lref    0      npnload
vmpg   ib_pg   lpg    0
xlpg   lpg     0      npnload
vmrep  ib_rep  lrep   0
xlrep  lrep    0      npnload
vmbb   ib_bbpd lbb    0
xlbb   lbb     0      npnload
vmd1   ib_div1 ld1    0
xld1   ld1     0      npnload
vmd2   ib_div2 ld2    0
xld2   ld2     0      npnload
vmc2o  ib_c2co lc2o   0
xlc2o  lc2o    0      npnload
vmc2r  ib_c2cr lc2r   0
xlc2r  lc2r    0      npnload
vmout  ib_out  lout   0
xlout  lout    0      npnload
vmgt   ib_gate lgt    0
xlgt   lgt     vcc    0     npnhelp

.options method=trap
.control
set num_threads=1
tran 1n @STOP@ 0 @STEP@
set filetype=binary
write out.raw v(vbg) v(vcc) i(virf) i(vvcc) i(vvccg) i(vvdd) i(vmvco) i(vmref) i(vmpg) i(vmrep)
+ i(vmbb) i(vmd1) i(vmd2) i(vmc2o) i(vmc2r) i(vmout) i(vmgt)
.endc
