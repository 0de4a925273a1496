* cml_div2: npn13G2 master-slave divide-by-2, emitter-follower clock inputs
* ports: vdd vss ibias ip in op on
* supply 2.5 V; 3 mA at ibias = 100 uA (first divider), 2 mA at 67 uA (second)
* bench: benches/cml_div2.sp
.subckt cml_div2 vdd vss ibias ip in op on

* bias and tails, all proportional to ibias
xqb ibias ibias eb vss npn13G2 Nx=1            ; reference diode at 100 uA
xrb eb vss vss rppd w=1u l=7.4u                 ; 2 k: 0.2 V at 100 uA
xqtm tm ibias etm vss npn13G2 Nx=4              ; master tail 1.2 mA
xrtm etm vss vss rppd w=4u l=1.95u              ; 140 ohm, less 28 mV of vbe for 3x density
xqts ts ibias ets vss npn13G2 Nx=4              ; slave tail 1.2 mA
xrts ets vss vss rppd w=4u l=1.95u              ; as master tail
xqtp ctp ibias etp vss npn13G2 Nx=1             ; follower tail 0.25 mA
xrtp etp vss vss rppd w=1u l=2.5u               ; 700 ohm
xrcp ckp ctp vss rppd w=1u l=7.4u               ; 2 k: drops 0.5 V to keep the tail under 1.6 V vce
xqtn ctn ibias etn vss npn13G2 Nx=1             ; follower tail 0.25 mA
xrtn etn vss vss rppd w=1u l=2.5u               ; 700 ohm
xrcn ckn ctn vss rppd w=1u l=7.4u               ; 2 k: as above

* clock followers: one vbe down to the clock pairs
xqfp vdd ip ckp vss npn13G2 Nx=1
xqfn vdd in ckn vss npn13G2 Nx=1

* master latch, transparent with ip high; data from the inverted slave
xrmp vdd mp vss rppd w=2u l=1.9u                ; 280 ohm: 336 mV at 1.2 mA
xrmn vdd mn vss rppd w=2u l=2.0u                ; 293 ohm, 4 % high: breaks the symmetric start-up state
xq1 mn on am vss npn13G2 Nx=2                  ; 0.6 mA per emitter at full tail
xq2 mp op am vss npn13G2 Nx=2
xq3 mn mp hm vss npn13G2 Nx=2
xq4 mp mn hm vss npn13G2 Nx=2
xq5 am ckp tm vss npn13G2 Nx=2
xq6 hm ckn tm vss npn13G2 Nx=2

* slave latch, transparent with ip low
xrop vdd op vss rppd w=2u l=1.9u                ; 280 ohm
xron vdd on vss rppd w=2u l=1.9u                ; 280 ohm
xq7 on mp as vss npn13G2 Nx=2
xq8 op mn as vss npn13G2 Nx=2
xq9 on op hs vss npn13G2 Nx=2
xq10 op on hs vss npn13G2 Nx=2
xq11 as ckn ts vss npn13G2 Nx=2
xq12 hs ckp ts vss npn13G2 Nx=2

* estimated wire loads, removed when the block is drawn
cw_op op vss 5f                                 ; ~30 um of Metal3 to the next stage
cw_on on vss 5f                                 ; ~30 um of Metal3 to the next stage
cw_mp mp vss 2f                                 ; ~12 um of Metal2 inside the cell
cw_mn mn vss 2f                                 ; ~12 um of Metal2 inside the cell
cw_ckp ckp vss 2f                               ; ~12 um of Metal2 inside the cell
cw_ckn ckn vss 2f                               ; ~12 um of Metal2 inside the cell
.ends cml_div2
