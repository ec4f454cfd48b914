* ---------------------------------------------------------------
* decalock.sp  analog top: every block, wired as in the architecture
* ---------------------------------------------------------------
* The logic attaches in the deck through the CMOS pins from en_vco to d16.
* Wire loads are estimates from the floorplan: the tank nets run to five
* loads around the coil, the reference link to three, the bias lines the
* length of the block.
.subckt decalock refp refn outp outn vdd vcc vss
+ en_vco en_inj en_div en_out inj_on stby out_en gate_rst
+ dac5 dac4 dac3 dac2 dac1 dac0 bank4 bank3 bank2 bank1 bank0
+ bb clk_ctrl clk_wd d16

* references
xbandgap vbg   iref  vcc   vss   bandgap
xbias    iref  en_vco en_inj en_div en_out ib_vco ib_ref ib_pg ib_rep ib_bbpd
+        ib_div1 ib_div2 ib_c2co ib_c2cr ib_out ib_gate vcc vdd vss bias

* oscillator and tuning
xvco     tp    tn    vtune bank4 bank3 bank2 bank1 bank0 ib_vco en_vco vdd vss vco
xdac     dac5  dac4  dac3  dac2  dac1  dac0  vtune vdd   vss   dac_r2r

* injection
xrefbuf  refp  refn  rp    rn    stby  ib_ref vcc  vss   refbuf
xpulse   rp    rn    inj_on pg   ib_pg vcc   vdd   vss   pulsegen
xswitch  tp    tn    pg    vss   inj_switch
xreplica rp    rn    en_inj rep  cks   ib_rep vcc  vdd   vss   pulsegen_half
* dummy switch on the replica, its channel at the tank's common mode
xdummy   vdd   vdd   rep   vss   inj_switch

* bang-bang detector and the reference divider
xbbpd    tp    tn    rep   cks   refc  bb    ib_bbpd vcc vdd vss bbpd
xrefc2c  rp    rn    refc  vdd   ib_c2cr vcc vdd vss cml2cmos
xrefdiv  refc  clk_ctrl clk_ctrl_b vdd vss tspc_div8

* oscillator divider and watchdog clock
xdivider tp    tn    d16   en_div ib_div1 ib_div2 ib_c2co vcc vdd vss divider
xwddiv   d16   clk_wd clk_wd_b vdd vss tspc_div8

* output
xgate    out_en d16  gate_rst tp tn  gp    gn    ib_gate vcc vdd vss outgate
xbuffer  tp    tn    gp    gn    outp  outn  en_out ib_out vcc vss outbuf

* wire loads
xwtp     tp    vss   cparasitic c=15f
xwtn     tn    vss   cparasitic c=15f
xwpg     pg    vss   cparasitic c=3f
xwrep    rep   vss   cparasitic c=4f
xwcks    cks   vss   cparasitic c=4f
xwrp     rp    vss   cparasitic c=6f
xwrn     rn    vss   cparasitic c=6f
xwrefc   refc  vss   cparasitic c=4f
xwvt     vtune vss   cparasitic c=5f
xwd16    d16   vss   cparasitic c=6f
xwgp     gp    vss   cparasitic c=3f
xwgn     gn    vss   cparasitic c=3f
xwiv     ib_vco  vss cparasitic c=8f
xwir     ib_ref  vss cparasitic c=8f
xwip     ib_pg   vss cparasitic c=8f
xwie     ib_rep  vss cparasitic c=8f
xwib     ib_bbpd vss cparasitic c=8f
xwi1     ib_div1 vss cparasitic c=8f
xwi2     ib_div2 vss cparasitic c=8f
xwio     ib_c2co vss cparasitic c=8f
xwic     ib_c2cr vss cparasitic c=8f
xwiu     ib_out  vss cparasitic c=8f
xwig     ib_gate vss cparasitic c=8f
.ends decalock
