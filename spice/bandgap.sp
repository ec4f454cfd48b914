* ---------------------------------------------------------------
* bandgap.sp  HBT bandgap with start-up and reference current
* ---------------------------------------------------------------
.subckt bandgap vbg iref vcc vss

* core, 5 uA a side
xq1     c1    vbg   ne    vss   npn13G2 Nx=1
xq2     c2    vbg   n2    vss   npn13G2 Nx=8            ; 8:1 area, 54 mV at 300 K
xr1     n2    ne    vss   rppd  w=0.5u  l=20.5u         ; 10.8 kohm: 5 uA a side
xr2     ne    vss   vss   rppd  w=0.5u  l=63u           ; 33 kohm: sets the zero temperature slope

* cascodes hold each HBT near 1 V collector-emitter
xmn1    d1    d1    c1    vss   sg13_hv_nmos w=2u l=1u  ; about 0.9 V gate-source at 5 uA
xmn2    d2    d1    c2    vss   sg13_hv_nmos w=2u l=1u

* mirror load, d2 is the error output
xmp1    d1    d1    vcc   vcc   sg13_hv_pmos w=2u l=2u  ; long: matching of the two sides
xmp2    d2    d1    vcc   vcc   sg13_hv_pmos w=2u l=2u
xcc     d2    vcc   cap_cmim   w=14u   l=14u            ; 0.3 pF dominant pole

* output: vbg over a kit resistor, copied to iref; iref falls about 2.5 % from
* -40 to 125 C and follows the rppd sheet, so tail current times load stays put
xmpb    vbg   d2    vcc   vcc   sg13_hv_pmos w=4u l=2u  ; 10 uA, twice a core side
xrb     vbg   vss   vss   rppd  w=0.5u  l=205.5u        ; 107 kohm: 10 uA at vbg, rppd like the CML loads
xmpo    iref  d2    vcc   vcc   sg13_hv_pmos w=4u l=2u  ; iref = vbg / 107 kohm

* start-up: d2 pulled low until vbg passes a threshold
xms1    su    vss   vcc   vcc   sg13_hv_pmos w=0.3u l=20u ; weak pull-up, about 1 uA
xms2    su    vbg   vss   vss   sg13_hv_nmos w=1u   l=1u  ; trips near 0.8 V
xms3    d2    su    vss   vss   sg13_hv_nmos w=0.3u l=1u  ; small: off leakage stays far below the core current

* wire loads
xw1     vbg   vss   cparasitic c=5f
xw2     d1    vss   cparasitic c=2f
xw3     d2    vss   cparasitic c=2f
xw4     ne    vss   cparasitic c=2f
xw5     n2    vss   cparasitic c=1f
xw6     c1    vss   cparasitic c=1f
xw7     c2    vss   cparasitic c=1f
xw8     su    vss   cparasitic c=1f
xw9     iref  vss   cparasitic c=10f                    ; route to the bias block
.ends bandgap
