tspc_div4 bench: kit-buffered clock into tspc_div4, loaded by a pfd flop; reset and release
vlogic vlogic 0 {vlogic}
vsense vlogic vlogic_dut 0

* clock through a kit buffer, 40 ps source edges behind 50 ohm
.param fclk=1.1g
vclk ck_src 0 pulse(0 {vlogic} 0 40p 40p {0.5/fclk-40p} {1/fclk})
rclk ck_src ck_in 50
xbclk clk ck_in vlogic 0 sg13g2_buf_2

* reset held for the first 4 ns, released through a kit buffer between clock edges
vrst rst_in 0 pwl(0 0 4.2n 0 4.24n {vlogic})
xbrst rst_n rst_in vlogic 0 sg13g2_buf_1

xdut vlogic_dut 0 clk rst_n div tspc_div4
xpfd q qn div pfd_d pfd_rb vlogic 0 sg13g2_dfrbp_1
vpfd_d pfd_d 0 {vlogic}
vpfd_rb pfd_rb 0 {vlogic}

.options method=trap
.control
* top of the range, with reset
alterparam fclk=1.1g
reset
let fclk = 1.1e9
tran 10p 18n 0 10p
meas tran vl avg v(vlogic) from=0 to=18n
let half = vl/2
* reset: div held low, first rising edge two clock edges after release
meas tran held max v(div) from=2n to=4.2n
meas tran trel when v(rst_n)=$&half rise=1
meas tran tck2 when v(clk)=$&half rise=2 td=$&trel
meas tran tck3 when v(clk)=$&half rise=3 td=$&trel
meas tran tdiv1 when v(div)=$&half rise=1 td=$&trel
let reset_ok = held lt 0.1*vl and tdiv1 gt tck2 and tdiv1 lt tck3
* divide ratio over 3 output periods
meas tran ra when v(div)=$&half rise=1 td=$&tck2
meas tran rb when v(div)=$&half rise=4 td=$&tck2
let ratio = (rb - ra)*fclk/3
let divides_ok = abs(ratio - 4) lt 0.04
* delay from the clock edge that moves div
let w = ra - 1/fclk
meas tran tck when v(clk)=$&half rise=1 td=$&w
let delay_ps = (ra - tck)*1e12
echo "divides_ok = $&divides_ok"
echo "reset_ok = $&reset_ok"
echo "delay_ps = $&delay_ps"

* in use: 800 MHz for the current
alterparam fclk=0.8g
reset
tran 12.5p 14n 0 12.5p
meas tran i1 avg i(vsense) from=6n to=14n
let idd_ma = i1*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
