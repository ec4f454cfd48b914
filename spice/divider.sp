* ---------------------------------------------------------------
* divider.sp  tank to D16: two CML and two TSPC halvings
* ---------------------------------------------------------------
.subckt divider tp tn d16 en ib1 ib2 ibc vcc vdd vss
x1     tp   tn   d2p  d2n  en   ib1  vcc  vss  cml_div2
x2     d2p  d2n  d4p  d4n  en   ib2  vcc  vss  cml_div2
x3     d4p  d4n  d4c  en   ibc  vcc  vdd  vss  cml2cmos
x4     d4c  d8   d8b  vdd  vss  tspc_div2
x5     d8   d16  d16b vdd  vss  tspc_div2

* wire loads
xw1    tp   vss  cparasitic c=5f                        $ tap from the tank, about 50 um a side
xw2    tn   vss  cparasitic c=5f
xw3    d2p  vss  cparasitic c=3f                        $ CML links between cells, about 30 um
xw4    d2n  vss  cparasitic c=3f
xw5    d4p  vss  cparasitic c=3f
xw6    d4n  vss  cparasitic c=3f
xw7    d4c  vss  cparasitic c=2f
xw8    d8   vss  cparasitic c=2f
xw9    d8b  vss  cparasitic c=1f
xw10   d16b vss  cparasitic c=1f
.ends divider
