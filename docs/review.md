# Design review: coverage

Each item of the design review of the first-cut plan, with the test, bench or run that covers it
now, or the pending key that holds it until the part that shows it is built. Pending keys are in
signoff/pending.

| item | fault | covered by |
|---|---|---|
| DR1 | centring was open-loop | The sampler (circuits/sampler.spice) and the 8-bit reference-delay trim (circuits/refdelay.spice) are built; the lock bench prints the sampler's decisions (early_first5, late_first5, early_last10, late_last10). The centring integrator is rtl/centring.sv (one trim step every 4096 reference cycles towards the sampler's balance); the logic bench's cold starts check that it settles within two codes of the model's balance (row logic_bench). |
| DR2 | the lock run read the preset, not the loop | The lock bench starts its lock run at the trim of the loop's equilibrium, found by one short run of the whole deck in which the pump's net charge per cycle is fitted against the detector's offset (printed as pump_zero_in_loop_ps and trim_code); the vctrl and C1 voltage come from the preset, not from a settling run, so it still prints its spur, static error and centring from that start as spur_preset_dbc, static_error_preset_ps and centring_preset_ppm only; the rows spur, spur_mismatch and centring wait for the settling run, pending under `kaoli:spec:spur`, `kaoli:spec:spur_mismatch`, `kaoli:spec:centring`. |
| DR3 | the injector could not inject | Steering injector on stage 1 of circuits/ring.spice; osc prints inj_shift_pct, held by the project row inj_shift (<= 0.05 %). The hold bench (benches/hold.py) gives hold_up and hold_down at every corner. |
| DR4 | pump trim made bandwidth follow the reference | Geometric icp<4:0> in circuits/cp.spice (cp bench: icp_min_ua, icp_mid_ua, icp_max_ua). The trim rule is model/loop.py `trim_code`: from the count difference dN over Vmid -/+ 0.25 V and the f_ref register, the code whose nominal current is nearest 2 pi N w/(Kvco \|Z(jw)\|) at 2 MHz, so Icp ~ 1/(dN f_ref); tests/test_model_bench.py checks it. The logic copies it as 31 thresholds on dN x f_ref (rtl/icp_trim.sv). The model bench applies the rule at 2.4, 2.8 and 3.2 GHz with Kvco local to each lock point: rows bandwidth and phase_margin at every corner. The logic bench (row logic_bench) cold-starts the logic at 150, 175 and 200 MHz on each corner's parameter set and checks the code it picks against the rule on the model's own dN (within one code). |
| DR5 | lock detection blind to the injection loop | circuits/vwin.spice (vwin bench thresholds) and the slip detector in circuits/pfd.spice, which times only up or dn alone (pfd bench: slip_in_lock, slip_on_slip; project rows slip_quiet and slip_caught; lock bench: slip_in_lock, project row lock_slip_quiet). The logic asserts lock in INJECT only with vctrl inside the window and no slip, and drops it on a slip or a window exit (rtl/lock_check.sv, rtl/sequencer.sv). Logic bench cases slip (a one-cycle phase kick: lol set, relock) and drift (1.5 % over 205 us followed without loss of lock), row logic_bench. |
| DR6 | band grid did not close | The rows range_low, range_high and band_overlap from the osc bench at every corner. The recorded sweep of f_free over temperature is pending under `temperature-sweep`. |
| DR7 | logic could wait forever on a missing clock | rtl/: the reference watchdog on div/2 forces inj_en and lock low at the outputs (rtl/kaoli_logic.sv), every count window's handshake with the div/2 domain has a 64-cycle time-out to FAIL cause 2, BIAS has a 65536-cycle time-out to FAIL cause 1, FAIL retries on a control write, and every domain has an asynchronous-assert reset synchroniser. Logic bench cases stopped_reference (inj_en and lock low 15.5 div/2 cycles after the last reference edge), missing_divider and no_bias, row logic_bench; the planted fault logic_watchdog_on_logic_clock (gating moved onto clk_logic) is caught by the same row. Icarus reset test, row logic_reset. |
| DR8 | worst VCE in no corner | The soa bench (row soa_vce at vdd = 2.625 V, -40 and 125 C, every corner). |
| DR9 | power under-budgeted | The row power from the lock bench, which also prints each block's supply current (i_BLOCK_vdd_ma, i_BLOCK_vlogic_ma). |
| DR10 | CI time | The lock bench prints run_minutes; step counts are fixed by cycles (50 a period). |
| DR11 | per-corner parameters for the logic bench | `make model` writes tests/cases/model_tt.json, model_slow.json and model_fast.json from the model bench's fits (each names its generator); the model bench re-derives the set at its corner and prints param_drift_pct, the largest relative difference against the committed file: project row param_drift (<= 5 %). The logic bench (benches/logic.py, no corners) reads all three sets and runs its cold starts on each, row logic_bench. |
| DR12 | hold bench read theta at the wrong edge | benches/hold.py reads theta at the last ring edge before each pulse (measure.injection_phases, with its tests in tests/test_hold.py); `make hold CORNER=ff` sweeps the offset to the range's edges, recorded in docs/hold.md. |
| DR13 | injection-on crossover misstated | A text correction in the plan; nothing to test. The model's equations (model/loop.py) use wn^2/K. |
| DR14 | centring at 2.4 GHz unjudged | The model bench prints spur_24_dbc and spur_32_dbc: the centring loop of model/loop.py (the sampler's early/late bit, one trim step every 4096 reference cycles) run to its limit cycle with the sampler clock's offset from the injection pulse's centre measured in the bench's injected runs at that frequency and the reference delay's step measured at the corner; project row spur_low (spur_24_dbc <= -35 dBc). |

## Review of the first cut

| item | fault | covered by |
|---|---|---|
| FC1 | the ring's bands switch capacitors, not tail current | circuits/ring.spice: band<4:0> switches bandgap-referenced tail units (22 fixed + binary, 40 uA each), each with its own load pair so that I x R holds the swing; the capacitor bank is gone. The osc bench biases the ring from the bandgap cell and prints each band's tail current and Kvco (bands.csv, tail_bXX, kvco_bXX) with rows range_low, range_high, band_overlap and inj_shift at every corner. |
| FC2 | the pulse width is open-loop CMOS delay | circuits/pulsegen.spice: the width is the delay of two replica ring stages at a quarter of the ring's current, switched by the same band bits and biased by the same vctrl; clk_s comes from the middle stage. Project row pulse_width (pulsegen bench, <= 15 % against 1/(2 f_out) at the 2.4 and 3.2 GHz operating points found by ringtune at the corner). |
| FC3 | the pump drops or stretches the detector's narrow pulses | circuits/cp.spice: the cascodes steer the current, with both edges of every steering gate driven by transistors; the PFD's reset delay is a kit delay cell (about 0.7 ns at tt). The cp bench (benches/cp.py) drives the pump from the real pfd over -60 to +60 ps in 5 ps steps into the real filter: project rows pump_slope (slope within 10 % of Icp), pump_zero (zero within 2 ps), pump_full_switch (reset delay above the pump's full-switching time) and pump_mismatch (2 %). The dumps end in diodes near the control window's middle and both pairs share one on level (vsw), which took the zero from -23 ps to -3 ps at tt (docs/failures.md, cp third pass). |
| FC4 | the ring's control current is set against vdd | The ring's V-to-I is an nmos with rppd degeneration on vss, the filter's rail; the pump's presets and vwin's window stay vss-referenced levels. Project row ring_supply from the osc bench (vdd +-10 mV at the band for 3.2 GHz, <= 1.5 %/V at every corner). |
| FC5 | vbg_ok is a supply detector | circuits/bandgap.spice: vbg_ok is the AND of start-up released, vdd_ok (vdd above 1.85 vbg, 2.18-2.19 V rising at the corners, 1 % hysteresis), vbg above 1.30 times the core's own vbe (a replica of branch a, not referred to vdd; it holds vbg_ok low in the core's low state) and a headroom detector (vbg against the current the loop commands), then 0.5 us and the level shift to vlogic. The bandgap bench runs vdd ramps of 100 us and 1 ms and a static sweep from 1.8 to 2.7 V and prints ok_early_cases and ok_late_cases; rows vbg_ok_early and vbg_ok_late at every corner (met: 0 and 0 at tt, slow and fast), vbg_ok_early_mismatch and vbg_ok_late_mismatch over five samples at each corner (unmet, pending under `kaoli:spec:vbg_ok_late_mismatch` and `kaoli:spec:vbg_ok_early_mismatch`: vdd_ok's trip follows vbg, whose own mismatch spread and 4.5 %/V line regulation leave no window; docs/failures.md). |
| FC6 | the lock bench tunes on another circuit | The lock bench aims each session by the preset read on its own whole deck (aim_sessions, next_aim) and exits non-zero when no session brings the ring's centring in lock within 250 ppm (CENTRING_TOLERANCE, tighter than the review's 1000 ppm) in 6 sessions, or as soon as the next aim repeats the last session at the control window's end (sessions_verdict); it prints ring_tune_error_ppm and preset_signed_ppm. It fails when the trim at the loop's equilibrium falls outside 0-255 (equilibrium_code). The offset-bias case: tests/test_lock_sessions.py on tests/cases/lock_sessions.toml, the sessions of the two-core CI run of 59c0417 replayed, and the slow deck's presets moved by an offset bias of +-6 % (must fail at the window's end) and +-2 % and 0 (must lock); a model of the readings, not a simulation. |
| FC7 | the loop's bandwidth comes from the plan | The model bench (benches/model.py, bench `model`) measures at its corner, on the schematic: Kvco local to the lock point at 2.4, 2.8 and 3.2 GHz, h from injected runs, Icp at the trimmed code, R, C1 and C2 of circuits/filter.spice, the detector's reset delay and the trim's step; model/loop.py gives bw_mhz and pm_deg from them (rows bandwidth and phase_margin at every corner). The pump's range is not recentred (the chosen codes are printed, icp_code_*). |
| FC8 | simulation economy and start | The lock bench starts from one stitched state at every corner (docs/failures.md); lock rows at slow and fast are pending under `kaoli:spec:lock_corners`, and the two-run form under `model-bench`. |
| FC9 | headroom at low supply and cold is in no corner | Project row soa_headroom from the soa bench at vdd 2.375 V, -40 C at every corner (least VCE of a tail or signal npn13G2 carrying current, >= 0.3 V); the soa bench now starts at all its points with benches/start.py. |

## Second review: five failing cases worked through the plan

The plan's second review worked five cases through it; each is kept with its outcome and what
covers it now (moved here from the project's former doc/ folder, so that every document lives in
docs/).

| failing case | severity | fix, or reason for none | covered by |
|---|---|---|---|
| In a good lock the tri-state detector makes up and dn pulses of at least the reset delay every cycle, so a slip flag set by "a pulse longer than T_out/4" fires every cycle and lock is never held. | serious | The slip detector times only the interval in which one of up and dn is high alone: up, delayed by about 80 ps, clocks a flop that samples "dn still low", and the mirror image. The flag is sticky until slip_clr, so the logic at f_ref/4 can't miss it. | Rows slip_quiet and slip_caught (pfd bench), lock_slip_quiet (lock bench). |
| Warming from -40 C to 125 C in lock moves vctrl past the inner window (0.7-1.5 V) when the fine range is 7 % over 0.6-1.6 V, so the logic drops lock while the interface runs. | serious | Open. The inner window must hold half a band step plus the whole temperature and supply drift each way; the ring's drift at fixed codes and its fine range set the window. Listed; the README's opening paragraph and "Logic: registers and start-up", section In lock, say that lock is lost. | Pending keys temperature-sweep and drift-model-case. |
| Centring balances the sampler's zero, not the injection's; a 10 ps offset between them gives a spur near -33 dBc, and no bench joins ring, pulse generator and sampler. | serious | Open. Listed until a bench measures the sampler's switching point against the injection's null at every corner and the model carries it. | Pending key sampler-null-bench. |
| Five trim bits at 1.5 ps reach only +-23 ps, while the pulse centre alone moves 26 ps between 3.2 and 2.4 GHz and the path mismatch over corners adds about 45 ps. | serious | The reference delay trim has 8 bits of 0.65 to 1.35 ps (monotonic by construction: code k switches k equal units), reaching 122 ps at tt and 87 ps at fast either side of code 128. | Rows trim_step, trim_monotonic, trim_reach_early, trim_reach_late (refdelay bench). |
| The reference watchdog samples ref/4 exactly twice a div/2 period, so in about half of start-ups a rising/falling skew hides every falling toggle and the watchdog clears lock with a healthy reference. | serious | The watchdog observes a ref/16 toggle through the two-flop synchroniser (rtl/watchdog.sv), so each level spans four div/2 samples. | The fix is in the RTL and is not shown by a test: the logic bench simulates without delays, so a sample never falls on a toggle's edge, and the same bench passed with the watchdog moved back to ref/4 (hand run on a copy, 2026-12-23). The bench's stopped_reference case shows that the watchdog fires on a stopped reference (row logic_bench). |

## Start-up on transistors

| failing case | severity | fix | covered by |
|---|---|---|---|
| At slow INJECT began at trim 64, 110 ps from the injection's null, and never locked. | serious | ALIGN searches the trim on the sampler. The reference delay has eight bits. | Rows inject_offset and logic_transistor_zero. |

## Review of the ring-level landing

| item | fault | covered by |
|---|---|---|
| RL1 | the sampler's load on stage 1 changes with its clock | Open: the constant-load stage between the ring and the latch and the osc bench's row on the ring's period with the latch holding are not built. The hold bench now tunes f_free with the reference running and inj_en low, as the lock bench's preset does; pending rows hold_up and hold_down (slow) name RL1. |
| RL2 | the pump's slow up drive forces a 700 ps reset | Open. Pending rows pump_zero, pump_full_switch and pump_mismatch (cp bench at every corner) name RL2. |
| RL3 | the ring's tails follow vdd through their pass switches | Open. Pending row ring_supply (slow) names RL3; the osc bench's supply pair now gives a valid figure at every corner. |
| RL4 | SOA: the row is measured right | Open. Pending row soa_vce (soa bench at 2.625 V, -40 and 125 C, every corner) names RL4. |
| RL5 | the lock bench presets one state and runs another | benches/lock.py presets and aligns with the reference running, in one ngspice session stopped and resumed between stages, with no ideal kick; it prints centring_signed_ppm beside the centring figure (tests/test_lock_bench.py: a ring run fast and one run slow give opposite signs). The sampler's balance is not yet nulled by the equilibrium search (its clock sits 20-40 ps after the ring's crossing, docs/failures.md), so spur, static error and centring are printed as preset figures and their rows stay pending. |
| RL6 | the hold bench's two-point fit assumes a centred range | benches/hold.py fits theta = theta0 + asin((x - x0)/h) at x = 0 and +-0.4 % and prints up_pct = 100 (h + x0) and down_pct = 100 (h - x0); tests/test_hold.py gives a synthetic x0 back with its sign; `make hold` sweeps each side to 0.9 and 1.1 of its own range (docs/hold.md). |
