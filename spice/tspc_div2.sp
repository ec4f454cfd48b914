* ---------------------------------------------------------------
* tspc_div2.sp  TSPC divide-by-2
* ---------------------------------------------------------------
.subckt tspc_div2 ck q qb vdd vss

* first stage: s1 = not x while ck is low
xm1    n0   x    vdd  vdd   sg13_lv_pmos w=1.6u l=0.13u
xm2    s1   ck   n0   vdd   sg13_lv_pmos w=1.6u l=0.13u
xm3    s1   x    vss  vss   sg13_lv_nmos w=0.8u l=0.13u

* second stage: precharged high while ck is low
xm4    s2   ck   vdd  vdd   sg13_lv_pmos w=1u   l=0.13u
xm5    s2   s1   n2   vss   sg13_lv_nmos w=1.5u l=0.13u
xm6    n2   ck   vss  vss   sg13_lv_nmos w=1.5u l=0.13u

* third stage: x = not s2 while ck is high
xm7    x    s2   vdd  vdd   sg13_lv_pmos w=2u   l=0.13u
xm8    x    ck   n3   vss   sg13_lv_nmos w=2u   l=0.13u
xm9    n3   s2   vss  vss   sg13_lv_nmos w=2u   l=0.13u

* weak keepers: with the clock stopped (standby) every node stays driven,
* since a floating node drifts to mid-rail in some 100 ns at 125 C and the
* stage after it then conducts; each has under 2% of the drive it holds against
xm14   x    q    vdd  vdd   sg13_lv_pmos w=0.15u l=1u   $ x, clock low
xm15   x    q    vss  vss   sg13_lv_nmos w=0.15u l=1u
xm16   s2   x    vdd  vdd   sg13_lv_pmos w=0.15u l=1u   $ s2 high, clock high
xm17   s1   s2   k1   vss   sg13_lv_nmos w=0.15u l=1u   $ s1 low, clock high
xm18   k1   ck   vss  vss   sg13_lv_nmos w=0.15u l=0.13u

* outputs, buffered off the state node
xm10   q    x    vdd  vdd   sg13_lv_pmos w=2u   l=0.13u
xm11   q    x    vss  vss   sg13_lv_nmos w=1u   l=0.13u
xm12   qb   q    vdd  vdd   sg13_lv_pmos w=1u   l=0.13u
xm13   qb   q    vss  vss   sg13_lv_nmos w=0.5u l=0.13u

* wire loads
xw1    n0   vss  cparasitic c=0.5f                      $ shared diffusion, very short
xw2    s1   vss  cparasitic c=1f
xw3    s2   vss  cparasitic c=1f
xw4    n2   vss  cparasitic c=0.5f
xw5    n3   vss  cparasitic c=0.5f
xw6    x    vss  cparasitic c=1.5f                      $ feedback to the first stage
xw7    q    vss  cparasitic c=1.5f
xw8    qb   vss  cparasitic c=1.5f
xw9    k1   vss  cparasitic c=0.2f
.ends tspc_div2
