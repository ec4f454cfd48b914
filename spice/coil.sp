* ---------------------------------------------------------------
* coil.sp  centre-tapped tank coil, pi model
* ---------------------------------------------------------------
* Modelled, not drawn: the kit has no inductor model, so the coil is this
* model and stays outside every drawn cell. Its loss elements are part of
* the model: the kit's Rparasitic would carry the metal's TC, but signoff's
* netlist reader does not know it, so plain R with the same TC1 stand in.
* Halves are uncoupled; the metal TC lowers Q to about 8 at 125 C and
* raises it to about 14 at -40 C.
.subckt coil p n ct

* halves to the centre tap
lp      p     mp    0.225n                        $ 0.45 nH differential
ln      n     mn    0.225n
rp      mp    ct    1.645  tc1=3.53m              $ wL/R = 11 at 12.8 GHz
rn      mn    ct    1.645  tc1=3.53m

* substrate shunt, a side (to node 0: the port list has no vss)
xcp     p     sp    cparasitic  c=10f             $ underpass and oxide to substrate
xcn     n     sn    cparasitic  c=10f
rsp     sp    0     300                           $ substrate spreading, R_p 384 ohm total
rsn     sn    0     300

.ends coil
