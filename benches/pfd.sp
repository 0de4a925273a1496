pfd bench: 200 MHz ref_d and div from kit drivers, offsets 0, +-5, +-20 ps, one output period, a missing div edge
* case: off is the div delay after ref_d; miss = 1 drops the div edge of the third cycle
.param off=0 miss=0
.csparam vl={vlogic}
vs vlogic 0 {vlogic}
vsd vlogic_pfd 0 {vlogic}  ; the pfd's own supply, for its current
vss vss 0 0
vr sr 0 pulse(0 {vlogic} 2n 50p 50p 2.45n 5n)
vd sd 0 pulse(0 {vlogic} {2n+off} 50p 50p 2.45n 5n)
vm en 0 pwl(0 {vlogic} 11n {vlogic} 11.05n {vlogic*(1-miss)} 13n {vlogic*(1-miss)} 13.05n {vlogic})
vc sc 0 pwl(0 {vlogic} 4n {vlogic} 4.05n 0)  ; clears the flag after the first cycle
xgr gr sr vlogic vlogic vss sg13g2_and2_1  ; as the div gate, so both paths match
xgd gd sd en vlogic vss sg13g2_and2_1  ; drops one div edge when miss = 1
xdr ref_d gr vlogic vss sg13g2_buf_2  ; refdelay ends in a kit inverter
xdd div gd vlogic vss sg13g2_buf_2  ; the divider's kit-cell edge
xdc slip_clr sc vlogic vss sg13g2_buf_2
xdut vlogic_pfd vss ref_d div slip_clr up dn slip pfd
* stand-in for the pump: its input gates (sg13g2_nand2_2 on up and dn in circuits/cp.spice), enabled;
* the whole pump and filter double this bench's time
ve pe 0 {vlogic}
xbe en_cp pe vlogic vss sg13g2_buf_2
xcu upe up en_cp vlogic vss sg13g2_nand2_2
xcd dne dn en_cp vlogic vss sg13g2_nand2_2
csl slip vss 3f  ; stand-in for the logic's synchroniser input until the logic is drawn
* the detector idle in the operating point: its reset loop also has a balanced solution (up and dn
* at ~0.66 V), which the operating point found without this and left until 1.3 ns
.ic v(up)=0 v(dn)=0
.tran 5p 24n
.control
* figures are kept in shell variables: every run starts a new plot
set lock_slips = 0
let i = 0
while i < 7
  if i = 0
    alterparam off = 0
  end
  if i = 1
    alterparam off = 5e-12
  end
  if i = 2
    alterparam off = -5e-12
  end
  if i = 3
    alterparam off = 20e-12
  end
  if i = 4
    alterparam off = -20e-12
  end
  if i = 5
    alterparam off = 312e-12
  end
  if i = 6
    alterparam off = 0
    alterparam miss = 1
  end
  reset
  run
  let mid = 0.5*$&vl
  meas tran sl max v(slip) from=4.5n to=24n > /dev/null
  let s = 0
  if sl > mid
    let s = 1
  end
  if i < 5
    meas tran tu trig v(ref_d) val=$&mid rise=4 targ v(div) val=$&mid rise=4 > /dev/null
    meas tran wu trig v(up) val=$&mid rise=4 targ v(up) val=$&mid fall=4 > /dev/null
    meas tran wd trig v(dn) val=$&mid rise=4 targ v(dn) val=$&mid fall=4 > /dev/null
    let o = tu*1e12
    let up_ps = wu*1e12
    let dn_ps = wd*1e12
    let net = up_ps - dn_ps
    echo "case div after ref_d by $&o ps: up $&up_ps ps, dn $&dn_ps ps, up - dn $&net ps, slip $&s"
    let n = $lock_slips + s
    set lock_slips = "$&n"
  end
  if i = 0
    meas tran iavg avg i(vsd) from=17n to=22n > /dev/null
    let idd = -iavg*1e6
    set idd_ua = "$&idd"
    let rd = up_ps
    if dn_ps < up_ps
      let rd = dn_ps
    end
    set reset_delay_ps = "$&rd"
  end
  if i = 5
    set slip_on_slip = "$&s"
  end
  if i = 6
    set slip_on_missing_edge = "$&s"
  end
  let i = i + 1
end
echo "reset_delay_ps = $reset_delay_ps"
echo "idd_ua = $idd_ua"
echo "slip_in_lock = $lock_slips"
echo "slip_on_slip = $slip_on_slip"
echo "slip_on_missing_edge = $slip_on_missing_edge"
.endc
.end
