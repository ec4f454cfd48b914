* ---------------------------------------------------------------
* vco.sp  Oscillator assembly: coil, core, varactor, bank
* ---------------------------------------------------------------
.subckt vco tp tn vtune b4 b3 b2 b1 b0 ib en vdd vss

xcoil   tp    tn    vdd                                  coil
xcore   tp    tn    ib    en    vdd   vss                vco_core
xvar    tp    tn    vtune vss                            varactor
xbank   tp    tn    b4    b3    b2    b1    b0  vdd vss  capbank

* fixed tank capacitance, centres the bank on 12.8 GHz
xtp     tp    tn    cap_cmim    w=5.15u l=5.15u              $ 41 fF, two opposed plates keep the halves alike
xtn     tn    tp    cap_cmim    w=5.15u l=5.15u
xwtp    tp    vss   cparasitic  c=1.5f                       $ bottom plates to substrate
xwtn    tn    vss   cparasitic  c=1.5f

* tank wiring between the four blocks
xwp     tp    vss   cparasitic  c=6f                     $ about 60 um of top metal a side
xwn     tn    vss   cparasitic  c=6f

.ends vco
