* refdelay: the reference path's fixed delay plus an 8-bit trim, the centring loop's actuator
* ports: vlogic vss ref_buf trim0..trim7 ref_d; supply vlogic 1.2 V; budget 0.3 mA; bench benches/refdelay.sp
* trim: bit k drives 2^k identical unit cells (two-inverter buffer + pmos varactor on node t), so code k
* is k units in the on state: the delay rises with every code at every corner, with no floating node
* fixed part: an inverter on t and one that squares its edge, an rc, and two inverters that square it again
.subckt refdelay vlogic vss ref_buf trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ref_d
xin a ref_buf vlogic vss sg13g2_inv_1  ; one kit input on ref_buf
xmn t a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; falling edge at t, not trimmed
xmp t a vlogic vlogic sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u  ; rising edge at t: ~1 ps a unit at tt, < 1.5 ps at slow
xbn0 g0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1  ; unit: buffer in, minimum size
xbp0 g0 trim0 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1  ; unit
xdn0 s0 g0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1  ; unit: holds s0 low, varactor off
xdp0 s0 g0 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1  ; unit: returns the varactor's channel charge
xv0 s0 t s0 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1  ; unit: 3.8 fF with s high (t < 0.6 V), 1.3 fF with s low
xbn1 g1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2  ; 2 units: buffer in
xbp1 g1 trim1 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2  ; 2 units
xdn1 s1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2  ; 2 units: holds s1 low, varactor off
xdp1 s1 g1 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2  ; 2 units
xv1 s1 t s1 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2  ; 2 units
xbn2 g2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4  ; 4 units: buffer in
xbp2 g2 trim2 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4  ; 4 units
xdn2 s2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4  ; 4 units: holds s2 low, varactor off
xdp2 s2 g2 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=4  ; 4 units
xv2 s2 t s2 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4  ; 4 units
xbn3 g3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8  ; 8 units: buffer in
xbp3 g3 trim3 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8  ; 8 units
xdn3 s3 g3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8  ; 8 units: holds s3 low, varactor off
xdp3 s3 g3 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=8  ; 8 units
xv3 s3 t s3 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=8  ; 8 units
xbn4 g4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16  ; 16 units: buffer in
xbp4 g4 trim4 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16  ; 16 units
xdn4 s4 g4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16  ; 16 units: holds s4 low, varactor off
xdp4 s4 g4 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=16  ; 16 units
xv4 s4 t s4 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=16  ; 16 units
xbn5 g5 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32  ; 32 units: buffer in
xbp5 g5 trim5 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32  ; 32 units
xdn5 s5 g5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32  ; 32 units: holds s5 low, varactor off
xdp5 s5 g5 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=32  ; 32 units
xv5 s5 t s5 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32  ; 32 units
xbn6 g6 trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=64  ; 64 units: buffer in
xbp6 g6 trim6 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=64  ; 64 units
xdn6 s6 g6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=64  ; 64 units: holds s6 low, varactor off
xdp6 s6 g6 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=64  ; 64 units
xv6 s6 t s6 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=64  ; 64 units
xbn7 g7 trim7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=128  ; 128 units: buffer in
xbp7 g7 trim7 vlogic vlogic sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=128  ; 128 units
xdn7 s7 g7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=128  ; 128 units: holds s7 low, varactor off
xdp7 s7 g7 vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=128  ; 128 units
xv7 s7 t s7 vlogic sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=128  ; 128 units
xr1 d t vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; senses t, minimum length (the rc holds the fixed delay); pmos narrower than the nmos: a low threshold on t's trimmed rise
xr2 d t vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  ; 0.97 / 1.30 / 0.70 ps a unit at tt / slow / fast, ~9 % more at equal widths
xf1 f1 d vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  ; squares d's edge and drives the rc, as the kit's inv_1
xf2 f1 d vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* rc: its delay moves over corners less than an inverter's, as the divided clock's path does, so it holds
* much of the fixed delay: ~145 / 181 / 115 ps of the 658 / 896 / 483 ps at code 128 at tt / slow / fast
xrf f1 f2 vss rppd w=0.5u l=20u  ; 10.4 kohm (40 sq)
xcf f2 vss cap_cmim w=2u l=2u  ; 6 fF (4 um2)
xf3 f f2 vlogic vlogic sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  ; squares the rc's slow edge, as the kit's inv_1: a light load on f2
xf4 f f2 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xo1 ref_d f vlogic vlogic sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u  ; sharp edge into the pfd's clock gates, as the kit's inv_2
xo2 ref_d f vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u
* estimated wire loads, go when the block is drawn
cw_t t vss 10f  ; ~100 um of Metal2 across the unit array
cw_ref_d ref_d vss 5f  ; ~50 um of Metal2 to the pfd
.ends refdelay
