bandgap: start-up from a 1 us vdd ramp, vbg, vbg_ok and the nine bias currents

* vdd ramps from 0 while vlogic is already up, so vbg_ok must stay low until vbg is in place
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vlogic 0 {vlogic}

xdut vdd vlogic 0 vbg vbg_ok m_ring m_pg m_smp m_dv1 m_dv2 m_c2c m_cp m_vwin m_ob bandgap

* vbg_ok into the logic's input buffer
xsync sync vbg_ok vlogic 0 sg13g2_buf_1

* each output into a block input: diode-connected npn13G2 over 2.6 kohm of rppd
vm_ring m_ring n_ring 0
xq_ring n_ring n_ring e_ring 0 npn13G2 Nx=1
xr_ring e_ring 0 0 rppd w=1u l=10u
vm_pg m_pg n_pg 0
xq_pg n_pg n_pg e_pg 0 npn13G2 Nx=1
xr_pg e_pg 0 0 rppd w=1u l=10u
vm_smp m_smp n_smp 0
xq_smp n_smp n_smp e_smp 0 npn13G2 Nx=1
xr_smp e_smp 0 0 rppd w=1u l=10u
vm_dv1 m_dv1 n_dv1 0
xq_dv1 n_dv1 n_dv1 e_dv1 0 npn13G2 Nx=1
xr_dv1 e_dv1 0 0 rppd w=1u l=10u
vm_dv2 m_dv2 n_dv2 0
xq_dv2 n_dv2 n_dv2 e_dv2 0 npn13G2 Nx=1
xr_dv2 e_dv2 0 0 rppd w=1u l=10u
vm_c2c m_c2c n_c2c 0
xq_c2c n_c2c n_c2c e_c2c 0 npn13G2 Nx=1
xr_c2c e_c2c 0 0 rppd w=1u l=10u
vm_cp m_cp n_cp 0
xq_cp n_cp n_cp e_cp 0 npn13G2 Nx=1
xr_cp e_cp 0 0 rppd w=1u l=10u
vm_vwin m_vwin n_vwin 0
xq_vwin n_vwin n_vwin e_vwin 0 npn13G2 Nx=1
xr_vwin e_vwin 0 0 rppd w=1u l=10u
vm_ob m_ob n_ob 0
xq_ob n_ob n_ob e_ob 0 npn13G2 Nx=1
xr_ob e_ob 0 0 rppd w=1u l=10u

.options method=trap
.control
tran 2n 5u

* settled values, read at the end of the run
let last = length(time) - 1
let vbg_v = v(vbg)[last]
let vbg_ok_v = v(vbg_ok)[last]
let idd_ma = -i(vdd)[last] * 1e3
echo "vbg_v = $&vbg_v"
echo "vbg_ok_v = $&vbg_ok_v"
echo "idd_ma = $&idd_ma"
foreach port ring pg smp dv1 dv2 c2c cp vwin ob
  let current = i(vm_$port)[last] * 1e6
  echo "ibias_{$port}_ua = $&current"
end

* start-up: last time vbg is outside 2 % of its settled value, and vbg where vbg_ok rises
let outside = abs(v(vbg) - vbg_v) gt 0.02 * vbg_v
let startup_us = vecmax(outside * time) * 1e6
let half = 0.5 * v(vlogic)[last]
let low = v(vbg_ok) lt half
let vbg_ok_us = vecmax(low * time) * 1e6
meas tran vbg_at_ok find v(vbg) when v(vbg_ok)=$&half rise=last > /dev/null
echo "startup_us = $&startup_us"
echo "vbg_ok_us = $&vbg_ok_us"
echo "vbg_at_ok_v = $&vbg_at_ok"
.endc
.end
