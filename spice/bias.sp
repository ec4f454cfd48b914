* ---------------------------------------------------------------
* bias.sp  reference mirrors to every tail, gated per block
* ---------------------------------------------------------------
.subckt bias iref en_vco en_inj en_div en_out ib_vco ib_ref ib_pg ib_rep ib_bbpd
+ ib_div1 ib_div2 ib_c2co ib_c2cr ib_out ib_gate vcc vdd vss

* iref in, 10 uA copies
xmn0     iref     iref     vss      vss      sg13_hv_nmos w=2u l=2u     ; long: matching and low output conductance
xmn1     pg       iref     vss      vss      sg13_hv_nmos w=2u l=2u
xmn2     pv       iref     vss      vss      sg13_hv_nmos w=2u l=2u

* vcc reference, 10 uA
xmp0     pg       pg       vcc      vcc      sg13_hv_pmos w=2u l=2u

* enable level shift to vcc: low while enabled
xmlpi    ni       pg       vcc      vcc      sg13_hv_pmos w=0.4u l=2u   ; 2 uA pull-up
xmlni    ni       en_inj   vss      vss      sg13_hv_nmos w=1u l=0.45u
xmlpd    nd       pg       vcc      vcc      sg13_hv_pmos w=0.4u l=2u
xmlnd    nd       en_div   vss      vss      sg13_hv_nmos w=1u l=0.45u
xmlpo    no       pg       vcc      vcc      sg13_hv_pmos w=0.4u l=2u
xmlno    no       en_out   vss      vss      sg13_hv_nmos w=1u l=0.45u

* 50 uA outputs from vcc: mirror device, then a series switch
xmoref   sref     pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5; 5 x the reference
xmsref   ib_ref   vss      sref     vcc      sg13_hv_pmos w=2u l=0.45u  ; always on, kept for equal drop
xmoc2r   sc2r     pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsc2r   ib_c2cr  vss      sc2r     vcc      sg13_hv_pmos w=2u l=0.45u
xmopg    spg      pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmspg    ib_pg    ni       spg      vcc      sg13_hv_pmos w=2u l=0.45u
xmorep   srep     pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsrep   ib_rep   ni       srep     vcc      sg13_hv_pmos w=2u l=0.45u
xmobb    sbb      pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsbb    ib_bbpd  ni       sbb      vcc      sg13_hv_pmos w=2u l=0.45u
xmod1    sd1      pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsd1    ib_div1  nd       sd1      vcc      sg13_hv_pmos w=2u l=0.45u
xmod2    sd2      pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsd2    ib_div2  nd       sd2      vcc      sg13_hv_pmos w=2u l=0.45u
xmoc2o   sc2o     pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsc2o   ib_c2co  nd       sc2o     vcc      sg13_hv_pmos w=2u l=0.45u
xmoout   sout     pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsout   ib_out   no       sout     vcc      sg13_hv_pmos w=2u l=0.45u
xmogt    sgt      pg       vcc      vcc      sg13_hv_pmos w=10u l=2u ng=5
xmsgt    ib_gate  no       sgt      vcc      sg13_hv_pmos w=2u l=0.45u

* gated outputs held at vss: no block's reference floats in standby
xmpdpg   ib_pg    ni       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdrep  ib_rep   ni       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdbb   ib_bbpd  ni       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdd1   ib_div1  nd       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdd2   ib_div2  nd       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdc2o  ib_c2co  nd       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdout  ib_out   no       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdgt   ib_gate  no       vss      vss      sg13_hv_nmos w=0.5u l=0.45u
xmpdvco  ib_vco   nvb      vss      vss      sg13_lv_nmos w=0.3u l=0.13u

* ib_vco from vdd: a source that can never lift the 1.2 V diode above vdd
xmpv0    pv       pv       vdd      vdd      sg13_lv_pmos w=4u l=1u     ; wide: small saturation voltage under 1.14 V
xmpvo    svco     pv       vdd      vdd      sg13_lv_pmos w=20u l=1u ng=5
xmpvs    ib_vco   nvb      svco     vdd      sg13_lv_pmos w=4u l=0.13u
xmivn    nvb      en_vco   vss      vss      sg13_lv_nmos w=0.3u l=0.13u
xmivp    nvb      en_vco   vdd      vdd      sg13_lv_pmos w=0.6u l=0.13u

* wire loads
xw01     iref     vss      cparasitic c=2f
xw02     pg       vss      cparasitic c=20f                             ; gate line along eleven outputs
xw03     pv       vss      cparasitic c=2f
xw04     ni       vss      cparasitic c=5f
xw05     nd       vss      cparasitic c=5f
xw06     no       vss      cparasitic c=5f
xw07     nvb      vss      cparasitic c=1f
xw08     sref     vss      cparasitic c=1f                              ; mirror drains
xw09     sc2r     vss      cparasitic c=1f
xw10     spg      vss      cparasitic c=1f
xw11     srep     vss      cparasitic c=1f
xw12     sbb      vss      cparasitic c=1f
xw13     sd1      vss      cparasitic c=1f
xw14     sd2      vss      cparasitic c=1f
xw15     sc2o     vss      cparasitic c=1f
xw16     sout     vss      cparasitic c=1f
xw17     sgt      vss      cparasitic c=1f
xw18     svco     vss      cparasitic c=1f
xw19     ib_vco   vss      cparasitic c=10f                             ; routes to the blocks
xw20     ib_ref   vss      cparasitic c=10f
xw21     ib_pg    vss      cparasitic c=10f
xw22     ib_rep   vss      cparasitic c=10f
xw23     ib_bbpd  vss      cparasitic c=10f
xw24     ib_div1  vss      cparasitic c=10f
xw25     ib_div2  vss      cparasitic c=10f
xw26     ib_c2co  vss      cparasitic c=10f
xw27     ib_c2cr  vss      cparasitic c=10f
xw28     ib_out   vss      cparasitic c=10f
xw29     ib_gate  vss      cparasitic c=10f
.ends bias
