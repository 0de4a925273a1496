* ring: three-stage npn13G2 cml ring oscillator, injection-locked at stage 1
* ports: vdd vlogic vss ibias vctrl band0..band4 inj_p inj_n o1p o1n o2p o2n o3p o3n; 2.5 V, about 6 mA at 3.2 GHz; bench osc
* injector: inj_p high steers the injection current into o1n (pulls o1p - o1n positive), inj_n high dumps it into vdd
* o1 feeds the sampler, o2 the output buffer, o3 the first cml_div2
* band<4:0> (0 slowest) switch cap_cmim onto every output; vctrl sets the cross-coupled pairs' current, higher vctrl runs faster
.subckt ring vdd vlogic vss ibias vctrl band0 band1 band2 band3 band4 inj_p inj_n
+ o1p o1n o2p o2n o3p o3n

* tail bias, about 75 % ptat against the ring's own slowing when hot
xqb ibias ibias vss vss npn13G2 Nx=1             ; ibias diode, 100 uA a emitter
xqw pw ibias ew vss npn13G2 Nx=10                ; widlar, ten emitters at 5 uA each
xrw ew vss vss rppd w=0.5u l=2.7u                ; 1.54 kohm (5.4 sq + heads): VT ln(10 x 100/50) = 77 mV, so 50 uA at 27 C
xmw pw pw vdd vdd sg13_hv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u      ; mirror diode, its vsg keeps xqw under 1.6 V
xmt nb pw vdd vdd sg13_hv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.7u ps=32.7u      ; 2 x xmw: 100 uA into the tail diode
xqr nb nb eb vss npn13G2 Nx=1                   ; tail diode, sets every tail
xrb eb vss vss rppd w=0.5u l=9.35u              ; 5.0 kohm (18.7 sq + heads): 0.5 V at 100 uA keeps tail vce <= 1.6 V at 2.625 V

* vctrl to cross-coupled current
xmp dx vctrl sp vdd sg13_hv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.7u ps=32.7u  ; 75 uA at vctrl 0.6 V to 9 uA at 1.6 V, gate only on vctrl
xrs vdd sp vss rppd w=0.5u l=12u                ; 6.4 kohm (24 sq + heads): linearises the pmos over 0.6-1.6 V
xmd dx dx vss vss sg13_hv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u      ; mirror diode, hv because dx follows vctrl's pmos

* stage 1, inputs o3 crossed
xrl1p vdd o1p vss rppd w=4u l=5.27u             ; 360 ohm (1.32 sq + heads): 0.57 V full switch at 1.58 mA, ~0.3 V pp at speed
xrl1n vdd o1n vss rppd w=4u l=5.27u             ; as xrl1p
xq1a o1n o3n e1s vss npn13G2 Nx=2               ; signal pair, 0.8 mA an emitter when switched
xq1b o1p o3p e1s vss npn13G2 Nx=2               ; as xq1a
xq1c o1n o1p e1x vss npn13G2 Nx=1               ; cross-coupled pair, up to 0.12 mA
xq1d o1p o1n e1x vss npn13G2 Nx=1               ; as xq1c
xq1t e1s nb e1t vss npn13G2 Nx=4                ; signal tail, 1.58 mA at 27 C
xr1t e1t vss vss rppd w=2u l=1.85u              ; 276 ohm (0.93 sq + heads): 0.44 V at 1.58 mA
xm1x e1x dx vss vss sg13_hv_nmos w=6.6u l=1u ad=2.24p as=2.24p pd=13.9u ps=13.9u  ; 1.65 x xmd: 15-123 uA, hv for vce headroom at low current

* stage 2
xrl2p vdd o2p vss rppd w=4u l=5.27u             ; as xrl1p
xrl2n vdd o2n vss rppd w=4u l=5.27u             ; as xrl1p
xq2a o2n o1p e2s vss npn13G2 Nx=2               ; as xq1a
xq2b o2p o1n e2s vss npn13G2 Nx=2               ; as xq1a
xq2c o2n o2p e2x vss npn13G2 Nx=1               ; as xq1c
xq2d o2p o2n e2x vss npn13G2 Nx=1               ; as xq1c
xq2t e2s nb e2t vss npn13G2 Nx=4                ; as xq1t
xr2t e2t vss vss rppd w=2u l=1.85u              ; as xr1t
xm2x e2x dx vss vss sg13_hv_nmos w=6.6u l=1u ad=2.24p as=2.24p pd=13.9u ps=13.9u  ; as xm1x

* stage 3
xrl3p vdd o3p vss rppd w=4u l=5.27u             ; as xrl1p
xrl3n vdd o3n vss rppd w=4u l=5.27u             ; as xrl1p
xq3a o3n o2p e3s vss npn13G2 Nx=2               ; as xq1a
xq3b o3p o2n e3s vss npn13G2 Nx=2               ; as xq1a
xq3c o3n o3p e3x vss npn13G2 Nx=1               ; as xq1c
xq3d o3p o3n e3x vss npn13G2 Nx=1               ; as xq1c
xq3t e3s nb e3t vss npn13G2 Nx=4                ; as xq1t
xr3t e3t vss vss rppd w=2u l=1.85u              ; as xr1t
xm3x e3x dx vss vss sg13_hv_nmos w=6.6u l=1u ad=2.24p as=2.24p pd=13.9u ps=13.9u  ; as xm1x

* injector
xqi1 o1n inj_p ei vss npn13G2 Nx=1              ; steers into o1n while inj_p is high
xqi2 vdd inj_n ei vss npn13G2 Nx=1              ; steers into vdd otherwise, so stage 1's load never changes
xqit ei nb eit vss npn13G2 Nx=2                 ; injection tail, 0.38 mA: hold range h about 0.6 % at 3.2 GHz
xrit eit vss vss rppd w=1u l=4.35u              ; 1.2 kohm (4.35 sq + heads): 0.46 V at 0.38 mA

* band bits, inverted: a low bit puts its capacitors on
xinv0 bn0 band0 vlogic vss sg13g2_inv_1
xinv1 bn1 band1 vlogic vss sg13g2_inv_1
xinv2 bn2 band2 vlogic vss sg13g2_inv_1
xinv3 bn3 band3 vlogic vss sg13g2_inv_1
xinv4 bn4 band4 vlogic vss sg13g2_inv_1

* fixed load, 4.4 GHz top band at 1.1 V
xcf1p o1p vss cap_cmim w=8.64u l=8.64u          ; 112 fF (74.6 um2)
xcf1n o1n vss cap_cmim w=8.64u l=8.64u          ; as xcf1p
xcf2p o2p vss cap_cmim w=8.64u l=8.64u          ; as xcf1p
xcf2n o2n vss cap_cmim w=8.64u l=8.64u          ; as xcf1p
xcf3p o3p vss cap_cmim w=8.64u l=8.64u          ; as xcf1p
xcf3n o3n vss cap_cmim w=8.64u l=8.64u          ; as xcf1p

* band capacitors, binary from 10.3 fF, switch width 1.2 um per unit
xc01p o1p s01p cap_cmim w=2.62u l=2.62u         ; 10.3 fF (6.9 um2), bit 0
xm01p s01p bn0 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
xc01n o1n s01n cap_cmim w=2.62u l=2.62u
xm01n s01n bn0 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
xc02p o2p s02p cap_cmim w=2.62u l=2.62u
xm02p s02p bn0 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
xc02n o2n s02n cap_cmim w=2.62u l=2.62u
xm02n s02n bn0 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
xc03p o3p s03p cap_cmim w=2.62u l=2.62u
xm03p s03p bn0 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u
xc03n o3n s03n cap_cmim w=2.62u l=2.62u
xm03n s03n bn0 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u

xc11p o1p s11p cap_cmim w=3.71u l=3.71u         ; 20.6 fF (13.8 um2), bit 1
xm11p s11p bn1 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xc11n o1n s11n cap_cmim w=3.71u l=3.71u
xm11n s11n bn1 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xc12p o2p s12p cap_cmim w=3.71u l=3.71u
xm12p s12p bn1 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xc12n o2n s12n cap_cmim w=3.71u l=3.71u
xm12n s12n bn1 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xc13p o3p s13p cap_cmim w=3.71u l=3.71u
xm13p s13p bn1 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xc13n o3n s13n cap_cmim w=3.71u l=3.71u
xm13n s13n bn1 vss vss sg13_lv_nmos w=2.4u l=0.13u ad=0.82p as=0.82p pd=5.48u ps=5.48u

xc21p o1p s21p cap_cmim w=5.24u l=5.24u         ; 41.2 fF (27.5 um2), bit 2
xm21p s21p bn2 vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u
xc21n o1n s21n cap_cmim w=5.24u l=5.24u
xm21n s21n bn2 vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u
xc22p o2p s22p cap_cmim w=5.24u l=5.24u
xm22p s22p bn2 vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u
xc22n o2n s22n cap_cmim w=5.24u l=5.24u
xm22n s22n bn2 vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u
xc23p o3p s23p cap_cmim w=5.24u l=5.24u
xm23p s23p bn2 vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u
xc23n o3n s23n cap_cmim w=5.24u l=5.24u
xm23n s23n bn2 vss vss sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u

xc31p o1p s31p cap_cmim w=7.41u l=7.41u         ; 82.4 fF (54.9 um2), bit 3
xm31p s31p bn3 vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.26p as=3.26p pd=19.9u ps=19.9u
xc31n o1n s31n cap_cmim w=7.41u l=7.41u
xm31n s31n bn3 vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.26p as=3.26p pd=19.9u ps=19.9u
xc32p o2p s32p cap_cmim w=7.41u l=7.41u
xm32p s32p bn3 vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.26p as=3.26p pd=19.9u ps=19.9u
xc32n o2n s32n cap_cmim w=7.41u l=7.41u
xm32n s32n bn3 vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.26p as=3.26p pd=19.9u ps=19.9u
xc33p o3p s33p cap_cmim w=7.41u l=7.41u
xm33p s33p bn3 vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.26p as=3.26p pd=19.9u ps=19.9u
xc33n o3n s33n cap_cmim w=7.41u l=7.41u
xm33n s33n bn3 vss vss sg13_lv_nmos w=9.6u l=0.13u ad=3.26p as=3.26p pd=19.9u ps=19.9u

xc41p o1p s41p cap_cmim w=10.48u l=10.48u       ; 165 fF (110 um2), bit 4
xm41p s41p bn4 vss vss sg13_lv_nmos w=19.2u l=0.13u ad=6.53p as=6.53p pd=39.1u ps=39.1u
xc41n o1n s41n cap_cmim w=10.48u l=10.48u
xm41n s41n bn4 vss vss sg13_lv_nmos w=19.2u l=0.13u ad=6.53p as=6.53p pd=39.1u ps=39.1u
xc42p o2p s42p cap_cmim w=10.48u l=10.48u
xm42p s42p bn4 vss vss sg13_lv_nmos w=19.2u l=0.13u ad=6.53p as=6.53p pd=39.1u ps=39.1u
xc42n o2n s42n cap_cmim w=10.48u l=10.48u
xm42n s42n bn4 vss vss sg13_lv_nmos w=19.2u l=0.13u ad=6.53p as=6.53p pd=39.1u ps=39.1u
xc43p o3p s43p cap_cmim w=10.48u l=10.48u
xm43p s43p bn4 vss vss sg13_lv_nmos w=19.2u l=0.13u ad=6.53p as=6.53p pd=39.1u ps=39.1u
xc43n o3n s43n cap_cmim w=10.48u l=10.48u
xm43n s43n bn4 vss vss sg13_lv_nmos w=19.2u l=0.13u ad=6.53p as=6.53p pd=39.1u ps=39.1u

* estimated wire loads, removed when the block is drawn
cw_o1p o1p vss 12f                              ; ~70 um of Metal3 in the ring and to the sampler
cw_o1n o1n vss 12f                              ; ~70 um of Metal3 in the ring and to the sampler
cw_o2p o2p vss 12f                              ; ~70 um of Metal3 in the ring and to the output buffer
cw_o2n o2n vss 12f                              ; ~70 um of Metal3 in the ring and to the output buffer
cw_o3p o3p vss 12f                              ; ~70 um of Metal3 in the ring and to the divider
cw_o3n o3n vss 12f                              ; ~70 um of Metal3 in the ring and to the divider
.ends ring
