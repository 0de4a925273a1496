* outbuf: npn13G2 CML output buffer from ring stage 2 to the clock pads, emitter-follower inputs AC-coupled to the pair
* ports: vdd vss ibias ip in ckout_p ckout_n
* supply 2.5 V; 2.5-3.4 mA at ibias = 100 uA; drives 100 fF a side at 2.4-3.2 GHz
* bench: benches/outbuf.sp
* headroom: the ring's crossing (vdd - 0.3 V) less two cold vbe leaves about 0.3 V for a dc-coupled tail at
*   2.375 V, -40 C, so the followers reach the pair through cap_cmim and the pair's bases sit at a level
*   built on the tail's own bias: tail bias (vbe + 0.25 V) plus 0.5 V, which is then the tail's VCE at the
*   crossing, whatever vdd and the ring's level; the common drop xrc keeps the pair under 1.6 V at 2.625 V
.subckt outbuf vdd vss ibias ip in ckout_p ckout_n

* bias and tails, all proportional to ibias
xrx ibias nb vss rppd w=1u l=19.2u              ; 5.0 k: the pair's bases 0.5 V over the tails' bias line (tail VCE at the crossing)
xqb nb nb eb vss npn13G2 Nx=1                   ; reference diode at 100 uA
xrb eb vss vss rppd w=1u l=9.5u                 ; 2.5 k: 0.25 V at 100 uA
xqt1 tail nb et1 vss npn13G2 Nx=10              ; half the tail, 1 mA, at the diode's current density
xrt1 et1 vss vss rppd w=10u l=9.5u              ; 251 ohm, xrb over ten
xqt2 tail nb et2 vss npn13G2 Nx=10              ; other half, 1 mA
xrt2 et2 vss vss rppd w=10u l=9.5u

* input followers: a small load on the ring, as before the coupling
* resistor pull-downs keep these npn13G2 out of the collector-emitter stress a current source would see
xqfp vdd ip fp vss npn13G2 Nx=1
xqfn vdd in fn vss npn13G2 Nx=1
xrfp fp vss vss rppd w=1u l=11.3u               ; 3 k: 0.4-0.5 mA with the emitter at 1.2-1.5 V
xrfn fn vss vss rppd w=1u l=11.3u

* coupling to the pair: 0.2 pF against the pair's input passes about 90 % of the swing; 5 k x 0.25 pF = 1.2 ns,
* a corner near 130 MHz, far under 2.4 GHz and settled well inside a bench's start; small, so that the
* followers' load, and with it the ring's, stays as it was dc-coupled
xccp bp fp cap_cmim w=11.6u l=11.6u             ; 0.20 pF, bottom plate on the follower's low-impedance side
xccn bn fn cap_cmim w=11.6u l=11.6u
xrbp ibias bp vss rppd w=0.5u l=9.6u            ; 5 k from the bias line: 1-3 uA of base current drops under 15 mV;
*                                                 the two base currents (7 uA at slow, 125 C) leave the tails 7 % short
xrbn ibias bn vss rppd w=0.5u l=9.6u

* output pair
xrc vdd top vss rppd w=8u l=8.2u                ; 275 ohm: 0.55 V common drop keeps the off device under 1.6 V at 2.625 V
xrlp top ckout_p vss rppd w=4u l=3u             ; 212 ohm: 420 mV a side at 2 mA
xrln top ckout_n vss rppd w=4u l=3u
xqp ckout_n bp tail vss npn13G2 Nx=2            ; 1 mA per emitter at full tail
xqn ckout_p bn tail vss npn13G2 Nx=2

* estimated wire loads, removed when the block is drawn
cw_ip ip vss 8f                ; ~50 um of Metal3 from ring stage 2
cw_in in vss 8f                ; ~50 um of Metal3 from ring stage 2
cw_fp fp vss 2f                ; xccp's bottom plate (Metal5, 135 um2) over the substrate, and ~10 um of Metal2
cw_fn fn vss 2f                ; as cw_fp
cw_ckout_p ckout_p vss 10f     ; ~60 um of Metal3 to the pad
cw_ckout_n ckout_n vss 10f     ; ~60 um of Metal3 to the pad
.ends outbuf
