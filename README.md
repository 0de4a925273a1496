# Kaoli: injection-locked clock multiplier, IHP SG13G2

Kaoli turns a 150-200 MHz reference into a 2.4-3.2 GHz differential CML clock (x16) for the
clock and strobe timing of a DRAM interface PHY. A three-stage npn13G2 CML ring is
injection-locked once per reference cycle: a pulse about half an output period wide steers a fixed
current into one output of the ring's first stage. A type-2 charge-pump tracking loop keeps the
ring's free-running frequency at the centre of the injection hold range, and a slow centring loop
(sampler and reference-delay trim) removes the offset between the phase detector's zero and the
injection's own zero. Analog supply 2.5 V, logic 1.2 V, each +-5 %, -40 to 125 C.

The circuits are hand-written SPICE on the kit's devices (circuits/, one block a file), the
benches plain ngspice decks and Python scripts (benches/), and the behavioural loop a set of
Verilog-A and XSPICE stand-ins (model/). The start-up and trim logic (SystemVerilog) is not
built yet; control codes come from the benches through kit buffers.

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
               +--[refdelay: fixed delay + 7-bit trim]------------------------------------------ ref_d ---->|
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
| least band overlap (%) | 62.73 | 60.61 | 66.45 | >= 10 | schematic | osc (CI) |
| least fine range (% of f) | 10.54 | 9.20 | 12.05 | >= 7 (plan) | schematic | osc (CI) |
| least ring swing a side (mV) | 296.4 | 304.0 | 285.1 | >= 250 (plan) | schematic | osc (CI) |
| ring supply sensitivity at the band for 3.2 GHz (%/V) | 1.041 | 3.363 (unmet) | 9.143 (unmet, not valid: the supply pair's operating points failed and its start left the bandgap unsettled) | <= 1.5 (project row ring_supply) | schematic | osc (CI) |
| f_free shift with injection enabled (%) | 0.00029 | 0.00029 | 0.00027 | <= 0.05 | schematic | osc (CI) |
| hold range either way at 3.2 GHz (%) | 0.5563 | 0 (the -0.4 % run slips; unmet) | 0.8270 | >= 0.4 | schematic | hold (CI) |
| pulse width against 1/(2 f_out), worse of 2.4 and 3.2 GHz (%) | 1.32 | 12.59 | 2.33 | <= 15 (project row pulse_width) | schematic | pulsegen (CI) |
| pump charge slope against Icp, real pfd, -60..+60 ps (% off) | 8.03 | 7.95 | 7.28 | <= 10 (project row pump_slope) | schematic | cp (CI) |
| pump charge zero crossing (ps) | -3.07 (unmet) | -6.39 (unmet) | -1.80 | within +-2 (project row pump_zero) | schematic | cp (CI) |
| reset delay less the pump's full-switching time (ps) | -96 (unmet) | -144 (unmet) | -82 (unmet) | >= 0 (project row pump_full_switch) | schematic | cp (CI) |
| pump up/down mismatch (%) | 1.75 | 3.34 (unmet) | 0.83 | <= 2 (project row pump_mismatch) | schematic | cp (CI) |
| lock: ref_d to div peak to peak, last 10 of 42 cycles (ps) | 0.153 | no figure (the equilibrium search found a trim outside the trim: the injection lock still pulls in) | no figure (the bench's start was 49.9 ps off lock, under its 50; the run's own data give 0.095) | <= 2 | schematic | lock (CI) |
| lock: start error against the locked phase (ps) | 50.1 | | 49.9 | >= 50 (the bench fails under it) | schematic | lock (CI) |
| lock: trim at the loop's equilibrium (centred trim) and the pump's zero there (ps) | 67 (53), -24.8 | (13) | 94 start, -14.8 | | schematic | lock (CI) |
| lock: power, both supplies (mW) | 44.93 | | | <= 70 at tt | schematic | lock (CI) |
| lock: slip flag over the last 10 cycles | 0 | | | 0 | schematic | lock (CI) |
| lock: CPU-minutes a corner | 57.1 | 32 (stopped in stage 5) | 61 (wall) | | | CI run on 8 cores |
| reference spur at 3.2 GHz (dBc) | unmet: needs the settling run | | | <= -35 | | pending |
| largest npn13G2 VCE at 2.625 V, -40 / 125 C (V) | 1.742 / 1.918 | 1.732 / 1.906 | 1.751 / 1.927 | <= 1.6 (unmet) | schematic | soa (CI) |
| least VCE of a conducting tail or signal npn13G2 at 2.375 V, -40 C (V) | 0.439 | 0.429 | 0.447 | >= 0.3 (project row soa_headroom) | schematic | soa (CI) |
| output swing a side into 100 fF at 3.2 / 2.4 GHz (mV) | 460 / 462 | 403 / 403 | 498 / 504 | >= 300 (project rows) | schematic | outbuf (CI) |
| output duty at 3.2 / 2.4 GHz (%) | 50.01 / 49.96 | 49.94 / 49.95 | 50.05 / 49.97 | 50 +- 3 (project rows) | schematic | outbuf (CI) |
| output buffer current (mA) | 2.81 | 2.32 | 3.29 | <= 4 (project row) | schematic | outbuf (CI) |
| bandwidth, phase margin, step, jitter, agreement | unmet: no model bench | | | spec | | pending |
| slip flag with 20 ps between detector inputs | 0 | 0 | 0 | 0 | schematic | pfd (CI) |
| slip flag on a 312 ps error | 1 | 1 | 1 | 1 | schematic | pfd (CI) |
| reference delay trim, largest step (ps) | 1.056 | 1.401 | 0.809 | <= 1.5 | schematic | refdelay (CI) |
| reference delay trim reach, early / late (ps) | 65.6 / 64.3 | 87.7 / 86.1 | 47.6 / 46.6 | >= 71 (unmet) | schematic | refdelay (CI) |
| bandgap vbg (V) | 1.1994 | 1.2000 | 1.2017 | 1.2 +- 2 % (plan) | schematic | bandgap |
| window thresholds, high / low, rising (V) | 1.510 / 0.709 | 1.500 / 0.704 | 1.522 / 0.715 | 1.5 / 0.7 (plan) | schematic | vwin |
| divider chain delay, ring crossing to div (ps) | 307 | 440 | 217 | | schematic | cml_div2 |
| sampler decisions right at +-2, 5, 20 ps | 6 of 6 | 5 of 6 | 5 of 6 | 6 of 6 (plan) | schematic | sampler |
| behavioural loop: ref_d to div peak to peak (ps) | 0.33 | | | <= 2 | model | benches/loop_bhv.sp (tests/test_loop_bhv.py) |
| tracking loop wn, zeta, bandwidth, phase margin | 0.999 MHz, 1.13, 2.24 MHz, 65.3 deg | | | | model equations (plan's Kvco and Icp, not refitted to the new ring) | `python3 model/loop.py` |

Bench CPU-minutes a corner (tt / slow / fast) in the CI run of commit 193e425 (8 cores, shared
with the other benches; run_minutes, CPU of the bench and its ngspice runs): osc 15.4 / 13.7 / 29.4;
hold 25.0 / 23.7 / 27.3; soa 19.0 / 17.3 / 17.9 for its three points; pulsegen 6.8 / 5.8 / 8.5; cp
4.1 / 4.8 / 3.9; lock 57.1 / 32 (stopped in its fifth stage) / 61 (wall). The whole CI run took 76
minutes of wall time and about 389 CPU-minutes (from /proc/stat over the run, nothing else
running), over the 200 aimed at: on two cores it would take over three hours. osc, hold and soa are
each over their 10 CPU-minutes a corner, and the lock bench alone takes about 57 a corner
(signoff/pending, bench-economy and ci-budget).

Block figures are from `signoff sim signoff/kaoli.toml BENCH --corner CORNER` runs made while
designing each block; the rows marked CI are from the CI run of `signoff run signoff/kaoli.toml`.
"(plan)" marks a target of the architecture's block table rather than a row of the specification.

The lock bench powers the whole deck up from zero supplies for 30 ns, takes the bandgap's, the
ring's bias, the pulse generator's and the pump's nodes from their own operating points (they
would take tens to hundreds of nanoseconds more to settle), and starts every later run from that
state with each node held for its operating point;
the whole deck has no operating point of its own in ngspice (docs/failures.md). Short runs of the
whole deck then finish the control voltage that the ring runs found, an alignment run finds the
injection-locked phase, and one short run with the pump on at two trims (the pump's output current
metered into the filter) finds the trim at which the pump's net charge per cycle is zero with the
ring centred: the loop's equilibrium (design review DR2). The lock run starts there, 50 ps or more
off the locked phase, with the pump on. Its runs add up to about 66 k time steps at 50 steps an
output period. The plots docs/plots/lock.png and docs/plots/tuning.png come from the lock and osc
benches at tt in the CI run of commit 193e425 (made by their benches; `make plots` redraws them).

Rows still unmet, and parts not built yet, are listed in signoff/pending with their reasons; CI
prints that list.

## Use

Two commands do all the set-up and checking:

| command | what it does |
|---|---|
| `make lock` | the whole loop on transistors at 3.2 GHz (typical corner; `CORNER=slow` or `fast` to change) |
| `make test` | CI: the measurement tests, then `signoff run` on every configuration in signoff/, then signoff/pending |

`make osc`, `make soa` and `make bench-NAME` run one bench at `CORNER`; `make hold CORNER=ff`
runs the hold bench and sweeps the reference offset to the edges of the hold range (results in
docs/hold.md). `make swaps` runs the
behavioural loop at tt with its blocks swapped for their transistor cells one at a time (about an
hour; results in model/README.md). `make plots` redraws the
committed plots from the typical corner's runs.

The project needs ngspice 45, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with its
venv module, and `signoff`, the sign-off command installed on the design machines. Each make
target builds what it needs on a fresh clone: a Python environment in build/venv from
requirements.txt (pinned numpy, scipy, matplotlib and pytest; the Python Control Systems Library
is not needed) and the behavioural models compiled by OpenVAF into build/model. `.ci/run`
installs the system packages (make, rsync, python3-venv) and calls `make test`. The lock bench
prints its stage as it goes (which run, how many of how many, its step count) on stderr. `signoff run` judges every row of the specification; the last line of its output is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Documents

| file | contents |
|---|---|
| docs/blocks.md | ports, connections and control codes |
| docs/review.md | coverage of the design reviews: DR1-DR14, the first-cut review FC1-FC9 and the second review's five cases |
| docs/failures.md | each design failure met: what failed, cause, fix, run |
| signoff/pending | what is not met or not built, with reasons |
