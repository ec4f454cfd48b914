* ---------------------------------------------------------------
* bbpd.sp  bang-bang phase detector with retiming
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* CML latch
* ---------------------------------------------------------------
.subckt bbpd_latch d db q qb ck ckb tail et vcc vss length=2u
xrq    vcc  q    vss  rppd      w=1u  l={length}   ; swing = tail x load
xrqb   vcc  qb   vss  rppd      w=1u  l={length}
xtrkp  qb   d    et   vss  npn13G2  Nx=1           ; smallest emitter, least load
xtrkn  q    db   et   vss  npn13G2  Nx=1
xhldp  qb   q    eh   vss  npn13G2  Nx=1           ; direct cross-coupling, swing <= 0.3 V
xhldn  q    qb   eh   vss  npn13G2  Nx=1
xclkt  et   ck   tail vss  npn13G2  Nx=1
xclkh  eh   ckb  tail vss  npn13G2  Nx=1
* wire loads, about 1.5 fF a local net
xwq    q    vss  cparasitic  c=1.5f
xwqb   qb   vss  cparasitic  c=1.5f
xwet   et   vss  cparasitic  c=1f
xweh   eh   vss  cparasitic  c=1f
xwtail tail vss  cparasitic  c=1.5f
.ends bbpd_latch

* ---------------------------------------------------------------
* bang-bang phase detector
* ---------------------------------------------------------------
.subckt bbpd tp tn ckc cks refc bb ib vcc vdd vss

* input coupling from the tank
xcinp  tp   xp   cap_cmim  w=2.6u  l=2.6u          ; 10 fF, divides the tank by ~2.5
xcinn  tn   xn   cap_cmim  w=2.6u  l=2.6u
xrinp  xp   vcm  vss  rhigh  w=0.5u  l=9u          ; 30 k, corner ~0.2 GHz
xrinn  xn   vcm  vss  rhigh  w=0.5u  l=9u
xwtp   tp   vss  cparasitic  c=3f                  ; line from the tank
xwtn   tn   vss  cparasitic  c=3f
xwxp   xp   vss  cparasitic  c=2f                  ; plate and two bases
xwxn   xn   vss  cparasitic  c=2f
xwckc  ckc  vss  cparasitic  c=2f                  ; pulse line to two latches each
xwcks  cks  vss  cparasitic  c=2f

* bias: npn mirrors, ratios set by emitter degeneration (0.2 V at the reference)
xqref  ib   ib   eref vss  npn13G2  Nx=1           ; 45 uA
xrref  eref vss  vss  rppd  w=0.5u  l=8.48u        ; 4.5 k
xrib   ib   vss  vss  rhigh  w=0.5u  l=61.4u       ; 200 k: collector leakage would hold ib at 0.4 V without it
xdib   ib   vss  cap_cmim  w=10u  l=10u            ; 150 fF: tail kickback
xwib   ib   vss  cparasitic  c=5f                  ; runs to every sink
xweref eref vss  cparasitic  c=0.5f

* input level, a ratio of vcc, off without ib
xrtop  vcc  vcm  vss  rhigh  w=0.5u  l=12.2u       ; vcm = vcc - 0.6 V, 15 uA
xrbot  vcm  vsw  vss  rhigh  w=0.5u  l=55.2u
xmsw   vsw  en   vss  vss  sg13_hv_nmos  w=4u     l=0.5u  ng=2    ; on from vdd, drop ~5 mV
xdvcm  vcm  vss  cap_cmim  w=12u  l=12u            ; 220 fF
xwvcm  vcm  vss  cparasitic  c=3f
xwvsw  vsw  vss  cparasitic  c=1f

* clock threshold from vdd, as the pulse levels are: vref = vdd + 0.25 V, a
* current set on rhigh flowing through rhigh into vdd; off without ib
xqvr   pv   ib   evr  vss  npn13G2  Nx=1           ; 10 uA
xrvr   evr  vss  vss  rhigh  w=0.5u  l=7.34u       ; 24 k
xmpvd  pv   pv   vcc  vcc  sg13_hv_pmos  w=2u     l=0.5u  ng=1    ; mirror input
xmpv   vref pv   vcc  vcc  sg13_hv_pmos  w=8u     l=0.5u  ng=4    ; 40 uA
xrv    vref vdd  vss  rhigh  w=0.5u  l=1.9u        ; 6.3 k: 0.25 V at 40 uA
xwpv   pv   vss  cparasitic  c=1f
xwevr  evr  vss  cparasitic  c=0.5f
xdvref vref vss  cap_cmim  w=16u  l=16u            ; 390 fF against clock kickback
xwvref vref vss  cparasitic  c=5f                  ; runs to four latches

* centre sampler: tracks while pg is high, decides on its falling edge
xcm    xp   xn   cm   cmb  ckc  vref tcm ecm vcc vss bbpd_latch length=0.9u    ; 300 ohm, 0.15 V: tau ~4 ps
xcs    cm   cmb  c    cb   vref ckc  tcs ecs vcc vss bbpd_latch length=10.8u   ; 2.85 k, 0.2 V
xqtcm  tcm  ib   etcm vss  npn13G2  Nx=1           ; 500 uA, small tail node: no blackout on pg's fall
xrtcm  etcm vss  vss  rppd  w=2u    l=1.9u         ; 280 ohm
xqtcs  tcs  ib   etcs vss  npn13G2  Nx=1           ; 70 uA, tracks 1.2 ns
xrtcs  etcs vss  vss  rppd  w=0.5u  l=5.04u        ; 2.73 k
xwetcm etcm vss  cparasitic  c=0.5f
xwetcs etcs vss  cparasitic  c=0.5f

* start sampler: decides on the rising edge
xsm    xp   xn   sm   smb  vref cks  tsm esm vcc vss bbpd_latch length=2.06u   ; 600 ohm, 0.12 V: lag ~5 ps
xss    sm   smb  s    sb   cks  vref tss ess vcc vss bbpd_latch length=4.9u    ; 1.33 k, 0.2 V
xqtsm  tsm  ib   etsm vss  npn13G2  Nx=1           ; 200 uA
xrtsm  etsm vss  vss  rppd  w=1u    l=2.92u        ; 820 ohm
xqtss  tss  ib   etss vss  npn13G2  Nx=1           ; 150 uA, 20 ps to follow
xrtss  etss vss  vss  rppd  w=1u    l=4.17u        ; 1.14 k
xwetsm etsm vss  cparasitic  c=0.5f
xwetss etss vss  cparasitic  c=0.5f

* XOR, centre on top, start shifted down one vbe
xefs   vcc  s    sf   vss  npn13G2  Nx=1
xefsb  vcc  sb   sfb  vss  npn13G2  Nx=1
xqefs  sf   ib   eefs  vss  npn13G2  Nx=1          ; 25 uA
xqefsb sfb  ib   eefsb vss  npn13G2  Nx=1
xrefs  eefs  vss vss  rppd  w=0.5u  l=16.7u       ; 8.7 k
xrefsb eefsb vss vss  rppd  w=0.5u  l=16.7u
xweefs eefs vss  cparasitic  c=0.5f
xweefb eefsb vss cparasitic  c=0.5f
xwext  ext  vss  cparasitic  c=0.5f
xrxo   vcc  xo   vss  rppd  w=0.5u  l=15.9u        ; 8.3 k, 0.5 V
xrxob  vcc  xob  vss  rppd  w=0.5u  l=15.9u
xxor1  xo   c    ea   vss  npn13G2  Nx=1
xxor2  xob  cb   ea   vss  npn13G2  Nx=1
xxor3  xob  c    eb   vss  npn13G2  Nx=1
xxor4  xo   cb   eb   vss  npn13G2  Nx=1
xxor5  ea   sf   xt   vss  npn13G2  Nx=1
xxor6  eb   sfb  xt   vss  npn13G2  Nx=1
xqxt   xt   ib   ext  vss  npn13G2  Nx=1           ; 60 uA, 500 ps to settle
xrxt   ext  vss  vss  rppd  w=0.5u  l=6.07u        ; 3.26 k
xwc    c    vss  cparasitic  c=2f
xwcb   cb   vss  cparasitic  c=2f
xws    s    vss  cparasitic  c=1.5f
xwsb   sb   vss  cparasitic  c=1.5f
xwsf   sf   vss  cparasitic  c=1.5f
xwsfb  sfb  vss  cparasitic  c=1.5f
xwea   ea   vss  cparasitic  c=1f
xweb   eb   vss  cparasitic  c=1f
xwxt   xt   vss  cparasitic  c=1f
xwxo   xo   vss  cparasitic  c=2f
xwxob  xob  vss  cparasitic  c=2f

* shift down two vbe to ~1.55 V for the thick-oxide comparator
xefx   vcc  xo   xe   vss  npn13G2  Nx=1
xefxb  vcc  xob  xeb  vss  npn13G2  Nx=1
xdx    xe   xe   gp   vss  npn13G2  Nx=1           ; diode: tracks vbe
xdxb   xeb  xeb  gn   vss  npn13G2  Nx=1
xcdx   xe   gp   cap_cmim  w=4.3u  l=4.3u          ; 30 fF: edges bypass the diode
xcdxb  xeb  gn   cap_cmim  w=4.3u  l=4.3u
xqlsp  gp   ib   elsp vss  npn13G2  Nx=1           ; 30 uA
xqlsn  gn   ib   elsn vss  npn13G2  Nx=1
xrlsp  elsp vss  vss  rppd  w=0.5u  l=13.56u       ; 7.1 k
xrlsn  elsn vss  vss  rppd  w=0.5u  l=13.56u
xwxe   xe   vss  cparasitic  c=1f
xwxeb  xeb  vss  cparasitic  c=1f
xwgp   gp   vss  cparasitic  c=1.5f
xwgn   gn   vss  cparasitic  c=1.5f
xwelsp elsp vss  cparasitic  c=0.5f
xwelsn elsn vss  cparasitic  c=0.5f

* thick-oxide comparator into ground-referenced loads, 0.8 V at most
xqpsk  pref ib   epsk vss  npn13G2  Nx=1           ; 10 uA
xrpsk  epsk vss  vss  rhigh  w=0.5u  l=7.34u       ; 24 k, rhigh like the loads: fixed swing
xmpd   pref pref vcc  vcc  sg13_hv_pmos  w=2u     l=0.5u  ng=1
xmpt   ps   pref vcc  vcc  sg13_hv_pmos  w=12u    l=0.5u  ng=6    ; 60 uA
xmpp   dn   gp   ps   vcc  sg13_hv_pmos  w=4u     l=0.45u ng=2    ; steers fully on 0.5 V
xmpn   dp   gn   ps   vcc  sg13_hv_pmos  w=4u     l=0.45u ng=2
xrdp   dp   vss  vss  rhigh  w=0.5u  l=3.99u       ; 13.3 k x 60 uA = 0.8 V
xrdn   dn   vss  vss  rhigh  w=0.5u  l=3.99u
xwepsk epsk vss  cparasitic  c=0.5f
xwpref pref vss  cparasitic  c=1f
xwps   ps   vss  cparasitic  c=1.5f
xwdp   dp   vss  cparasitic  c=1.5f
xwdn   dn   vss  cparasitic  c=1.5f

* enable from ib, for clock gating and a defined bb
xmen   enb  ib   vss  vss  sg13_lv_nmos  w=0.3u   l=0.5u          ; ib at ~1 V overpowers the pull-up
xpen   enb  vss  vdd  vdd  sg13_lv_pmos  w=0.15u  l=4u            ; weak pull-up in standby
xmeni  en   enb  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
xpeni  en   enb  vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xwenb  enb  vss  cparasitic  c=1f
xwen   en   vss  cparasitic  c=2f

* thin-oxide comparator, ob low without ib
xqob   pb   ib   eob  vss  npn13G2  Nx=1           ; 10 uA
xrob   eob  vss  vss  rhigh  w=0.5u  l=7.34u       ; 24 k
xppb   pb   pb   vdd  vdd  sg13_lv_pmos  w=1u     l=0.3u
xpot   ot   pb   vdd  vdd  sg13_lv_pmos  w=5u     l=0.3u          ; 50 uA
xpoa   oa   dp   ot   vdd  sg13_lv_pmos  w=2u     l=0.13u
xpob   ob   dn   ot   vdd  sg13_lv_pmos  w=2u     l=0.13u
xmoa   oa   oa   vss  vss  sg13_lv_nmos  w=1u     l=0.3u
xmob   ob   oa   vss  vss  sg13_lv_nmos  w=1u     l=0.3u
xmos   ob   enb  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u         ; standby: ob low, bb low
xweob  eob  vss  cparasitic  c=0.5f
xwpb   pb   vss  cparasitic  c=1f
xwot   ot   vss  cparasitic  c=1f
xwoa   oa   vss  cparasitic  c=1f
xwob   ob   vss  cparasitic  c=1.5f                  ; runs to the flop

* refc's complement, held high without ib so that vdd draws no clock current
xmga   ckx  refc vss  vss  sg13_lv_nmos  w=1.5u   l=0.13u
xmgb   ckg  en   ckx  vss  sg13_lv_nmos  w=1.5u   l=0.13u
xpga   ckg  refc vdd  vdd  sg13_lv_pmos  w=4u     l=0.13u
xpgb   ckg  en   vdd  vdd  sg13_lv_pmos  w=0.5u   l=0.13u
xwrefc refc vss  cparasitic  c=2f
xwckx  ckx  vss  cparasitic  c=0.5f
xwckg  ckg  vss  cparasitic  c=1f

* retiming delay, about 160 ps at typ: BB then moves as long after refc's fall
* as CLK_CTRL rises after refc's rise (about 290 ps through tspc_div8), half a
* reference period from the edge that samples it. Gate delays into gate loads,
* as in the divider, so that the two follow each other over the corners.
xpd1   ckd1 ckg  vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u         ; tspc_div2's output stage
xnd1   ckd1 ckg  vss  vss  sg13_lv_nmos  w=1u     l=0.13u
xpl1   vdd  ckd1 vdd  vdd  sg13_lv_pmos  w=1.3u   l=0.13u         ; gate load: about 45 ps a stage at typ
xnl1   vss  ckd1 vss  vss  sg13_lv_nmos  w=1.7u   l=0.13u
xpd2   ckd2 ckd1 vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u
xnd2   ckd2 ckd1 vss  vss  sg13_lv_nmos  w=1u     l=0.13u
xpl2   vdd  ckd2 vdd  vdd  sg13_lv_pmos  w=1.3u   l=0.13u
xnl2   vss  ckd2 vss  vss  sg13_lv_nmos  w=1.7u   l=0.13u
xpd3   ckp  ckd2 vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u
xnd3   ckp  ckd2 vss  vss  sg13_lv_nmos  w=1u     l=0.13u
xpl3   vdd  ckp  vdd  vdd  sg13_lv_pmos  w=1.3u   l=0.13u
xnl3   vss  ckp  vss  vss  sg13_lv_nmos  w=1.7u   l=0.13u
xpck   ckn  ckp  vdd  vdd  sg13_lv_pmos  w=1.2u   l=0.13u         ; opens the slave's n half
xnck   ckn  ckp  vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
xwckd1 ckd1 vss  cparasitic  c=1f
xwckd2 ckd2 vss  cparasitic  c=1f
xwckp  ckp  vss  cparasitic  c=2f
xwckn  ckn  vss  cparasitic  c=2f

* retime flop, master transparent while ckp is high
xmt1   ob   ckp  m1   vss  sg13_lv_nmos  w=0.3u   l=0.13u
xpt1   ob   ckn  m1   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmi1   m2   m1   vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u         ; drives s1 through the gate
xpi1   m2   m1   vdd  vdd  sg13_lv_pmos  w=1.2u   l=0.13u
xmi2   m3   m2   vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u         ; weak keeper
xpi2   m3   m2   vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xmt2   m3   ckn  m1   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xpt2   m3   ckp  m1   vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xmm1   m1   enb  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u         ; standby: master held shut, its keeper overpowered
xmt3   m2   ckn  s1   vss  sg13_lv_nmos  w=1u     l=0.13u
xpt3   m2   ckp  s1   vdd  sg13_lv_pmos  w=0.6u   l=0.13u
xmi3   q    s1   vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u         ; keeper only
xpi3   q    s1   vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
xmi4   s3   q    vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u         ; weak keeper
xpi4   s3   q    vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xmt4   s3   ckp  s1   vss  sg13_lv_nmos  w=0.15u  l=0.13u
xpt4   s3   ckn  s1   vdd  sg13_lv_pmos  w=0.15u  l=0.13u
xwm1   m1   vss  cparasitic  c=1f
xwm2   m2   vss  cparasitic  c=1f
xwm3   m3   vss  cparasitic  c=0.5f
xws1   s1   vss  cparasitic  c=1f
xwq    q    vss  cparasitic  c=1f
xws3   s3   vss  cparasitic  c=0.5f

* output, one stage after the slave
xmo    bb   s1   vss  vss  sg13_lv_nmos  w=1u     l=0.13u         ; drives the logic's input and route
xpo    bb   s1   vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u
xwbb   bb   vss  cparasitic  c=3f
.ends bbpd
