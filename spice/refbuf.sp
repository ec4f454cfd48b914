* ---------------------------------------------------------------
* refbuf.sp  HBT CML reference receiver with hysteresis
* ---------------------------------------------------------------

.subckt refbuf inp inn op on stby ib vcc vss

* bias: base line of every sink; in standby a second reference takes 55 % of ib
xqh    vcc ib bl vss npn13G2 Nx=1                     $ base current helper
xrbl   bl vss vss rppd w=0.5u l=38u                  $ 20 k bleed
xqr    ib bl er vss npn13G2 Nx=1                      $ 50 uA reference
xrr    er vss vss rppd w=0.5u l=15u                  $ 8 k, 0.4 V
xqr2   ib bl er2 vss npn13G2 Nx=1
xrr2   er2 sw1 vss rppd w=0.5u l=11u                 $ 5.9 k plus the switch
xmsw1  sw1 stby vss vss sg13_lv_nmos w=1u l=0.13u     $ standby switch, drain below 0.9 V
xrsw1  sw1 vss vss rhigh w=0.5u l=74u                 $ 200 k keeps the branch defined when open
xcib   ib vss cparasitic c=2f
xcbl   bl vss cparasitic c=4f                        $ runs to every sink
xcer   er vss cparasitic c=1f
xcer2  er2 vss cparasitic c=1f
xcsw1  sw1 vss cparasitic c=1f


* collector rail 0.1 V below vcc sets the link high level
xrt    vcc top vss rppd w=4u l=3.2u                  $ 230 ohm at 0.44 mA
xct    top vss cparasitic c=2f

* input pair, 0.3 mA
xq1    cn inp e1 vss npn13G2 Nx=1
xq2    cp inn e1 vss npn13G2 Nx=1
xr1    top cn vss rppd w=0.5u l=1.48u                $ 0.91 k, 0.4 V at 0.44 mA
xr2    top cp vss rppd w=0.5u l=1.48u
xt1    e1 bl n1 vss npn13G2 Nx=1
xre1   n1 vss vss rppd w=1u l=3.96u                  $ 1.1 k
xce1   e1 vss cparasitic c=1f
xccn   cn vss cparasitic c=1.5f
xccp   cp vss cparasitic c=1.5f

* cross-coupled pair: about 20 mV of hysteresis (thresholds near +-10 mV)
xqh1   cn cp eh vss npn13G2 Nx=1
xqh2   cp cn eh vss npn13G2 Nx=1
xth    eh bl nh vss npn13G2 Nx=1
xreh   nh vss vss rppd w=0.5u l=5.2u                 $ 2.85 k, 0.14 mA
xceh   eh vss cparasitic c=1f

* output followers, 0.25 mA each
xfp    vcc cp op vss npn13G2 Nx=1
xtfp   op bl nfp vss npn13G2 Nx=1
xrfp   nfp vss vss rppd w=1u l=5.0u                  $ 1.37 k
xfn    vcc cn on vss npn13G2 Nx=1
xtfn   on bl nfn vss npn13G2 Nx=1
xrfn   nfn vss vss rppd w=1u l=5.0u
xcop   op vss cparasitic c=4f                        $ output route
xcon   on vss cparasitic c=4f

.ends refbuf
