* loop filter: series r and c1 with ripple cap c2, zero 440 khz, pole ~9 mhz
* ports: vctrl vss
* passive, no supply; exercised by the cp bench

.subckt filter vctrl vss
xr vctrl zero vss rppd w=1u l=69.8u            ; 18 kohm (69.4 sq at 260 ohm/sq less head): zero at 1/(2 pi r c1) = 440 khz
xc1a zero vss cap_cmim w=57.7u l=57.7u         ; 5 pf (3329 um2 at 1.5 ff/um2), c1 = 20 pf as four plates under the kit's 8 pf cell limit
xc1b zero vss cap_cmim w=57.7u l=57.7u         ; 5 pf, second quarter of c1
xc1c zero vss cap_cmim w=57.7u l=57.7u         ; 5 pf, third quarter of c1
xc1d zero vss cap_cmim w=57.7u l=57.7u         ; 5 pf, last quarter of c1
xc2 vctrl vss cap_cmim w=25.8u l=25.8u         ; 1 pf (666 um2): ripple pole near 9 mhz, c1/c2 = 20 for ~65 deg

* wire loads, removed when the block is drawn
cw_vctrl vctrl vss 10f                         ; ~50 um of Metal2 from the pump
.ends filter
