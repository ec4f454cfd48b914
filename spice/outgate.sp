* ---------------------------------------------------------------
* outgate.sp  glitch-free output gate retimed to the output
* ---------------------------------------------------------------
.subckt outgate en d16 rst ckp ckn gp gn ib vcc vdd vss

* ----- CMOS flop on d16, cleared by rst -----
* clock and reset phases
xmck1n  ckb   d16   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ; near minimum: 800 MHz only
xmck1p  ckb   d16   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u
xmck2n  ckt   ckb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u
xmck2p  ckt   ckb   vdd   vdd   sg13_lv_pmos w=1u   l=0.13u
xmrsn   rstb  rst   vss   vss   sg13_lv_nmos w=0.3u l=0.13u
xmrsp   rstb  rst   vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u

* master, transparent while d16 low
xmt1n   en    ckb   ma    vss   sg13_lv_nmos w=0.3u l=0.13u
xmt1p   en    ckt   ma    vdd   sg13_lv_pmos w=0.6u l=0.13u
xmm1n   mb    ma    mx    vss   sg13_lv_nmos w=0.6u l=0.13u ; nand with rstb
xmm2n   mx    rstb  vss   vss   sg13_lv_nmos w=0.6u l=0.13u
xmm1p   mb    ma    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u
xmm2p   mb    rstb  vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u
xmf1n   mf    mb    vss   vss   sg13_lv_nmos w=0.3u l=0.13u
xmf1p   mf    mb    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u
xmt2n   mf    ckt   ma    vss   sg13_lv_nmos w=0.3u l=0.13u
xmt2p   mf    ckb   ma    vdd   sg13_lv_pmos w=0.6u l=0.13u

* slave, transparent while d16 high
xmt3n   mb    ckt   sa    vss   sg13_lv_nmos w=0.3u l=0.13u
xmt3p   mb    ckb   sa    vdd   sg13_lv_pmos w=0.6u l=0.13u
xms1n   q     sa    vss   vss   sg13_lv_nmos w=0.6u l=0.13u ; nor with rst
xms2n   q     rst   vss   vss   sg13_lv_nmos w=0.6u l=0.13u
xms1p   q     sa    sy    vdd   sg13_lv_pmos w=1.2u l=0.13u
xms2p   sy    rst   vdd   vdd   sg13_lv_pmos w=1.2u l=0.13u
xmf2n   sf    q     vss   vss   sg13_lv_nmos w=0.3u l=0.13u
xmf2p   sf    q     vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u
xmt4n   sf    ckb   sa    vss   sg13_lv_nmos w=0.3u l=0.13u
xmt4p   sf    ckt   sa    vdd   sg13_lv_pmos w=0.6u l=0.13u

* level shifter drive
xmb1n   qn    q     vss   vss   sg13_lv_nmos w=0.5u l=0.13u
xmb1p   qn    q     vdd   vdd   sg13_lv_pmos w=1u   l=0.13u
xmb2n   qp    qn    vss   vss   sg13_lv_nmos w=0.5u l=0.13u
xmb2p   qp    qn    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u

* ----- level shift to CML -----
* cascodes keep each HBT under 1.6 V collector-emitter
xqla    lcn   qp    nt    vss   npn13G2 Nx=1            ; emitters sit one Vbe under vdd
xqlb    lcp   qn    nt    vss   npn13G2 Nx=1
xqka    lsn   tap1  lcn   vss   npn13G2 Nx=1
xqkb    lsp   tap1  lcp   vss   npn13G2 Nx=1
xrla    vcc   lsn   vss   rppd  w=0.5u  l=11.3u         ; 6 kohm: 0.3 V at 50 uA
xrlb    vcc   lsp   vss   rppd  w=0.5u  l=11.3u
xqlt    nt    nl    vss   vss   npn13G2 Nx=1            ; 50 uA, no degeneration: nt is only 0.4 V

* ----- two master-slave flops at the output rate -----
* the first samples the level-shifted edge at any phase, the second gives a
* near-metastable sample a further period to resolve before the output latch
* first master, transparent while the clock is low
xqd11   m1n   lsp   d1    vss   npn13G2 Nx=1            ; smallest device: least load on clock and previous stage
xqd12   m1p   lsn   d1    vss   npn13G2 Nx=1
xqh11   m1n   m1p   h1    vss   npn13G2 Nx=1
xqh12   m1p   m1n   h1    vss   npn13G2 Nx=1
xqd1c   d1    cn    t1    vss   npn13G2 Nx=1
xqh1c   h1    cp    t1    vss   npn13G2 Nx=1
xqt1    t1    nl    vss   vss   npn13G2 Nx=6            ; 300 uA: about 6 ps regeneration at 125 C
xrm1n   vcc   m1n   vss   rppd  w=0.5u  l=1.33u         ; 833 ohm: 0.25 V swing
xrm1p   vcc   m1p   vss   rppd  w=0.5u  l=1.33u

* first slave, transparent while the clock is high
xqd21   s1n   m1p   d2    vss   npn13G2 Nx=1
xqd22   s1p   m1n   d2    vss   npn13G2 Nx=1
xqh21   s1n   s1p   h2    vss   npn13G2 Nx=1
xqh22   s1p   s1n   h2    vss   npn13G2 Nx=1
xqd2c   d2    cp    t2    vss   npn13G2 Nx=1
xqh2c   h2    cn    t2    vss   npn13G2 Nx=1
xqt2    t2    nl    vss   vss   npn13G2 Nx=6            ; 300 uA
xrs1n   vcc   s1n   vss   rppd  w=0.5u  l=1.33u
xrs1p   vcc   s1p   vss   rppd  w=0.5u  l=1.33u

* second master, transparent while the clock is low
xqd31   m2n   s1p   d3    vss   npn13G2 Nx=1
xqd32   m2p   s1n   d3    vss   npn13G2 Nx=1
xqh31   m2n   m2p   h3    vss   npn13G2 Nx=1
xqh32   m2p   m2n   h3    vss   npn13G2 Nx=1
xqd3c   d3    cn    t3    vss   npn13G2 Nx=1
xqh3c   h3    cp    t3    vss   npn13G2 Nx=1
xqt3    t3    nl    vss   vss   npn13G2 Nx=6            ; 300 uA
xrm2n   vcc   m2n   vss   rppd  w=0.5u  l=1.33u
xrm2p   vcc   m2p   vss   rppd  w=0.5u  l=1.33u

* second slave, transparent while the clock is high
xqd41   s2n   m2p   d4    vss   npn13G2 Nx=1
xqd42   s2p   m2n   d4    vss   npn13G2 Nx=1
xqh41   s2n   s2p   h4    vss   npn13G2 Nx=1
xqh42   s2p   s2n   h4    vss   npn13G2 Nx=1
xqd4c   d4    cp    t4    vss   npn13G2 Nx=1
xqh4c   h4    cn    t4    vss   npn13G2 Nx=1
xqt4    t4    nl    vss   vss   npn13G2 Nx=6            ; 300 uA
xrs2n   vcc   s2n   vss   rppd  w=0.5u  l=1.33u
xrs2p   vcc   s2p   vss   rppd  w=0.5u  l=1.33u

* ----- output latch, transparent while the clock is low -----
xqd51   ln    s2p   d5    vss   npn13G2 Nx=1
xqd52   lp    s2n   d5    vss   npn13G2 Nx=1
xqh51   ln    lp    h5    vss   npn13G2 Nx=1
xqh52   lp    ln    h5    vss   npn13G2 Nx=1
xqd5c   d5    cn    t5    vss   npn13G2 Nx=1
xqh5c   h5    cp    t5    vss   npn13G2 Nx=1
xqt5    t5    nl    vss   vss   npn13G2 Nx=12           ; 600 uA: short clock-to-output, sets the gate edge
xrln    vcc   ln    vss   rppd  w=0.5u  l=1.01u         ; 667 ohm: 0.4 V link swing
xrlp    vcc   lp    vss   rppd  w=0.5u  l=1.01u

* ----- link followers -----
xqfp    vcc   lp    gp    vss   npn13G2 Nx=1            ; 200 uA
xqfn    vcc   ln    gn    vss   npn13G2 Nx=1
xcfp    lp    gp    cap_cmim   w=5.1u  l=5.1u           ; 40 fF feed-forward: outbuf's steering pair takes 1.4 fC a switch
xcfn    ln    gn    cap_cmim   w=5.1u  l=5.1u
xqgp    gp    tap2  fp    vss   npn13G2 Nx=1            ; cascode under the follower
xqgn    gn    tap2  fn    vss   npn13G2 Nx=1
xqsp    fp    nl    vss   vss   npn13G2 Nx=4            ; 200 uA: pulls the falling leg of the link
xqsn    fn    nl    vss   vss   npn13G2 Nx=4

* ----- output-rate clock: ckp, ckn sit on the tank, AC-coupled here -----
xccp    ckp   cp    cap_cmim   w=4.0u  l=4.0u           ; 25 fF into five clock pairs: about half the tank swing
xccn    ckn   cn    cap_cmim   w=4.0u  l=4.0u
xrcp    tap2  cp    vss   rppd  w=0.5u  l=19u           ; 10 kohm bias
xrcn    tap2  cn    vss   rppd  w=0.5u  l=19u

* ----- bias: 50 uA a unit emitter, taps at vcc - 0.7 V and vcc - 1.1 V -----
* tails are not degenerated because the level shifter's has only 0.4 V
xqr     ib    nl    vss   vss   npn13G2 Nx=1            ; reference unit
xmh     vcc   ib    nl    vss   sg13_hv_nmos w=20u l=0.45u ng=4 ; base-current helper: no breakdown at 2.5 V, no gate current
xrh     nl    vss   vss   rppd  w=0.5u  l=192u          ; 100 kohm
xra     vcc   tap1  vss   rppd  w=0.5u  l=27u           ; 14 kohm
xrb     tap1  tap2  vss   rppd  w=0.5u  l=15u           ; 8 kohm: clock pairs under 1.6 V collector-emitter
xrc     tap2  bs    vss   rppd  w=0.5u  l=34.3u         ; 18 kohm: holds the sink under 1.6 V
xqbs    bs    nl    vss   vss   npn13G2 Nx=1            ; 50 uA

* standby: with ib held at vss the tails would sit near 2.6 V collector-emitter
* on a floating base line and avalanche, so the line is clamped to vss
xmsu    sb    vss   vcc   vcc   sg13_hv_pmos w=0.3u l=20u ; weak pull-up, about 1 uA while biased
xmss    sb    ib    vss   vss   sg13_hv_nmos w=1u   l=1u  ; on once ib lifts its pin
xmsd    nl    sb    vss   vss   sg13_hv_nmos w=1u   l=0.45u ; kilohms against the tails' leakage

* ----- wire loads -----
xw01    ckb   vss   cparasitic c=1f                     ; flop nets
xw02    ckt   vss   cparasitic c=1f
xw03    rstb  vss   cparasitic c=1f
xw04    ma    vss   cparasitic c=1f
xw05    mb    vss   cparasitic c=1f
xw06    mx    vss   cparasitic c=1f
xw07    mf    vss   cparasitic c=1f
xw08    sa    vss   cparasitic c=1f
xw09    sy    vss   cparasitic c=1f
xw10    sf    vss   cparasitic c=1f
xw11    q     vss   cparasitic c=1f
xw12    qn    vss   cparasitic c=1f
xw13    qp    vss   cparasitic c=1f
xw14    lcn   vss   cparasitic c=1f
xw15    lcp   vss   cparasitic c=1f
xw16    nt    vss   cparasitic c=1f
xw17    lsp   vss   cparasitic c=2f                     ; level shifter to the first master
xw18    lsn   vss   cparasitic c=2f
xw19    m1p   vss   cparasitic c=2f                     ; latch outputs
xw20    m1n   vss   cparasitic c=2f
xw21    s1p   vss   cparasitic c=2f
xw22    s1n   vss   cparasitic c=2f
xw23    m2p   vss   cparasitic c=2f
xw24    m2n   vss   cparasitic c=2f
xw25    s2p   vss   cparasitic c=2f
xw26    s2n   vss   cparasitic c=2f
xw27    lp    vss   cparasitic c=2f
xw28    ln    vss   cparasitic c=2f
xw29    d1    vss   cparasitic c=1f                     ; emitter nodes
xw30    h1    vss   cparasitic c=1f
xw31    t1    vss   cparasitic c=1f
xw32    d2    vss   cparasitic c=1f
xw33    h2    vss   cparasitic c=1f
xw34    t2    vss   cparasitic c=1f
xw35    d3    vss   cparasitic c=1f
xw36    h3    vss   cparasitic c=1f
xw37    t3    vss   cparasitic c=1f
xw38    d4    vss   cparasitic c=1f
xw39    h4    vss   cparasitic c=1f
xw40    t4    vss   cparasitic c=1f
xw41    d5    vss   cparasitic c=1f
xw42    h5    vss   cparasitic c=1f
xw43    t5    vss   cparasitic c=1f
xw44    fp    vss   cparasitic c=1f
xw45    fn    vss   cparasitic c=1f
xw46    cp    vss   cparasitic c=4f                     ; clock spine to five latches
xw47    cn    vss   cparasitic c=4f
xw48    tap1  vss   cparasitic c=4f                     ; bias lines along the latches
xw49    tap2  vss   cparasitic c=4f
xw50    nl    vss   cparasitic c=4f
xw51    bs    vss   cparasitic c=1f
xw52    sb    vss   cparasitic c=1f
xw53    gp    vss   cparasitic c=5f                     ; link to outbuf
xw54    gn    vss   cparasitic c=5f
xw55    ib    vss   cparasitic c=10f                    ; route from the bias block
.ends outgate
