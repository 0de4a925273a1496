* refbuf: squares the 1.2 V cmos reference (100-200 ps edges) into ref_buf for the pulse generator and refdelay
* ports: vlogic vss ref ref_buf; supply vlogic 1.2 V; budget 0.2 mA; bench benches/refbuf.sp
* four inverters tapered by 2-3x: the slow input edge is sharpened before the output stage
.subckt refbuf vlogic vss ref ref_buf
xmn1 a ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small input, ~3 fF on the reference line
xmp1 a ref vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2x the nmos for equal edges
xmn2 b a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; fan-out 3
xmp2 b a vlogic vlogic sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 2x the nmos
xmn3 c b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; fan-out 2.7
xmp3 c b vlogic vlogic sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; 2x the nmos
xmn4 ref_buf c vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u  ; fan-out 2.5; edges < 60 ps into ~30 fF at slow
xmp4 ref_buf c vlogic vlogic sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 2x the nmos
* estimated wire load, goes when the block is drawn
cw_ref_buf ref_buf vss 10f  ; ~100 um of Metal2 to the pulse generator and refdelay
.ends refbuf
