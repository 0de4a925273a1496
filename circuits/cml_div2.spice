* cml_div2: npn13G2 master-slave divide-by-2, emitter-follower clock inputs AC-coupled to the clock pairs
* ports: vdd vss ibias ip in op on
* supply 2.5 V; 3 mA at ibias = 100 uA (first divider), 2 mA at 67 uA (second)
* bench: benches/cml_div2.sp
* headroom: dc-coupled, the clock pairs' emitters sat two vbe under the input's crossing, so at 2.375 V,
*   -40 C the first divider's tails kept 0.16 V behind the ring's 0.59 V swing (first-cut review FC9);
*   the followers now reach the clock pairs through cap_cmim and the pairs' bases sit on a level built on
*   the tails' own bias: the tails' base line plus ibias x xrx. At the crossing the tails' VCE is then about
*   ibias x xrx (0.62 V at 100 uA, 0.41 V at 67 uA), whatever vdd, temperature and the input's level;
*   xrx balances the second divider's tails (smaller ibias) against the first divider's clock pairs, whose
*   emitters rise with the ring's 0.59 V swing toward the latch pairs' emitters (about vdd - vbe), and
*   against the second divider's off clock device at 2.625 V, 125 C (collector near vdd - 0.5 V)
.subckt cml_div2 vdd vss ibias ip in op on

* bias and tails, all proportional to ibias
xrx ibias nb vss rppd w=1u l=23.8u              ; 6.2 k: the clock pairs' bases this far over the tails' base line
xqb nb nb eb vss npn13G2 Nx=1                   ; reference diode at 100 uA
xrb eb vss vss rppd w=1u l=7.4u                 ; 2 k: 0.2 V at 100 uA
xqtm tm nb etm vss npn13G2 Nx=4                 ; master tail 1.2 mA
xrtm etm vss vss rppd w=4u l=1.95u              ; 140 ohm, less 28 mV of vbe for 3x density
xqts ts nb ets vss npn13G2 Nx=4                 ; slave tail 1.2 mA
xrts ets vss vss rppd w=4u l=1.95u              ; as master tail

* clock followers: a small load on ring stage 3, as before the coupling
* resistor pull-downs keep these npn13G2 out of the collector-emitter stress a current source would see
*   under an emitter that moves 0.6 V with the ring and 0.25 V with vdd
xrfc vdd fc vss rppd w=2u l=3u                  ; 400 ohm: 0.2 V common drop keeps the followers under 1.6 V
*                                                 with the ring's input at its low level (vdd - 0.59 V), cold
xqfp fc ip ckp vss npn13G2 Nx=1
xqfn fc in ckn vss npn13G2 Nx=1
xrfp ckp vss vss rppd w=1u l=23.8u              ; 6.2 k: 0.19-0.26 mA with the emitter at 1.15-1.6 V, inside the 2 mA of the second divider
xrfn ckn vss vss rppd w=1u l=23.8u

* coupling to the clock pairs: 0.2 pF against the pair's input passes about 85 % of the swing; 5 k x 0.23 pF
* = 1.2 ns, a corner near 140 MHz, far under the second divider's 0.9 GHz; from power-up the caps' charge
* settles through the ibias pin and xrx (about 5 ns), inside a bench's start
xccp bp ckp cap_cmim w=11.6u l=11.6u            ; 0.20 pF, bottom plate on the follower's low-impedance side
xccn bn ckn cap_cmim w=11.6u l=11.6u
xrbp ibias bp vss rppd w=0.5u l=9.6u            ; 5 k from the bias line: 2-5 uA of base current drops under 25 mV
xrbn ibias bn vss rppd w=0.5u l=9.6u

* master latch, transparent with ip high; data from the inverted slave
xrmp vdd mp vss rppd w=2u l=1.9u                ; 280 ohm: 336 mV at 1.2 mA
xrmn vdd mn vss rppd w=2u l=2.0u                ; 293 ohm, 4 % high: breaks the symmetric start-up state
xq1 mn on am vss npn13G2 Nx=2                  ; 0.6 mA per emitter at full tail
xq2 mp op am vss npn13G2 Nx=2
xq3 mn mp hm vss npn13G2 Nx=2
xq4 mp mn hm vss npn13G2 Nx=2
xq5 am bp tm vss npn13G2 Nx=2
xq6 hm bn tm vss npn13G2 Nx=2

* slave latch, transparent with ip low
xrop vdd op vss rppd w=2u l=1.9u                ; 280 ohm
xron vdd on vss rppd w=2u l=1.9u                ; 280 ohm
xq7 on mp as vss npn13G2 Nx=2
xq8 op mn as vss npn13G2 Nx=2
xq9 on op hs vss npn13G2 Nx=2
xq10 op on hs vss npn13G2 Nx=2
xq11 as bn ts vss npn13G2 Nx=2
xq12 hs bp ts vss npn13G2 Nx=2

* estimated wire loads, removed when the block is drawn
cw_op op vss 5f                                 ; ~30 um of Metal3 to the next stage
cw_on on vss 5f                                 ; ~30 um of Metal3 to the next stage
cw_mp mp vss 2f                                 ; ~12 um of Metal2 inside the cell
cw_mn mn vss 2f                                 ; ~12 um of Metal2 inside the cell
cw_ckp ckp vss 2f                               ; xccp's bottom plate (Metal5, 135 um2) over the substrate, ~10 um of Metal2
cw_ckn ckn vss 2f                               ; as cw_ckp
cw_bp bp vss 2f                                 ; ~12 um of Metal2 to both clock pairs
cw_bn bn vss 2f                                 ; ~12 um of Metal2 to both clock pairs
.ends cml_div2
