* ---------------------------------------------------------------
* bankcell.sp  cell and its own elements, AC at 12.8 GHz
* ---------------------------------------------------------------
* The bench script fills the marked parts. Pass one finds each
* internal net's bias; the elements alone are then set to it, and
* pass two measures every admittance in one AC point.
.option method=trap
.option sparse

* supplies
vsupply vdd   0     {vdd}
vhigh   high  0     {vdd}
vlow    low   0     0

* code input: a logic output stand-in
.subckt bench_driver in out vdd vss
xp      out   in    vdd   vdd   sg13_lv_pmos  w=1.0u l=0.13u
xn      out   in    vss   vss   sg13_lv_nmos  w=0.5u l=0.13u
xw      out   vss   cparasitic  c=2f
.ends bench_driver

@ELEMENTS@

@CIRCUITS@

.control
set num_threads=1
set filetype=binary

* pass one: bias of the internal nets
op
@BIAS@
reset

* pass two
ac lin 1 @FREQ@ @FREQ@
write out.raw @VECTORS@
.endc
