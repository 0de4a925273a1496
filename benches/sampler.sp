sampler bench: decision against the timing offset between the ring's crossing and clk_s
* ring stage 1 stood in by 3.2 GHz cml sines behind 300 ohm; its rising crossing of ip - in falls
* on the 312.5 ps grid from t = 0, so 1.875 ns + k x 5 ns are crossings
* clk_s stood in by the pulse generator's driver: 350 mV steps with 30 ps edges behind 350 ohm,
* its rising edge k placed theta_k before crossing k: theta = +50 (warm-up), -20, +20, -5, +5, -2, +2 ps
* (theta = crossing - clock; early must read 1 for theta < 0 and 0 for theta > 0)
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vss vss 0 0

* sampling clock
vckp ckp_src 0 pwl(0 {vdd-0.35} 1810p {vdd-0.35} 1840p {vdd} 4310p {vdd}
+ 4340p {vdd-0.35} 6880p {vdd-0.35} 6910p {vdd} 9380p {vdd}
+ 9410p {vdd-0.35} 11840p {vdd-0.35} 11870p {vdd} 14340p {vdd}
+ 14370p {vdd-0.35} 16865p {vdd-0.35} 16895p {vdd} 19365p {vdd}
+ 19395p {vdd-0.35} 21855p {vdd-0.35} 21885p {vdd} 24355p {vdd}
+ 24385p {vdd-0.35} 26862p {vdd-0.35} 26892p {vdd} 29362p {vdd}
+ 29392p {vdd-0.35} 31858p {vdd-0.35} 31888p {vdd} 34358p {vdd}
+ 34388p {vdd-0.35})
vckn ckn_src 0 pwl(0 {vdd} 1810p {vdd} 1840p {vdd-0.35} 4310p {vdd-0.35}
+ 4340p {vdd} 6880p {vdd} 6910p {vdd-0.35} 9380p {vdd-0.35}
+ 9410p {vdd} 11840p {vdd} 11870p {vdd-0.35} 14340p {vdd-0.35}
+ 14370p {vdd} 16865p {vdd} 16895p {vdd-0.35} 19365p {vdd-0.35}
+ 19395p {vdd} 21855p {vdd} 21885p {vdd-0.35} 24355p {vdd-0.35}
+ 24385p {vdd} 26862p {vdd} 26892p {vdd-0.35} 29362p {vdd-0.35}
+ 29392p {vdd} 31858p {vdd} 31888p {vdd-0.35} 34358p {vdd-0.35}
+ 34388p {vdd})
rckp ckp_src clk_sp 350
rckn ckn_src clk_sn 350

* ring stage 1, 300 mV a side around 2.35 V
vringp ringp_src 0 sin({vdd-0.15} 0.15 3.2g 0 0 0)
vringn ringn_src 0 sin({vdd-0.15} -0.15 3.2g 0 0 0)
rringp ringp_src ip 300
rringn ringn_src in 300

* bias, 100 uA at typical
xrbias vdd ibias vss rppd w=1u l=61.5u

xdut vdd vlogic vss ibias clk_sp clk_sn ip in early sampler
xload early_b early vlogic vss sg13g2_inv_1

.control
option method=trap
tran 1p 37n
meas tran early_m20 find v(early) at=10.8n
meas tran early_p20 find v(early) at=15.8n
meas tran early_m5 find v(early) at=20.8n
meas tran early_p5 find v(early) at=25.8n
meas tran early_m2 find v(early) at=30.8n
meas tran early_p2 find v(early) at=35.8n
meas tran i_vdd avg i(vdd) from=6.875n to=36.875n
let half = 0.6
let ok_m20 = early_m20 gt half
let ok_p20 = early_p20 lt half
let ok_m5 = early_m5 gt half
let ok_p5 = early_p5 lt half
let ok_m2 = early_m2 gt half
let ok_p2 = early_p2 lt half
let right = ok_m20 + ok_p20 + ok_m5 + ok_p5 + ok_m2 + ok_p2
echo "decision_ok_m20ps = $&ok_m20"
echo "decision_ok_p20ps = $&ok_p20"
echo "decision_ok_m5ps = $&ok_m5"
echo "decision_ok_p5ps = $&ok_p5"
echo "decision_ok_m2ps = $&ok_m2"
echo "decision_ok_p2ps = $&ok_p2"
echo "decisions_right = $&right"
let idd = -1e3*i_vdd
echo "idd_ma = $&idd"
.endc
.end
