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
.control
set mismatch = 0
set leak = 0
* residual: how far the kit buffers' outputs sit from their rails in each operating point, and the
* preset switch's gate from vss (presets are released here); an operating point that did not converge
* leaves them off (0.1 mV seen; at tt one came back with the preset gate at vdd), and the bench then fails
set residual = 0
foreach c 0 31 16
  alterparam code=$c
  reset
  foreach vc 1.1 0.6 0.85 1.35 1.6
    alter vhold dc = $vc
    alter vup dc = 1.2
    alter vdn dc = 0
    op
    let r = abs(v(up) - v(vlogic)) + abs(v(dn)) + abs(v(xdut.presetgate))
    * a point whose buffers sit off their rails did not converge: again from a vctrl 0.1 and 0.3 mV away
    * (the pump's output conductance moves its current by picoamperes), then the residual judges
    if r > 1e-5
      let vcx = $vc + 1e-4
      alter vhold dc = $&vcx
      op
      let r = abs(v(up) - v(vlogic)) + abs(v(dn)) + abs(v(xdut.presetgate))
      if r > 1e-5
        let vcx = $vc + 3e-4
        alter vhold dc = $&vcx
        op
        let r = abs(v(up) - v(vlogic)) + abs(v(dn)) + abs(v(xdut.presetgate))
      end
      alter vhold dc = $vc
    end
    if r > $residual
      set residual = "$&r"
    end
    let iu = i(vmeter)
    set iu = "$&iu"
    if $vc = 1.1
      let icp = iu*1e6
      let idd = i(vddm)*1e3
      set icp_$c = "$&icp"
      set idd_$c = "$&idd"
    end
    alter vup dc = 0
    alter vdn dc = 1.2
    op
    let r = abs(v(up)) + abs(v(dn) - v(vlogic)) + abs(v(xdut.presetgate))
    * a point whose buffers sit off their rails did not converge: again from a vctrl 0.1 and 0.3 mV away
    * (the pump's output conductance moves its current by picoamperes), then the residual judges
    if r > 1e-5
      let vcx = $vc + 1e-4
      alter vhold dc = $&vcx
      op
      let r = abs(v(up)) + abs(v(dn) - v(vlogic)) + abs(v(xdut.presetgate))
      if r > 1e-5
        let vcx = $vc + 3e-4
        alter vhold dc = $&vcx
        op
        let r = abs(v(up)) + abs(v(dn) - v(vlogic)) + abs(v(xdut.presetgate))
      end
      alter vhold dc = $vc
    end
    if r > $residual
      set residual = "$&r"
    end
    let mm = 100*abs($iu + i(vmeter))/(($iu - i(vmeter))/2)
    if mm > $mismatch
      set mismatch = "$&mm"
    end
    if $c = 16
      alter vup dc = 1.2
      alter ven dc = 0
      op
      let r = abs(v(up) - v(vlogic)) + abs(v(en)) + abs(v(xdut.presetgate))
      * a point whose buffers sit off their rails did not converge: again from a vctrl 0.1 and 0.3 mV away
      * (the pump's output conductance moves its current by picoamperes), then the residual judges
      if r > 1e-5
        let vcx = $vc + 1e-4
        alter vhold dc = $&vcx
        op
        let r = abs(v(up) - v(vlogic)) + abs(v(en)) + abs(v(xdut.presetgate))
        if r > 1e-5
          let vcx = $vc + 3e-4
          alter vhold dc = $&vcx
          op
          let r = abs(v(up) - v(vlogic)) + abs(v(en)) + abs(v(xdut.presetgate))
        end
        alter vhold dc = $vc
      end
      if r > $residual
        set residual = "$&r"
      end
      let lk = abs(i(vmeter))*1e9
      if lk > $leak
        set leak = "$&lk"
      end
      alter ven dc = 1.2
    end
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
