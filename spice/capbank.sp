* ---------------------------------------------------------------
* capbank.sp  five binary-weighted switched-capacitor cells
* ---------------------------------------------------------------
* Each C_SW is trimmed after its own cell's C_PAR, so that every cell
* switches k x 6.81 fF a side (C_SW^2/(C_SW+C_PAR)) to within 0.05%.
* M_SW scales with k in 2.5 um fingers. R_B follows 1/k, which spends
* a given off-state loss with the least indirect noise, until the rppd
* reaches about 10 kohm and stops acting as a lumped resistor.
.subckt capbank p n b4 b3 b2 b1 b0 vdd vss

*       tank  code  supplies  cell          C_SW (um)                      M_SW                  R_B         wire loads
xb0     p n   b0    vdd vss   capbank_cell  csw_w=2.73u   csw_l=2.73u     sw_w=10u  sw_ng=4     rb_l=18.6u  cint=1.1f ctank=0.8f cgate=1.5f
xb1     p n   b1    vdd vss   capbank_cell  csw_w=3.795u  csw_l=3.795u    sw_w=20u  sw_ng=8     rb_l=18.6u  cint=1.4f ctank=0.9f cgate=1.5f
xb2     p n   b2    vdd vss   capbank_cell  csw_w=5.32u   csw_l=5.325u    sw_w=40u  sw_ng=16    rb_l=18.6u  cint=1.9f ctank=1.0f cgate=2.0f
xb3     p n   b3    vdd vss   capbank_cell  csw_w=7.495u  csw_l=7.51u     sw_w=80u  sw_ng=32    rb_l=18.6u  cint=3.0f ctank=1.3f cgate=2.5f
xb4     p n   b4    vdd vss   capbank_cell  csw_w=10.585u csw_l=10.6u     sw_w=160u sw_ng=64    rb_l=9.2u   cint=5.3f ctank=2.0f cgate=4.0f

* C_SW:     11.6, 22.2, 43.3, 85.6, 170.0 fF at typ
* R_B:      9.5 kohm, and 4.8 kohm for the MSB
* cint:     top plate and the drain rail along the fingers, 0.8 fF + 0.07 fF a finger

* bank wiring
xwp     p     vss   cparasitic  c=4f      $ tank bus across the five cells, about 100 um of top metal
xwn     n     vss   cparasitic  c=4f
xw4     b4    vss   cparasitic  c=2f      $ code lines from the block's edge
xw3     b3    vss   cparasitic  c=2f
xw2     b2    vss   cparasitic  c=2f
xw1     b1    vss   cparasitic  c=2f
xw0     b0    vss   cparasitic  c=2f

.ends capbank
