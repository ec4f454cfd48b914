* ---------------------------------------------------------------
* capbank_cell.sp  switched-capacitor cell, sized by parameters
* ---------------------------------------------------------------
* b high: M_SW on, internal nets held at 0 V through R_B.
* b low: M_SW off, internal nets held at vdd/2 through R_B. A vdd bias
* would put vdd plus the internal swing (1.5 V at 1.1 V differential
* peak) across the gate oxide. At vdd/2 the nets stay within 0.26 to
* 0.91 V (typ), so the junctions stay reverse biased and the gate off.
* Defaults are the unit (LSB) cell; figures below are half circuit, typ.
.subckt capbank_cell p n b vdd vss
+ csw_w=2.73u csw_l=2.73u sw_w=10u sw_ng=4 rb_l=18.6u cint=1.1f ctank=0.8f cgate=1.5f

* coupling capacitors C_SW
* bottom plate (MINUS) on the tank keeps its substrate load off the internal nets
xcp     intp  p     cap_cmim      w={csw_w} l={csw_l}        $ unit 11.6 fF: step C_SW^2/(C_SW+C_PAR) = 6.8 fF, 0.5% of f
xcn     intm  n     cap_cmim      w={csw_w} l={csw_l}

* switch M_SW
* 2R_SW 65 ohm x 10 um/sw_w (90 at slow): Q_on = 1/(w C_SW R_SW) = 35, 23 at slow
* off: 0.60 fF/um, C_PAR/C_SW = 0.5 from the switch; wider buys Q_on with C_ON/C_OFF
xsw     intp  b     intm  vss     sg13_lv_nmos  w={sw_w} l=0.13u ng={sw_ng}   $ 2.5 um fingers

* bias resistors R_B
* unit 9.5 kohm: R_OFF = R_B((C_SW+C_PAR)/C_SW)^2 = 27 kohm; all cells off, 4 kohm:
* 5% of the tank's loss
* indirect noise of both R_B -153 dBc/Hz at 1 MHz (unit), -130 (MSB)
* longer is no better: above about 10 kohm the rppd's own capacitance makes it a line
xrbp    intp  x     vss           rppd          w=0.5u l={rb_l}
xrbn    intm  x     vss           rppd          w=0.5u l={rb_l}

* bias driver: x at vdd/2 while b is low, 0 V while b is high
* the divider's noise moves both nets alike: -117 dBc/Hz at 1 MHz for the whole bank
xpu     y     b     vdd   vdd     sg13_lv_pmos  w=0.6u  l=0.13u     $ 3 kohm on, 2% of the divider
xrup    y     x     vss           rhigh         w=0.5u  l=20u       $ 65 kohm: 9 uA a cell while off
xrdn    x     vss   vss           rhigh         w=0.5u  l=20u       $ matched to xrup: x at vdd/2
xpd     x     b     vss   vss     sg13_lv_nmos  w=0.3u  l=0.13u     $ holds x at 0 V, no current while on

* wire loads
xwp     p     vss   cparasitic    c={ctank}                       $ tank feed and Metal5 plate to substrate
xwn     n     vss   cparasitic    c={ctank}
xwip    intp  vss   cparasitic    c={cint}                        $ top plate down to the switch's drains
xwim    intm  vss   cparasitic    c={cint}
xwb     b     vss   cparasitic    c={cgate}                       $ gate line along the fingers
xwx     x     vss   cparasitic    c=1.0f                          $ local, about 10 um
xwy     y     vss   cparasitic    c=0.5f                          $ local, a few um

.ends capbank_cell
