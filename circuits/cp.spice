* charge pump: 2.5 v cascoded current-steering pump, 5-bit geometric current trim, filter preset
* ports: vdd vlogic vss ibias up dn en icp0 icp1 icp2 icp3 icp4 preset0 preset1 vctrl
* supply 2.5 v, controls 1.2 v; budget 0.3 ma besides the two output currents (2 icp, always flowing); bench cp
* icp law: icp = 2 ie (14 + m)/13 with m = icp<2:0> and ie = 1.25 ua x (7, 11, 17, 27) for icp<4:3>,
* so codes 0, 16, 31 are 18.8, 45.8, 109 ua by design at 100 ua ibias; steps 3.0 to 7.1 %, each half step <= 3.6 %
* up and dn each steer a constant current between vctrl and a dump, so no source node moves;
* the shifters stretch every up and dn pulse by the same ~100 ps; preset draws up to 0.4 ma while on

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

* cascode bias, 5 ua each
xnb0 vcp ibias vss vss sg13_hv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u                ; 5 ua
xpcb vcp vcp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                  ; weak diode: up source keeps ~0.5 v
xpcb2 vcn vcp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                 ; same 5 ua into the nmos diode
xncb vcn vcn vss vss sg13_hv_nmos w=1u l=2.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                ; weak diode: down sink keeps ~0.35 v
xpcb3 vcas vcp vdd vdd sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                  ; 5 ua into the shifter cascode bias
xncas1 vcas vcas ncas vss sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u       ; two diodes near threshold: ~1.5 v, lv drains stay near 1 v
xncas2 ncas ncas vss vss sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xccas vcas vss cap_cmim w=18.3u l=18.3u                                   ; 0.5 pf (335 um2): holds vcas against the cascodes' gate kicks

* reference stacks at half the pump current, switches on as in the output
xpr1 pr1 upref vdd vdd sg13_hv_pmos w=64u l=1u ng=8 ad=12.2p as=14.6p pd=67u ps=83.6u           ; half of the up source
xpr2 pr2 vss pr1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u                  ; on, half of the up switch
xpr3 upref vcp pr2 vdd sg13_hv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u         ; cascode, as the up cascode
xpc1 pc1 upref vdd vdd sg13_hv_pmos w=64u l=1u ng=8 ad=12.2p as=14.6p pd=67u ps=83.6u           ; copy for the down reference
xpc2 pc2 vss pc1 vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpc3 downref vcp pc2 vdd sg13_hv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.5u ps=50.1u
xnr3 downref vcn nr2 vss sg13_hv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u       ; cascode, as the down cascode
xnr2 nr2 vdd nr1 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u                 ; on, half of the down switch
xnr1 nr1 downref vss vss sg13_hv_nmos w=40u l=1u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u         ; half of the down sink

* output: each source steered between vctrl and a dump by a switch pair
xpo1 po1 upref vdd vdd sg13_hv_pmos w=128u l=1u ng=16 ad=24.3p as=26.7p pd=134u ps=151u         ; up source, 2 iref
xpo2 po2 upgate po1 vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u               ; up switch, ~1 kohm on
xpo3 vctrl vcp po2 vdd sg13_hv_pmos w=64u l=0.5u ng=8 ad=12.2p as=14.6p pd=67u ps=83.6u         ; up cascode, hides the switch from vctrl
xpd2 pd2 updump po1 vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u               ; up dump switch, as the up switch
xpd3 vss vcp pd2 vdd sg13_hv_pmos w=64u l=0.5u ng=8 ad=12.2p as=14.6p pd=67u ps=83.6u          ; dump cascode: po1 stays where it is
xno3 vctrl vcn no2 vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u         ; down cascode
xno2 no2 downgate no1 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u            ; down switch, ~1 kohm on
xno1 no1 downref vss vss sg13_hv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.1u ps=96.7u        ; down sink, 2 iref
xnd2 nd2 dndump no1 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u              ; down dump switch, as the down switch
xnd3 vdd vcn nd2 vss sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43u ps=53.6u           ; dump cascode: no1 stays where it is

* up shifter: lv pull-downs under hv cascodes at vcas, rppd pull-ups; upset falls while up and en
* both shifters switch on at a falling (driven) node and off at a rising (resistive) one, so the late
* edge stretches up and dn alike; a ratioed latch here swallowed the detector's pulses (docs/failures.md)
xupenb upb up en vlogic vss sg13g2_nand2_2
xupl1 upset up upl1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u              ; up drives it straight, no gate delay
xupl2 upl1 en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u              ; en in series at the bottom
xupk upl1 vlogic vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u         ; keeper: upl1 has a dc path while up and en are low
xupl3 uprstl upb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u          ; pulls uprst down otherwise
xupc1 upset_hv vcas upset vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u       ; cascode at vcas ~1.5 v: lv drain stays near 1 v
xupc2 uprst_hv vcas uprstl vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u
xupr1 vdd upset_hv vss rppd w=0.5u l=7.5u      ; 4 kohm (15 sq + heads): ~100 ps rise into ~25 ff, 0.6 ma while pulled down
xupr2 vdd uprst_hv vss rppd w=0.5u l=7.5u      ; as xupr1
xupi1n upgate1 upset_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; two inverters to each switch gate
xupi1p upgate1 upset_hv vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xupi2n upgate upgate1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; up switch gate, low while up
xupi2p upgate upgate1 vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
xupi3n updump1 uprst_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xupi3p updump1 uprst_hv vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xupi4n updump updump1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; dump switch gate, low while not up
xupi4p updump updump1 vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u

* down shifter, the same; dnset falls while dn and en, and three inverters reach each gate because
* the down switch is an nmos
xdnenb dnb dn en vlogic vss sg13g2_nand2_2
xdnl1 dnset dn dnl1 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xdnl2 dnl1 en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xdnk dnl1 vlogic vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u         ; keeper, as xupk
xdnl3 dnrstl dnb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xdnc1 dnset_hv vcas dnset vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u
xdnc2 dnrst_hv vcas dnrstl vss sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.8u ps=33.4u
xdnr1 vdd dnset_hv vss rppd w=0.5u l=7.5u      ; as xupr1
xdnr2 vdd dnrst_hv vss rppd w=0.5u l=7.5u      ; as xupr1
xdni1n downgate1 dnset_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; first stage as xupi1: same load on dnset_hv as on upset_hv
xdni1p downgate1 dnset_hv vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdni2n downgate2 downgate1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdni2p downgate2 downgate1 vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdni3n downgate downgate2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; down switch gate, high while dn
xdni3p downgate downgate2 vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
xdni4n dndump1 dnrst_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdni4p dndump1 dnrst_hv vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdni5n dndump2 dndump1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdni5p dndump2 dndump1 vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xdni6n dndump dndump2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; dump switch gate, low while dn
xdni6p dndump dndump2 vdd vdd sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u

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
xpls1 pshift preseton vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u           ; slow level shifter is enough here
xpls2 pshiftb presetonb vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
xpls3 pshift pshiftb vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpls4 pshiftb pshift vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpg1 presetgate pshift vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpg2 presetgate pshift vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire loads, removed when the block is drawn
cw_vctrl vctrl vss 15f                         ; ~80 um of Metal2 to the filter and ring
cw_upgate upgate vss 3f                        ; ~15 um of Metal1
cw_updump updump vss 3f                        ; ~15 um of Metal1
cw_downgate downgate vss 3f                    ; ~15 um of Metal1
cw_dndump dndump vss 3f                        ; ~15 um of Metal1
.ends cp
