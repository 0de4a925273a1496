* pfd: tri-state phase-frequency detector of our own static flip-flops with a delayed reset, and a sticky slip flag
* ports: vlogic vss ref_d div slip_clr up dn slip; supply vlogic 1.2 V; budget 0.1 mA; bench benches/pfd.sp
* each side is a d = 1 flip-flop cut to what the loop uses: m (armed) rises while its clock is low and
* rst is low, holds while the clock is high; s (the output) is set by clock and m, and both are
* cleared by rst; rst is up and dn through the kit delay cell, as before
* slip: a timer node charges through a resistor while one output is high and the other low, and is
* emptied as soon as the other rises or the output falls; past ~90 ps at tt (60-140 ps over corners: far
* above the few to ~20 ps of static error in lock, far below one output period, 312-416 ps) it sets a
* flag latch that holds until slip_clr (active high)
.subckt pfd vlogic vss ref_d div slip_clr up dn slip

* reset: nand of the two outputs, the kit delay, rst for the m gates
xna1 rb su vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; nand2 as the kit's nand2_1
xna2 rb sd vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna3 rb su na vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xna4 na sd vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xrd rst_n rb vlogic vss sg13g2_dlygate4sd3_1  ; reset delay: ~700 ps pulses at tt, above the pump's full-switching time (cp bench: reset_margin_ps)
xri1 rst rst_n vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; rst for the m gates of both sides
xri2 rst rst_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xrs1 rst_s rst vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; rst_s clears s, a step after rst: with the delay cell, ~720 ps pulses at tt as the kit flip-flops gave (~700)
xrs2 rst_s rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* up side, clocked by ref_d; m: mu = not (rst or (ref_d and mub))
xmu1 mu rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; clear, minimum
xmu2 mu ref_d mux vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; hold low while the clock is high, minimum
xmu3 mux mub vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmu4 muy rst vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; arm: two pmos in series, twice the width
xmu5 mu ref_d muy vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xmu6 mu mub muy vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; hold high while the clock is high
xmu7 mub mu vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; feedback inverter, minimum
xmu8 mub mu vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* s: sbu = not (rst_s and ((ref_d and mu) or su))
xsu1 sux rst_s vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; set: three nmos in series, wide: they pull the output stage's input, the clock-to-up delay; rst_s at the foot, where the output's edge does not kick the line both sides share
xsu2 sbu ref_d suy vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsu3 suy mu sux vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsu4 sbu su sux vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; hold, minimum
xsu5 sbu rst_s vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; clear: sets the falling edge after the delay cell
xsu6 suz ref_d vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; hold high, minimum
xsu7 suz mu vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsu8 sbu su suz vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsu9 su sbu vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; su: the nand, the hold and the dn timer
xsu10 su sbu vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xou1 up sbu vlogic vlogic sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u  ; output stage as the kit's buf_2, alike on up and dn: the pump's zero
xou2 up sbu vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u

* dn side, clocked by div, equal to the up side
xmd1 md rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmd2 md div mdx vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmd3 mdx mdb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmd4 mdy rst vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xmd5 md div mdy vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xmd6 md mdb mdy vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmd7 mdb md vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmd8 mdb md vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsd1 sdx rst_s vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsd2 sbd div sdy vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsd3 sdy md sdx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsd4 sbd sd sdx vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsd5 sbd rst_s vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xsd6 sdz div vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsd7 sdz md vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsd8 sbd sd sdz vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xsd9 sd sbd vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xsd10 sd sbd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xod1 dn sbd vlogic vlogic sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u
xod2 dn sbd vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u

* slip timers: tu = up and not dn, charged through two switches and a resistor into a cap; td alike
xtu1 tux sbu vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; switches, wide: the resistor sets the time, not the corner
xtu2 tuy sd tux vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrtu tuy tu vss rppd w=0.5u l=8u  ; 4.2 kohm (16 sq + heads): with ctu, ~90 ps to the set at tt, 60-80 fast, 120-140 slow
xtu3 tu sbu vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; empties tu as up falls
xtu4 tu sd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; empties tu as dn rises
xctu tu vss cap_cmim w=1.73u l=1.73u  ; 4.5 fF (3.0 um2): dominates the node, so the time is this rc
xtd1 tdx sbd vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtd2 tdy su tdx vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrtd tdy td vss rppd w=0.5u l=8u
xtd3 td sbd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xtd4 td su vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xctd td vss cap_cmim w=1.73u l=1.73u

* flag latch: fb = not (tu or td or f), f = not (fb or slip_clr); slip from fb by its own inverter, so that
* the latch's nodes stay small and it closes within the timer's pulse
xf1 fb tu vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; set by either timer: wide against the minimum stack, so that a short crossing of vt suffices
xf2 fb td vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xf3 fb f vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; holds the flag
xf4 fx tu vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; three in series, minimum: fb only needs to rise after a clear
xf5 fy td fx vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xf6 fb f fy vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xf7 f slip_clr vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; clear
xf8 f fb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xf9 fz slip_clr vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; two in series, twice minimum
xf10 f fb fz vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xf11 slip fb vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; drives the wire to the logic
xf12 slip fb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* estimated wire loads, go when the block is drawn
cw_up up vss 5f  ; ~50 um of Metal2 to the pump
cw_dn dn vss 5f  ; ~50 um of Metal2 to the pump
cw_slip slip vss 10f  ; ~100 um of Metal2 to the logic
.ends pfd
