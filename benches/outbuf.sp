outbuf: swing, duty and current into 100 fF pads at 3.2 GHz and 2.4 GHz

vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}

* bias from the bandgap; ports not used here into stand-in 10 kohm loads
xbg vdd vlogic 0 vbg vbg_ok l_ring ibias_low l_smp l_dv1 l_dv2 l_c2c l_cp l_vwin ibias_high bandgap
xl_ring l_ring 0 0 rppd w=0.5u l=19u
xl_smp l_smp 0 0 rppd w=0.5u l=19u
xl_dv1 l_dv1 0 0 rppd w=0.5u l=19u
xl_dv2 l_dv2 0 0 rppd w=0.5u l=19u
xl_c2c l_c2c 0 0 rppd w=0.5u l=19u
xl_cp l_cp 0 0 rppd w=0.5u l=19u
xl_vwin l_vwin 0 0 rppd w=0.5u l=19u

* stand-in for ring stage 2 (circuits/ring.spice): its full-switch levels (vdd, vdd - 0.59 V) behind its
* fixed 675 ohm load (the band loads, in parallel at higher bands, are left out: the weaker drive), 80 ps edges
vhp srcp_high 0 pulse({vdd} {vdd - 0.59} 0 80p 80p 76.25p 312.5p)
vhn srcn_high 0 pulse({vdd - 0.59} {vdd} 0 80p 80p 76.25p 312.5p)
xrhp srcp_high ip_high 0 rppd w=4u l=10.25u
xrhn srcn_high in_high 0 rppd w=4u l=10.25u
vlp srcp_low 0 pulse({vdd} {vdd - 0.59} 0 80p 80p 128.33p 416.67p)
vln srcn_low 0 pulse({vdd - 0.59} {vdd} 0 80p 80p 128.33p 416.67p)
xrlp srcp_low ip_low 0 rppd w=4u l=10.25u
xrln srcn_low in_low 0 rppd w=4u l=10.25u

* buffers, each with its own supply branch for the current figure
vm_high vdd vdd_high 0
vm_low vdd vdd_low 0
xhigh vdd_high 0 ibias_high ip_high in_high outp_high outn_high outbuf
xlow vdd_low 0 ibias_low ip_low in_low outp_low outn_low outbuf

* pads: 100 fF a side, stand-in for the pad and its bond
cphigh outp_high 0 100f
cnhigh outn_high 0 100f
cplow outp_low 0 100f
cnlow outn_low 0 100f

.options method=trap
.control
* 50 steps a 3.2 GHz cycle; 40 cycles at 3.2 GHz and 30 at 2.4 GHz, the last 5 ns (16 and 12 cycles) measured;
* the first 7.5 ns are six time constants of the input coupling (1.2 ns), which starts a half swing off
tran 6.25p 12.5n

foreach band high low
  meas tran pmax max v(outp_$band) from=7.5n to=12.5n > /dev/null
  meas tran pmin min v(outp_$band) from=7.5n to=12.5n > /dev/null
  meas tran nmax max v(outn_$band) from=7.5n to=12.5n > /dev/null
  meas tran nmin min v(outn_$band) from=7.5n to=12.5n > /dev/null
  meas tran supply avg i(vm_$band) from=7.5n to=12.5n > /dev/null
  meas tran rise_first when v(outp_$band)=v(outn_$band) rise=1 td=7.5n > /dev/null
  meas tran rise_last when v(outp_$band)=v(outn_$band) rise=9 td=7.5n > /dev/null
  meas tran fall_first when v(outp_$band)=v(outn_$band) fall=1 td=$&rise_first > /dev/null
  let swing_$band = 1e3 * min(pmax - pmin, nmax - nmin)
  let duty_$band = 100 * (fall_first - rise_first) / ((rise_last - rise_first) / 8)
  let idd_$band = supply * 1e3
end
echo "swing_mv = $&swing_high"
echo "duty_pct = $&duty_high"
echo "idd_ma = $&idd_high"
echo "swing_low_mv = $&swing_low"
echo "duty_low_pct = $&duty_low"
echo "idd_low_ma = $&idd_low"
.endc
.end
