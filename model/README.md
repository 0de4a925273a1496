# Behavioural loop

The behavioural blocks close the Kaoli loop in ngspice with the ports of the transistor blocks
(docs/blocks.md), so each can be swapped for its transistor version one at a time. Each is one
subcircuit named after its block with `_bhv` appended. The oscillator and the pump are Verilog-A,
compiled with OpenVAF (`make -C model osdi`) and loaded with `osdi` lines in `.spiceinit`; the
digital blocks are XSPICE.

| block | file | model |
|---|---|---|
| ring | ring_bhv.spice, ring_bhv.va | phase integrated on an internal node; f = f0(band) (1 + kv (vctrl - 1.1)), f0 geometric 1.8-4.3 GHz over 32 bands; injection d(theta)/dt = w - pi N h w p(t) sin(theta) |
| pulsegen | pulsegen_bhv.spice | delayed ref_buf edge gated into a cml pulse of fixed width (T_out/2 at 3.2 GHz); clk_s at the pulse centre |
| refbuf | refbuf_bhv.spice, edge_watch.va | threshold, delay, 1.2 V output; fine time steps through the input threshold |
| refdelay | refdelay_bhv.spice | fixed delay plus eight binary-weighted steps, code 128 nominal |
| cml_div2 | cml_div2_bhv.spice | toggle flop between cml bridges; initial state a parameter |
| cml2cmos | cml2cmos_bhv.spice | cml threshold, delay, 1.2 V output |
| tspc_div4 | tspc_div4_bhv.spice | two-flop Johnson counter with reset; initial state a parameter |
| pfd | pfd_bhv.spice | tri-state flops with delayed reset; sticky slip flag when up or dn alone lasts over T_out/4 |
| cp | cp_bhv.spice, cp_bhv.va | Icp = 20 uA (110/20)^(code/31) switched by up and dn, soft compliance, preset ladder 0.85/1.1/1.35 V |
| sampler | sampler_bhv.spice | ip sampled at the rising clk_s |

Every XSPICE delay is set explicitly. The dac bridges have 2 ps edges, so the next block's
adc bridge fires at the ramp's breakpoint rather than at whichever time step follows the
threshold; the delays of the blocks are estimates until they are fitted to the block benches.

benches/loop_bhv.sp runs the loop at 3.2 GHz from a 200 MHz reference and writes loop_bhv.dat;
`python3 model/lockfig.py loop_bhv.dat` prints the lock figures (measured by benches/measure.py), and `python3 model/loop.py`
prints the loop's first-cut numbers.

## Results

Model figures from hand runs of benches/loop_bhv.sp at tt (3.2 GHz, band 20, Icp 46 uA,
f_free started 0.044 % high, reference leading by 50 ps). The 40-cycle run uses
circuits/filter.spice; the 1000-cycle run had the same R, C1 and C2 written from kit cells in the
bench, before that cell existed.

| figure | 40 cycles | 1000 cycles |
|---|---|---|
| first pfd offset after the first pulse (ps) | 34.5 | 34.5 |
| settled_ps, last 10 cycles | 0.33 | 0.73 |
| static_error_ps, last 10 cycles | -2.64 | -0.50 |
| f_free error at the end (ppm) | 414 | 95 |
| slip flag | 0 | not read |

The free-running error decays with a time constant of 3.56 us over the 1000-cycle run
(exponential fit, 10 ppm rms residual), against 3.41 us for the slow pole of loop.py's locked
transfer. plots/loop_bhv_lock.png shows that run. Its slip flag was not read, but no offset in
it exceeded 34.5 ps, under the 78 ps (T_out/4) that marks a slip.

## Swaps

`make swaps` (benches/swap.py) runs the behavioural loop at tt with its blocks replaced by their
transistor cells one at a time, each swap keeping the earlier ones unless they broke lock. Each
run finds the preset, the locked phase and the reference delay that centres the detector on its
own deck, then starts 50 ps or more off lock for 40 reference cycles. Figures come from the
schematic for the swapped blocks and from the model for the rest; the run is `make swaps` at tt
on 2026-12-20/21, three swaps at a time on a shared machine; the last two rows are reruns
with `--only` after runs were made to end 0.4 of a reference period after their last edge.

| swap | settled_ps | slip flag | minutes | locked |
|---|---|---|---|---|
| none (all behavioural) | 0.396 | 0 | 0.7 | yes |
| refbuf | 0.489 | 0 | 0.9 | yes |
| refdelay | 1.187 | 1 | 3.4 | no: the trim needed code 196, 71 ps past its reach |
| pfd | 0.625 | 0 | 6.9 | yes |
| cp | 0.584 | 0 | 14.0 | yes |
| cml2cmos and tspc_div4 | 0.912 | 0 | 18.9 | yes |
| cml_div2 | 0.801 | 0 | 21.6 | yes |
| sampler | 0.674 | 0 | 26.7 | yes |
| pulsegen | 1.134 | 0 | 32.0 | yes |
| ring (refdelay on its stand-in) | 0.896 | 0 | 40.8 | yes (band 22, vctrl 1.1023 V) |
| refdelay again (every block on transistors) | 0.768 | 0 | 42.3 | yes (trim 89) |

The refdelay swap stays on its stand-in in the later swaps. With every block on transistors the
lock bench (benches/lock.py) locks at tt and slow (README).

## The loop model on measured parameters (model bench)

model/loop.py holds the loop's equations in two forms: the continuous-time ones of the plan
(Gardner ch. 5: the tracking loop's open-loop gain, its crossover and phase margin) and the loop one
reference cycle at a time, which gives the step response and the centring loop's settled spur:

- at each pulse the ring's phase error theta (output radians, read just before the pulse as the hold
  bench reads it) loses 2 pi N h sin(theta);
- the detector compares the divided clock with ref_d, and the pump moves -Icp (theta/w0 - d) into
  vctrl, d being the detector's zero against the injection's (the trim, and the pump's up/down
  mismatch times the detector's reset delay);
- over the cycle C2 shares its charge with C1 through R, and the ring runs at w0 + Kvco v2(t);
- the centring: the sampler, clocked clks_offset after the pulse's centre, reads the sign of
  theta + w0 clks_offset; the logic steps the reference delay's trim one code every 4096 cycles
  towards balance, and the settled spur is 20 log10(N |df|/f_out) over its limit cycle.

The pump trim that the logic copies is `trim_code`: from the count difference dN over Vmid -/+ 0.25 V
and the f_ref register, the code whose nominal current (the pump's design law) is nearest
2 pi N w/(Kvco |Z(jw)|) at 2 MHz with the nominal filter, so Icp ~ 1/(dN f_ref) (design review DR4).

`python3 model/loop.py tests/cases/model_tt.json` prints the figures of one corner's parameter set;
without a file it prints the plan's first-cut numbers (the constants at the top of loop.py, kept only
as documented defaults). `make model` writes the three sets (tests/cases/model_<corner>.json, each
naming its generator) from the model bench (benches/model.py), which CI runs at every corner; the
bench prints param_drift_pct, the largest relative difference of the parameters it re-derives
against the committed set (design review DR11).

### Figures at each corner

Block figures come from the schematic (the model bench's runs), loop figures from the model on
them. Runs: `signoff sim signoff/kaoli.toml model --corner CORNER --out build/signoff/M_model_CORNER`
on 2026-12-22, and the rows marked 2026-12-23 from the runs of `make model` (MODEL_WRITE=1) of that
day, after the reference delay's eighth bit; the figures that the eighth bit does not touch were
the same in both.

| figure | tt | slow | fast | from |
|---|---|---|---|---|
| band at 2.4 / 2.8 / 3.2 GHz | 6 / 10 / 14 | 14 / 19 / 25 | 1 / 4 / 7 | schematic |
| lock point vctrl at 2.4 / 2.8 / 3.2 GHz (V) | 1.165 / 1.184 / 1.248 | 1.129 / 1.342 / 1.304 | 1.038 / 1.04 / 1.143 | schematic |
| Kvco local to the lock point (MHz/V) | 389.4 / 439 / 484.4 | 285.7 / 331.7 / 356.8 | 469.6 / 546.3 / 619.2 | schematic |
| Kvco over Vmid -/+ 0.25 V (MHz/V) | 373.1 / 417.3 / 449.9 | 280.4 / 300.7 / 326.7 | 487.7 / 565.3 / 598.4 | schematic |
| count difference dN | 159 / 152 / 144 | 119 / 110 / 104 | 208 / 207 / 191 | schematic |
| icp code chosen (trim rule) | 9 / 7 / 5 | 14 / 12 / 11 | 4 / 1 / 1 | model rule |
| Icp at the code, lock point (uA) | 31.3 / 28 / 25.34 | 35.55 / 32.02 / 30.23 | 29.06 / 24.22 / 24.22 | schematic |
| h = K/w0, per-pulse fit (%) | 0.7497 / 0.6749 / 0.5654 | 0.5002 / 0.4235 / 0.3445 | 0.9536 / 0.8513 / 0.8323 | schematic |
| h fit residual (ps rms) | 2.842 / 2.257 / 1.461 | 0.866 / 0.592 / 0.498 | 1.974 / 2.37 / 2.741 | schematic |
| sampler clock against the pulse centre (ps) | -5.55 / -4.86 / -5.08 | -7.17 / -7.21 / -7 | -4.06 / -3.77 / -3.77 | schematic |
| pulse width, drive above zero (ps) | 213.6 / 186.6 / 162.6 | 213.2 / 185 / 161.1 | 215.5 / 189.4 / 160.7 | schematic |
| pump offset from mismatch x reset delay (ps) | -0.83 / -0.89 / -1.08 | -2.65 / -4.37 / -3.78 | -0.22 / -0.27 / -0.47 | schematic |
| R (kohm), C1 (pF), C2 (pF) | 18 / 20.02 / 1.018 | 20.19 / 22.02 / 1.118 | 16.06 / 18.02 / 0.9175 | schematic |
| detector reset delay (ps); trim step (ps); trim reach early / late (ps), 2026-12-23 | 724.1 / 1.008 / 125.78 / 122.04 | 1030 / 1.329 / 168.41 / 163.77 | 521.2 / 0.736 / 90.14 / 87.17 | schematic |
| crossover at 2.4 / 2.8 / 3.2 GHz (MHz) | 2.071 / 2.087 / 2.084 | 1.913 / 1.992 / 2.021 | 2.108 / 2.049 / 2.298 | model |
| phase margin at 2.4 / 2.8 / 3.2 GHz (deg) | 65.18 / 65.17 / 65.18 | 64.93 / 64.77 / 64.7 | 64.85 / 64.74 / 65.09 | model |
| bw_mhz (farthest from 2 MHz), pm_deg (least) | 2.087 / 65.17 | 1.913 / 64.7 | 2.298 / 64.74 | model |
| 30 ps step: settle to 0.3 ps (us), slips | 0.025 / 0 | 0.04 / 0 | 0.01714 / 0 | model |
| settled spur at 2.4 / 2.8 / 3.2 GHz (dBc), 2026-12-23 | -36.45 / -38.41 / -38.33 | -40.35 / -39.88 / -40.65 | -38.04 / -36.85 / -34.86 | model |
| centring code at 2.4 / 2.8 / 3.2 GHz (middle 128), 2026-12-23 | 127 / 126 / 125 | 123 / 121 / 121 | 127 / 127 / 127 | model |
| param_drift_pct against tests/cases/model_<corner>.json | 0 | 0 | 0 | schematic fits |
| run_minutes (CPU of the bench and its ngspice runs), 2026-12-23 | 7.58 | 7.72 | 16.34 |  |

All seven of the model bench's rows are met at each corner (bandwidth 1.4-2.6 MHz, phase margin
>= 55 deg, step settling <= 2 us with no slip, param_drift <= 5 %, spur_low <= -35 dBc at 2.4 GHz);
rj_ps is not printed (the noise budget is not built). The settled spur at 2.4 GHz is closest at tt
(-36.5 dBc), and at 3.2 GHz the model gives -34.9 dBc at fast (spur_32_dbc, no row on it; the
specification's spur row is the lock bench's transistor figure): the sampler's clock sits 5 to 7 ps
before the pulse's centre at every corner, which the centring turns into theta = -w0 clks_offset,
with one trim step more in its limit cycle, and h is largest at fast.
h comes from the per-pulse fit over +-0.3 cycle of the lock point; the ring's phase response is not a
sine, and the fit leaves 0.5 to 2.8 ps rms (k_fit_rms); at 3.2 GHz it reads 0.5654 % at tt against
the hold bench's 0.5318 % (three settled offsets, CI run of 59c0417). The pump codes chosen by the
trim rule (1 to 14) sit in the lower half of the range (code 1 at fast, 3.2 GHz), and the crossover lands within
1.913-2.298 MHz. Cost (run_minutes): 6.2 at tt and 6.8 at slow; 14.5 at fast, where the injected runs
needed retries (the first two tries of each point failed: docs/failures.md), over the 12 aimed at.
