bandgap: start-up from vdd ramps of 1 us, 100 us and 1 ms and a static sweep, vbg, vbg_ok and the nine bias currents

* vdd ramps from 0 while vlogic is already up, so vbg_ok must stay low until vbg is in place
.param tramp=1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vlogic vlogic 0 {vlogic}

xdut vdd vlogic 0 vbg vbg_ok m_ring m_pg m_smp m_dv1 m_dv2 m_c2c m_cp m_vwin m_ob bandgap

* vbg_ok into the logic's input buffer
xsync sync vbg_ok vlogic 0 sg13g2_buf_1

* each output into a block input: diode-connected npn13G2 over 2.6 kohm of rppd; self-heating off
* in these loads (0.1 mW each, about 1 K), which otherwise stop a 1 ms ramp on a time step too small
vm_ring m_ring n_ring 0
xq_ring n_ring n_ring e_ring 0 npn13G2 Nx=1 selft=0
xr_ring e_ring 0 0 rppd w=1u l=10u
vm_pg m_pg n_pg 0
xq_pg n_pg n_pg e_pg 0 npn13G2 Nx=1 selft=0
xr_pg e_pg 0 0 rppd w=1u l=10u
vm_smp m_smp n_smp 0
xq_smp n_smp n_smp e_smp 0 npn13G2 Nx=1 selft=0
xr_smp e_smp 0 0 rppd w=1u l=10u
vm_dv1 m_dv1 n_dv1 0
xq_dv1 n_dv1 n_dv1 e_dv1 0 npn13G2 Nx=1 selft=0
xr_dv1 e_dv1 0 0 rppd w=1u l=10u
vm_dv2 m_dv2 n_dv2 0
xq_dv2 n_dv2 n_dv2 e_dv2 0 npn13G2 Nx=1 selft=0
xr_dv2 e_dv2 0 0 rppd w=1u l=10u
vm_c2c m_c2c n_c2c 0
xq_c2c n_c2c n_c2c e_c2c 0 npn13G2 Nx=1 selft=0
xr_c2c e_c2c 0 0 rppd w=1u l=10u
vm_cp m_cp n_cp 0
xq_cp n_cp n_cp e_cp 0 npn13G2 Nx=1 selft=0
xr_cp e_cp 0 0 rppd w=1u l=10u
vm_vwin m_vwin n_vwin 0
xq_vwin n_vwin n_vwin e_vwin 0 npn13G2 Nx=1 selft=0
xr_vwin e_vwin 0 0 rppd w=1u l=10u
vm_ob m_ob n_ob 0
xq_ob n_ob n_ob e_ob 0 npn13G2 Nx=1 selft=0
xr_ob e_ob 0 0 rppd w=1u l=10u

.options method=trap
.control
tran 2n 5u

* settled values, read at the end of the run
let last = length(time) - 1
let vbg_v = v(vbg)[last]
let vbg_ok_v = v(vbg_ok)[last]
let idd_ma = -i(vdd)[last] * 1e3
let vcorner = v(vdd)[last]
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
echo "startup_us = $&startup_us"
echo "vbg_ok_us = $&vbg_ok_us"
if vbg_ok_v gt half
  meas tran vbg_at_ok find v(vbg) when v(vbg_ok)=$&half rise=last > /dev/null
  echo "vbg_at_ok_v = $&vbg_at_ok"
end

* vbg_ok cases: early is vbg_ok high below 2.0 V or with vbg outside 2 % of its final value;
* late is vbg_ok low at 2.3 V or more with vbg inside it. One case a ramp or sweep.
set half = $&half
set vcorner = $&vcorner
set early_cases = 0
set late_cases = 0

* slow ramps, each held 20 us at the top, gear and steps bounded at 20 ns: the core can sit in
* its low state above 2 V and snaps out of it, where steps of 50 ns or more stopped some 1 ms
* ramps on a time step too small. A ramp that stops short leaves the case counts unprinted.
set complete = 1
foreach ramp 100u 1m
  alterparam tramp=$ramp
  reset
  option method=gear
  let ramp_s = $ramp
  let stop_s = ramp_s + 20e-6
  set stop = $&stop_s
  tran 10n $&stop_s 0 20n
  let last = length(time) - 1
  if time[last] lt 0.9999 * $stop
    set complete = 0
  end
  let final = v(vbg)[last]
  let ok = v(vbg_ok) gt $half
  let settled = abs(v(vbg) - final) le 0.02 * final
  let early = ok * ((v(vdd) lt 2.0) + (1 - settled)) gt 0
  let late = (1 - ok) * (v(vdd) ge 2.3) * settled
  let cases = $early_cases + vecmax(early)
  set early_cases = $&cases
  let cases = $late_cases + vecmax(late)
  set late_cases = $&cases
  let vdd_at_ok = vecmin(ok * v(vdd) + (1 - ok) * 10)
  let vbg_at_ok = vecmin(ok * v(vbg) + (1 - ok) * 10)
  let err_at_ok = 100 * (vbg_at_ok - final) / final
  let steps = length(time)
  if vecmax(ok) gt 0
    echo "vdd_at_ok_{$ramp}_v = $&vdd_at_ok"
    echo "vbg_err_at_ok_{$ramp}_pct = $&err_at_ok"
  end
  echo "steps_{$ramp} = $&steps"
end

* static sweep, 10 mV steps up from 1.8 V from a fresh operating point; final value at the
* corner's own vdd. With the default gmin of 1 pS the points alternate between two states about
* 1.5 % apart in vbg (and the first point is not solved); 1 fS gives the 1 ms ramp's curve.
reset
option gmin=1e-15
dc vdd 1.8 2.7 0.01
let vsweep = v(vdd)
let near = abs(vsweep - $vcorner) le 0.0051
let final = (vecmax(near * v(vbg)) + vecmin(near * v(vbg) + (1 - near) * 10)) / 2
let ok = v(vbg_ok) gt $half
let settled = abs(v(vbg) - final) le 0.02 * final
let early = ok * ((vsweep lt 2.0) + (1 - settled)) gt 0
let late = (1 - ok) * (vsweep ge 2.3) * settled
let cases = $early_cases + vecmax(early)
set early_cases = $&cases
let cases = $late_cases + vecmax(late)
set late_cases = $&cases
let vdd_at_ok = vecmin(ok * vsweep + (1 - ok) * 10)
let settled_from = vecmin(settled * vsweep + (1 - settled) * 10)
if vecmax(ok) gt 0
  echo "vdd_at_ok_static_v = $&vdd_at_ok"
end
echo "vdd_settled_static_v = $&settled_from"

if $complete eq 1
  echo "ok_early_cases = $early_cases"
  echo "ok_late_cases = $late_cases"
else
  echo "ramp stopped short: no case counts"
end
.endc
.end
