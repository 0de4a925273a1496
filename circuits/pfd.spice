* pfd: tri-state phase-frequency detector of kit flip-flops with a delayed reset, and a sticky slip flag
* ports: vlogic vss ref_d div slip_clr up dn slip; supply vlogic 1.2 V; budget 0.1 mA; bench benches/pfd.sp
* slip: each of up and dn, delayed, samples whether the other has risen; a slip is one of them
* high alone for longer than ~80 ps (far above the few to ~20 ps of static error in lock, far below
* one output period, 312-416 ps); each flag holds itself through its d input until slip_clr (active high)
.subckt pfd vlogic vss ref_d div slip_clr up dn slip
xhi hi vlogic vss sg13g2_tiehi  ; d inputs high
xfu upq ref_d hi rst_n vlogic vss sg13g2_dfrbpq_1  ; up on the reference edge, faster than dfrbp_1
xfd dnq div hi rst_n vlogic vss sg13g2_dfrbpq_1  ; dn on the divider edge
xna rb upq dnq vlogic vss sg13g2_nand2_1  ; both high: reset
xrd rst_n rb vlogic vss sg13g2_dlygate4sd3_1  ; reset delay: ~700 ps pulses at tt, above the pump's full-switching time (cp bench: reset_margin_ps)
xou up upq vlogic vss sg13g2_buf_2  ; drives the pump's input gate
xod dn dnq vlogic vss sg13g2_buf_2  ; drives the pump's input gate
xdu upd upq vlogic vss sg13g2_dlygate4sd2_1  ; sampling delay after up, sets the ~80 ps threshold
xdd dnd dnq vlogic vss sg13g2_dlygate4sd2_1  ; sampling delay after dn
xnu su dnq slipun vlogic vss sg13g2_nand2_1  ; d: dn still low, or already set
xnd sd upq slipdn vlogic vss sg13g2_nand2_1  ; d: up still low, or already set
xci clr_n slip_clr vlogic vss sg13g2_inv_1  ; slip_clr active high
xsu slipu slipun upd su clr_n vlogic vss sg13g2_dfrbp_1  ; up alone too long
xsn slipd slipdn dnd sd clr_n vlogic vss sg13g2_dfrbp_1  ; dn alone too long
xso slip slipu slipd vlogic vss sg13g2_or2_1  ; sticky flag
* estimated wire loads, go when the block is drawn
cw_up up vss 5f  ; ~50 um of Metal2 to the pump
cw_dn dn vss 5f  ; ~50 um of Metal2 to the pump
cw_slip slip vss 10f  ; ~100 um of Metal2 to the logic
.ends pfd
