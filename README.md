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
| lowest band at vctrl 0.6 V (GHz) | 1.705 | 1.445 | 1.980 | <= 2.4 | schematic | osc (CI) |
| highest band at vctrl 1.6 V (GHz) | 4.627 | 3.728 | 5.614 | >= 3.2 | schematic | osc (CI) |
| least band overlap (%) | 71.1 | 64.2 | 78.2 | >= 10 | schematic | osc (CI) |
| least fine range (% of f) | 11.8 | 8.9 | 16.1 | >= 7 (plan) | schematic | osc (CI) |
| f_free shift with injection enabled (%) | 0.0002 | 0 | 0 | <= 0.05 | schematic | osc (CI) |
| hold range either way at 3.2 GHz (%) | unmet: no bench | | | >= 0.4 | | pending |
| lock: ref_d to div peak to peak, last 10 of 42 cycles (ps) | 0.352 | 0.266 | no figure (start 27 ps off lock, under 50 ps) | <= 2 | schematic | lock (CI) |
| lock: start error against the locked phase (ps) | 84.7 | 55.9 | 27.1 | >= 50 (the bench fails under it) | schematic | lock (CI) |
| lock: power, both supplies (mW) | 47.29 | 38.85 | | <= 70 at tt | schematic | lock (CI) |
| lock: slip flag over the last 10 cycles | 0 | 1 (unmet) | | 0 | schematic | lock (CI) |
| lock: mean ref_d to div offset, last 10 cycles (ps) | 20.1 | 51.6 | | 20 (stretch; from the preset, not the loop's equilibrium) | schematic | lock (CI) |
| lock: minutes a corner | 42 | 45 | 48 | | | CI run on 8 cores with other work |
| reference spur at 3.2 GHz (dBc) | unmet: needs the settling run | | | <= -35 | | pending |
| largest npn13G2 VCE at 2.625 V, -40 / 125 C (V) | no operating point / 1.548 | no operating point at either | no operating point / 1.538 | <= 1.6 (unmet: not measured everywhere) | schematic | soa (CI) |
| bandwidth, phase margin, step, jitter, agreement | unmet: no model bench | | | spec | | pending |
| slip flag with 20 ps between detector inputs | 0 | 0 | 0 | 0 | schematic | pfd (CI) |
| slip flag on a 312 ps error | 1 | 1 | 1 | 1 | schematic | pfd (CI) |
| reference delay trim, largest step (ps) | 1.056 | 1.401 | 0.809 | <= 1.5 | schematic | refdelay (CI) |
| reference delay trim reach, early / late (ps) | 65.6 / 64.3 | 87.7 / 86.1 | 47.6 / 46.6 | >= 71 (unmet) | schematic | refdelay (CI) |
| bandgap vbg (V) | 1.1994 | 1.2000 | 1.2017 | 1.2 +- 2 % (plan) | schematic | bandgap |
| output swing a side into 100 fF at 3.2 GHz (mV) | 420 | 390 | 437 | >= 300 (plan) | schematic | outbuf |
| output duty at 3.2 GHz (%) | 50.26 | 50.20 | 50.30 | 50 +- 3 (plan) | schematic | outbuf |
| pump current, codes 0 / 16 / 31 (uA) | 18.7 / 45.0 / 106.6 | 15.9 / 38.2 / 90.4 | not run | 20 / 46 / 110 (plan) | schematic | cp |
| pump up/down mismatch, 0.6-1.6 V (%) | 0.65 | 0.95 | not run | <= 2 (plan) | schematic | cp |
| window thresholds, high / low, rising (V) | 1.510 / 0.709 | 1.500 / 0.704 | 1.522 / 0.715 | 1.5 / 0.7 (plan) | schematic | vwin |
| divider chain delay, ring crossing to div (ps) | 313 | 450 | 221 | | schematic | cml_div2 |
| pulse width at band 21 (ps) | 158.7 | 234 | 111 | T_out/2 +- 15 % (plan; unmet at slow and fast) | schematic | pulsegen |
| sampler decisions right at +-2, 5, 20 ps | 6 of 6 | 5 of 6 | 5 of 6 | 6 of 6 (plan) | schematic | sampler |
| behavioural loop: ref_d to div peak to peak (ps) | 0.33 | | | <= 2 | model | benches/loop_bhv.sp (tests/test_loop_bhv.py) |
| tracking loop wn, zeta, bandwidth, phase margin | 0.999 MHz, 1.13, 2.24 MHz, 65.3 deg | | | | model equations | `python3 model/loop.py` |

Block figures are from `signoff sim signoff/kaoli.toml BENCH --corner CORNER` runs made while
designing each block; the rows marked CI are from the CI run of `signoff run signoff/kaoli.toml`.
"(plan)" marks a target of the architecture's block table rather than a row of the specification.

The lock bench powers the whole deck up from zero supplies for 30 ns, takes the bandgap's, the
ring's bias, the pulse generator's and the pump's nodes from their own operating points (they
would take tens to hundreds of nanoseconds more to settle), and starts every later run from that
state with each node held for its operating point;
the whole deck has no operating point of its own in ngspice (docs/failures.md). Short runs of the
whole deck then finish the control voltage that the ring runs found, an alignment run finds the
injection-locked phase, and the lock run starts 50 ps or more off it with the pump on. Its runs
add up to about 57 k time steps at 50 steps an output period; the bench took 42 to 48 minutes a
corner in the CI run, and the whole `make test` 49 minutes on 8 cores (166 CPU-minutes, on a
machine shared with other runs) rather than the 30 minutes aimed at. On 2 cores that is about
90 minutes, inside CI's 120.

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
