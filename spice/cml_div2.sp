* ---------------------------------------------------------------
* cml_div2.sp  HBT CML master-slave divide-by-2
* ---------------------------------------------------------------
.subckt cml_div2 inp inn op on en ib vcc vss

* input coupling, clock bias
xcinp  inp  ckp  cap_cmim  w=4u    l=4u                 $ 25 fF: about 70% of the swing reaches the base
xcinn  inn  ckn  cap_cmim  w=4u    l=4u
xrbp   ckp  vcb  vss  rppd  w=0.5u  l=10u               $ 5.3 kohm: corner near 0.8 GHz
xrbn   ckn  vcb  vss  rppd  w=0.5u  l=10u
xrcb   vcc  nd   vss  rppd  w=0.5u  l=19.2u             $ 10 kohm: vcb = vcc - 0.5 V - Vbe
xqcb   nd   nd   vcb  vss   npn13G2 Nx=1                $ clock bias diode
xqcs   vcb  vcb  ncs  vss   npn13G2 Nx=1                $ keeps the leg's Vce under 1.6 V
xqcbt  ncs  ib   ncb  vss   npn13G2 Nx=1                $ unit mirror leg
xrecb  ncb  ns   vss  rppd  w=0.5u  l=9.4u              $ as the reference
xccb   vcb  vcc  cap_cmim  w=8u    l=8u                 $ 100 fF: holds vcb against clock feedthrough

* master latch, tracks while ckp is high
xrmp   vcc  mp   vss  rppd  w=1u    l=4.15u             $ 1.14 kohm: 0.4 V swing at 0.35 mA
xrmn   vcc  mn   vss  rppd  w=1u    l=4.15u
xqm1   mp   sp   mt   vss   npn13G2 Nx=1                $ data pair: slave output, inverted
xqm2   mn   sn   mt   vss   npn13G2 Nx=1
xqm3   mn   mp   mh   vss   npn13G2 Nx=1                $ hold pair
xqm4   mp   mn   mh   vss   npn13G2 Nx=1
xqm5   mt   ckp  mc   vss   npn13G2 Nx=1                $ clock pair
xqm6   mh   ckn  mc   vss   npn13G2 Nx=1
xqm7   mc   ib   mte  vss   npn13G2 Nx=4                $ tail 0.35 mA
xrme   mte  ns   vss  rppd  w=2u    l=4.92u             $ 0.236 V, plus 14 mV more Vbe than the reference

* slave latch, tracks while ckn is high
xrsp   vcc  sp   vss  rppd  w=1u    l=4.15u
xrsn   vcc  sn   vss  rppd  w=1u    l=4.15u
xqs1   sn   mp   st   vss   npn13G2 Nx=1
xqs2   sp   mn   st   vss   npn13G2 Nx=1
xqs3   sn   sp   sh   vss   npn13G2 Nx=1
xqs4   sp   sn   sh   vss   npn13G2 Nx=1
xqs5   st   ckn  sc   vss   npn13G2 Nx=1
xqs6   sh   ckp  sc   vss   npn13G2 Nx=1
xqs7   sc   ib   ste  vss   npn13G2 Nx=4
xrse   ste  ns   vss  rppd  w=2u    l=4.92u

* output followers, CML link levels
xqop   vcc  sp   op   vss   npn13G2 Nx=1                $ output high at vcc - Vbe
xqon   vcc  sn   on   vss   npn13G2 Nx=1
xrop   op   ns   vss  rppd  w=0.5u  l=19u               $ 10 kohm: 0.2 mA; a current source here would see Vce over 1.6 V
xron   on   ns   vss  rppd  w=0.5u  l=19u

* bias reference and enable
xqr    ib   ib   nre  vss   npn13G2 Nx=1                $ reference, 50 uA from ib
xrre   nre  ns   vss  rppd  w=0.5u  l=9.4u              $ 5 kohm: 0.25 V, sets the mirror ratios
xmen   ns   en   vss  vss   sg13_hv_nmos w=120u l=0.45u ng=24 $ enable: under 0.1 V at 1 mA, slow
* 3.3 V device: with en low and ib still present ns rises near 2 V

* wire loads
xw1    ckp  vss  cparasitic c=1.5f                      $ short local nets 1-2 fF
xw2    ckn  vss  cparasitic c=1.5f
xw3    mp   vss  cparasitic c=2f                        $ latch outputs cross to the other latch
xw4    mn   vss  cparasitic c=2f
xw5    sp   vss  cparasitic c=2.5f                      $ also to the output followers
xw6    sn   vss  cparasitic c=2.5f
xw7    mt   vss  cparasitic c=1f
xw8    mh   vss  cparasitic c=1f
xw9    st   vss  cparasitic c=1f
xw10   sh   vss  cparasitic c=1f
xw11   mc   vss  cparasitic c=1f
xw12   sc   vss  cparasitic c=1f
xw13   op   vss  cparasitic c=2f
xw14   on   vss  cparasitic c=2f
xw15   ib   vss  cparasitic c=3f                        $ bias line to every tail
xw16   ns   vss  cparasitic c=3f
xw17   vcb  vss  cparasitic c=1f
xw18   ncs  vss  cparasitic c=1f
.ends cml_div2
