* ---------------------------------------------------------------
* tspc_div8.sp  three TSPC divide-by-2 stages in ripple
* ---------------------------------------------------------------
.subckt tspc_div8 ck q qb vdd vss
x1     ck   q1   q1b  vdd  vss  tspc_div2
x2     q1   q2   q2b  vdd  vss  tspc_div2
x3     q2   q    qb   vdd  vss  tspc_div2

* wire loads
xw1    q1   vss  cparasitic c=2f                        $ stage to stage, about 20 um
xw2    q2   vss  cparasitic c=2f
xw3    q1b  vss  cparasitic c=0.5f                      $ unused outputs, stubs
xw4    q2b  vss  cparasitic c=0.5f
.ends tspc_div8
