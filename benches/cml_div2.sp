cml_div2 bench: two dividers, cml2cmos, tspc_div4 and a pfd flop behind a ring stand-in
* supplies ramp from zero so the dividers' start-up is part of every run; the bandgap, whose start-up
* takes hundreds of ns, sits on its own constant supply so the bias is there from the start
vdd vdd 0 pwl(0 0 2n {vdd})
vbgsup vdd_bg 0 {vdd}
vlogic vlogic 0 pwl(0 0 2n {vlogic})
vsense1 vdd vdd1 0
vsense2 vdd vdd2 0

* ring stage 3 stand-in (circuits/ring.spice): its full-switch levels (vdd, vdd - 0.59 V) behind its fixed
* 675 ohm load (the band loads, in parallel at higher bands, are left out: the weaker drive); a sine: the
* ring's outputs are nearly sinusoidal at 2-4.5 GHz
.param fin=3.2g
vsp vdd sp sin(0.295 0.295 {fin} 0 0 0)
vsn vdd sn sin(0.295 0.295 {fin} 0 0 180)
xrsp sp o3p 0 rppd w=4u l=10.25u
xrsn sn o3n 0 rppd w=4u l=10.25u

* bias from the bandgap (100 uA to the first divider, 67 uA to the second, 100 uA to cml2cmos);
* ports not used here into stand-in 10 kohm loads
xbg vdd_bg vlogic 0 vbg vbg_ok l_ring l_pg l_smp ib1 ib2 ib3 l_cp l_vwin l_ob bandgap
xl_ring l_ring 0 0 rppd w=0.5u l=19u
xl_pg l_pg 0 0 rppd w=0.5u l=19u
xl_smp l_smp 0 0 rppd w=0.5u l=19u
xl_cp l_cp 0 0 rppd w=0.5u l=19u
xl_vwin l_vwin 0 0 rppd w=0.5u l=19u
xl_ob l_ob 0 0 rppd w=0.5u l=19u

* reset released through a kit buffer
vrst rst_in 0 {vlogic}
xbrst rst_n rst_in vlogic 0 sg13g2_buf_1

* chain
xdiv1 vdd1 0 ib1 o3p o3n d1p d1n cml_div2
xdiv2 vdd2 0 ib2 d1p d1n d2p d2n cml_div2
xc2c vdd vlogic 0 ib3 d2p d2n d4 cml2cmos
xtspc vlogic 0 d4 rst_n div tspc_div4
xpfd q qn div pfd_d rst_n vlogic 0 sg13g2_dfrbp_1
vpfd_d pfd_d 0 {vlogic}

.options method=trap
.control
* steps stay at 5 ps or less: longer trap steps break convergence in the regenerating latches
* nominal ring frequency: currents, swings, delays
alterparam fin=3.2g
reset
let fin = 3.2e9
tran 5p 22n 0 5p
let dd1 = v(d1p) - v(d1n)
let dd2 = v(d2p) - v(d2n)
let dr = v(o3p) - v(o3n)
meas tran vl avg v(vlogic) from=12n to=22n
let half = vl/2
meas tran i1 avg i(vsense1) from=12n to=22n
meas tran i2 avg i(vsense2) from=12n to=22n
meas tran d1max max v(d1p) from=12n to=22n
meas tran d1min min v(d1p) from=12n to=22n
meas tran d2max max v(d2p) from=12n to=22n
meas tran d2min min v(d2p) from=12n to=22n
* trace one div rising edge back to the ring crossing that caused it
meas tran tdiv when v(div)=$&half rise=1 td=16n
let w4 = tdiv - 4/fin
meas tran td4 when v(d4)=$&half rise=1 td=$&w4
let w2 = td4 - 4/fin
meas tran td2 when dd2=0 rise=1 td=$&w2
let w1 = td2 - 2/fin
meas tran td1 when dd1=0 fall=1 td=$&w1
let w0 = td1 - 1/fin
meas tran tring when dr=0 fall=1 td=$&w0
let idd_ma = i1*1e3
let idd2_ma = i2*1e3
let swing_mv = (d1max - d1min)*1e3
let swing2_mv = (d2max - d2min)*1e3
let delay_ps = (td1 - tring)*1e12
let delay2_ps = (td2 - td1)*1e12
let chain_delay_ps = (tdiv - tring)*1e12
echo "idd_ma = $&idd_ma"
echo "idd2_ma = $&idd2_ma"
echo "swing_mv = $&swing_mv"
echo "swing2_mv = $&swing2_mv"
echo "delay_ps = $&delay_ps"
echo "delay2_ps = $&delay2_ps"
echo "chain_delay_ps = $&chain_delay_ps"

* top of the range
alterparam fin=4.5g
reset
let fin = 4.5e9
tran 4.44p 12n 0 4.44p
let dd1 = v(d1p) - v(d1n)
let dd2 = v(d2p) - v(d2n)
meas tran ha when dd1=0 rise=1 td=5n
meas tran hb when dd1=0 rise=11 td=5n
meas tran hc when dd2=0 rise=1 td=5n
meas tran hd when dd2=0 rise=6 td=5n
let high1 = (hb - ha)*fin/20
let high2 = (hd - hc)*fin/20
let ok = abs(high1 - 1) lt 0.01 and abs(high2 - 1) lt 0.01
set high_ok = "$&ok"

* bottom of the range
alterparam fin=1.8g
reset
let fin = 1.8e9
tran 5p 13n 0 5p
let dd1 = v(d1p) - v(d1n)
let dd2 = v(d2p) - v(d2n)
meas tran la when dd1=0 rise=1 td=5n
meas tran lb when dd1=0 rise=6 td=5n
meas tran lc when dd2=0 rise=1 td=4.5n
meas tran ld when dd2=0 rise=3 td=4.5n
let low1 = (lb - la)*fin/10
let low2 = (ld - lc)*fin/8

let low_ok = abs(low1 - 1) lt 0.01 and abs(low2 - 1) lt 0.01
let divides_ok = $high_ok and low_ok
echo "divides_high_ok = $high_ok"
echo "divides_low_ok = $&low_ok"
echo "divides_ok = $&divides_ok"
.endc
.end
