* ---------------------------------------------------------------
* cml2cmos.sp  CML link to 1.2 V CMOS clock
* ---------------------------------------------------------------
.subckt cml2cmos inp inn out en ib vcc vdd vss

* preamplifier, 3.3 V domain: 0.75 V a leg drives the CMOS input nearly rail to rail
* (the common drop covers the emitter's dip at each input crossing, 1.15 V + Vbe)
xrcm   vcc  top  vss  rppd  w=1u    l=7.47u             $ 2 kohm: 0.5 V common drop keeps Vce under 1.6 V
xrlp   top  pp   vss  rppd  w=0.5u  l=5.57u             $ 3 kohm: 0.75 V swing, Vbc under 0.3 V
xrln   top  pn   vss  rppd  w=0.5u  l=5.57u
xqa    pn   inp  pe   vss   npn13G2 Nx=1
xqb    pp   inn  pe   vss   npn13G2 Nx=1
xqt    pe   ib   te   vss   npn13G2 Nx=2                $ tail 0.25 mA, five reference units
xrt    te   sw   vss  rppd  w=1u    l=2.45u             $ 0.18 V, plus 24 mV more Vbe than the reference
xmen   sw   en   vss  vss   sg13_lv_nmos w=10u  l=0.13u  $ enable, 25 mV drop

* bias reference: never switched, so ib stays near 1 V with en low
xqr    ib   ib   re   vss   npn13G2 Nx=1                $ 50 uA from ib
xrr    re   rd   vss  rppd  w=0.5u  l=7.5u              $ 4 kohm, 0.2 V
xmrd   rd   vdd  vss  vss   sg13_lv_nmos w=2u   l=0.13u  $ the enable switch at a fifth

* coupling, bias at the threshold of a replica inverter
xcp    pp   a    cap_cmim  w=5u    l=5u                 $ 38 fF against 4 fF of gate
xcn    pn   b    cap_cmim  w=5u    l=5u
xrbp   a    vb   vss  rhigh w=0.5u  l=4.3u              $ 12 kohm: 0.55 ns, restores the level soon after a start
xrbn   b    vb   vss  rhigh w=0.5u  l=4.3u
xmrp   vb   vb   vdd  vdd   sg13_lv_pmos w=1u   l=0.13u  $ half an input inverter, same threshold
xmrn   vb   vb   nr   vss   sg13_lv_nmos w=0.5u l=0.13u
xmrf   nr   en   vss  vss   sg13_lv_nmos w=1u   l=0.13u
xcvb   vb   vss  cap_cmim  w=8u    l=8u                 $ 100 fF: vb quiet

* input inverters, one a leg, as the replica
xm1p   c    a    vdd  vdd   sg13_lv_pmos w=2u   l=0.13u
xm1n   c    a    n1   vss   sg13_lv_nmos w=1u   l=0.13u
xm1f   n1   en   vss  vss   sg13_lv_nmos w=2u   l=0.13u
xm2p   d    b    vdd  vdd   sg13_lv_pmos w=2u   l=0.13u
xm2n   d    b    n2   vss   sg13_lv_nmos w=1u   l=0.13u
xm2f   n2   en   vss  vss   sg13_lv_nmos w=2u   l=0.13u

* en low: vb at vdd turns the input PMOS off, c and d held low, out low
xmenp  enb  en   vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u
xmenn  enb  en   vss  vss   sg13_lv_nmos w=0.15u l=0.13u
xmvb   vb   en   vdd  vdd   sg13_lv_pmos w=0.5u l=0.13u
xm1h   c    enb  vss  vss   sg13_lv_nmos w=0.3u l=0.13u
xm2h   d    enb  vss  vss   sg13_lv_nmos w=0.3u l=0.13u

* second inverters, sized for the output stage and its dummy
xm3p   c2   c    vdd  vdd   sg13_lv_pmos w=2.4u l=0.13u
xm3n   c2   c    vss  vss   sg13_lv_nmos w=1.2u l=0.13u
xm4p   d2   d    vdd  vdd   sg13_lv_pmos w=2.4u l=0.13u
xm4n   d2   d    vss  vss   sg13_lv_nmos w=1.2u l=0.13u

* cross-coupled pull-ups: a falling leg lifts the other one, so both output
* edges follow a fast edge, and the pair holds its state with no input
xmk1p  c2   d2   vdd  vdd   sg13_lv_pmos w=0.8u l=0.13u  $ weaker: slower start, more duty error at slow
xmk2p  d2   c2   vdd  vdd   sg13_lv_pmos w=0.8u l=0.13u

* output, and a dummy so that both legs carry the same load
xm5p   out  d2   vdd  vdd   sg13_lv_pmos w=3u   l=0.13u  $ a TSPC clock (6 um of gate) and its wire
xm5n   out  d2   vss  vss   sg13_lv_nmos w=1.5u l=0.13u
xm6p   od   c2   vdd  vdd   sg13_lv_pmos w=3u   l=0.13u
xm6n   od   c2   vss  vss   sg13_lv_nmos w=1.5u l=0.13u

* wire loads
xw1    top  vss  cparasitic c=1f                        $ short local nets 1-2 fF
xw2    pp   vss  cparasitic c=1.5f
xw3    pn   vss  cparasitic c=1.5f
xw4    pe   vss  cparasitic c=1f
xw5    a    vss  cparasitic c=1f
xw6    b    vss  cparasitic c=1f
xw7    c    vss  cparasitic c=1f
xw8    d    vss  cparasitic c=1f
xw9    c2   vss  cparasitic c=1.5f
xw10   d2   vss  cparasitic c=1.5f
xw11   vb   vss  cparasitic c=1f
xw12   od   vss  cparasitic c=1f
xw13   out  vss  cparasitic c=2f
xw14   ib   vss  cparasitic c=2f
xw15   enb  vss  cparasitic c=1f
.ends cml2cmos
