* ---------------------------------------------------------------
* vco_core.sp  NMOS cross-coupled core, tail mirror, amplitude loop
* ---------------------------------------------------------------
.subckt vco_core p n ib en vdd vss

* cross-coupled pair
xmp     p     n     s     vss   sg13_lv_nmos  w=52u   l=0.13u  ng=26   $ low Vgs: tail headroom, Vgs under 1.2 V at slow
xmn     n     p     s     vss   sg13_lv_nmos  w=52u   l=0.13u  ng=26

* tail mirror
xmt     s     gt    vss   vss   sg13_lv_nmos  w=320u  l=0.26u  ng=160  $ 2x min L against flicker upconversion
xmr     gt    gt    vss   vss   sg13_lv_nmos  w=8u    l=0.26u  ng=4    $ 1:40 of the tail, fast gate
xmf     gt    pm    vdd   vdd   sg13_lv_pmos  w=4.8u  l=0.26u  ng=3    $ 60 uA, 2.4 mA base tail
xmg     gt    ag    bs    vdd   sg13_lv_pmos  w=32u   l=0.26u  ng=16   $ boost, up to 200 uA
xrb     be    bs    vss   rppd  w=2u    l=13u                          $ 1.7 kOhm: boost gm and limit
xme     be    enb   vdd   vdd   sg13_lv_pmos  w=8u    l=0.13u  ng=4    $ boost supply, 0.3 kOhm, off in standby

* bias from ib
xmb     ib    ib    vss   vss   sg13_lv_nmos  w=2u    l=0.26u  ng=1    $ reference device, 50 uA
xmc     pm    ib    vss   vss   sg13_lv_nmos  w=2u    l=0.26u  ng=1    $ 50 uA
xmm     pm    pm    vdd   vdd   sg13_lv_pmos  w=4u    l=0.26u  ng=2

* amplitude detector
* With a fixed 6 mA tail the swing ran from 0.65 V (slow) to 1.45 V (fast), so
* the tail is trimmed until the peak, less the xrs drop, meets the replica.
xd1     vd    p     pk    vss   sg13_lv_nmos  w=6u    l=0.13u  ng=3    $ 8 fF on the tank
xd2     vd    n     pk    vss   sg13_lv_nmos  w=6u    l=0.13u  ng=3
xcpk    pk    vss   cap_cmim    w=8u    l=8u                           $ 0.1 pF hold, 250 mV/ns release
xrs     pk    pkl   vss   rppd  w=0.5u  l=26u                          $ 13 kOhm: the swing set point
xs1     pkl   ib    vss   vss   sg13_lv_nmos  w=1u    l=0.26u  ng=1    $ 25 uA
xd3     vd    vdd   rp    vss   sg13_lv_nmos  w=6u    l=0.13u  ng=3    $ replica at vdd
xs2     rp    ib    vss   vss   sg13_lv_nmos  w=1u    l=0.26u  ng=1    $ 25 uA
xsd     vd    enb   vdd   vdd   sg13_lv_pmos  w=16u   l=0.13u  ng=8    $ follower supply, 60 Ohm, off in standby

* error amplifier, ag follows pkl
xa1     pd    pkl   ta    vss   sg13_lv_nmos  w=4u    l=0.26u  ng=2
xa2     ag    rp    ta    vss   sg13_lv_nmos  w=4u    l=0.26u  ng=2
xa3     pd    pd    vdd   vdd   sg13_lv_pmos  w=4u    l=0.26u  ng=2
xa4     ag    pd    vdd   vdd   sg13_lv_pmos  w=4u    l=0.26u  ng=2
xs3     ta    ib    vss   vss   sg13_lv_nmos  w=4u    l=0.26u  ng=2    $ 100 uA, 200 mV/ns slew
xcag    ag    vdd   cap_cmim    w=18u   l=18u                          $ 0.5 pF, dominant pole of the amplitude loop

* fast clamp: steals from gt once pkl passes rp, cuts the wake overshoot
xc1     gt    pkl   tc    vss   sg13_lv_nmos  w=2u    l=0.26u  ng=1    $ quarter of xc2: about 20 uA at the set point
xc2     vdd   rp    tc    vss   sg13_lv_nmos  w=8u    l=0.26u  ng=4
xs4     tc    ib    vss   vss   sg13_lv_nmos  w=4u    l=0.26u  ng=2    $ 100 uA, 4 mA of tail at most

* enable
xmi     enb   en    vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xmj     enb   en    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xpi     ib    enb   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ ib low when off
xpt     gt    enb   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ tail off
xpa     ag    enb   vss   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ full boost at wake, no path while off
xpd     pd    en    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ mirror off, else xa4 feeds xpa
xpk     pk    enb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ detector and replica low, so no pair
xpl     pkl   enb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ conducts into the pull-downs
xpr     rp    enb   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* wire loads
xwp     p     vss   cparasitic  c=4f                                   $ pair drains, cross wiring
xwn     n     vss   cparasitic  c=4f
xws     s     vss   cparasitic  c=3f
xwg     gt    vss   cparasitic  c=3f
xwi     ib    vss   cparasitic  c=2f
xwm     pm    vss   cparasitic  c=1f
xwk     pk    vss   cparasitic  c=2f
xwv     vd    vss   cparasitic  c=2f
xwl     pkl   vss   cparasitic  c=1f
xwr     rp    vss   cparasitic  c=1f
xwd     pd    vss   cparasitic  c=1f
xwt     ta    vss   cparasitic  c=1f
xwa     ag    vss   cparasitic  c=1f
xwc     tc    vss   cparasitic  c=1f
xwb     bs    vss   cparasitic  c=1f
xwbe    be    vss   cparasitic  c=1f
xwe     enb   vss   cparasitic  c=1f

.ends vco_core
