* ---------------------------------------------------------------
* bias_dc.sp  bias output compliance and reference drift
* ---------------------------------------------------------------
.temp @TEMP@

* supplies ramp from 0 V: a plain operating point of this deck fails at some corners
vvcc   vcc    0    pwl(0 0 @RAMP@ {vcc})
vvdd   vdd    0    pwl(0 0 @RAMP@ {vdd})
ven    en     0    pwl(0 0 @RAMP@ {vdd})
xbg    vbg    irefg  vcc   0    bandgap
virf   irefg  iref   0
xbias  iref   en en en en  ib_vco ib_ref ib_pg ib_rep ib_bbpd ib_div1 ib_div2
+      ib_c2co ib_c2cr ib_out ib_gate  vcc vdd 0  bias

* outputs held at the low end of their compliance, then at the high end
vovco  ib_vco  0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @VCOHIGH@)
voref  ib_ref  0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
vopg   ib_pg   0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
vorep  ib_rep  0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
vobb   ib_bbpd 0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
vod1   ib_div1 0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
vod2   ib_div2 0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
voc2o  ib_c2co 0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
voc2r  ib_c2cr 0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
voout  ib_out  0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)
vogt   ib_gate 0  pwl(0 0.4 @STEP1@ 0.4 @STEP2@ @HIGH@)

.options method=trap
.control
set num_threads=1
tran 1n @STOP@ 0 @MAXSTEP@ uic
set filetype=binary
write dc.raw v(vbg) i(virf) i(vovco) i(voref) i(vopg) i(vorep) i(vobb) i(vod1) i(vod2) i(voc2o)
+ i(voc2r) i(voout) i(vogt)
.endc
