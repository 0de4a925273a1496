refbuf bench: 200 MHz 1.2 V reference with 200 ps edges behind 50 ohm, ref_buf into refdelay and the pulse generator's input gates
.csparam vl={vlogic}
vs vlogic 0 {vlogic}
vsb vlogic_rb 0 {vlogic}  ; refbuf's own supply, for its current
vss vss 0 0
vref src 0 pulse(0 {vlogic} 1n 250p 250p 2.25n 5n)  ; 200 ps 10-90 % edges, the slow end of 100-200 ps
rsrc src ref 50
xdut vlogic_rb vss ref ref_buf refbuf
vt0 t0 0 0
vt7 t7 0 {vlogic}
xb0 trim0 t0 vlogic vss sg13g2_buf_1
xb7 trim7 t7 vlogic vss sg13g2_buf_1
xrd vlogic vss ref_buf trim0 trim0 trim0 trim0 trim0 trim0 trim0 trim7 ref_d refdelay  ; real load, code 128
xl q ref_d vlogic vlogic vlogic vss sg13g2_dfrbpq_1  ; the pfd's input flop
xpg1 pg1 ref_buf vlogic vlogic vss sg13g2_nand2_1  ; the pulse generator's ref_buf pin: its two nand2 inputs
xpg2 pg2 ref_buf vlogic vlogic vss sg13g2_nand2_1  ; (xnstart, xnline in circuits/pulsegen.spice)
.tran 2p 16n
.control
run
let lo = 0.1*$&vl
let mid = 0.5*$&vl
let hi = 0.9*$&vl
meas tran tr trig v(ref_buf) val=$&lo rise=2 targ v(ref_buf) val=$&hi rise=2 > /dev/null
meas tran tf trig v(ref_buf) val=$&hi fall=2 targ v(ref_buf) val=$&lo fall=2 > /dev/null
meas tran tdr trig v(ref) val=$&mid rise=2 targ v(ref_buf) val=$&mid rise=2 > /dev/null
meas tran tdf trig v(ref) val=$&mid fall=2 targ v(ref_buf) val=$&mid fall=2 > /dev/null
meas tran iavg avg i(vsb) from=6n to=11n > /dev/null
let rise_ps = tr*1e12
let fall_ps = tf*1e12
let delay_ps = 0.5*(tdr+tdf)*1e12
let idd_ma = -iavg*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "idd_ma = $&idd_ma"
.endc
.end
