# Kaoli: injection-locked clock multiplier, IHP SG13G2

Kaoli turns a 150-200 MHz reference into a 2.4-3.2 GHz differential CML clock (x16) for the
clock and strobe timing of a DRAM interface PHY. A three-stage npn13G2 CML ring is
injection-locked once per reference cycle: a pulse about half an output period wide steers a fixed
current into one output of the ring's first stage. A type-2 charge-pump tracking loop keeps the
ring's free-running frequency at the centre of the injection hold range, and a slow centring loop
(sampler and reference-delay trim) removes the offset between the phase detector's zero and the
injection's own zero. Analog supply 2.5 V, logic 1.2 V, each +-5 %, -40 to 125 C. One calibration
does not hold over the whole temperature range: at the typical corner a band chosen at 27 C for
3.2 GHz no longer reaches 3.2 GHz inside the vctrl window at 125 C, so lock is lost and the
start-up runs again (no run measures it yet: pending temperature-sweep and drift-model-case).

The circuits are hand-written SPICE on the kit's devices (circuits/, one block a file), the
benches plain ngspice decks and Python scripts (benches/), and the behavioural loop a set of
Verilog-A and XSPICE stand-ins (model/). The start-up, trim and lock-detection logic is
synthesisable SystemVerilog (rtl/, top module kaoli_logic; registers and start-up in
docs/registers.md), checked by a Verilator testbench closed around a loop model (tb/). In the
transistor benches the control codes are still DC levels through 1 kohm, standing in for the
logic's outputs.

## Block diagram

```
                 +-----------+ inj_p/n  +------------------------+ o1..o3 +--------+
 ref -[refbuf]-+-> pulsegen  +--------->| ring: 3 CML stages,    +------->| outbuf |--> ckout_p/n
 150-200 MHz   | | ~T_out/2  +--clk_s-+ | injector on stage 1,   |        +--------+
               | +-----------+        | | 32 bands, vctrl fine   +--+
               |                 +----v-+-------^---------^------+  |  +--------+  +--------+  +--------+  +---------+
               |                 |sampler|      |band     |vctrl    +->|cml_div2|->|cml_div2|->|cml2cmos|->|tspc_div4|-+ div
               |                 +---+---+      |         |            +--------+  +--------+  +--------+  +---------+ |
               |               early |      (logic)       |  +------+                                                   |
               |                     v                    +--+filter|<--[cp: icp<4:0>, preset, en]<--up/dn--[pfd + slip]<-+
               +--[refdelay: fixed delay + 8-bit trim]------------------------------------------ ref_d ---->|
 [bandgap] -> vbg, vbg_ok, 100 uA bias into every block          [vwin] vctrl inner window 0.7-1.5 V
```

Ports, connections and codes are in docs/blocks.md.

## Results

Every figure is from the schematic (no block is drawn yet) unless it says model. "Run" names the
bench and corner; the command is `signoff sim signoff/kaoli.toml BENCH --corner CORNER`, or the
CI run (`signoff run signoff/kaoli.toml`).

| figure | tt | slow | fast | limit | from | run |
|---|---|---|---|---|---|---|
| lowest band at vctrl 0.6 V (GHz) | 1.702 | 1.350 | 2.140 | <= 2.4 | schematic | osc (CI) |
| highest band at vctrl 1.6 V (GHz) | 4.823 | 3.657 | 6.286 | >= 3.2 | schematic | osc (CI) |
| least band overlap (%) | 62.63 | 60.60 | 66.35 | >= 10 | schematic | osc (CI) |
| least fine range (% of f) | 10.55 | 9.20 | 12.05 | >= 7 (plan) | schematic | osc (CI) |
| least ring swing a side (mV) | 296.4 | 304.0 | 285.3 | >= 250 (plan) | schematic | osc (CI) |
| ring supply sensitivity at the band for 3.2 GHz (%/V) | 0.995 | 3.414 (unmet, design review RL3) | 0.325 | <= 1.5 (project row ring_supply) | schematic | osc (CI) |
| f_free shift with injection enabled (%) | 0.00197 | 0.00031 | 0.00027 | <= 0.05 | schematic | osc (CI) |
| hold range above / below f_free at 3.2 GHz (%) | 0.4317 / 0.6318 | 0 / 0 (the +0.4 % run slips; unmet, RL1) | 0.5368 / 1.1447 | >= 0.4 each | schematic | hold (CI) |
| hold fit: h and the range's centre x0 (%) | 0.5318, -0.100 | | 0.8408, -0.304 | | schematic | hold (CI) |
| pulse width against 1/(2 f_out), worse of 2.4 and 3.2 GHz (%) | 1.33 | 0.07 | 2.31 | <= 15 (project row pulse_width) | schematic | pulsegen (CI) |
| pump charge slope against Icp, real pfd, -60..+60 ps (% off) | 2.19 | 2.18 | 2.61 | <= 10 (project row pump_slope) | schematic | cp (CI) |
| pump charge zero crossing (ps) | -3.11 (unmet, RL2) | -6.53 (unmet, RL2) | -1.74 | within +-2 (project row pump_zero) | schematic | cp (CI) |
| reset delay less the pump's full-switching time (ps) | -70 (unmet, RL2) | -112 (unmet, RL2) | -64 (unmet, RL2) | >= 0 (project row pump_full_switch) | schematic | cp (CI) |
| pump up/down mismatch (%) | 1.75 | 3.34 (unmet, RL2) | 0.83 | <= 2 (project row pump_mismatch) | schematic | cp (CI) |
| lock: ref_d to div peak to peak, last 10 of 30 cycles (ps) | 0.070 | 0.808 | 0.029 | <= 2 | schematic | lock, 2026-12-23 |
| lock: start error against the locked phase (ps) | 55.9 | 55.8 | 55.6 | >= 50 (the bench fails under it) | schematic | lock, 2026-12-23 |
| lock: power, both supplies (mW) | 45.11 | 39.83 | 50.83 | <= 70 at tt | schematic | lock, 2026-12-23 |
| lock: slip flag over the last 10 cycles | 0 | 0 | 0 | 0 | schematic | lock, 2026-12-23 |
| lock: cycles of the 30-cycle lock run in which the ring does not make 16 cycles; cycles whose detector error passes 2 ps while the pump's charge grows it | 0; 23 (unmet, RL2) | 0; 16 (unmet, RL2) | 0; 24 (unmet, RL2) | 0; 0 (project rows count_errors, wrong_corrections) | schematic | lock, 2026-12-23 |
| lock: trim at the pump's zero (trim at the injection's null), the pump's zero in the loop (ps) | 131 (108), -17.2 | 140 (110), -27.1 | 152 (123), -10.3 | 0-255 | schematic | lock, 2026-12-23 |
| lock: ring's free-running error in the lock run, signed (ppm) | -542 | -714 | -396 | centring row <= 500 counts only at the loop's equilibrium (pending) | schematic | lock, 2026-12-23 |
| lock: spur and static error from the preset (dBc, ps) | -35.2, 15.3 | -31.9, 25.3 | -35.9, 8.2 | -35, 20 at the loop's equilibrium (pending) | schematic | lock, 2026-12-23 |
| lock: sampler's clock after the ring's crossing (ps) | 19.9 | 5.7 | 23.9 | 0 at the loop's equilibrium | schematic | lock, 2026-12-23 |
| lock: deck (MOS, npn13G2), steps, ms a step; sessions (whole) | 585, 189; 43875, 20.7; 1 (1) | 585, 189; 62343, 20.0; 4 (2) | 585, 189; 59995, 23.5; 4 (2) | | | lock, 2026-12-23 |
| lock: detector's offset with the ring on the injection's null at the trim INJECT begins with (ps); that trim | 21.52; 127 | 34.61; 138 | 21.97; 157 | <= 39 (project row inject_offset) | schematic | lock, 2026-12-23 |
| lock: with the ring on the injection's null, the detector's zero after the divided clock at code 128; the sampler's clock after the ring's crossing, injection on / off (ps) | 22.50; 22.71 / 22.26 | 21.58; 12.62 / 34.61 | 1.76; 27.07 / 22.49 | | schematic | lock, 2026-12-23 |
| largest npn13G2 VCE at 2.625 V, -40 / 125 C (V) | 1.742 / 1.918 | 1.731 / 1.906 | 1.751 / 1.927 | <= 1.6 (unmet, RL4) | schematic | soa (CI) |
| least VCE of a conducting tail or signal npn13G2 at 2.375 V, -40 C (V) | 0.442 | 0.437 | 0.447 | >= 0.3 (project row soa_headroom) | schematic | soa (CI) |
| output swing a side into 100 fF at 3.2 / 2.4 GHz (mV) | 460 / 462 | 403 / 403 | 498 / 504 | >= 300 (project rows) | schematic | outbuf (CI) |
| output duty at 3.2 / 2.4 GHz (%) | 50.01 / 49.96 | 49.94 / 49.95 | 50.05 / 49.97 | 50 +- 3 (project rows) | schematic | outbuf (CI) |
| output buffer current (mA) | 2.81 | 2.32 | 3.29 | <= 4 (project row) | schematic | outbuf (CI) |
| loop crossover, farthest from 2 MHz of 2.4 / 2.8 / 3.2 GHz (MHz) | 2.087 | 1.913 | 2.298 | 1.4-2.6 (row bandwidth) | model on schematic fits | model bench |
| loop phase margin, least of the three (deg) | 65.17 | 64.7 | 64.74 | >= 55 (row phase_margin) | model on schematic fits | model bench |
| 30 ps reference step in lock: settle to 0.3 ps (us), slips | 0.025 / 0 | 0.04 / 0 | 0.01714 / 0 | <= 2, 0 (rows step_settle, step_slips) | model on schematic fits | model bench |
| settled spur of the model's centring at 2.4 / 3.2 GHz (dBc) | -36.45 / -38.33 | -40.35 / -40.65 | -38.04 / -34.86 | <= -35 at 2.4 GHz (project row spur_low) | model on schematic fits | model bench |
| model parameters against tests/cases/model_<corner>.json (%) | 0 | 0 | 0 | <= 5 (project row param_drift) | model on schematic fits | model bench |
| h = K/w0 from the per-pulse fit at 2.4 / 2.8 / 3.2 GHz (%) | 0.7497 / 0.6749 / 0.5654 | 0.5002 / 0.4235 / 0.3445 | 0.9536 / 0.8513 / 0.8323 |  | schematic | model bench |
| Kvco local to the lock point at 2.4 / 2.8 / 3.2 GHz (MHz/V) | 389.4 / 439 / 484.4 | 285.7 / 331.7 / 356.8 | 469.6 / 546.3 / 619.2 |  | schematic | model bench |
| pump trim code and Icp at 3.2 GHz (uA) | 5 / 25.34 | 11 / 30.23 | 1 / 24.22 |  | schematic | model bench |
| filter R (kohm), C1, C2 (pF) | 18 / 20.02 / 1.018 | 20.19 / 22.02 / 1.118 | 16.06 / 18.02 / 0.9175 | 18, 20, 1 (plan) | schematic | model bench |
| tracking loop wn (MHz), zeta at 3.2 GHz | 0.961 / 1.088 | 0.8591 / 1.2 | 1.12 / 1.018 |  | model on schematic fits | model bench |
| random jitter, model against transistors | not built: noise budget (the agree row is below) | | | spec | | pending |
| slip flag with 20 ps between detector inputs | 0 | 0 | 0 | 0 | schematic | pfd (CI) |
| slip flag on a 312 ps error | 1 | 1 | 1 | 1 | schematic | pfd (CI) |
| detector reset delay (pulse at zero offset, ps) | 724 | 1031 | 521 | | schematic | pfd |
| reference delay trim, largest / least step (ps) | 1.015 / 0.938 | 1.349 / 1.260 | 0.749 / 0.651 | <= 1.5 / >= 0.1 | schematic | refdelay, 2026-12-23 |
| reference delay trim reach, early / late (ps) | 125.8 / 122.0 | 168.4 / 163.8 | 90.1 / 87.2 | >= 71 (rows trim_reach_early, trim_reach_late) | schematic | refdelay, 2026-12-23 |
| reference delay at the middle code, 128 (ps) | 657.7 | 896.1 | 483.0 | | schematic | refdelay, 2026-12-23 |
| bandgap vbg (V) | 1.1994 | 1.2000 | 1.2017 | 1.2 +- 2 % (plan) | schematic | bandgap |
| bandgap vbg_ok rising, static sweep; early / late cases (V) | 2.19; 0 / 0 | 2.20; 0 / 0 | 2.19; 0 / 0 | 0 / 0 (rows vbg_ok_early, vbg_ok_late; five mismatch samples unmet) | schematic | bandgap (2026-12-22) |
| window thresholds, high / low, rising (V) | 1.510 / 0.709 | 1.500 / 0.704 | 1.522 / 0.715 | 1.5 / 0.7 (plan) | schematic | vwin |
| divider chain delay, ring crossing to div (ps) | 307 | 440 | 217 | | schematic | cml_div2 |
| sampler decisions right at +-2, 5, 20 ps | 6 of 6 | 5 of 6 | 5 of 6 | 6 of 6 (plan) | schematic | sampler |
| model against transistors after a 30 ps reference step, largest difference over 40 cycles (% of the step) | 6.83 | 3.79 | 7.98 | <= 20 (row model_agreement; not in CI, signoff/pending) | schematic against model (make model's parameters) | `make agree`, 2026-12-22 |
| behavioural loop: ref_d to div peak to peak (ps) | 0.33 | | | <= 2 | model | benches/loop_bhv.sp (tests/test_loop_bhv.py) |
| logic bench: failed checks over 22 cases (156 checks) | 0 | | | 0 (row logic_bench) | RTL around the loop model on each corner's parameter set | logic (no corners), 2026-12-23 |
| logic reset test: unknown output bits after reset | 0 | | | 0 (row logic_reset) | RTL, Icarus | logic (no corners), 2026-12-23 |
| logic: enable to LOCKED at 200 MHz (us) | 296.70 | | | | RTL around the loop model (tt set) | logic, 2026-12-23 |
| logic: cold starts at 200 MHz with the transistors' detector zero and sampler clock: failed checks; the detector's offset at INJECT's first trim (ps) | 0; -20.55 | 0; -30.70 | 0; -21.97 | 0 (project row logic_transistor_zero) | RTL around the loop model, placements from tests/cases/lock_<corner>.json | logic, 2026-12-23 |

A clean-clone CI run of commit aacefa9 on eight cores (`bash .ci/run`, empty HOME, ../shared beside
it, CI=true, 2026-12-24, nothing else running) ended SIGNOFF OPEN, exit 0, in 34 minutes and 206
CPU-minutes on all cores by /proc/stat, against a budget of 60 minutes and 300 CPU-minutes. Every
failed item is on the pending list, and the faults check caught both planted faults. Bench
run_minutes at tt / slow / fast: lock 15.0 / 20.1 / 24.2 (over the 20 of a whole-loop bench at slow
and fast), model 6.7 / 7.1 / 13.0, osc 8.1 / 8.2 / 10.1, hold 11.6 / 12.2 (fast stopped, pending),
pulsegen 4.6 / 3.5 / 4.9, cp 1.4 / 1.6 / 1.5, logic 0.3. Its lock and model figures equal the runs
in the table, and the lock bench's cases_drift_ps read 0.00 at every corner. The runs of 34cac3d
and f1f861e the day before gave the same verdict in 34 minutes and 207 and 214 CPU-minutes.

A clean-clone CI run of commit f58249a on eight cores (`bash .ci/run`, empty HOME, ../shared beside
it, CI=true, 2026-12-23, with another lock run beside it for its first half) was stopped by its own
time-outs: on this machine a step costs about twice what it cost in the run below, and model at fast
(30 minutes), hold at fast (40) and lock at slow and fast (40) ran out. It gave model 18.3 / 19.3,
osc 20.8 / 23.1 / 29.8, hold 30.2 / 33.3 and lock 33.8 CPU-minutes at tt / slow (/ fast), with the
same lock at tt as before (settled 0.074 ps, 45.02 mW). The time-outs are now 60 minutes for osc,
hold and model and 80 for lock, and signoff/pending (bench-economy) keeps the cost as unmet.

CI run of commit 24f073c on eight cores (`bash .ci/run` on a fresh clone with an empty HOME and
../shared beside it, CI=true, 2026-12-22, with the agree bench's fast run beside it): SIGNOFF OPEN,
exit 0, 40 minutes, about 220 CPU-minutes. That is 250 on all cores by /proc/stat, less the agree run.
It is over the budget of 200, and no two-core run was made of it.
- The model bench's rows are met at every corner, and its figures equal the hand runs in the table.
- Lock gave settled 0.074 ps at tt and 0.742 ps at slow, and 45.02 mW at tt.
- hold gave no value at fast, because a run stopped in the bench's own stand-in diode
  (docs/failures.md).
- Bench CPU-minutes at tt / slow / fast (run_minutes):

| bench | tt | slow | fast |
|---|---|---|---|
| lock | 16.2 | 17.7 | 25.6 |
| hold | 11.9 | 12.6 | stopped after 13.4 |
| model | 7.5 | 7.9 | 15.0 |
| osc | 8.7 | 8.9 | 10.7 |
| soa (three points) | 6.0 | 9.5 | 8.8 |
| pulsegen | 6.0 | 4.4 | 6.1 |
| cp | 1.5 | 1.6 | 1.5 |

The faults check applied the planted fault and caught it in 52 s.

CI run of commit 59c0417 on two cores (`taskset -c 0,1 bash .ci/run` on a fresh clone with an empty
HOME and ../shared beside it, CI=true; 2026-12-22 on a machine faster than the one below, with a
second clone's run on the other six cores beside it): SIGNOFF OPEN, exit 0, 80 minutes of wall time
and 158 CPU-minutes (user and system time of cores 0 and 1 from /proc/stat over the run). Bench
CPU-minutes a corner (tt / slow / fast; run_minutes, CPU of the bench and its ngspice runs): lock
14.8 / 15.1 / 21.8; hold 10.4 / 12.2 / 14.7; osc 7.0 / 7.8 / 9.6; soa 4.9 / 6.7 / 5.9 for its three
points; pulsegen 4.9 / 3.9 / 6.9; cp 1.5 / 1.6 / 1.5. The six-core run beside it gave the same
figures and verdict in 31 minutes. hold at every corner and lock are over the 10 CPU-minutes a
corner aimed at for ring-level benches, and on the slower machine below a step costs about 2.8
times as much, so the budget is not yet shown there (signoff/pending, bench-economy).

The previous complete two-core run, of commit 24fd992 (2026-12-21): SIGNOFF OPEN, 100 minutes and
about 200 CPU-minutes; lock 19.9 / 27.2 / 27.7, hold 13.3 / 15.2 / 15.2, osc 8.4 / 8.9 / 12.3, soa
9.3 / 8.8 / 9.6, pulsegen 4.4 / 3.4 / 5.7. The CI run of f29c01f failed after 56 minutes, most likely
on the lock bench's and osc's time-outs on a slower machine (docs/failures.md).

A second two-core run, of commit 414ccc5 (KLU for the runs held by .ic) on the machine of
2026-12-22, was stopped after 68 minutes and 132 CPU-minutes: there a step costs about 2.8 times
what it cost in the run of 24fd992 (docs/failures.md), osc took 23.5 / 23.0 / 24.7 CPU-minutes, near
its 25-minute time-out, and hold ran into its time-out at tt, so the run could not end within 120
minutes. On the same machine the lock
bench with KLU, run by hand with signoff's environment at each corner (three at once on six cores),
gave the same lock as before: settled 0.073 / 0.854 / 0.021 ps, power 44.90 / 39.63 / 50.60 mW, trim
58 / 14 / 93 at tt / slow / fast, in 1 / 3 / 2 sessions, 33.4 / 48.9 / 51.4 CPU-minutes at 38.1 /
38.8 / 44.8 ms a step.

On a faster machine (2026-12-22, afternoon; `signoff sim signoff/kaoli.toml lock --corner C` with
other runs beside it, schematic), the lock bench whose sessions end after their preset where it
predicts the centring out of reach gave settled 0.073 / 0.794 / 0.023 ps, power 44.90 / 39.63 /
50.61 mW, trim 58 / 12 / 95 at tt / slow / fast, in 1 / 3 / 3 sessions of which one whole at each
corner, 43875 / 46625 / 46983 steps (f29c01f on the same machine: 43875 at tt and 68161 at slow
in three whole sessions), 13.4 / 15.5 / 20.5 CPU-minutes at 16.0 / 18.0 / 21.2 ms a step. The osc and hold
benches' limits are now 40 minutes (issue 13's most), since the slower machine took osc to 23.5-24.7
CPU-minutes against its 25; the soa bench starts each point from the deck's own operating point
with self-heating off (4.48 / 6.33 / 4.40 CPU-minutes for its three points at tt / slow / fast,
against 9.64 / 10.44 / 11.40 before, same machine; docs/failures.md).

Where a whole-loop step goes (the lock deck's first session at tt from the CI run of 59c0417, run
by hand for 4 and 12 ns with one ngspice thread and sampled by `perf record -e cpu-clock`, the 8 ns
between them taken; 2026-12-22): 1304 steps at 3.9 Newton iterations a step, of which the PSP
MOS model took 54 % of the samples, the math library 18 % (both models' exponentials and powers),
ngspice itself 22 % (the npn13G2's VBIC model, KLU's factor and solve, about 12 % of the time by
ngspice's own counters, and the rest of the load) and the r3_cmc resistors 5 %. So the 560 MOS
instances set the cost of a step, each about alike (an m=64 or ng=8 device costs one evaluation);
about 250 of them sit at static codes in lock (band shifters and switches of the ring and pulse
generator, the pump's trim, the reference delay's trim, the bandgap and window comparators) and
are still evaluated at every iteration. The session's operating point with 1215 nodes held by .ic
took 19.6 s of the 31.3 (153 iterations at 127 ms against 4.5 ms a transient iteration), paid once
a session.

The rows marked "model bench" are from `signoff sim signoff/kaoli.toml model --corner CORNER` on
2026-12-23 with MODEL_WRITE=1, the runs that wrote the parameter sets of `make model` (block figures
from the schematic, loop figures from model/loop.py on them); model/README.md gives every figure.

The rows marked "lock, 2026-12-23" are from `LOCK_WRITE=1 signoff sim signoff/kaoli.toml lock --corner
CORNER`, the runs that wrote tests/cases/lock_<corner>.json (three at once on an eight-core machine,
schematic); the refdelay rows of that date are from `signoff sim signoff/kaoli.toml refdelay`.

Block figures are from `signoff sim signoff/kaoli.toml BENCH --corner CORNER` runs made while
designing each block; the rows marked CI are from the two-core CI run of commit 59c0417 described
above (`signoff run signoff/kaoli.toml`).
"(plan)" marks a target of the architecture's block table rather than a row of the specification.

The lock bench powers the whole deck up from zero supplies (self-heating off; one reference pulse
with injection on starts the ring), takes the bandgap's and the pump's nodes from their own
operating points, and then runs ngspice sessions from that state, each node held for its
operating point once a session. A session is stopped and resumed between its stages, with the
reference running throughout: the preset (injection and pump off; its free-running error plus the
shift that lock adds, guessed at first and then read from each whole session, predicts the centring
in lock, and where that is over 250 ppm off the session ends there and the next is aimed by the
presets' secant), the alignment (injection on;
the reference then moves by whole output periods to meet the divided clock; the detector's offset
there, at the trim where the logic's ALIGN search ends on the preset's sampler balance and detector
offset, is the offset that INJECT begins with), the balance (pump on;
the ring's period between pulses read in lock; when it is over 250 ppm off, the shift is read
from it and a new session starts), two trims with the pump's output metered into the filter (its
net charge per cycle against the detector's offset gives the trim at the pump's zero), and the lock
run at that trim, started 55 ps or more off the locked phase, 30 reference cycles with the last 10
read. The search does not null the sampler's balance (its clock sits 20-40 ps after the ring's
crossing), so the lock run does not start at the loop's own equilibrium, and the spur, static
error and centring are printed as preset figures (signoff/pending). Static codes are DC levels
through 1 kohm, and the logic's inputs are their estimated load. The plots docs/plots/lock.png and
docs/plots/tuning.png come from the lock and osc benches at tt in the CI run named above (made by
their benches; `make plots` redraws them). docs/plots/agree.png is the agree bench's own plot from its tt run named in the table.

Rows still unmet, and parts not built yet, are listed in signoff/pending with their reasons; CI
prints that list.

Planted faults (tests/faults/, each a patch that signoff applies to a copy of the project) check
that the benches catch a designer's slip. pfd_slip_timer_polarity puts dn's complement on the up
slip timer's second switch, so a real slip never sets the flag; the pfd bench's row slip_caught
reads 0 at tt, slow and fast with it (hand runs of `signoff sim signoff/kaoli.toml pfd` on the
patched schematic, 2026-12-22) and 1 without it. logic_watchdog_on_logic_clock leaves inj_en and
lock to the sequencer on clk_logic instead of gating them with the watchdog's flag at the outputs;
with the reference stopped clk_logic stops too, and the logic bench's stopped_reference case fails
three checks (hand run of benches/logic.py on the patched copy, 2026-12-23).

## Use

Two commands do all the set-up and checking:

| command | what it does |
|---|---|
| `make lock` | the whole loop on transistors at 3.2 GHz (typical corner; `CORNER=slow` or `fast` to change) |
| `make test` | CI: the measurement tests, then `signoff run` on every configuration in signoff/, then signoff/pending |

`make osc`, `make soa` and `make bench-NAME` run one bench at `CORNER`; `make logic` runs the
logic's Verilator testbench and its Icarus reset test in build/logic (about half a CPU-minute); `make agree` runs the agree bench
(the loop model against the whole loop on transistors after a 30 ps reference step, about 20 CPU-minutes a corner,
outside CI) on the parameter set that `make model` committed for `CORNER`; `make hold CORNER=ff`
runs the hold bench and sweeps the reference offset to the edges of the hold range (results in
docs/hold.md). `make model` runs the model bench's block fits at tt, slow and fast and writes the
loop model's parameter set of each corner to tests/cases/model_<corner>.json (the model bench in CI
re-derives it and prints param_drift_pct against it; figures in model/README.md). `make swaps` runs the
behavioural loop at tt with its blocks swapped for their transistor cells one at a time (about an
hour; results in model/README.md). `make plots` redraws the
committed plots from the typical corner's runs.

The project needs ngspice 45, OpenVAF, Verilator 5, Icarus Verilog 13, a C++ compiler, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with its
venv module, and `signoff`, the sign-off command installed on the design machines. Each make
target builds what it needs on a fresh clone: a Python environment in build/venv from
requirements.txt (pinned numpy, scipy, matplotlib and pytest; the Python Control Systems Library
is not needed) and the behavioural models compiled by OpenVAF into build/model. `.ci/run`
installs the system packages (make, rsync, g++, python3-venv) and calls `make test`. The lock bench
prints its stage as it goes (which run, how many of how many, its step count) on stderr. `signoff run` judges every row of the specification; the last line of its output is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Documents

| file | contents |
|---|---|
| docs/blocks.md | ports, connections and control codes |
| docs/registers.md | the logic's ports, register map and start-up sequence |
| docs/review.md | coverage of the design reviews: DR1-DR14, the first-cut review FC1-FC9 and the second review's five cases |
| docs/failures.md | each design failure met: what failed, cause, fix, run |
| signoff/pending | what is not met or not built, with reasons |
