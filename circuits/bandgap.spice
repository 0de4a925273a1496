* bandgap: current-mode npn13G2 bandgap, 1.2 V reference, vbg_ok and nine mirrored bias currents
* ports: vdd vlogic vss vbg vbg_ok ibias_ring ibias_pg ibias_smp ibias_dv1 ibias_dv2 ibias_c2c ibias_cp ibias_vwin ibias_ob
* supply 2.5 V (vbg_ok on vlogic); core and vbg_ok detectors 0.19 mA plus 0.87 mA sourced at the ports; bench benches/bandgap.sp
* each core branch carries Vbe/R2 + VT ln(8)/R1, flat in temperature, so every mirrored current is vbg/R3 times its width ratio
* vbg_ok judges the reference: it is high ~0.5 us after four conditions hold: start-up released, vdd
* above 1.85 vbg (2.19 V rising, about 2.17 V falling), vbg above 1.30 times the core's own vbe (not in the
* low state) and the mirrors with headroom (commanded current within 14 % of normal)
.subckt bandgap vdd vlogic vss vbg vbg_ok ibias_ring ibias_pg ibias_smp ibias_dv1 ibias_dv2 ibias_c2c ibias_cp ibias_vwin ibias_ob

* core
xma sa error vdd vdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u      ; one unit, 16.7 uA; every mirror is built of this device
xmac pa cascode sa vdd sg13_hv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u    ; cascode: same drain voltage as the output mirrors
xmb sb error vdd vdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u      ; one unit, 16.7 uA
xmbc pb cascode sb vdd sg13_hv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u    ; cascode
xqa pa pa vss vss npn13G2 Nx=1                                                             ; unit emitter, VCE = Vbe
xr2a pa vss vss rppd w=1u l=246u                                                           ; 64.0 kohm (246 sq): 11.1 uA of Vbe (0.71 V at 27 C)
xr2b pb vss vss rppd w=1u l=246u                                                           ; 64.0 kohm, equal to xr2a
xr1 pb degen vss rppd w=1u l=39u                                                           ; 10.1 kohm (39 sq): 5.3 uA from VT ln(8) = 53.8 mV
xqb1 degen degen vss vss npn13G2 Nx=1                                                      ; eight unit emitters against xqa
xqb2 degen degen vss vss npn13G2 Nx=1
xqb3 degen degen vss vss npn13G2 Nx=1
xqb4 degen degen vss vss npn13G2 Nx=1
xqb5 degen degen vss vss npn13G2 Nx=1
xqb6 degen degen vss vss npn13G2 Nx=1
xqb7 degen degen vss vss npn13G2 Nx=1
xqb8 degen degen vss vss npn13G2 Nx=1

* error amplifier
* inputs sit at one Vbe (0.6-0.8 V), so the pair is pmos; error rises when pb is above pa
xmt ctail error vdd vdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u       ; one unit tail, 16.7 uA
xmpa error pa ctail vdd sg13_hv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u        ; wide: Vsg near threshold leaves the tail 0.4 V at 2.375 V
xmpb fold pb ctail vdd sg13_hv_pmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmna error fold vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; mirror load, long for gain
xmnb fold fold vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference output
xm3 reference error vdd vdd sg13_hv_pmos w=18u l=2u ng=3 ad=4.32p as=4.32p pd=25.4u ps=25.4u     ; three units, 50 uA
xm3c vbg cascode reference vdd sg13_hv_pmos w=18u l=1u ng=3 ad=4.32p as=4.32p pd=25.4u ps=25.4u  ; cascode
xr3a vbg sense vss rppd w=1u l=53.7u                                                             ; with xr3b 23.9 kohm (92 sq): 50 uA gives 1.2 V
xr3b sense vss vss rppd w=1u l=38.3u                                                             ; tap at 0.416 vbg (0.5 V) for vbg_ok

* cascode bias
* gate one top-device drain voltage (0.3-0.45 V) plus a cascode Vsg below vdd
xmcb cascode cascode vdd vdd sg13_hv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; W/L 1.25 against the units' 3 at 12 uA
xrc cascode vss vss rppd w=0.5u l=100u                                                          ; 52 kohm (200 sq): 12 uA at 0.62 V

* start-up
* with no current error floats high; xmst pulls it down until vbg passes an nmos threshold
xms1 start vss vdd vdd sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u        ; weak pull-up, always on
xmsn start vbg vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u          ; releases start-up once vbg passes ~0.85 V
xmst error start vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; start-up pull-down on the mirror gates

* supply detector: vdd_ok while 0.225 vdd exceeds the 0.4163 vbg tap, so vdd above 1.85 vbg;
* below 1.7 V it can read ok against a collapsed vbg, which the other two detectors catch
xrs4 vdd shunt vss rppd w=0.5u l=625.8u                                                         ; 325.4 kohm (1251.6 sq): top of a 5.9 uA divider at 2.5 V
xrs3 shunt supply vss rppd w=0.5u l=8.2u                                                        ; 4.3 kohm (16.4 sq), shorted once ok: tap up 1 %, falling trip ~2.17 V
xrs2 supply vss vss rppd w=0.5u l=184.15u                                                       ; 95.8 kohm (368.3 sq): tap 0.225 vdd with xrs3 and xrs4, rising trip 2.19 V
xmh shunt ok supply vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; hysteresis switch, 4 kohm against a few hundred ohm on
xmvt vtail error vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        ; one third unit, 5.6 uA tail
xmv1 vload supply vtail vdd sg13_hv_pmos w=40u l=4u ng=2 ad=6.8p as=13.6p pd=42.7u ps=81.4u     ; 160 um2 a side: 0.36 mV sigma of vt, near weak inversion for headroom
xmv2 vfirst sense vtail vdd sg13_hv_pmos w=40u l=4u ng=2 ad=6.8p as=13.6p pd=42.7u ps=81.4u
xmv3 vload vload vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; long load: its 1.2 mV sigma counts at gm 0.2 of the pair's
xmv4 vfirst vload vss vss sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmv5 vdd_bad vfirst vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; second stage: vdd_bad low only while the tail steers into vfirst
xmv6 vdd_bad error vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; one sixth unit, 2.8 uA load: high by default

* settled detector: vbg against the core's own vbe (a replica of branch a), ratio 1.30, not
* referred to vdd; normal 1.5 (-40 C) to 2.0 (125 C), the core's low state (diodes nearly
* off) 1.10 to 1.15, so 5 sigma of vbg and replica mismatch (8.5 %) sits inside both margins
xmd vsrc error vdd vdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u          ; one unit, 16.7 uA, as xma
xmdc vbe cascode vsrc vdd sg13_hv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u       ; cascode, as xmac
xqd vbe vbe vss vss npn13G2 Nx=1                                                                ; unit emitter, as xqa
xrd1 vbe vbetap vss rppd w=1u l=113u                                                            ; with xrd2 64.0 kohm (246 sq), as xr2a
xrd2 vbetap vss vss rppd w=1u l=133u                                                            ; tap 0.541 vbe: 0.4163 vbg / 0.541 vbe = 1.30 at the trip
xmst1 stail error vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; one third unit, 5.6 uA tail
xmsp1 sload sense stail vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u      ; 1.4 mV sigma: 0.3 % against a 15 % margin
xmsp2 sfirst vbetap stail vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xmsn1 sload sload vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsn2 sfirst sload vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmss vbg_bad sfirst vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; second stage: vbg_bad low only while the tail steers into sfirst
xmsl vbg_bad error vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; one sixth unit, 2.8 uA load: high by default

* headroom detector: vbg against the current that the loop commands, read from one unit with no
* cascode into 0.44 V; where the cascodes run out of headroom the loop pulls error down and this
* copy rises, 14 % at the trip (2.14 V tt, 2.20 V slow); at 1.5-1.65 V slow vbg is 62-76 %
xmq demand error vdd vdd sg13_hv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u        ; one unit, as xma, drain held low
xrq demand vss vss rppd w=1u l=97.6u                                                            ; 25.4 kohm (97.6 sq): 0.44 V at 17.3 uA, 0.88 of sense
xmqt qtail error vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        ; one third unit, 5.6 uA tail
xmqp1 qload sense qtail vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u      ; 1.4 mV sigma: 0.3 % against a 10 % margin
xmqp2 qfirst demand qtail vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
xmqn1 qload qload vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqn2 qfirst qload vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqs room_bad qfirst vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; second stage: room_bad low only while the tail steers into qfirst
xmql room_bad error vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; one sixth unit, 2.8 uA load: high by default

* ok = nor(vdd_bad, vbg_bad, room_bad, start): fast fall, slow rise through the series pull-ups
xmn1 ok vdd_bad vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2 ok vbg_bad vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn7 ok room_bad vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn3 ok start vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; start-up still active
xmn4 pull1 vdd_bad vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn5 pull2 vbg_bad pull1 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn8 pull3 room_bad pull2 vdd sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn6 ok start pull3 vdd sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u         ; weak: with xck ok rises ~0.5 us after the last condition holds
xck ok vss cap_cmim w=18u l=18u                                                                 ; 0.49 pF: covers the ~0.3 us in which vbg climbs out of the low state

* level shift to vlogic
* low while vdd is absent, so vbg_ok never reads high on a dead analog supply
xml level ok vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          ; 2.5 V gate, drain on vlogic
xmlp level vss vlogic vlogic sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; weak pull-up
xinv vbg_ok level vlogic vss sg13g2_inv_1

* outputs: six units (100 uA) each, four units (67 uA) for the second divider
xmo1 s_ring error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc1 ibias_ring cascode s_ring vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmo2 s_pg error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc2 ibias_pg cascode s_pg vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmo3 s_smp error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc3 ibias_smp cascode s_smp vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmo4 s_dv1 error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc4 ibias_dv1 cascode s_dv1 vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmo5 s_dv2 error vdd vdd sg13_hv_pmos w=24u l=2u ng=4 ad=4.56p as=6.36p pd=25.5u ps=38.1u
xmc5 ibias_dv2 cascode s_dv2 vdd sg13_hv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=25.5u ps=38.1u
xmo6 s_c2c error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc6 ibias_c2c cascode s_c2c vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmo7 s_cp error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc7 ibias_cp cascode s_cp vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmo8 s_vwin error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc8 ibias_vwin cascode s_vwin vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmo9 s_ob error vdd vdd sg13_hv_pmos w=36u l=2u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u
xmc9 ibias_ob cascode s_ob vdd sg13_hv_pmos w=36u l=1u ng=6 ad=6.84p as=8.64p pd=38.3u ps=50.9u

* estimated wire loads, removed when the block is drawn
cw_vbg vbg vss 15f             ; ~100 um of Metal2 to the vbg pin
cw_ok vbg_ok vss 45f           ; ~300 um of Metal2 to the logic
cw_ring ibias_ring vss 23f     ; ~150 um of Metal2 to the ring
cw_pg ibias_pg vss 23f         ; ~150 um of Metal2 to the pulse generator
cw_smp ibias_smp vss 30f       ; ~200 um of Metal2 to the sampler
cw_dv1 ibias_dv1 vss 23f       ; ~150 um of Metal2 to the first divider
cw_dv2 ibias_dv2 vss 30f       ; ~200 um of Metal2 to the second divider
cw_c2c ibias_c2c vss 38f       ; ~250 um of Metal2 to cml2cmos
cw_cp ibias_cp vss 30f         ; ~200 um of Metal2 to the pump
cw_vwin ibias_vwin vss 38f     ; ~250 um of Metal2 to the window comparator
cw_ob ibias_ob vss 45f         ; ~300 um of Metal2 to the output buffer
.ends bandgap
