* charge pump: 2.5 v current-steering pump, 5-bit geometric current trim, filter preset
* ports: vdd vlogic vss ibias up dn en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl
* supply 2.5 v, controls 1.2 v; budget 0.3 ma besides the two output currents (2 icp, always flowing); bench cp
* icp law: icp = 2 ie (14 + m)/13 with m = icp<2:0> and ie = 1.25 ua x (7, 11, 17, 27) for icp<4:3>,
* so codes 0, 16, 31 are 18.8, 45.8, 109 ua by design at 100 ua ibias; steps 3.0 to 7.1 %, each half step <= 3.6 %.
* The range needed for a 2 mhz crossover, icp = 2 pi n 2 mhz/(r kvco) with n 16, r 18 kohm +-10 %
* and kvco 0.07-0.1 f per v at 2.4-3.2 ghz (168-320 mhz/v), is 32-74 ua (35-67 ua at nominal r):
* the trim covers it with ~1.7x to spare at the bottom and ~1.5x at the top, code 16 near its middle.
* Why 2.5 v: vctrl stays 0.6-1.6 v from vss, beyond a 1.2 v pump's reach, so the pump keeps 2.5 v
* and every steering gate is driven on both edges:
* - up: a latch (hv pmos over 1.2 v-driven lv pull-downs) shifts up; each steering gate is pulled
*   to its on level by a wide nmos from a latch side's driven fall, and released by a pmos;
* - dn: lv inverters between vsw and vss drive the down gates from the 1.2 v pair straight.
* Each source's current is steered by a pair of cascodes whose gates swing between the cascode
* bias (on) and the rail (off): no node floats between pulses (a switch under a cascode left the
* cascode's source to decay each cycle and cost up to 12 fc a pulse, docs/failures.md).
* Both cascodes of a pair conduct at each change (make before break).
* The charge per cycle's zero (cp bench, real pfd): the source's drain (po1, no1) must sit alike whichever
* side of a pair conducts, or each pulse moves its ~50 ff by the difference: with the dumps on the rails
* (up to vss, down to vdd) no1 sat 22 mv higher in the dump state than into vctrl at 1.1 v, ~1 fc a pulse,
* most of the zero's -23 ps (with ideal gate drives at equal timing the zero was still -22.7 ps at any
* gate swing). So each dump ends in a diode at about vctrl's middle (xdu, xdd), and both pairs' on
* level is one rail, vsw, shared with the reference stacks' cascodes: the up drivers return their gates'
* charge into it as the down drivers draw a like charge out at the same edges, where on the separate
* vcp and vcn bias diodes the drivers had pumped 170 mv apart over 130 ns (docs/failures.md).

.subckt cp vdd vlogic vss ibias up dn en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl

* bias input
xnbias ibias ibias vss vss sg13_hv_nmos w=160u l=2u ng=80 ad=30.4p as=31p pd=190u ps=195u   ; 80 fingers of 2u/2u: 1.25 ua a finger from 100 ua

* exponent: ie = 1.25 ua x (7 + 4 t1 + 6 t2 + 10 t3)
xtone texp1 icp3 icp4 vlogic vss sg13g2_or2_1
xtthree texp3 icp3 icp4 vlogic vss sg13g2_and2_1
xne0 ne0 ibias vss vss sg13_hv_nmos w=14u l=2u ng=7 ad=2.96p as=2.96p pd=19u ps=19u            ; 7 fingers: 8.75 ua base
xse0 exponent vlogic ne0 vss sg13_hv_nmos w=14u l=0.45u ng=7 ad=2.96p as=2.96p pd=19u ps=19u    ; always on, matches the switched legs
xne1 ne1 ibias vss vss sg13_hv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u             ; 4 fingers: 5 ua
xse1 exponent texp1 ne1 vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
xne2 ne2 ibias vss vss sg13_hv_nmos w=12u l=2u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u            ; 6 fingers: 7.5 ua
xse2 exponent icp4 ne2 vss sg13_hv_nmos w=12u l=0.45u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u
xne3 ne3 ibias vss vss sg13_hv_nmos w=20u l=2u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u           ; 10 fingers: 12.5 ua
xse3 exponent texp3 ne3 vss sg13_hv_nmos w=20u l=0.45u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xpe1 exponent exponent vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u    ; ie 8.75-33.75 ua at 0.5 v overdrive
xpe2 mantissa exponent vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u    ; copy of ie into the mantissa mirror

* mantissa: iref = ie (14 + m)/13
xnm mantissa mantissa vss vss sg13_hv_nmos w=26u l=2u ng=13 ad=5.24p as=5.24p pd=33.2u ps=33.2u      ; 13 fingers carry ie
xnm0 nm0 mantissa vss vss sg13_hv_nmos w=28u l=2u ng=14 ad=5.32p as=5.92p pd=33.3u ps=37.9u          ; 14 fingers always on
xsm0 upref vlogic nm0 vss sg13_hv_nmos w=28u l=0.45u ng=14 ad=5.32p as=5.92p pd=33.3u ps=37.9u
xnm1 nm1 mantissa vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u            ; icp0, one finger
xsm1 upref icp0 nm1 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnm2 nm2 mantissa vss vss sg13_hv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u            ; icp1, two fingers
xsm2 upref icp1 nm2 vss sg13_hv_nmos w=4u l=0.45u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xnm3 nm3 mantissa vss vss sg13_hv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u            ; icp2, four fingers
xsm3 upref icp2 nm3 vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u

* latch cascode bias: vcp, 40 ua, mirrored into vcas (the steering drivers and reference cascodes are on vsw)
* (~55 fc a cycle each, 11 ua at 200 mhz); 5 ua for vcas
xnb0 vcp ibias vss vss sg13_hv_nmos w=64u l=2u ng=32 ad=12.2p as=12.8p pd=76.2u ps=80.8u             ; 40 ua
xpcb vcp vcp vdd vdd sg13_hv_pmos w=8u l=2u ng=8 ad=1.36p as=1.7p pd=10.7u ps=13.4u                  ; 8 of the weak 1u/2u diode
xpcb3 vcas vcp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                  ; 5 ua into the latches' cascode bias
xncas1 vcas vcas ncas vss sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u       ; two diodes near threshold: ~1.5 v, lv drains stay near 1 v
xncas2 ncas ncas vss vss sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xccas vcas vss cap_cmim w=18.3u l=18.3u                                   ; 0.5 pf (335 um2): holds vcas against the cascodes' gate kicks

* reference stacks at half the pump current, cascodes biased as the output's on side
xpr1 pr1 upref vdd vdd sg13_hv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u         ; half of the up source
xpr3 upref vsw pr1 vdd sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u         ; half of an up steering cascode
xpc1 pc1 upref vdd vdd sg13_hv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u         ; copy for the down reference
xpc3 downref vsw pc1 vdd sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u       ; as xpr3
xnr3 downref vsw nr1 vss sg13_hv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.6u ps=25u   ; half of a down steering cascode
xnr1 nr1 downref vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u        ; half of the down sink

* output: each source's current steered between vctrl and a dump by a pair of cascodes whose gates
* swing between the cascode bias (on) and the rail (off); the pair's sources are the source's drain,
* always driven, so no node floats between pulses and each pulse starts from the same state
xpo1 po1 upref vdd vdd sg13_hv_pmos w=32u l=1u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u         ; up source, 2 iref; ~0.25 v saturation at 110 ua, small drain
xpo3 vctrl upcg po1 vdd sg13_hv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u       ; up cascode and switch: on at vsw, off at vdd; w/l 32 leaves the source ~0.3 v at 110 ua
xpd3 dumpu updg po1 vdd sg13_hv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u       ; up dump, as xpo3: po1 stays where it is
xdu dumpu dumpu vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; the up dump's drain near vctrl's middle (1.08 v at code 16, tt) instead of vss: po1 then sits alike whichever side conducts (see header); it moves with the code
xno1 no1 downref vss vss sg13_hv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u        ; down sink, 2 iref; small drain, as the up source
xno3 vctrl dncg no1 vss sg13_hv_nmos w=24u l=0.5u ng=3 ad=4.56p as=6.96p pd=25.2u ps=41.7u   ; down cascode and switch: on at vsw, off at vss; w/l 48 keeps the sink in saturation at 110 ua (w/l 32 on vsw: 3.3 % mismatch at code 31, tt)
xnd3 dumpd dndg no1 vss sg13_hv_nmos w=24u l=0.5u ng=3 ad=4.56p as=6.96p pd=25.2u ps=41.7u       ; down dump, as xno3
xdd dumpd dumpd vdd vdd sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; the down dump's drain near vctrl's middle (0.99 v at code 16, tt) instead of vdd, as xdu
xbu dumpu vcp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                  ; 5 ua through the up dump's diode always: its node defined while the dump is off
xbd dumpd ibias vss vss sg13_hv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u            ; 5 ua through the down dump's diode always, as xbu
* switch rail: both pairs' on level, shared: each up on edge returns its gate's charge (~1.4 v x ~40 ff)
* into vsw while the down on edge draws a like charge out of it at the same time, so the kicks cancel
* at zero offset and the rest averages a few ua (the separate vcp and vcn diodes of 40 ua each were
* pumped 170 mv apart over 130 ns); the reference stacks' cascodes sit on it too, so they see the on level
xsw1 vsw vsw vdd vdd sg13_hv_pmos w=8u l=2u ng=8 ad=1.36p as=1.7p pd=10.7u ps=13.4u   ; diode stack, 36 ua: vsw 1.08 v at tt; the up source keeps ~0.3 v at 110 ua
xsw2 vsw vsw vss vss sg13_hv_nmos w=6u l=2u ng=6 ad=1.36p as=1.7p pd=10.7u ps=13.4u   ; as xsw1; 6 of its 8 fingers put vsw a little higher than a symmetric stack, for the down sink's headroom
xccp vsw vss cap_cmim w=73u l=73u                                      ; 8 pf (5329 um2, the cell limit): what is left of the kicks, a few mv

* switch drive: up and dn each pass a nand with en and a complementary pair of like depth (one
* branch an inverter, the other an always-on transmission gate), so on and off arrive together
xenb_u ub up en vlogic vss sg13g2_nand2_2                                                            ; up and en, falls while up; as the down side, same load on up and dn
xap_u ua ub vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          ; branch a: inverter
xan_u ua ub vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn_u ut vlogic ub vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u           ; branch b: always-on gate, about an inverter's delay
xtp_u ut vss ub vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfp_u uoff ua vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; high while not up; weak pmos: falls lead, the latch's pull-downs never overlap
xfn_u uoff ua vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgp_u uon ut vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; high while up
xgn_u uon ut vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* up level shift: a latch of hv pmos over 1.2 v-driven lv pull-downs under hv cascodes; uset falls
* at up's rise and urst at up's fall, each by its own pull-down (both edges driven); the pmos
* then lift the other side
xn1_u ux uon vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u             ; pulls uset down while up, full 1.2 v drive
xc1_u uset vcas ux vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u          ; cascode at vcas ~1.5 v: lv drain stays under ~0.9 v
xk1_u ux vlogic vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u         ; keeper: a dc path while off
xn2_u uy uoff vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u            ; pulls urst down while not up
xc2_u urst vcas uy vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xk2_u uy vlogic vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp1_u uset urst vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           ; ~1/4 of the pull-down: lifts uset once urst has fallen
xp2_u urst uset vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* up steering gates, one from each latch side through two inverters alike: upcg falls to vsw when
* uset falls (up's rise), updg falls to vsw when urst falls (up's fall); each driven (on) edge is
* a wide pull to vsw, each release a weak pmos, so both cascodes conduct at each change and the
* latch's slow pmos edges only set how long: alike at both changes, so the pulse keeps its width
xha_p_u uha uset vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; inverter from uset
xha_n_u uha uset vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhb_p_u uhb urst vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; inverter from urst, as xha
xhb_n_u uhb urst vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xh1p_u upcg uha vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           ; release, from vdd; comes after the latch has flipped, so after the other side's on edge
xh1n_u upcg uha vsw vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u          ; on edge: pull to vsw, 1.4 v drive with body effect, so wide
xh2p_u updg uhb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           ; as xh1p_u
xh2n_u updg uhb vsw vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u          ; as xh1n_u

* down: the same nand and complementary pair, then lv inverters between vsw (~1 v) and vss drive
* the down cascodes' gates straight; strong pmos, so each on edge leads and both conduct at a change
xenb_d db dn en vlogic vss sg13g2_nand2_2
xap_d da db vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xan_d da db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn_d dt vlogic db vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp_d dt vss db vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfp_d dndg da vsw vsw sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u            ; dump gate, vsw while not dn; lv: 1 v of drive is plenty
xfn_d dndg da vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u              ; release: weaker than the pmos
xgp_d dncg dt vsw vsw sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u            ; down gate, vsw while dn
xgn_d dncg dt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  

* preset: ladder current 2 x 1.25 ua x (24 + 10 preset0 + 20 preset1) into 5 kohm
xpon preseton preset0 preset1 vlogic vss sg13g2_or2_1
xnp0 np0 ibias vss vss sg13_hv_nmos w=48u l=2u ng=24 ad=9.12p as=9.72p pd=57.1u ps=61.7u          ; 24 fingers: 30 ua
xsp0 presetmirror preseton np0 vss sg13_hv_nmos w=48u l=0.45u ng=24 ad=9.12p as=9.72p pd=57.1u ps=61.7u
xnp1 np1 ibias vss vss sg13_hv_nmos w=20u l=2u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u          ; 10 fingers: 12.5 ua
xsp1 presetmirror preset0 np1 vss sg13_hv_nmos w=20u l=0.45u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
xnp2 np2 ibias vss vss sg13_hv_nmos w=40u l=2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u          ; 20 fingers: 25 ua
xsp2 presetmirror preset1 np2 vss sg13_hv_nmos w=40u l=0.45u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xpp1 presetmirror presetmirror vdd vdd sg13_hv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35u ps=43.6u   ; up to 67.5 ua
xpp2 presetlevel presetmirror vdd vdd sg13_hv_pmos w=128u l=2u ng=32 ad=24.3p as=25.5p pd=140u ps=149u   ; four times: 170, 220, 270 ua
xrp presetlevel vss vss rppd w=1u l=19.3u                                   ; 5 kohm (19.2 sq): 0.85, 1.1, 1.35 v
xpsw vctrl presetgate presetlevel vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.8u ps=41.4u  ; ~1 kohm at 1.35 v: with the 5 kohm ladder, 1 us settles the filter within 20 mv
xponb presetonb preseton vlogic vss sg13g2_inv_1
xpls1 pshift preseton vss vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u   ; slow level shifter is enough here; 12u against the 0.5u/1u pmos for a wide margin at slow (operating points came back with the preset on)
xpls2 pshiftb presetonb vss vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.7u ps=24.7u   ; as xpls1
xpls3 pshift pshiftb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; weak, so the pull-downs always win
xpls4 pshiftb pshift vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; as xpls3
xpg1 presetgate pshift vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpg2 presetgate pshift vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire loads, removed when the block is drawn
cw_vctrl vctrl vss 15f                         ; ~80 um of Metal2 to the filter and ring
cw_upcg upcg vss 3f                        ; ~15 um of Metal1
cw_updg updg vss 3f                        ; ~15 um of Metal1
cw_dncg dncg vss 3f                    ; ~15 um of Metal1
cw_dndg dndg vss 3f                        ; ~15 um of Metal1
.ends cp
