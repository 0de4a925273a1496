vwin bench: thresholds of the window comparators on vctrl, hysteresis, supply current
* ibias from the real bandgap cell: a resistor from vdd would make the thresholds follow vdd
* vctrl from a source behind 10 kohm of rppd; each output loaded by a kit inverter, as the logic's input
* rise and fall name the direction of vctrl: hi rise sets vwin_hi, hi fall clears it; lo fall sets vwin_lo, lo rise clears it
vdd vdd 0 {vdd}
vlogic vlogic 0 {vlogic}
vddm vdd vddp 0
vlogicm vlogic vlogicp 0

* bias: the bandgap; its other outputs into diode-connected npn13G2 over 2.6 kohm, as in its own bench
xbg vdd vlogic 0 vbg vbg_ok ib_ring ib_pg ib_smp ib_dv1 ib_dv2 ib_c2c ib_cp ibias ib_ob bandgap
xq_ring ib_ring ib_ring e_ring 0 npn13G2 Nx=1
xr_ring e_ring 0 0 rppd w=1u l=10u
xq_pg ib_pg ib_pg e_pg 0 npn13G2 Nx=1
xr_pg e_pg 0 0 rppd w=1u l=10u
xq_smp ib_smp ib_smp e_smp 0 npn13G2 Nx=1
xr_smp e_smp 0 0 rppd w=1u l=10u
xq_dv1 ib_dv1 ib_dv1 e_dv1 0 npn13G2 Nx=1
xr_dv1 e_dv1 0 0 rppd w=1u l=10u
xq_dv2 ib_dv2 ib_dv2 e_dv2 0 npn13G2 Nx=1
xr_dv2 e_dv2 0 0 rppd w=1u l=10u
xq_c2c ib_c2c ib_c2c e_c2c 0 npn13G2 Nx=1
xr_c2c e_c2c 0 0 rppd w=1u l=10u
xq_cp ib_cp ib_cp e_cp 0 npn13G2 Nx=1
xr_cp e_cp 0 0 rppd w=1u l=10u
xq_ob ib_ob ib_ob e_ob 0 npn13G2 Nx=1
xr_ob e_ob 0 0 rppd w=1u l=10u
xsync sync vbg_ok vlogic 0 sg13g2_buf_1

* vctrl: 0.5 -> 1.7 -> 0.5 v over 4 us in the transient; the dc sweeps step the same source
vin vin 0 dc 1.1 pwl(0 0.5 2u 1.7 4u 0.5)
xrin vin vctrl 0 rppd w=0.5u l=19.2u

xdut vddp vlogicp 0 ibias vctrl vwin_hi vwin_lo vwin
xlh nh vwin_hi vlogic 0 sg13g2_inv_1
xll nl vwin_lo vlogic 0 sg13g2_inv_1

.options method=trap
.control
op
let idd_ua = (i(vddm) + i(vlogicm))*1e6
set idd_ua = "$&idd_ua"
let half = v(vlogic)/2
set half = "$&half"
dc vin 0.5 1.7 0.0005
meas dc thr find v(vctrl) when v(vwin_hi)=$half rise=1 > /dev/null
meas dc tlr find v(vctrl) when v(vwin_lo)=$half fall=1 > /dev/null
set thr = "$&thr"
set tlr = "$&tlr"
dc vin 1.7 0.5 -0.0005
meas dc thf find v(vctrl) when v(vwin_hi)=$half fall=1 > /dev/null
meas dc tlf find v(vctrl) when v(vwin_lo)=$half rise=1 > /dev/null
set thf = "$&thf"
set tlf = "$&tlf"
* the ramp must toggle both outputs twice, once each way
tran 1n 4u
meas tran tr_hi_set when v(vwin_hi)=$half rise=1 > /dev/null
meas tran tr_hi_clear when v(vwin_hi)=$half fall=1 > /dev/null
meas tran tr_lo_clear when v(vwin_lo)=$half fall=1 > /dev/null
meas tran tr_lo_set when v(vwin_lo)=$half rise=1 > /dev/null
echo "threshold_hi_rise_v = $thr"
echo "threshold_hi_fall_v = $thf"
echo "threshold_lo_rise_v = $tlr"
echo "threshold_lo_fall_v = $tlf"
echo "idd_ua = $idd_ua"
.endc
.end
