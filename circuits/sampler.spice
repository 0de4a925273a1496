* sampler: clocked npn13G2 cml latch on the ring's stage 1, read by a kit flip-flop at 1.2 V
* ports: vdd vlogic vss ibias clk_sp clk_sn ip in early; supply vdd 2.5 V, vlogic 1.2 V
* budget 1 mA; bench benches/sampler.sp
* early = 1 when ip - in > 0 at the rising edge of clk_sp - clk_sn, that is when the rising
* crossing of ip - in came before the sampling instant; early holds until the next clk_s edge
.subckt sampler vdd vlogic vss ibias clk_sp clk_sn ip in early

* bias
xqbias ibias ibias ebias vss npn13G2 Nx=1  ; ibias diode, 100 uA
xrbias ebias vss vss rppd w=1u l=3.58u  ; 1 kohm (3.58 sq + heads): 0.1 V degeneration
xqtail tail ibias etail vss npn13G2 Nx=4  ; 4x the diode: 0.4 mA
xrtail etail vss vss rppd w=1u l=0.69u  ; 250 ohm, a quarter of the diode's

* clock one vbe down for the stacked clock pair
xqfp vdd clk_sp ckp vss npn13G2 Nx=1  ; follower
xqfn vdd clk_sn ckn vss npn13G2 Nx=1
xrfp ckp vss vss rppd w=0.5u l=63.3u  ; 33 kohm: 50 uA at 1.65 V
xrfn ckn vss vss rppd w=0.5u l=63.3u
xcfp ckp vss cap_cmim w=1.14u l=1.14u  ; 2.1 fF: holds the clock back by the input pair's lag
xcfn ckn vss cap_cmim w=1.14u l=1.14u

* latch: tracks while clk_s is low, regenerates from the rising edge
xqckt track ckn tail vss npn13G2 Nx=2  ; steers the tail to the input pair
xqckl hold ckp tail vss npn13G2 Nx=2  ; steers the tail to the cross-coupled pair
xqinp qn ip track vss npn13G2 Nx=2  ; input pair, 0.2 mA a side
xqinn qp in track vss npn13G2 Nx=2
xqlp qn qp hold vss npn13G2 Nx=1  ; cross-coupled pair, small: it loads the tracking nodes
xqln qp qn hold vss npn13G2 Nx=1
xrlp vdd qp vss rppd w=1u l=2.6u  ; 746 ohm (2.6 sq + heads): 300 mV at 0.4 mA
xrln vdd qn vss rppd w=1u l=2.6u

* down to the 1.2 V domain: dividers of 0.35 into lv comparators
xrdp1 qp dp vss rppd w=0.5u l=49.9u  ; 26 kohm
xrdp2 dp vss vss rppd w=0.5u l=26.8u  ; 14 kohm: dp at 0.35 qp, ~0.82 V
xrdn1 qn dn vss rppd w=0.5u l=49.9u
xrdn2 dn vss vss rppd w=0.5u l=26.8u
xrcp1 clk_sp cp vss rppd w=0.5u l=49.9u
xrcp2 cp vss vss rppd w=0.5u l=26.8u
xrcn1 clk_sn cn vss rppd w=0.5u l=49.9u
xrcn2 cn vss vss rppd w=0.5u l=26.8u

* data comparator: high when qp > qn
xmdp mirror_d dp sd vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 10 uA a side
xmdn decision dn sd vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdlp mirror_d mirror_d vlogic vlogic sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdlo decision mirror_d vlogic vlogic sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrsd sd vss vss rppd w=0.5u l=25.8u  ; 13.5 kohm tail: 20 uA from ~0.27 V

* clock comparator, equal to the data one: high when clk_sp > clk_sn
xmcp mirror_c cp sc vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcn clock cn sc vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmclp mirror_c mirror_c vlogic vlogic sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmclo clock mirror_c vlogic vlogic sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrsc sc vss vss rppd w=0.5u l=25.8u

* flip-flop clocked well inside the latch's hold phase
xbd data decision vlogic vss sg13g2_buf_1
xbc clock_a clock vlogic vss sg13g2_buf_1
xdc1 clock_b clock_a vlogic vss sg13g2_dlygate4sd3_1  ; waits for regeneration and the dividers
xff early early_b clock_b data vlogic vlogic vss sg13g2_dfrbp_1

* estimated wire loads, go when the block is drawn
cw_early early vss 5f  ; ~50 um of Metal2 to the logic
.ends sampler
