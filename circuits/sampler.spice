* sampler: clocked npn13G2 cml latch on the ring's stage 1, read by a short-window latch at 1.2 V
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

* retiming latch, open for a window well inside the latch's hold phase: from ~500 to ~840 ps after the
* clock comparator rises at tt (the kit flip-flop it replaces sampled at ~560 ps), when the regeneration
* and the dividers have settled, and shut long before the hold phase ends; early = data at the window's
* end, held until the next window
xbd1 datab decision vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; squares the comparator's slow edge, minimum
xbd2 datab decision vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xdc1 c1 clock vlogic vlogic sg13_lv_pmos w=1u l=0.35u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; delay stage, long, on the clock comparator: c1 falls ~500 ps after it rises, the window opens
xdc2 c1 clock vss vss sg13_lv_nmos w=0.42u l=0.35u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xdc3 c2 c1 vlogic vlogic sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; delay stage: c2 rises after c1 falls, by xcw, and shuts the window
xdc4 c2 c1 vss vss sg13_lv_nmos w=0.42u l=0.5u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xcw c2 vss cap_cmim w=3.2u l=3.2u  ; 15 fF (10.2 um2): with xdc3, the window's width, ~330 ps at tt
xwn1 wx c1 vlogic vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; en = not (c1 or c2), two pmos in series, twice minimum
xwn2 en c2 wx vlogic sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xwn3 en c1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xwn4 en c2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xwi1 enb en vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; enb, minimum
xwi2 enb en vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* early = not ((en and datab) or (enb and q)), q = not early
xl1 early en lx vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u  ; two in series, twice minimum: drives early's wire
xl2 lx datab vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xl3 early enb ly vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xl4 ly q vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
xl5 lz en vlogic vlogic sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u  ; two in series, twice the nmos
xl6 lz datab vlogic vlogic sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xl7 early enb lz vlogic sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xl8 early q lz vlogic sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
xlq1 q early vlogic vlogic sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  ; feedback, minimum
xlq2 q early vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* estimated wire loads, go when the block is drawn
cw_early early vss 5f  ; ~50 um of Metal2 to the logic
.ends sampler
