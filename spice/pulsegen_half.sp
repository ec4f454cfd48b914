* ---------------------------------------------------------------
* pulsegen_half.sp  pulse generator replica, half delay line
* ---------------------------------------------------------------

* CML pair, rppd loads
.subckt pulsegen_half_stage ip in op on e top vss
xq1  on ip e vss npn13G2 Nx=1
xq2  op in e vss npn13G2 Nx=1
xr1  top op vss rppd w=0.5u l=2.2u       $ 1.33 k with heads, 0.4 V at 0.3 mA
xr2  top on vss rppd w=0.5u l=2.2u
xc1  op vss cparasitic c=1.5f            $ local net
xc2  on vss cparasitic c=1.5f
.ends pulsegen_half_stage

* CML delay pair, rhigh loads
.subckt pulsegen_half_delay ip in op on e top vss
xq1  on ip e vss npn13G2 Nx=1
xq2  op in e vss npn13G2 Nx=1
xr1  top op vss rhigh w=0.5u l=0.30u     $ about 1.2 k with heads: falls at the main pulse's centre
xr2  top on vss rhigh w=0.5u l=0.30u
xc1  op vss cparasitic c=1.5f            $ local net
xc2  on vss cparasitic c=1.5f
.ends pulsegen_half_delay

.subckt pulsegen_half inp inn en pg cks ib vcc vdd vss
* Gate levels follow the tank's centre tap (vdd), not vcc less vbe drops: the
* low level is clamped from vdd - 0.1 V, the top by a replica of the switch
* (source at vdd, bulk at vss) under one vbe, so the overdrive at the tank's
* crossing follows vdd and the switch's own threshold. The rise is the
* follower's; the fall is a pull-down kicked from the output pair's other side.
* Replica of pulsegen: the same stages and output stage with one delay stage
* instead of two; its dummy switch and the detector's centre clock load pg.
* cks, the detector's start clock, rises at the pulse's start and stays high
* for half a reference period: the start sampler's slave takes the sample
* while it is high, which the replica's 14 ps above the threshold did not
* allow (doc/failures.md).

* enable: h pulled low only with en high and ib flowing
xrh    vcc h vss rhigh w=0.5u l=55u                      $ 150 k, 22 uA when enabled
xmen   h en hx vss sg13_hv_nmos w=2u l=0.45u             $ en switch
xmdet  hx ib vss vss sg13_hv_nmos w=3u l=1u              $ 37 uA copy of ib
xi1p   hb h vcc vcc sg13_hv_pmos w=0.5u l=0.45u          $ small: h is a weak node
xi1n   hb h vss vss sg13_hv_nmos w=0.3u l=0.45u
xi2p   h2 hb vcc vcc sg13_hv_pmos w=2u l=0.45u           $ taper x4 to the 2 pF header gate
xi2n   h2 hb vss vss sg13_hv_nmos w=1u l=0.45u
xi3p   h3 h2 vcc vcc sg13_hv_pmos w=8u l=0.45u
xi3n   h3 h2 vss vss sg13_hv_nmos w=4u l=0.45u
xi4p   hs h3 vcc vcc sg13_hv_pmos w=32u l=0.45u ng=4
xi4n   hs h3 vss vss sg13_hv_nmos w=16u l=0.45u ng=2
xi5p   hc h3 vcc vcc sg13_hv_pmos w=2u l=0.45u           $ clamps engage at once on disable
xi5n   hc h3 vss vss sg13_hv_nmos w=0.3u l=10u           $ and let go about 3 ns after the header
xch    h vss cparasitic c=2f
xchc   hc vss cparasitic c=2f
xchb   hb vss cparasitic c=1f
xch2   h2 vss cparasitic c=1f
xch3   h3 vss cparasitic c=2f
xchs   hs vss cparasitic c=10f                           $ long run to header

* header: everything but the output follower runs from vint
xhdr   vint hs vcc vcc sg13_hv_pmos w=600u l=0.45u ng=60 $ 8 ohm, 30 mV at 4 mA
xdec   vint vss cap_cmim w=26u l=26u                     $ 1 pF local decoupling
xdis   vint hs vss vss sg13_hv_nmos w=2u l=0.45u          $ empties vint when disabled
xcv    vint vss cparasitic c=10f

* references
xmref  ib ib vss vss sg13_hv_nmos w=4u l=1u              $ 50 uA
xmcp   pd ib vss vss sg13_hv_nmos w=4u l=1u              $ 50 uA into the pmos copy
xmpd   pd pd vint vint sg13_hv_pmos w=4u l=0.5u          $ short: the copies recharge fast on wake
xmpl   lv pd vint vint sg13_hv_pmos w=4u l=0.5u          $ 50 uA
xmpn   nr pd vint vint sg13_hv_pmos w=2u l=0.5u          $ 25 uA
xmpc   vc pd vint vint sg13_hv_pmos w=2u l=0.5u          $ 25 uA
xmlv   lv lv vss vss sg13_lv_nmos w=3u l=0.5u            $ reference of the output tail, x27
xqnr   nr bl nre vss npn13G2 Nx=1                        $ reference of the npn sinks
xrnr   nre vss vss rppd w=0.5u l=30u                     $ 16 k, 0.4 V
xqh    vint nr bl vss npn13G2 Nx=1                       $ base current helper
xrbl   bl vss vss rppd w=0.5u l=38u                      $ 20 k bleed
xcib   ib vss cparasitic c=2f
xcpd   pd vss cparasitic c=2f
xclv   lv vss cparasitic c=2f
xcnr   nr vss cparasitic c=1f
xcbl   bl vss cparasitic c=5f                            $ runs to every sink

* front-end rail: two vbe plus 1 V, shunt regulated
xrf    vint topf vss rppd w=2u l=6.7u                    $ 910 ohm, 0.1 mA left for the shunt
xdf1   topf topf nf1 vss npn13G2 Nx=1
xrof   nf1 bsh vss rppd w=0.5u l=37.8u                   $ 20 k
xqm    bsh bl nm vss npn13G2 Nx=1                        $ 50 uA sets the 1 V
xrm    nm vss vss rppd w=0.5u l=14.2u
xdf2   topf topf csh vss npn13G2 Nx=1                    $ keeps xqsh out of avalanche
xqsh   csh bsh vss vss npn13G2 Nx=1
xtf    topf vss cap_cmim w=12u l=12u                     $ 0.2 pF
xrtd   topf topd vss rppd w=1u l=1.65u                   $ 0.15 V step for stage d
xctf   topf vss cparasitic c=3f
xctd   topd vss cparasitic c=1f
xcsh   bsh vss cparasitic c=2f
xcnf   nf1 vss cparasitic c=1f
xccs   csh vss cparasitic c=1f
xcnm   nm vss cparasitic c=1f

* input: ac coupled, 40 mV offset keeps a dead input in a fixed state
xcc1   inp b1p cap_cmim w=8.2u l=8.2u                    $ 100 fF
xcc2   inn b1n cap_cmim w=8.2u l=8.2u
xcb1   inp vss cparasitic c=8f                           $ bottom plate and route
xcb2   inn vss cparasitic c=8f
xbr1   topf vbp vss rppd w=0.5u l=20u                    $ 10 k
xbr2   vbp vbn vss rppd w=0.5u l=4u                      $ 2.2 k, 40 mV offset
xbr3   vbn vss vss rhigh w=0.5u l=37u                    $ 100 k
xrb1   vbp b1p vss rhigh w=0.5u l=5.4u                   $ 15 k, 1.7 ns coupling constant: fast wake
xrb2   vbn b1n vss rhigh w=0.5u l=5.4u
xcbp   b1p vss cparasitic c=1f
xcbn   b1n vss cparasitic c=1f
xcvb   vbp vss cparasitic c=1f
xcvn   vbn vss cparasitic c=1f

* the two branches straight from the coupled input, 0.3 mA sinks
xsa    b1p b1n sap san esa topf vss pulsegen_half_stage
xtsa   esa bl nea vss npn13G2 Nx=1
xrea   nea vss vss rppd w=1u l=3.96u
xcea   esa vss cparasitic c=1f

* delay line: one stage, sized so the fall crosses the detector's threshold
* at the main pulse's centre
xd1    b1p b1n d1p d1n ed1 topf vss pulsegen_half_delay
xtd1   ed1 bl ned1 vss npn13G2 Nx=1
xred1  ned1 vss vss rppd w=1u l=9.9u                     $ 2.6 k, 0.13 mA
xsd    d1p d1n sdp sdn esd topd vss pulsegen_half_stage
xtsd   esd bl nesd vss npn13G2 Nx=1
xresd  nesd vss vss rppd w=1u l=3.96u                    $ 0.3 mA
xced1  ed1 vss cparasitic c=1f
xced   esd vss cparasitic c=1f

* followers: abar, and dbar one step lower, 0.25 mA sinks; the pair's input
* swing is 0.4 V less the 0.15 V step, so it switches fully at 125 C
xfa    vint san al vss npn13G2 Nx=1
xtfa   al bl nfa vss npn13G2 Nx=1                        $ falling edge starts the pulse
xrfa   nfa vss vss rppd w=1u l=4.9u                      $ 1.34 k
xfd    vint sdn dl vss npn13G2 Nx=1
xtfd   dl bl nfd vss npn13G2 Nx=1                        $ falling edge ends the pulse
xrfd   nfd vss vss rppd w=1u l=4.9u
xcal   al vss cparasitic c=2f
xcdl   dl vss cparasitic c=2f

* start clock: sap rises as the pulse starts, one vbe down it swings about
* 1.25 to 1.65 V across the detector's threshold (vdd + 0.25 V); the start
* sample lies 32 ps before the main pulse's centre (pulsegen bench, typ) and
* 19 to 28 ps before it in the loop, where the levels settle over the run.
* A series resistor for a quarter period's lead slowed the edge so much that
* the sample came after the crossing in the first loop cycles (doc/failures.md)
xfs    vint sap cks vss npn13G2 Nx=1                     $ follower, one base on the a stage
xtfs   cks bl nfs vss npn13G2 Nx=1                        $ 0.1 mA sink
xrfs   nfs vss vss rppd w=1u l=13.4u                     $ 3.35 k
xcnfs  nfs vss cparasitic c=1f

* output pair: b high while dbar is above abar; b load bootstrapped from pg
xqa    b al eo vss npn13G2 Nx=1
xqd    bq dl eo vss npn13G2 Nx=1
xto    eo lv vss vss sg13_lv_nmos w=81u l=0.5u ng=10     $ 1.4 mA, wide for 0.35 V of room at -40 C
xrbt   vint k vss rppd w=1u l=2.3u                       $ 1.4 k in two halves: would pull b below its clamp
xrbb   k b vss rppd w=1u l=2.3u
xck    pg k cap_cmim w=4.5u l=4.5u                       $ 30 fF bootstrap: b's load current holds as b rises
xrq    vint bq vss rppd w=1u l=5.0u                      $ keeps xqd out of avalanche
xceo   eo vss cparasitic c=2f
xcb    b vss cparasitic c=1.5f
xck2   k vss cparasitic c=1f
xcbq   bq vss cparasitic c=1.5f

* low level from vdd: xl = vdd - 0.1 V, vc = xl + 2 vbe, b low = xl + vbe
xmsl   xl ib vss vss sg13_hv_nmos w=4u l=1u               $ 50 uA sink
xrxl   vdd xl vss rppd w=0.5u l=7.5u                     $ 4 k carries 25 uA: 0.1 V below vdd
xdc1   vc vc nc2 vss npn13G2 Nx=1                        $ two vbe: one for xqcl, one for the follower
xdc2   nc2 nc2 xl vss npn13G2 Nx=1
xdecc  vc vss cap_cmim w=8u l=8u                         $ 0.1 pF
xqcl   vint vc b vss npn13G2 Nx=1                        $ b low level, hence pg low level
xcvc   vc vss cparasitic c=1f
xcn2   nc2 vss cparasitic c=1f
xcxl   xl vss cparasitic c=1f

* high clamp of b: a vbe and a replica of the switch from vdd; pg's top is
* vdd plus the replica's vgs at the 0.2 mA that b's load carries at its top
xdh    b b m vss npn13G2 Nx=1                            $ matches the follower's vbe
xmh    m m vdd vss sg13_lv_nmos w=1u l=0.13u             $ switch replica: source at vdd, bulk at vss
xcm    m vss cparasitic c=1f

* large-swing follower to the switch gate, active pull-down
xqe    vcc b pg vss npn13G2 Nx=1                         $ 2 mA peak into the 20 um switch gate
xqpd   pg kp vss vss npn13G2 Nx=1                        $ pull-down, kicked at the pulse end
xckp   bq kp cap_cmim w=2.3u l=2.3u                      $ 8 fF kick from the output pair's other side
xrkp   vk kp vss rppd w=0.5u l=4u                        $ 2 k to its idle bias: kick decays in ~60 ps
xqkc   vint vk2 kp vss npn13G2 Nx=1                      $ catches kp when bq falls at the pulse start
xdk2   vk2 vk2 vk vss npn13G2 Nx=1                       $ one vbe over vk: xqkc holds kp at vk
xdk    vk vk vss vss npn13G2 Nx=1                        $ idle bias: 25 uA in xqpd holds pg down between pulses
xmpk   vk2 pd vint vint sg13_hv_pmos w=2u l=0.5u         $ 25 uA: vk and vk2 settle within 4 ns of a wake
xdeck  vk vss cap_cmim w=5.8u l=5.8u                     $ 50 fF
xdek2  vk2 vss cap_cmim w=5.8u l=5.8u                    $ 50 fF
xclamp pg hc vss vss sg13_hv_nmos w=2u l=0.45u           $ holds pg low while disabled and waking
xclb   b hc vss vss sg13_hv_nmos w=2u l=0.45u            $ keeps the follower off until the tail runs
xcpg   pg vss cparasitic c=4f                            $ route to the switch
xckpp  kp vss cparasitic c=1f
xcvk   vk vss cparasitic c=1f
xcvk2  vk2 vss cparasitic c=1f

* short local nets: emitter resistors and the enable stack
xchx   hx vss cparasitic c=1f
xcnre  nre vss cparasitic c=1f
xcnea  nea vss cparasitic c=1f
xcned1 ned1 vss cparasitic c=1f
xcnesd nesd vss cparasitic c=1f
xcnfa  nfa vss cparasitic c=1f
xcnfd  nfd vss cparasitic c=1f

.ends pulsegen_half
