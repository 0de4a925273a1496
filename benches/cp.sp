cp static deck (run by benches/cp.py): pump current by code, up/down mismatch, presets, leakage
* one pump into the real filter; for the dc figures a 1 ohm fixture holds vctrl, opened for the transient;
* the pulse charge comes from benches/cp.py's sweep, with the real pfd
.param code=16
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vddm vdd vddp 0

* code lines through kit drivers
vb0 b0_in 0 {vlogic*(code%2)}
vb1 b1_in 0 {vlogic*(floor(code/2)%2)}
vb2 b2_in 0 {vlogic*(floor(code/4)%2)}
vb3 b3_in 0 {vlogic*(floor(code/8)%2)}
vb4 b4_in 0 {vlogic*(floor(code/16)%2)}
xb0 b0 b0_in vlogic 0 sg13g2_buf_2
xb1 b1 b1_in vlogic 0 sg13g2_buf_2
xb2 b2 b2_in vlogic 0 sg13g2_buf_2
xb3 b3 b3_in vlogic 0 sg13g2_buf_2
xb4 b4 b4_in vlogic 0 sg13g2_buf_2
ven en_in 0 dc {vlogic}
xben en en_in vlogic 0 sg13g2_buf_2

* bias: 100 ua from vdd, as the bandgap's output
xrb vdd ibias 0 rppd w=0.5u l=33.5u

* up and dn held through kit buffers for the dc figures, low in the preset transient
vup up_in 0 dc 0
vdn dn_in 0 dc 0
xbup up up_in vlogic 0 sg13g2_buf_2
xbdn dn dn_in vlogic 0 sg13g2_buf_2
* preset: 2 until 100 ns, released, then 1 from 1 us, 3 from 2 us, 2 from 3 us; released in the dc figures
vp0 p0_in 0 dc 0 pwl(0 0 1u 0 1.0001u 1.2 3u 1.2 3.0001u 0)
vp1 p1_in 0 dc 0 pwl(0 1.2 100n 1.2 100.1n 0 2u 0 2.0001u 1.2)
xbp0 p0 p0_in vlogic 0 sg13g2_buf_2
xbp1 p1 p1_in vlogic 0 sg13g2_buf_2

xdut vddp vlogic 0 ibias up dn en b0 b1 b2 b3 b4 p0 p1 out cp
vmeter out vctrl 0
xf vctrl 0 filter
* the ring's input on vctrl: stand-in until the ring is connected here
cring vctrl 0 50f
rhold vctrl hold 1
vhold hold 0 1.1
* the pump's rest state: its latches and bias nodes, without which the operating point can fail
.nodeset v(xdut.uset)=2.5 v(xdut.urst)=0 v(xdut.upcg)=2.5 v(xdut.updg)=1.0
+ v(xdut.dncg)=0 v(xdut.dndg)=1.1 v(xdut.vcp)=1.0 v(xdut.vsw)=1.05 v(xdut.dumpu)=1.08 v(xdut.dumpd)=1.0 v(xdut.po1)=2.15 v(xdut.no1)=0.25 v(xdut.vcas)=1.5
+ v(xdut.pshift)=2.4 v(xdut.pshiftb)=0 v(xdut.presetgate)=0

.options method=trap rshunt=1e12  ; 1 pa a volt from every node: without it the operating points of the pump need the pseudo-transient start and come out wrong
.options reltol=1e-4  ; the sweeps' points agree with single operating points to 1e-5 of icp (at 1e-3 the two forms differed by 0.03 % of icp, 0.03 in mismatch_max_pct at slow)
.control
set mismatch = 0
set leak = 0
* residual: how far the kit buffers' outputs sit from their rails at each point, and the preset switch's
* gate from vss (presets are released here); a point that did not converge leaves them off (0.1 mV
* seen; at tt one came back with the preset gate at vdd), and the bench then fails
set residual = 0
* each state is one dc sweep of vctrl over the window 0.6-1.6 V (index 2 is 1.1 V): the points after the
* first start from their neighbour's solution, where 30 separate operating points each needed gmin
* stepping (14 of the deck's 19 s at tt, most of 33 s at slow); a sweep whose residual is off is repeated 0.1 and 0.3 mV away
* (the pump's output conductance moves its current by picoamperes), then the residual judges
foreach c 0 31 16
  alterparam code=$c
  reset
  alter vup dc = 1.2
  alter vdn dc = 0
  foreach dv 0 1e-4 3e-4
    let lo = 0.6 + $dv
    let hi = 1.6 + $dv
    dc vhold $&lo $&hi 0.25
    let r = vecmax(abs(v(up) - v(vlogic)) + abs(v(dn)) + abs(v(xdut.presetgate)))
    if r < 1e-5
      break
    end
  end
  if r > $residual
    set residual = "$&r"
  end
  let iu = i(vmeter)
  if length(iu) <> 5
    echo "Error: the vctrl sweep gave $&length(iu) points, not 5"
  end
  let k = 0
  while k < 5
    let x = iu[k]
    set iu$&k = "$&x"
    let k = k + 1
  end
  let icp = iu[2]*1e6
  let idd = i(vddm)[2]*1e3
  set icp_$c = "$&icp"
  set idd_$c = "$&idd"
  alter vup dc = 0
  alter vdn dc = 1.2
  foreach dv 0 1e-4 3e-4
    let lo = 0.6 + $dv
    let hi = 1.6 + $dv
    dc vhold $&lo $&hi 0.25
    let r = vecmax(abs(v(up)) + abs(v(dn) - v(vlogic)) + abs(v(xdut.presetgate)))
    if r < 1e-5
      break
    end
  end
  if r > $residual
    set residual = "$&r"
  end
  let id = i(vmeter)
  let iuv = vector(5)
  let iuv[0] = $iu0
  let iuv[1] = $iu1
  let iuv[2] = $iu2
  let iuv[3] = $iu3
  let iuv[4] = $iu4
  let mm = vecmax(100*abs(iuv + id)/((iuv - id)/2))
  if mm > $mismatch
    set mismatch = "$&mm"
  end
  if $c = 16
    alter vup dc = 1.2
    alter ven dc = 0
    foreach dv 0 1e-4 3e-4
      let lo = 0.6 + $dv
      let hi = 1.6 + $dv
      dc vhold $&lo $&hi 0.25
      let r = vecmax(abs(v(up) - v(vlogic)) + abs(v(en)) + abs(v(xdut.presetgate)))
      if r < 1e-5
        break
      end
    end
    if r > $residual
      set residual = "$&r"
    end
    let lk = vecmax(abs(i(vmeter)))*1e9
    if lk > $leak
      set leak = "$&lk"
    end
    alter ven dc = 1.2
  end
end
echo "icp_min_ua = $icp_0"
echo "icp_mid_ua = $icp_16"
echo "icp_max_ua = $icp_31"
echo "mismatch_max_pct = $mismatch"
echo "leak_na = $leak"
echo "idd_ma = $idd_16"
let res_uv = $residual*1e6
echo "op_residual_uv = $&res_uv"

* presets at code 16 into the filter alone
alter vup dc = 0
alter vdn dc = 0
alter rhold = 1e15
* the transient's operating point failed at fast with reltol 1e-4: back to the default for it
option reltol=1e-3
tran 2p 4u 0 1n
meas tran preset_lo_v find v(vctrl) at=2u
meas tran preset_hi_v find v(vctrl) at=3u
meas tran preset_mid_v find v(vctrl) at=4u
echo "preset_lo_v = $&preset_lo_v"
echo "preset_mid_v = $&preset_mid_v"
echo "preset_hi_v = $&preset_hi_v"
echo "@@done"
.endc
.end
