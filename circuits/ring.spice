* ring: three-stage npn13G2 cml ring oscillator with switched tail-current bands, injection-locked at stage 1
* ports: vdd vlogic vss ibias vctrl band0..band4 inj_p inj_n o1p o1n o2p o2n o3p o3n; 2.5 V, about 5.6 mA at 3.2 GHz; bench osc
* injector: inj_p high steers the injection current into o1n (pulls o1p - o1n positive), inj_n high dumps it into vdd
* o1 feeds the sampler, o2 the output buffer, o3 the first cml_div2
* bands: each stage's tail is 22 fixed units of 40 uA plus band<4:0> binary units (0 slowest), all mirrored
*   from ibias (the bandgap's ibias_ring, flat in temperature)
* swing held: each tail unit brings its own 14.85 kohm load a side, switched at vdd together with its current,
*   so I R stays 0.59 V and f ~ 1/(R C) follows 22 + band; vlogic is not used, the band bits drive hv gates
* fine: vctrl sets the cross-coupled pairs' current, 0 to 11 % of the tail's, through an nmos and rppd to vss
*   (the filter's rail); higher vctrl takes current from the cross-coupled pairs and runs faster
.subckt ring vdd vlogic vss ibias vctrl band0 band1 band2 band3 band4 inj_p inj_n
+ o1p o1n o2p o2n o3p o3n

* tail reference: 100 uA from the bandgap, 0.2 V degeneration, beta helper for the 7 mA of tails on the line
xrc ibias cr vss rppd w=0.5u l=2.66u             ; 1.5 kohm: 0.15 V off xqr's vce (two vbe less this drop)
xqr cr nt er vss npn13G2 Nx=1                      ; reference, 100 uA an emitter
xrr er vss vss rppd w=0.5u l=3.65u                ; 2.0 kohm: 0.2 V at 100 uA
xrhc vdd ch vss rppd w=0.5u l=9.57u              ; 5 kohm: 0.3 V off the helper's vce
xqh ch ibias nt vss npn13G2 Nx=1                   ; beta helper for the 7 mA of tails on the line
xrh nt vss vss rppd w=0.5u l=41.1u                ; 21 kohm: 50 uA keeps the helper fast
xcn nt vss cap_cmim w=20u l=20u                   ; 0.6 pF: filters the tail line

* fine control: the cross-coupled reference is ia - iv, ia = 100 uA from the tail line, iv from vctrl
xqa na nt ea vss npn13G2 Nx=1                      ; ia, as xqr
xra ea vss vss rppd w=0.5u l=3.65u                ; as xrr
xmp1 na na vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; ia diode, long against flicker
xmv nv vctrl sv vss sg13_hv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u  ; v-to-i on vss: 0 at vctrl 0.6 V to ~85 uA at 1.6 V
xrv sv vss vss rppd w=0.5u l=15.5u                ; 8.0 kohm: linearises iv
xmp3 nv nv vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; iv diode
xmp4 na nv vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; returns iv into the ia diode, which then carries ia - iv
xmp2 nx na vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; ia - iv into the cross-coupled reference
xqx nx nx ex vss npn13G2 Nx=1                      ; cross-coupled reference, 0 to 100 uA
xrx ex vss vss rppd w=0.5u l=3.65u                ; 2.0 kohm, as the fixed cross-coupled tails
xcx nx vss cap_cmim w=20u l=20u                   ; 0.6 pF: filters the cross-coupled line

* band bits to 2.5 V: g<k> low and gb<k> high while band<k> is high
xml0 g0 band0 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1.2 V gate pulls g0 down
xmu0 g0 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; weak pull-up, ~2 uA
xmi0 gb0 g0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj0 gb0 g0 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml1 g1 band1 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1.2 V gate pulls g1 down
xmu1 g1 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; weak pull-up, ~2 uA
xmi1 gb1 g1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj1 gb1 g1 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml2 g2 band2 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1.2 V gate pulls g2 down
xmu2 g2 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; weak pull-up, ~2 uA
xmi2 gb2 g2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj2 gb2 g2 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml3 g3 band3 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1.2 V gate pulls g3 down
xmu3 g3 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; weak pull-up, ~2 uA
xmi3 gb3 g3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj3 gb3 g3 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml4 g4 band4 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1.2 V gate pulls g4 down
xmu4 g4 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; weak pull-up, ~2 uA
xmi4 gb4 g4 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj4 gb4 g4 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail lines of each band bit: the bit passes the line to its tails' bases or grounds them
xmts0 nt gb0 nt0 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; passes base current only
xmtg0 nt0 g0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs0 nx gb0 nx0 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg0 nx0 g0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts1 nt gb1 nt1 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; passes base current only
xmtg1 nt1 g1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs1 nx gb1 nx1 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg1 nx1 g1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts2 nt gb2 nt2 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; passes base current only
xmtg2 nt2 g2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs2 nx gb2 nx2 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg2 nx2 g2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts3 nt gb3 nt3 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; passes base current only
xmtg3 nt3 g3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs3 nx gb3 nx3 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg3 nx3 g3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts4 nt gb4 nt4 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; passes base current only
xmtg4 nt4 g4 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs4 nx gb4 nx4 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg4 nx4 g4 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stage 1, inputs o3 crossed (the ring's one inversion)
xrl1p vdd o1p vss rppd w=4u l=10.25u              ; 675 ohm, the 22 fixed units' load (14.85 kohm / 22)
xrl1n vdd o1n vss rppd w=4u l=10.25u              ; as xrl1p
xrl14p t14p o1p vss rppd w=3u l=9.5u              ; 0.9 x 14.85 kohm / 16: the switch adds the last 10 %
xms14p t14p g4 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.7u ps=103u   ; band4 load switch, ~92 ohm on
xrl14n t14n o1n vss rppd w=3u l=9.5u
xms14n t14n g4 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.7u ps=103u
xrl13p t13p o1p vss rppd w=1.5u l=9.52u              ; 0.9 x 14.85 kohm / 8: the switch adds the last 10 %
xms13p t13p g3 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62u   ; band3 load switch, ~185 ohm on
xrl13n t13n o1n vss rppd w=1.5u l=9.52u
xms13n t13n g3 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62u
xrl12p t12p o1p vss rppd w=1u l=12.81u              ; 0.9 x 14.85 kohm / 4: the switch adds the last 10 %
xms12p t12p g2 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u   ; band2 load switch, ~371 ohm on
xrl12n t12n o1n vss rppd w=1u l=12.81u
xms12n t12n g2 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
xrl11p t11p o1p vss rppd w=0.5u l=12.89u              ; 0.9 x 14.85 kohm / 2: the switch adds the last 10 %
xms11p t11p g1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u   ; band1 load switch, ~742 ohm on
xrl11n t11n o1n vss rppd w=0.5u l=12.89u
xms11n t11n g1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xrl10p t10p o1p vss rppd w=0.5u l=26.08u              ; 0.9 x 14.85 kohm / 1: the switch adds the last 10 %
xms10p t10p g0 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u   ; band0 load switch, ~1485 ohm on
xrl10n t10n o1n vss rppd w=0.5u l=26.08u
xms10n t10n g0 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xq1a o1n o3n e1s vss npn13G2 Nx=2                 ; signal pair, 0.45-1.05 mA an emitter
xq1b o1p o3p e1s vss npn13G2 Nx=2                 ; as xq1a
xq1c o1n o1p e1x vss npn13G2 Nx=1                 ; cross-coupled pair, up to 0.24 mA
xq1d o1p o1n e1x vss npn13G2 Nx=1                 ; as xq1c
xq1tf e1s nt e1tf vss npn13G2 Nx=10            ; signal tail, 22 units, 0.88 mA
xr1tf e1tf vss vss rppd w=4u l=3.31u            ; 0.2 V at the tail line's density
xq1t4 e1s nt4 e1t4 vss npn13G2 Nx=8            ; signal tail, 16 units
xr1t4 e1t4 vss vss rppd w=3u l=3.47u
xq1t3 e1s nt3 e1t3 vss npn13G2 Nx=4            ; signal tail, 8 units
xr1t3 e1t3 vss vss rppd w=1.5u l=3.48u
xq1t2 e1s nt2 e1t2 vss npn13G2 Nx=2            ; signal tail, 4 units
xr1t2 e1t2 vss vss rppd w=1u l=4.75u
xq1t1 e1s nt1 e1t1 vss npn13G2 Nx=1            ; signal tail, 2 units
xr1t1 e1t1 vss vss rppd w=0.5u l=4.78u
xq1t0 e1s nt0 e1t0 vss npn13G2 Nx=1            ; signal tail, 1 unit, 40 uA
xr1t0 e1t0 vss vss rppd w=0.5u l=10.74u
xq1xf e1x nx e1yf vss npn13G2 Nx=1            ; cross-coupled tails, weighted as the signal tails
xr1xf e1yf vss vss rppd w=0.5u l=3.65u
xq1x4 e1x nx4 e1y4 vss npn13G2 Nx=1
xr1x4 e1y4 vss vss rppd w=0.5u l=5.13u
xq1x3 e1x nx3 e1y3 vss npn13G2 Nx=1
xr1x3 e1y3 vss vss rppd w=0.5u l=10.56u
xq1x2 e1x nx2 e1y2 vss npn13G2 Nx=1
xr1x2 e1y2 vss vss rppd w=0.5u l=21.41u
xq1x1 e1x nx1 e1y1 vss npn13G2 Nx=1
xr1x1 e1y1 vss vss rppd w=0.5u l=43.12u
xq1x0 e1x nx0 e1y0 vss npn13G2 Nx=1
xr1x0 e1y0 vss vss rppd w=0.5u l=86.53u
xc1p o1p vss cap_cmim w=11.1u l=11.1u              ; 111 fF fixed load: 3.2 GHz near band 16 at vctrl 1.1 V (tt)
xc1n o1n vss cap_cmim w=11.1u l=11.1u              ; as xc1p

* stage 2
xrl2p vdd o2p vss rppd w=4u l=10.25u              ; as xrl1p
xrl2n vdd o2n vss rppd w=4u l=10.25u              ; as xrl1p
xrl24p t24p o2p vss rppd w=3u l=9.5u
xms24p t24p g4 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.7u ps=103u
xrl24n t24n o2n vss rppd w=3u l=9.5u
xms24n t24n g4 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.7u ps=103u
xrl23p t23p o2p vss rppd w=1.5u l=9.52u
xms23p t23p g3 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62u
xrl23n t23n o2n vss rppd w=1.5u l=9.52u
xms23n t23n g3 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62u
xrl22p t22p o2p vss rppd w=1u l=12.81u
xms22p t22p g2 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
xrl22n t22n o2n vss rppd w=1u l=12.81u
xms22n t22n g2 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
xrl21p t21p o2p vss rppd w=0.5u l=12.89u
xms21p t21p g1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xrl21n t21n o2n vss rppd w=0.5u l=12.89u
xms21n t21n g1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xrl20p t20p o2p vss rppd w=0.5u l=26.08u
xms20p t20p g0 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xrl20n t20n o2n vss rppd w=0.5u l=26.08u
xms20n t20n g0 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xq2a o2n o1p e2s vss npn13G2 Nx=2                 ; as xq1a
xq2b o2p o1n e2s vss npn13G2 Nx=2                 ; as xq1a
xq2c o2n o2p e2x vss npn13G2 Nx=1                 ; as xq1c
xq2d o2p o2n e2x vss npn13G2 Nx=1                 ; as xq1c
xq2tf e2s nt e2tf vss npn13G2 Nx=10
xr2tf e2tf vss vss rppd w=4u l=3.31u
xq2t4 e2s nt4 e2t4 vss npn13G2 Nx=8
xr2t4 e2t4 vss vss rppd w=3u l=3.47u
xq2t3 e2s nt3 e2t3 vss npn13G2 Nx=4
xr2t3 e2t3 vss vss rppd w=1.5u l=3.48u
xq2t2 e2s nt2 e2t2 vss npn13G2 Nx=2
xr2t2 e2t2 vss vss rppd w=1u l=4.75u
xq2t1 e2s nt1 e2t1 vss npn13G2 Nx=1
xr2t1 e2t1 vss vss rppd w=0.5u l=4.78u
xq2t0 e2s nt0 e2t0 vss npn13G2 Nx=1
xr2t0 e2t0 vss vss rppd w=0.5u l=10.74u
xq2xf e2x nx e2yf vss npn13G2 Nx=1
xr2xf e2yf vss vss rppd w=0.5u l=3.65u
xq2x4 e2x nx4 e2y4 vss npn13G2 Nx=1
xr2x4 e2y4 vss vss rppd w=0.5u l=5.13u
xq2x3 e2x nx3 e2y3 vss npn13G2 Nx=1
xr2x3 e2y3 vss vss rppd w=0.5u l=10.56u
xq2x2 e2x nx2 e2y2 vss npn13G2 Nx=1
xr2x2 e2y2 vss vss rppd w=0.5u l=21.41u
xq2x1 e2x nx1 e2y1 vss npn13G2 Nx=1
xr2x1 e2y1 vss vss rppd w=0.5u l=43.12u
xq2x0 e2x nx0 e2y0 vss npn13G2 Nx=1
xr2x0 e2y0 vss vss rppd w=0.5u l=86.53u
xc2p o2p vss cap_cmim w=11.1u l=11.1u              ; as xc1p
xc2n o2n vss cap_cmim w=11.1u l=11.1u              ; as xc1p

* stage 3
xrl3p vdd o3p vss rppd w=4u l=10.25u              ; as xrl1p
xrl3n vdd o3n vss rppd w=4u l=10.25u              ; as xrl1p
xrl34p t34p o3p vss rppd w=3u l=9.5u
xms34p t34p g4 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.7u ps=103u
xrl34n t34n o3n vss rppd w=3u l=9.5u
xms34n t34n g4 vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.7u ps=103u
xrl33p t33p o3p vss rppd w=1.5u l=9.52u
xms33p t33p g3 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62u
xrl33n t33n o3n vss rppd w=1.5u l=9.52u
xms33n t33n g3 vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62u
xrl32p t32p o3p vss rppd w=1u l=12.81u
xms32p t32p g2 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
xrl32n t32n o3n vss rppd w=1u l=12.81u
xms32n t32n g2 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
xrl31p t31p o3p vss rppd w=0.5u l=12.89u
xms31p t31p g1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xrl31n t31n o3n vss rppd w=0.5u l=12.89u
xms31n t31n g1 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xrl30p t30p o3p vss rppd w=0.5u l=26.08u
xms30p t30p g0 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xrl30n t30n o3n vss rppd w=0.5u l=26.08u
xms30n t30n g0 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xq3a o3n o2p e3s vss npn13G2 Nx=2                 ; as xq1a
xq3b o3p o2n e3s vss npn13G2 Nx=2                 ; as xq1a
xq3c o3n o3p e3x vss npn13G2 Nx=1                 ; as xq1c
xq3d o3p o3n e3x vss npn13G2 Nx=1                 ; as xq1c
xq3tf e3s nt e3tf vss npn13G2 Nx=10
xr3tf e3tf vss vss rppd w=4u l=3.31u
xq3t4 e3s nt4 e3t4 vss npn13G2 Nx=8
xr3t4 e3t4 vss vss rppd w=3u l=3.47u
xq3t3 e3s nt3 e3t3 vss npn13G2 Nx=4
xr3t3 e3t3 vss vss rppd w=1.5u l=3.48u
xq3t2 e3s nt2 e3t2 vss npn13G2 Nx=2
xr3t2 e3t2 vss vss rppd w=1u l=4.75u
xq3t1 e3s nt1 e3t1 vss npn13G2 Nx=1
xr3t1 e3t1 vss vss rppd w=0.5u l=4.78u
xq3t0 e3s nt0 e3t0 vss npn13G2 Nx=1
xr3t0 e3t0 vss vss rppd w=0.5u l=10.74u
xq3xf e3x nx e3yf vss npn13G2 Nx=1
xr3xf e3yf vss vss rppd w=0.5u l=3.65u
xq3x4 e3x nx4 e3y4 vss npn13G2 Nx=1
xr3x4 e3y4 vss vss rppd w=0.5u l=5.13u
xq3x3 e3x nx3 e3y3 vss npn13G2 Nx=1
xr3x3 e3y3 vss vss rppd w=0.5u l=10.56u
xq3x2 e3x nx2 e3y2 vss npn13G2 Nx=1
xr3x2 e3y2 vss vss rppd w=0.5u l=21.41u
xq3x1 e3x nx1 e3y1 vss npn13G2 Nx=1
xr3x1 e3y1 vss vss rppd w=0.5u l=43.12u
xq3x0 e3x nx0 e3y0 vss npn13G2 Nx=1
xr3x0 e3y0 vss vss rppd w=0.5u l=86.53u
xc3p o3p vss cap_cmim w=11.1u l=11.1u              ; as xc1p
xc3n o3n vss cap_cmim w=11.1u l=11.1u              ; as xc1p

* injector
xqi1 o1n inj_p ei vss npn13G2 Nx=1              ; steers into o1n while inj_p is high
xqi2 vdd inj_n ei vss npn13G2 Nx=1              ; steers into vdd otherwise, so stage 1's load never changes
xrid ei ci vss rppd w=1u l=3.3u                 ; 920 ohm: 0.35 V off the injection tail's vce
xqit ci nt eit vss npn13G2 Nx=2                 ; injection tail, 0.38 mA from the tail line
xrit eit vss vss rppd w=1u l=1.6u               ; 483 ohm: 0.18 V at 0.38 mA

* estimated wire loads, removed when the block is drawn
cw_o1p o1p vss 12f                              ; ~70 um of Metal3 in the ring and to the sampler
cw_o1n o1n vss 12f                              ; ~70 um of Metal3 in the ring and to the sampler
cw_o2p o2p vss 12f                              ; ~70 um of Metal3 in the ring and to the output buffer
cw_o2n o2n vss 12f                              ; ~70 um of Metal3 in the ring and to the output buffer
cw_o3p o3p vss 12f                              ; ~70 um of Metal3 in the ring and to the divider
cw_o3n o3n vss 12f                              ; ~70 um of Metal3 in the ring and to the divider
cw_nt nt vss 20f                                ; ~120 um of Metal2 of tail line to the three stages
.ends ring
