* ---------------------------------------------------------------
* inj_switch.sp  NMOS injection switch across the tank
* ---------------------------------------------------------------

.subckt inj_switch p n g vss
xm    p g n vss sg13_lv_nmos w=4.8u l=0.13u ng=4     $ 240 ohm at the crossing with the gate at 2.27 V: beta near 0.28
xcp   p vss cparasitic c=1f                          $ short strap to the tank
xcn   n vss cparasitic c=1f
.ends inj_switch
