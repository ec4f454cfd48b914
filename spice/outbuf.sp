* ---------------------------------------------------------------
* outbuf.sp  gated HBT CML output buffer
* ---------------------------------------------------------------
.subckt outbuf tp tn gp gn op on en ib vcc vss

* tank coupling
xctp   tp    bp    cap_cmim   w=3.1u  l=3.1u            ; 15 fF: light tank load, base swing about 0.3 of the tank's
xctn   tn    bn    cap_cmim   w=3.1u  l=3.1u
xrbp   vb    bp    vss  rppd  w=0.5u  l=9u              ; 4.7 kohm: 0.6 GHz corner, 50 mV drop at full base current
xrbn   vb    bn    vss  rppd  w=0.5u  l=9u

* signal pair, gate-off pair, steering pair
xq1    on    bp    es   vss   npn13G2 Nx=2              ; 1.8 mA a unit when switched, near peak fT
xq2    op    bn    es   vss   npn13G2 Nx=2
xq3    op    vb    ec   vss   npn13G2 Nx=2              ; closed state: most of the tail in op
xq4    on    vb    ec   vss   npn13G2 Nx=1              ; rest in on: closed level about half the running trough
xs1    es    gp    et   vss   npn13G2 Nx=2              ; gp high: tail to the signal pair; Nx=2 keeps the link load small
xs2    ec    gn    et   vss   npn13G2 Nx=2

* loads
xrlp   vcc   op    vss  rppd  w=8u    l=4.35u           ; 150 ohm: 0.45 V at 3 mA
xrln   vcc   on    vss  rppd  w=8u    l=4.35u

* tail mirror, 50 uA to about 3 mA
xqr    ib    nb    er   vss   npn13G2 Nx=1              ; reference at 50 uA
xcib   ib    vss   cap_cmim   w=8.1u  l=8.1u            ; 0.1 pF: the tail starts some ns after the bias, once outgate holds the link closed
xrer   er    vss   vss  rppd  w=0.5u  l=19u             ; 10 kohm: 0.5 V degeneration swamps the density step
xqh    hc    ib    nb   vss   npn13G2 Nx=1              ; base-current helper
xrhc   vcc   hc    vss  rppd  w=0.5u  l=38.2u           ; 20 kohm: holds the helper near 1 V collector-emitter
xrh    nb    vss   vss  rppd  w=0.5u  l=48u             ; 25 kohm: keeps the helper at about 50 uA
xqt    et    nb    ek   vss   npn13G2 Nx=8              ; tail, 0.45 mA a unit
xret   ek    vss   vss  rppd  w=8u    l=3.7u            ; 129 ohm: about 3 mA

* signal base bias, vcc - 0.25 V: splits forward collector-base bias between signal and steering pairs
xqb    cb    nb    eb   vss   npn13G2 Nx=2              ; 100 uA
xreb   eb    vss   vss  rppd  w=0.5u  l=9.5u
xrcb   vb    cb    vss  rppd  w=0.5u  l=24.7u           ; 13 kohm: drops 1.3 V so the sink stays under 1.6 V
xrvb   vcc   vb    vss  rppd  w=1u    l=9.35u           ; 2.5 kohm

* enable: en low pulls the mirror down
xmu    enb   vss   vcc  vcc   sg13_hv_pmos w=0.3u l=10u ; weak pull-up, about 5 uA when enabled
xmi    enb   en    vss  vss   sg13_hv_nmos w=1u   l=0.45u ; 3.3 V device on a 1.2 V gate: sinks the 5 uA easily
xmd1   nb    enb   vss  vss   sg13_hv_nmos w=1u   l=0.45u ; holds the tail line at vss in standby
xmd2   ib    enb   vss  vss   sg13_hv_nmos w=1u   l=0.45u

* wire loads
xwop   op    vss   cparasitic c=5f                      ; output route to the pad side
xwon   on    vss   cparasitic c=5f
xwbp   bp    vss   cparasitic c=2f
xwbn   bn    vss   cparasitic c=2f
xwes   es    vss   cparasitic c=2f
xwec   ec    vss   cparasitic c=1f
xwet   et    vss   cparasitic c=2f
xwvb   vb    vss   cparasitic c=2f
xwnb   nb    vss   cparasitic c=2f
xwer   er    vss   cparasitic c=1f
xwek   ek    vss   cparasitic c=1f
xwhc   hc    vss   cparasitic c=1f
xwcb   cb    vss   cparasitic c=1f
xweb   eb    vss   cparasitic c=1f
xwenb  enb   vss   cparasitic c=1f
xwib   ib    vss   cparasitic c=10f                     ; route from the bias block
.ends outbuf
