* outbuf: npn13G2 CML output buffer from ring stage 2 to the clock pads, emitter-follower inputs
* ports: vdd vss ibias ip in ckout_p ckout_n
* supply 2.5 V; 3.0 mA at ibias = 100 uA; drives 100 fF a side at 2.4-3.2 GHz
* bench: benches/outbuf.sp
.subckt outbuf vdd vss ibias ip in ckout_p ckout_n

* bias and tails, all proportional to ibias
xqb ibias ibias eb vss npn13G2 Nx=1            ; reference diode at 100 uA
xrb eb vss vss rppd w=1u l=9.5u                 ; 2.5 k: 0.25 V at 100 uA
xqt1 tail ibias et1 vss npn13G2 Nx=10           ; half the tail, 1 mA, at the diode's current density
xrt1 et1 vss vss rppd w=10u l=9.5u              ; 251 ohm, xrb over ten
xqt2 tail ibias et2 vss npn13G2 Nx=10           ; other half, 1 mA
xrt2 et2 vss vss rppd w=10u l=9.5u

* input followers: a small load on the ring, one vbe down to the pair
* resistor pull-downs keep these npn13G2 out of the collector-emitter stress a current source would see
xqfp vdd ip bp vss npn13G2 Nx=1
xqfn vdd in bn vss npn13G2 Nx=1
xrfp bp vss vss rppd w=1u l=11.3u               ; 3 k: 0.5 mA at 1.5 V
xrfn bn vss vss rppd w=1u l=11.3u

* output pair
xrc vdd top vss rppd w=8u l=8.2u                ; 275 ohm: 0.55 V common drop holds pair VCE near 1.5 V cold at 2.625 V with the ring at 2.2-2.5 V
xrlp top ckout_p vss rppd w=4u l=3u             ; 212 ohm: 420 mV a side at 2 mA
xrln top ckout_n vss rppd w=4u l=3u
xqp ckout_n bp tail vss npn13G2 Nx=2            ; 1 mA per emitter at full tail
xqn ckout_p bn tail vss npn13G2 Nx=2

* estimated wire loads, removed when the block is drawn
cw_ip ip vss 8f                ; ~50 um of Metal3 from ring stage 2
cw_in in vss 8f                ; ~50 um of Metal3 from ring stage 2
cw_ckout_p ckout_p vss 10f     ; ~60 um of Metal3 to the pad
cw_ckout_n ckout_n vss 10f     ; ~60 um of Metal3 to the pad
.ends outbuf
