cml2cmos bench: second-divider stand-in into cml2cmos, loaded by tspc_div4 and a pfd flop
* supplies ramp from zero: the hbt's self-heating leaves no operating point at 125 C otherwise
vdd vdd 0 pwl(0 0 1n {vdd})
vlogic vlogic 0 pwl(0 0 1n {vlogic})
vsense vdd vdd_dut 0
vsensel vlogic vlogic_dut 0

* second divider stand-in: 230 mV a side below vdd behind its 280 ohm loads, 40 ps edges
.param fc=0.8g
vsp vdd sp pulse(0 0.23 0 40p 40p {0.5/fc-40p} {1/fc})
vsn vdd sn pulse(0.23 0 0 40p 40p {0.5/fc-40p} {1/fc})
rsp sp d2p 280
rsn sn d2n 280

* bias: 100 uA from vdd, as the bandgap's output
xrb vdd ib vss_sub rppd w=0.5u l=28u
vsub vss_sub 0 0

* reset released through a kit buffer
vrst rst_in 0 {vlogic}
xbrst rst_n rst_in vlogic 0 sg13g2_buf_1

xdut vdd_dut vlogic_dut 0 ib d2p d2n d4 cml2cmos
xtspc vlogic 0 d4 rst_n div tspc_div4
xpfd q qn div pfd_d rst_n vlogic 0 sg13g2_dfrbp_1
vpfd_d pfd_d 0 {vlogic}

.options method=trap
.control
* in use: 800 MHz
alterparam fc=0.8g
reset
let fc = 0.8e9
tran 10p 22n 0 10p
let din = v(d2p) - v(d2n)
meas tran vl avg v(vlogic) from=4n to=22n
let half = vl/2
meas tran i1 avg i(vsense) from=12n to=22n
meas tran i2 avg i(vsensel) from=12n to=22n
meas tran ra when v(d4)=$&half rise=1 td=12n
meas tran fa when v(d4)=$&half fall=1 td=$&ra
meas tran rb when v(d4)=$&half rise=7 td=12n
meas tran fb when v(d4)=$&half fall=7 td=$&ra
let duty_pct = 100*((fb - rb) + (fa - ra))/2/((rb - ra)/6)
let w = ra - 1/fc
meas tran tin when din=0 rise=1 td=$&w
let delay_ps = (ra - tin)*1e12
let idd_ma = (i1 + i2)*1e3
* a 1 ns ramp kicks the coupled gates for about 10 ns; a real supply ramp is a thousand times slower
meas tran gmax max v(xdut.gp) from=12n to=22n
meas tran gmin min v(xdut.gp) from=12n to=22n
let lv_gate_max_v = max(gmax, vl - gmin)
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "idd_ma = $&idd_ma"
echo "lv_gate_max_v = $&lv_gate_max_v"

* ends of the range: a 1.8 GHz and a 4.5 GHz ring
alterparam fc=0.45g
reset
let fc = 0.45e9
tran 10p 24n 0 10p
meas tran vl avg v(vlogic) from=4n to=24n
let half = vl/2
meas tran ra when v(d4)=$&half rise=1 td=12n
meas tran fa when v(d4)=$&half fall=1 td=$&ra
meas tran rb when v(d4)=$&half rise=5 td=12n
meas tran fb when v(d4)=$&half fall=5 td=$&ra
let duty_low_pct = 100*((fb - rb) + (fa - ra))/2/((rb - ra)/4)
echo "duty_low_pct = $&duty_low_pct"

alterparam fc=1.125g
reset
let fc = 1.125e9
tran 8p 19n 0 8p
meas tran vl avg v(vlogic) from=4n to=19n
let half = vl/2
meas tran ra when v(d4)=$&half rise=1 td=12n
meas tran fa when v(d4)=$&half fall=1 td=$&ra
meas tran rb when v(d4)=$&half rise=7 td=12n
meas tran fb when v(d4)=$&half fall=7 td=$&ra
let duty_high_pct = 100*((fb - rb) + (fa - ra))/2/((rb - ra)/6)
echo "duty_high_pct = $&duty_high_pct"
.endc
.end
