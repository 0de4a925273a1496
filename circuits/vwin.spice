* vwin: window comparators on the loop's control voltage, vwin_hi above 1.5 v, vwin_lo below 0.7 v
* ports: vdd vlogic vss ibias vctrl vwin_hi vwin_lo
* supply 2.5 v, outputs on vlogic; budget 0.05 ma besides the 0.1 ma ibias diode; bench benches/vwin.sp
* thresholds are ibias/10 through an rppd ladder, so they follow vbg times a resistor ratio
* hysteresis: each output shorts its own 2 kohm at the foot of the ladder, 20 mv at 10 ua

.subckt vwin vdd vlogic vss ibias vctrl vwin_hi vwin_lo

* bias: ibias diode, a tenth of it into the ladder and the comparators
xqb ibias ibias eb vss npn13G2 Nx=10                                                        ; ten emitters: same current density as xqm at a tenth of the current
xrb eb vss vss rppd w=0.5u l=9.35u                                                          ; 4.9 kohm (18.7 sq): 0.49 v at 100 ua
xqm vbp ibias em vss npn13G2 Nx=1                                                           ; one emitter, 10 ua; vce 1.1 v, 1.23 v at 2.625 v and 125 c
xrm em vss vss rppd w=0.5u l=93.5u                                                          ; 49 kohm (187 sq), ten times xrb: 10 ua
xpd vbp vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.7u ps=32.7u       ; diode, 10 ua
xpl vt_hi vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.7u ps=32.7u     ; 10 ua into the ladder, vds ~1 v as the diode
xpt tail_lo vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; quarter: 2.5 ua tail of the low comparator
xpn vbn vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; quarter: 2.5 ua into the nmos diode
xnd vbn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        ; diode, 2.5 ua
xnt tail_hi vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; 2.5 ua tail of the high comparator
xns y_hi vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; 2.5 ua sink of the high second stage

* ladder: 10 ua from vt_hi down to vss
xrmid vt_hi vt_lo vss rppd w=0.5u l=156.1u                                                  ; 81 kohm (312 sq): 0.8 v between the taps
xrlo vt_lo h2 vss rppd w=0.5u l=126.4u                                                      ; 66 kohm (253 sq): 0.66 v
xrh2 h2 h1 vss rppd w=0.5u l=3.85u                                                          ; 2 kohm (7.7 sq): 20 mv, low hysteresis
xrh1 h1 vss vss rppd w=0.5u l=3.85u                                                         ; 2 kohm (7.7 sq): 20 mv, high hysteresis
xsh2 h2 w_lo h1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; shorts xrh2 while vwin_lo is low; nodes under 50 mv
xsh1 h1 vwin_hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; shorts xrh1 while vwin_hi is high

* high comparator: nmos pair, vctrl against vt_hi
xm1 x_hi vctrl tail_hi vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; 2 um2 of gate on vctrl
xm2 d_hi vt_hi tail_hi vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; matches xm1
xl2 d_hi d_hi vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; mirror load, 1.25 ua
xl1 x_hi d_hi vdd vdd sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc2 y_hi x_hi vdd vdd sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u          ; twice xl2: 2.5 ua at balance, equal to xns
xn3 z_hi y_hi vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u         ; level shift to vlogic
xp3 z_hi vss vlogic vlogic sg13_hv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; weak pull-up, 0.3 ua
xoh vwin_hi z_hi vlogic vss sg13g2_inv_1

* low comparator: pmos pair, vctrl against vt_lo
xm3 x_lo vctrl tail_lo tail_lo sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; own well: no body effect at 0.7 v
xm4 d_lo vt_lo tail_lo tail_lo sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; matches xm3
xl4 d_lo d_lo vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u           ; mirror load, 1.25 ua
xl3 x_lo d_lo vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc4 w_lo x_lo vss vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u           ; as xl4: 1.25 ua at balance
xp4 w_lo vss vlogic vlogic sg13_hv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; weak pull-up, 0.3 ua
xol vwin_lo w_lo vlogic vss sg13g2_inv_1

* wire loads: estimates, removed when the block is drawn
cw_vctrl vctrl vss 8f        ; ~80 um of Metal2 from the filter
cw_vt_hi vt_hi vss 2f        ; ~20 um of Metal1
cw_vt_lo vt_lo vss 2f        ; ~20 um of Metal1
cw_hi vwin_hi vss 10f        ; ~100 um of Metal2 to the logic
cw_lo vwin_lo vss 10f        ; ~100 um of Metal2 to the logic

.ends vwin
