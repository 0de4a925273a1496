* pulsegen: one injection pulse of half an output period on each rising ref_buf edge, timed by
* replicas of the ring's own stages, and the sampling clock clk_s at the pulse centre
* ports: vdd vlogic vss ibias ref_buf inj_en band0..band4 vctrl inj_p inj_n clk_sp clk_sn
* supply vdd 2.5 V and vlogic 1.2 V; budget 4 mA; bench benches/pulsegen.py (row pulse_width)
* width law (FC2): the ref edge runs down a line of replica ring stages. Each is the ring's stage
*   (circuits/ring.spice) at a quarter of its current: the same tail units switched by band<4:0>
*   (22 fixed + binary, 10 uA a unit), loads of four times the ring's resistance switched with them
*   (so the swing is the ring's 0.59 V and R ~ 1/(22 + band) as the ring's), the ring's cross-coupled
*   fine bias from vctrl at a quarter of its current, and a quarter of its node capacitance. So each
*   stage's RC, gain and fine tuning follow the ring's at every band, vctrl and corner. Bias: the ring's
*   chain copied, with its two reference transistors at four emitters, so every replica tail with the
*   ring tail's emitter count and four times its degeneration carries exactly a quarter of its current.
* A line stage switched by a full-swing edge takes about 1.5 ring stage delays (the ring's stages
*   never settle), so the pulse runs from stage 0's crossing to stage 2's: 2 x 1.5 = 3 ring stage
*   delays = T_out/2. The node capacitor sets that ratio at tt (bench pulsegen).
* timing: inj_p - inj_n is the sum of three equal 0.16 mA pairs into 1.25 kohm loads: pair A steers to
*   inj_n while stage 0 is high, pair D to inj_p while stage 2 is high, and a fixed pair always into
*   inj_p; so the pulse (+0.2 V) starts on stage 0's crossing and ends on stage 2's, and outside it
*   inj_n stays 0.2 to 0.6 V above inj_p. clk_s comes from stage 1 through a fourth equal pair, so its
*   rising edge falls midway between the pulse's edges, at the effective injection instant.
* inj_en low turns pair A's current into inj_p: inj_n stays high; the line and clk_s keep running.
.subckt pulsegen vdd vlogic vss ibias ref_buf inj_en band0 band1 band2 band3 band4 vctrl
+ inj_p inj_n clk_sp clk_sn

* tail reference: the ring's chain, its reference at four emitters: nt sits VT ln 4 under the ring's
xrc ibias cr vss rppd w=0.5u l=2.66u             ; 1.5 kohm as the ring's: 0.15 V off xqr's vce
xqr cr nt er vss npn13G2 Nx=4                   ; reference, 100 uA at 25 uA an emitter (the ring's Nx=1 at 100 uA)
xrr er vss vss rppd w=0.5u l=3.65u              ; 2.0 kohm as the ring's: 0.2 V at 100 uA
xrhc vdd ch vss rppd w=0.5u l=9.57u             ; 5 kohm as the ring's: 0.3 V off the helper's vce
xqh ch ibias nt vss npn13G2 Nx=1                ; beta helper as the ring's
xrh nt vss vss rppd w=0.5u l=41.1u              ; 21 kohm as the ring's: 50 uA keeps the helper fast
xcn nt vss cap_cmim w=14.1u l=14.1u             ; 0.3 pF (199 um2): filters the tail line, a quarter of the ring's base current on it

* fine control: the ring's ia - iv, its cross-coupled reference at four emitters
xqa na nt ea vss npn13G2 Nx=4                   ; ia, 100 uA, as xqr
xra ea vss vss rppd w=0.5u l=3.65u              ; as xrr
xmp1 na na vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; ia diode as the ring's
xmv nv vctrl sv vss sg13_hv_nmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u  ; v-to-i on vss as the ring's: 0 at 0.6 V to ~85 uA at 1.6 V
xrv sv vss vss rppd w=0.5u l=15.5u              ; 8.0 kohm as the ring's
xmp3 nv nv vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; iv diode as the ring's
xmp4 na nv vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; returns iv into the ia diode, as the ring's
xmp2 nx na vdd vdd sg13_hv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u   ; ia - iv into the cross-coupled reference
xqx nx nx ex vss npn13G2 Nx=4                   ; cross-coupled reference at four emitters: replica tails carry a quarter
xrx ex vss vss rppd w=0.5u l=3.65u              ; 2.0 kohm as the ring's xrx
xcx nx vss cap_cmim w=14.1u l=14.1u             ; 0.3 pF: filters the cross-coupled line

* band bits to 2.5 V, as the ring's: g<k> low and gb<k> high while band<k> is high
xml0 g0 band0 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 1.2 V gate pulls g low
xmu0 g0 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; weak pull-up, ~2 uA
xmi0 gb0 g0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; inverter to gb
xmj0 gb0 g0 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml1 g1 band1 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmu1 g1 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi1 gb1 g1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj1 gb1 g1 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml2 g2 band2 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmu2 g2 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi2 gb2 g2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj2 gb2 g2 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml3 g3 band3 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmu3 g3 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi3 gb3 g3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj3 gb3 g3 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xml4 g4 band4 vss vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmu4 g4 vss vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmi4 gb4 g4 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmj4 gb4 g4 vdd vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* tail lines of each band bit, as the ring's: the bit passes the line to its tails' bases or grounds them
xmts0 nt gb0 nt0 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; passes base current only
xmtg0 nt0 g0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs0 nx gb0 nx0 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg0 nx0 g0 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts1 nt gb1 nt1 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtg1 nt1 g1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs1 nx gb1 nx1 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg1 nx1 g1 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts2 nt gb2 nt2 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtg2 nt2 g2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs2 nx gb2 nx2 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg2 nx2 g2 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts3 nt gb3 nt3 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtg3 nt3 g3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs3 nx gb3 nx3 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg3 nx3 g3 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmts4 nt gb4 nt4 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtg4 nt4 g4 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmxs4 nx gb4 nx4 vss sg13_hv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmxg4 nx4 g4 vss vss sg13_hv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* converter bias: 100 uA from the tail line into an nmos diode
xqnb pn nt enb vss npn13G2 Nx=4                 ; as xqr: 100 uA
xrnb enb vss vss rppd w=0.5u l=3.65u            ; as xrr
xmpn pn pn vdd vdd sg13_hv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u   ; wide: pn stays above 1.2 V, xqnb out of saturation
xmpn2 nbn pn vdd vdd sg13_hv_pmos w=20u l=0.5u ad=6.8p as=6.8p pd=40.68u ps=40.68u  ; 1:1
xmnd nbn nbn vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; nmos diode, 100 uA

* ref edge to cml: an hv nmos pair switched rail to rail by ref_buf and its complement
xirb refb ref_buf vlogic vss sg13g2_inv_1        ; complement
xirc reft refb vlogic vss sg13g2_inv_1           ; true, one gate like the complement
xmcp cn reft tc vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; hv: its drain swings near vdd
xmcn cp refb tc vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; as xmcp
xmct tc nbn vss vss sg13_lv_nmos w=4.4u l=0.5u ad=1.5p as=1.5p pd=9.48u ps=9.48u     ; 2.2 x xmnd: 0.22 mA, the replica's 22 fixed units
xrcp vdd cp vss rppd w=1u l=10.25u              ; 2.7 kohm, the replica's fixed load: the ring's 0.59 V swing into stage 0
xrcn vdd cn vss rppd w=1u l=10.25u              ; as xrcp
xccp cp vss cap_cmim w=5.03u l=5.03u            ; as xc0p: an edge as slow as a replica stage's
xccn cn vss cap_cmim w=5.03u l=5.03u            ; as xc0p

* replica stage 0: cp/cn to ap/an, the pulse's start
xrl0p vdd ap vss rppd w=1u l=10.25u             ; 2.7 kohm, 4 x the ring's 675 ohm (a quarter of its width): the 22 fixed units' load
xrl0n vdd an vss rppd w=1u l=10.25u             ; as xrl0p
xrl04p t04p ap vss rppd w=0.75u l=9.5u  ; 3.39 kohm, 4 x the ring's bit-4 load (0.85 kohm)
xms04p t04p g4 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.40p as=3.40p pd=21.00u ps=21.00u  ; a quarter of the ring's bit-4 switch: 4 x its on resistance
xrl04n t04n an vss rppd w=0.75u l=9.5u
xms04n t04n g4 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.40p as=3.40p pd=21.00u ps=21.00u
xrl03p t03p ap vss rppd w=0.5u l=12.78u  ; 6.79 kohm, 4 x the ring's bit-3 load (1.70 kohm)
xms03p t03p g3 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=1.70p as=1.70p pd=11.00u ps=11.00u  ; a quarter of the ring's bit-3 switch: 4 x its on resistance
xrl03n t03n an vss rppd w=0.5u l=12.78u
xms03n t03n g3 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=1.70p as=1.70p pd=11.00u ps=11.00u
xrl02p t02p ap vss rppd w=0.5u l=25.89u  ; 13.60 kohm, 4 x the ring's bit-2 load (3.40 kohm)
xms02p t02p g2 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=0.85p as=0.85p pd=6.00u ps=6.00u  ; a quarter of the ring's bit-2 switch: 4 x its on resistance
xrl02n t02n an vss rppd w=0.5u l=25.89u
xms02n t02n g2 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=0.85p as=0.85p pd=6.00u ps=6.00u
xrl01p t01p ap vss rppd w=0.5u l=52.38u  ; 27.38 kohm, 4 x the ring's bit-1 load (6.84 kohm)
xms01p t01p g1 vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.50u ps=3.50u  ; a quarter of the ring's bit-1 switch: 4 x its on resistance
xrl01n t01n an vss rppd w=0.5u l=52.38u
xms01n t01n g1 vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.50u ps=3.50u
xrl00p t00p ap vss rppd w=0.5u l=105.1u  ; 54.79 kohm, 4 x the ring's bit-0 load (13.70 kohm)
xms00p t00p g0 vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 ad=0.21p as=0.21p pd=2.25u ps=2.25u  ; a quarter of the ring's bit-0 switch: 4 x its on resistance
xrl00n t00n an vss rppd w=0.5u l=105.1u
xms00n t00n g0 vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 ad=0.21p as=0.21p pd=2.25u ps=2.25u
xq0a an cp e0s vss npn13G2 Nx=1                  ; signal pair, half the ring's Nx=2 (Nx=1 is the least)
xq0b ap cn e0s vss npn13G2 Nx=1                  ; as xq0a
xq0c an ap e0x vss npn13G2 Nx=1                  ; cross-coupled pair as the ring's
xq0d ap an e0x vss npn13G2 Nx=1                  ; as xq0c
xq0tf e0s nt e0tf vss npn13G2 Nx=10
xr0tf e0tf vss vss rppd w=1u l=3.31u  ; the ring's Nx, 4 x its 233 ohm: a quarter of its current
xq0t4 e0s nt4 e0t4 vss npn13G2 Nx=8
xr0t4 e0t4 vss vss rppd w=0.75u l=3.47u  ; the ring's Nx, 4 x its 324 ohm: a quarter of its current
xq0t3 e0s nt3 e0t3 vss npn13G2 Nx=4
xr0t3 e0t3 vss vss rppd w=0.5u l=4.73u  ; the ring's Nx, 4 x its 651 ohm: a quarter of its current
xq0t2 e0s nt2 e0t2 vss npn13G2 Nx=2
xr0t2 e0t2 vss vss rppd w=0.5u l=9.77u  ; the ring's Nx, 4 x its 1306 ohm: a quarter of its current
xq0t1 e0s nt1 e0t1 vss npn13G2 Nx=1
xr0t1 e0t1 vss vss rppd w=0.5u l=19.94u  ; the ring's Nx, 4 x its 2628 ohm: a quarter of its current
xq0t0 e0s nt0 e0t0 vss npn13G2 Nx=1
xr0t0 e0t0 vss vss rppd w=0.5u l=43.78u  ; the ring's Nx, 4 x its 5727 ohm: a quarter of its current
xq0xf e0x nx e0yf vss npn13G2 Nx=1
xr0xf e0yf vss vss rppd w=0.5u l=15.42u  ; 4 x the ring's 2040 ohm: a quarter of its cross-coupled tail
xq0x4 e0x nx4 e0y4 vss npn13G2 Nx=1
xr0x4 e0y4 vss vss rppd w=0.5u l=21.34u  ; 4 x the ring's 2810 ohm: a quarter of its cross-coupled tail
xq0x3 e0x nx3 e0y3 vss npn13G2 Nx=1
xr0x3 e0y3 vss vss rppd w=0.5u l=43.06u  ; 4 x the ring's 5633 ohm: a quarter of its cross-coupled tail
xq0x2 e0x nx2 e0y2 vss npn13G2 Nx=1
xr0x2 e0y2 vss vss rppd w=0.5u l=86.46u  ; 4 x the ring's 11275 ohm: a quarter of its cross-coupled tail
xq0x1 e0x nx1 e0y1 vss npn13G2 Nx=1
xr0x1 e0y1 vss vss rppd w=0.5u l=173.3u  ; 4 x the ring's 22564 ohm: a quarter of its cross-coupled tail
xq0x0 e0x nx0 e0y0 vss npn13G2 Nx=1
xr0x0 e0y0 vss vss rppd w=0.5u l=346.9u  ; 4 x the ring's 45138 ohm: a quarter of its cross-coupled tail
xc0p ap vss cap_cmim w=5.03u l=5.03u  ; 38.0 fF (25.3 um2): a quarter of the ring's 185 fF and 12 fF wire is 49 fF; 38 fF sets two line stages to three ring stages at tt (bench pulsegen)
xc0n an vss cap_cmim w=5.03u l=5.03u  ; as xc0p

* replica stage 1: ap/an to d1p/d1n, the sampling clock
xrl1p vdd d1p vss rppd w=1u l=10.25u             ; as xrl0p
xrl1n vdd d1n vss rppd w=1u l=10.25u             ; as xrl0p
xrl14p t14p d1p vss rppd w=0.75u l=9.5u
xms14p t14p g4 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.40p as=3.40p pd=21.00u ps=21.00u
xrl14n t14n d1n vss rppd w=0.75u l=9.5u
xms14n t14n g4 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.40p as=3.40p pd=21.00u ps=21.00u
xrl13p t13p d1p vss rppd w=0.5u l=12.78u
xms13p t13p g3 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=1.70p as=1.70p pd=11.00u ps=11.00u
xrl13n t13n d1n vss rppd w=0.5u l=12.78u
xms13n t13n g3 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=1.70p as=1.70p pd=11.00u ps=11.00u
xrl12p t12p d1p vss rppd w=0.5u l=25.89u
xms12p t12p g2 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=0.85p as=0.85p pd=6.00u ps=6.00u
xrl12n t12n d1n vss rppd w=0.5u l=25.89u
xms12n t12n g2 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=0.85p as=0.85p pd=6.00u ps=6.00u
xrl11p t11p d1p vss rppd w=0.5u l=52.38u
xms11p t11p g1 vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.50u ps=3.50u
xrl11n t11n d1n vss rppd w=0.5u l=52.38u
xms11n t11n g1 vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.50u ps=3.50u
xrl10p t10p d1p vss rppd w=0.5u l=105.1u
xms10p t10p g0 vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 ad=0.21p as=0.21p pd=2.25u ps=2.25u
xrl10n t10n d1n vss rppd w=0.5u l=105.1u
xms10n t10n g0 vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 ad=0.21p as=0.21p pd=2.25u ps=2.25u
xq1a d1n ap e1s vss npn13G2 Nx=1                  ; as xq0a
xq1b d1p an e1s vss npn13G2 Nx=1                  ; as xq0a
xq1c d1n d1p e1x vss npn13G2 Nx=1                  ; as xq0c
xq1d d1p d1n e1x vss npn13G2 Nx=1                  ; as xq0c
xq1tf e1s nt e1tf vss npn13G2 Nx=10
xr1tf e1tf vss vss rppd w=1u l=3.31u
xq1t4 e1s nt4 e1t4 vss npn13G2 Nx=8
xr1t4 e1t4 vss vss rppd w=0.75u l=3.47u
xq1t3 e1s nt3 e1t3 vss npn13G2 Nx=4
xr1t3 e1t3 vss vss rppd w=0.5u l=4.73u
xq1t2 e1s nt2 e1t2 vss npn13G2 Nx=2
xr1t2 e1t2 vss vss rppd w=0.5u l=9.77u
xq1t1 e1s nt1 e1t1 vss npn13G2 Nx=1
xr1t1 e1t1 vss vss rppd w=0.5u l=19.94u
xq1t0 e1s nt0 e1t0 vss npn13G2 Nx=1
xr1t0 e1t0 vss vss rppd w=0.5u l=43.78u
xq1xf e1x nx e1yf vss npn13G2 Nx=1
xr1xf e1yf vss vss rppd w=0.5u l=15.42u
xq1x4 e1x nx4 e1y4 vss npn13G2 Nx=1
xr1x4 e1y4 vss vss rppd w=0.5u l=21.34u
xq1x3 e1x nx3 e1y3 vss npn13G2 Nx=1
xr1x3 e1y3 vss vss rppd w=0.5u l=43.06u
xq1x2 e1x nx2 e1y2 vss npn13G2 Nx=1
xr1x2 e1y2 vss vss rppd w=0.5u l=86.46u
xq1x1 e1x nx1 e1y1 vss npn13G2 Nx=1
xr1x1 e1y1 vss vss rppd w=0.5u l=173.3u
xq1x0 e1x nx0 e1y0 vss npn13G2 Nx=1
xr1x0 e1y0 vss vss rppd w=0.5u l=346.9u
xc1p d1p vss cap_cmim w=5.03u l=5.03u  ; as xc0p
xc1n d1n vss cap_cmim w=5.03u l=5.03u  ; as xc0p

* replica stage 2: d1p/d1n to d2p/d2n, the pulse's end
xrl2p vdd d2p vss rppd w=1u l=10.25u             ; as xrl0p
xrl2n vdd d2n vss rppd w=1u l=10.25u             ; as xrl0p
xrl24p t24p d2p vss rppd w=0.75u l=9.5u
xms24p t24p g4 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.40p as=3.40p pd=21.00u ps=21.00u
xrl24n t24n d2n vss rppd w=0.75u l=9.5u
xms24n t24n g4 vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.40p as=3.40p pd=21.00u ps=21.00u
xrl23p t23p d2p vss rppd w=0.5u l=12.78u
xms23p t23p g3 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=1.70p as=1.70p pd=11.00u ps=11.00u
xrl23n t23n d2n vss rppd w=0.5u l=12.78u
xms23n t23n g3 vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 ad=1.70p as=1.70p pd=11.00u ps=11.00u
xrl22p t22p d2p vss rppd w=0.5u l=25.89u
xms22p t22p g2 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=0.85p as=0.85p pd=6.00u ps=6.00u
xrl22n t22n d2n vss rppd w=0.5u l=25.89u
xms22n t22n g2 vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 ad=0.85p as=0.85p pd=6.00u ps=6.00u
xrl21p t21p d2p vss rppd w=0.5u l=52.38u
xms21p t21p g1 vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.50u ps=3.50u
xrl21n t21n d2n vss rppd w=0.5u l=52.38u
xms21n t21n g1 vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.50u ps=3.50u
xrl20p t20p d2p vss rppd w=0.5u l=105.1u
xms20p t20p g0 vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 ad=0.21p as=0.21p pd=2.25u ps=2.25u
xrl20n t20n d2n vss rppd w=0.5u l=105.1u
xms20n t20n g0 vdd vdd sg13_hv_pmos w=1.25u l=0.5u ng=1 ad=0.21p as=0.21p pd=2.25u ps=2.25u
xq2a d2n d1p e2s vss npn13G2 Nx=1                  ; as xq0a
xq2b d2p d1n e2s vss npn13G2 Nx=1                  ; as xq0a
xq2c d2n d2p e2x vss npn13G2 Nx=1                  ; as xq0c
xq2d d2p d2n e2x vss npn13G2 Nx=1                  ; as xq0c
xq2tf e2s nt e2tf vss npn13G2 Nx=10
xr2tf e2tf vss vss rppd w=1u l=3.31u
xq2t4 e2s nt4 e2t4 vss npn13G2 Nx=8
xr2t4 e2t4 vss vss rppd w=0.75u l=3.47u
xq2t3 e2s nt3 e2t3 vss npn13G2 Nx=4
xr2t3 e2t3 vss vss rppd w=0.5u l=4.73u
xq2t2 e2s nt2 e2t2 vss npn13G2 Nx=2
xr2t2 e2t2 vss vss rppd w=0.5u l=9.77u
xq2t1 e2s nt1 e2t1 vss npn13G2 Nx=1
xr2t1 e2t1 vss vss rppd w=0.5u l=19.94u
xq2t0 e2s nt0 e2t0 vss npn13G2 Nx=1
xr2t0 e2t0 vss vss rppd w=0.5u l=43.78u
xq2xf e2x nx e2yf vss npn13G2 Nx=1
xr2xf e2yf vss vss rppd w=0.5u l=15.42u
xq2x4 e2x nx4 e2y4 vss npn13G2 Nx=1
xr2x4 e2y4 vss vss rppd w=0.5u l=21.34u
xq2x3 e2x nx3 e2y3 vss npn13G2 Nx=1
xr2x3 e2y3 vss vss rppd w=0.5u l=43.06u
xq2x2 e2x nx2 e2y2 vss npn13G2 Nx=1
xr2x2 e2y2 vss vss rppd w=0.5u l=86.46u
xq2x1 e2x nx1 e2y1 vss npn13G2 Nx=1
xr2x1 e2y1 vss vss rppd w=0.5u l=173.3u
xq2x0 e2x nx0 e2y0 vss npn13G2 Nx=1
xr2x0 e2y0 vss vss rppd w=0.5u l=346.9u
xc2p d2p vss cap_cmim w=5.03u l=5.03u  ; as xc0p
xc2n d2n vss cap_cmim w=5.03u l=5.03u  ; as xc0p

* stage 2's output carries a next stage's input, as stages 0 and 1 do (its fixed tail units only)
xq3a vdd d2p e3s vss npn13G2 Nx=1                ; as xq0a
xq3b vdd d2n e3s vss npn13G2 Nx=1                ; as xq0a
xq3tf e3s nt e3tf vss npn13G2 Nx=10              ; as xq0tf
xr3tf e3tf vss vss rppd w=1u l=3.31u             ; as xr0tf

* inj_en to 2.5 V levels for the switches' gates (static, so resistor loads)
xmls1 enh_b inj_en vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; pulls enh_b low while inj_en is high
xrls1 vdd enh_b vss rppd w=0.5u l=77u           ; 40 kohm (154 sq + heads): 60 uA at most
xmls2 enh enh_b vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; enh high while inj_en is high
xrls2 vdd enh vss rppd w=0.5u l=77u             ; as xrls1

* output pairs: four equal 0.16 mA pairs, each through an equal hv nmos switch so that every edge sees the same emitter node
xqoa1 inj_n ap eoa vss npn13G2 Nx=1              ; pair A: to inj_n while stage 0 is high, the pulse's start
xqoa2 inj_p an eoa vss npn13G2 Nx=1              ; as xqoa1
xmga eoa enh tga vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u    ; on with inj_en: pair A runs; a 2.5 V gate leaves the tail 1 V
xmgb inj_p enh_b tga vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; on without inj_en: pair A's current into inj_p, inj_n stays high
xqga tga nt ega vss npn13G2 Nx=2                 ; pair A's tail
xrga ega vss vss rppd w=0.5u l=1.77u             ; 1.06 kohm (3.54 sq + heads): 0.17 V, 0.16 mA at 80 uA an emitter
xqod1 inj_p d2p eod vss npn13G2 Nx=1             ; pair D: to inj_p while stage 2 is high, the pulse's end
xqod2 inj_n d2n eod vss npn13G2 Nx=1             ; as xqod1
xmgd eod vdd tgd vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u     ; as xmga, always on
xmgdd vdd vss tgd vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u    ; as xmgb, always off: its drain's load on tgd
xqgd tgd nt egd vss npn13G2 Nx=2                 ; as xqga
xrgd egd vss vss rppd w=0.5u l=1.77u             ; as xrga
xqoff inj_p vdd eoff vss npn13G2 Nx=1            ; fixed pair, always into inj_p: inj_n above inj_p outside the pulse
xmgo eoff vdd tgo vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u    ; as xmgd: its current equal to the others'
xqgo tgo nt ego vss npn13G2 Nx=2                 ; as xqga
xrgo ego vss vss rppd w=0.5u l=1.77u             ; as xrga
xrip vdd inj_p vss rppd w=0.5u l=2.15u           ; 1.25 kohm (4.3 sq + heads): 0.2 V a pair, 0.6 V at most below vdd
xrin vdd inj_n vss rppd w=0.5u l=2.15u           ; as xrip
xqc1 clk_sn d1p ec vss npn13G2 Nx=1              ; clock pair: clk_sp rises with stage 1, between the pulse's edges
xqc2 clk_sp d1n ec vss npn13G2 Nx=1              ; as xqc1
xmgc ec vdd tgc vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u     ; as xmgd
xmgcd vdd vss tgc vss sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u    ; as xmgdd
xqgc tgc nt egc vss npn13G2 Nx=2                 ; as xqga
xrgc egc vss vss rppd w=0.5u l=1.77u             ; as xrga
xrcsp vdd clk_sp vss rppd w=0.5u l=2.15u         ; as xrip: +-0.2 V into the sampler
xrcsn vdd clk_sn vss rppd w=0.5u l=2.15u         ; as xrip

* estimated wire loads, go when the block is drawn
cw_inj_p inj_p vss 10f  ; ~50 um of Metal3 to the ring's injector
cw_inj_n inj_n vss 10f  ; ~50 um of Metal3 to the ring's injector
cw_clk_sp clk_sp vss 10f  ; ~50 um of Metal3 to the sampler, equal to the injection wires
cw_clk_sn clk_sn vss 10f  ; ~50 um of Metal3 to the sampler
cw_ap ap vss 3f  ; ~20 um of Metal2 in the line, on every line node: a quarter of the ring's 12 fF
cw_an an vss 3f  ; as cw_ap
cw_d1p d1p vss 3f  ; as cw_ap
cw_d1n d1n vss 3f  ; as cw_ap
cw_d2p d2p vss 3f  ; as cw_ap
cw_d2n d2n vss 3f  ; as cw_ap
cw_nt nt vss 10f  ; ~60 um of Metal2 of tail line along the line
.ends pulsegen
