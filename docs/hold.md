# Injection hold range

The hold bench (benches/hold.py, bench `hold`) measures the injected ring's hold range at
3.2 GHz on transistors. Its deck is the ring as it sits in the loop: bandgap, reference buffer,
pulse generator, ring, sampler, output buffer and first divider, connected as in
circuits/kaoli.spice, with the loop filter on vctrl and the pump off. vctrl is set through 1 kohm,
which holds the loop's slow states for the run. The reference comes from a 50 ohm source with
100 ps edges through the reference buffer.

Every run starts from the state that benches/start.py finds: a power-up from zero supplies with
self-heating off, the bandgap's own operating point put in (solved alone at the deck's own
supply, thermal nodes included), and a 30 ns settling run with self-heating on; the bandgap's
nodes of the final state are then its own operating point once more, at the deck's supply and
with each bias output at the voltage that the settled deck gives it, so that a run started from
the state finds the bandgap settled at once. Every measured run keeps the kit's self-heating.
Tuning and hold runs take one step, 40 steps a cycle of 3.2 GHz (7.8 ps), so the ring is tuned
at the step that the hold runs use. The bench prints each stage as it goes (which run, n of m,
its step count) with wall_minutes and run_minutes (CPU of the bench and its finished ngspice runs), and at the end
run_minutes, wall_minutes and steps_per_cycle.

## Method

1. The band is guessed from the ring's law in benches/ringtune.py and kept once vctrl can reach
   3.2 GHz from its frequency at 1.1 V. Steps on vctrl, injection enabled and no reference edge,
   then put the free-running frequency within 0.05 % of 3.2 GHz on this deck: the first by the
   ring's fine slope (ringtune's 14 %/V), then secant steps, at most five tries.
2. The reference runs at f_free/16 x (1 + x) for x = +0.4 % and -0.4 %, 30 reference cycles
   each, in one ngspice session.
3. theta is the phase of the last ring edge (stage 1, rising) before each injection pulse
   (inj_p - inj_n rising), against the pulse, over the last 20 cycles. It rises with x.
4. K/w0 and the zero phase are fitted to theta = theta0 + asin(x w0/K) at the two offsets.
5. A run locks when the ring's cycle count at each pulse, less 16 per reference cycle, spans
   under half a cycle over the last 20 cycles, and its mean over the last five cycles has moved
   under 0.01 cycle from the five before. up_pct and down_pct are the fitted K/w0 where both
   runs lock, else 0, since the fit needs both settled phases.

`make hold CORNER=ff` runs the same bench at the fast corner and then sweeps x to 0.9 and 1.1
times the fitted range on each side (30 reference cycles each, one session) as a check of the fit.

## Results

### Third pass, 2026-12-21: one session a corner (tried, not kept)

Schematic, hand-started copies of the checkout (`signoff sim signoff/kaoli.toml hold --corner C`
in /tmp/hs_*), ring md5 bce1f11b, on a machine loaded with other helpers' runs (load 5 to 7 on 8
cores). run_minutes is CPU (the bench and its ngspice runs).

Where the CPU went before (the CI run of 2026-12-21, tt, 21.6 CPU-minutes; ngspice rusage on hand
copies of its decks): each of its seven transients began with an operating point held by .ic, 253
Newton iterations and 33 s (the plain Newton try failing after 100, then dynamic gmin stepping, each
iteration slowed some 40 times by the .ic rows of about 1000 nodes), about 4 minutes in all; two
starts (band 17 then 14: 2.6 minutes each) and their free-running runs; two tuning runs; the hold
session's 39425 steps at 15 to 20 ms (4.2 Newton iterations a step, 80 % of it in the device
models), 12 minutes.

What was tried (a copy of benches/hold.py; the bench in the tree is the second pass's):
- one start, at the band and vctrl that tuned the deck at the corner before (FIRST_GUESS), in place
  of a guess from ringtune's law at 1.1 V that missed by 3 to 11 bands at every corner;
- one ngspice session, one transient: the free-running part (0.5 + 4 ns, read in the session with
  meas), then +0.4 % and -0.4 %, 30 reference cycles each, stopped and resumed between them; one
  operating point in place of three to five, with noopiter (153 iterations in place of 253), and the
  start's settling run with noopiter too;
- 32 steps a cycle in place of 40 (figure 0.5603 % against 0.5617 % at tt, below);
- every frequency read on a state settled at its own vctrl (docs/failures.md, "free-running
  frequency read 8 ns after a vctrl step"): a miss starts anew at the vctrl by the ring's slope.

| run | corner | steps a cycle | band | vctrl (V) | f_free (GHz) | x as run (%) | theta +/- (deg) | fit (%) | locked +/- | starts | sessions | run_minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CI run | tt | 40 | 14 | 1.2548 | 3.199978 | +-0.4 | 83.93 / -8.02 | 0.5563 | yes / yes | 2 | 7 transients | 21.6 |
| CI run | slow | 40 | 26 | 1.1452 | 3.200047 | +-0.4 | 80.52 / (-75.88) | (0.4086) | yes / no | 2 | 7 transients | 21.1 |
| CI run | fast | 40 | 6 | 1.3035 | 3.199989 | +-0.4 | 90.93 / 33.08 | 0.8270 | yes / yes | 2 | 8 transients | 23.6 |
| hs_c | tt | 40 | 14 | 1.2466 | 3.199821 | +0.4032 / -0.3968 | 101.63 / 10.80 | 0.5617 | yes / yes | 1 | 2 (first lost an npn13G2 at 45 ns, 1 nS; again at 0.1 nS) | 15.0 |
| hs_32 | tt | 32 | 14 | 1.2540 | 3.200474 | +0.4033 / -0.3969 | 101.20 / 10.07 | 0.5603 | yes / yes | 2 (+2 tuning runs) | 2 | 16.8 |
| hs_25 | tt | 25 | 14 | 1.2646 | - | - | - | - | - | 1 | lost an npn13G2 at 50.04 ns at 1 nS; stopped by hand during the retry | - |
| hs_c | slow | 32 | 26 | 1.1590 | 3.198829 | +0.3964 / -0.4036 | 65.53 / (-61.92) | (0.4462) | yes / no | 2 | 2 | 16.0 |
| hs_tt | tt | 32 | 14 | 1.2530 | - | - | - | no figure | - | 1 | 2: lost an npn13G2 at 89.9 ns (1 nS) and at 65.0 ns (0.1 nS) | 10.4 |
| hs_fast | fast | 32 | 6 | 1.3057 | 3.200021 | +0.3989 / -0.4010 | 94.82 / 34.16 | 0.7921 | yes / yes | 3 | 4 (two short at 1.2991 and 1.3087 V: 3.195708 and 3.201972 GHz; the third lost an npn13G2 at 99.8 ns at 1 nS, ran at 0.1 nS) | 30.5 |

Cost of the form: a corner with one start and one session that runs through takes about 13
CPU-minutes at 32 steps a cycle on this load (start 2.2 to 3.1 minutes, then about 10.5 minutes for
the session's 32200 steps at 18 to 20 ms), against 21 to 24 in the CI run; within 10 it would need
about 25 steps a cycle or a cheaper step. Each missed guess adds a start and a short session (about
3 minutes), and each lost session its share again.

Why not kept: in one transient the +0.4 % part lost an npn13G2 (timestep too small, NaN into the
temperature limiter of the bench's stand-in diode xq_ibias_vwin, 0.6 ns after a reference edge, at
the injection pulse) in five of nine full sessions, at tt with both gmin (docs/failures.md); the
second pass's form, each offset a transient of its own from its own operating point, lost none of
the CI run's six. benches/hold.py stays the second pass's.

What the form showed:
- The figure moves when the ring is measured settled: at tt 0.5617 % (40 steps a cycle) and
  0.5603 % (32) against the CI run's 0.5563 %, at fast 0.7921 % against 0.8270 %; theta moved by
  about +18 degrees at tt and +4 at fast on both sides. The second pass's bench reads f_free 8 to
  12 ns after a vctrl step from 1.1 V and starts each hold run from the state at 1.1 V, so its ring
  still moves during the hold runs (0.12 % left at 8 ns after 0.155 V at tt; docs/failures.md). At
  slow the -0.4 % run slips as before (1.88 cycles), +0.4 % locks.
- 32 steps a cycle in place of 40 moved the tt figure by 0.0014 % (0.25 %) and theta by under one
  degree.
- The guesses from ringtune's law at 1.1 V missed by 3 to 11 bands; the first guess of the band and
  vctrl of an earlier run at the corner, with vctrl by the ring's slope after a miss, found a
  settled f_free within 0.05 % in one to three starts.
- The session's own meas of f_free (ten periods from 0.5 ns) and the bench's (every edge of the
  free-running part) differed by about 30 ppm, so the offsets as run were 0.3964 to 0.4036 %; the
  fit takes them as run.

### Second pass, 2026-12-21: cost and the runs of this form

Schematic, hand-started copies of the checkout (`signoff sim signoff/kaoli.toml hold --corner C`
in /tmp/holdA_*, /tmp/holdB_*, /tmp/holdC_*), on a machine loaded with other helpers' runs
(load 2 to 9 on 8 cores). Run A: the bench at 25 steps a cycle with gmin retries up to 100 nS;
runs B and C: the bench as committed here (40 steps a cycle, one retry at 0.1 nS); bench md5
7aee5805 (hold.py), 3b39ec80 (start.py), pulse generator md5 2dfcc1bd4d54258b1b0bd2b7c584ceac.

| run | corner | ring md5 | band | vctrl (V) | f_free (GHz) | theta +0.4 % (deg) | theta -0.4 % (deg) | fit (%) | locked +/- | up/down (%) | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt | bce1f11b | 15 | 1.1206 | 3.199606 | 58.82 (at 100 nS, void) | -1.38 | (0.7976, void) | yes / yes | no valid figure | 22.7 |
| A | slow | bce1f11b | 26 | 1.1785 | 3.200253 | 76.29 | (-63.99) | 0.4253 | yes / no | 0 / 0 | 18.5 |
| B | tt | 0585b822 | 31 | - | 2.0104 at 1.1 V | - | - | - | - | no figure (stopped) | 7.7 |
| B | fast | 0585b822 | 17, 22 | - | 2.8656, 2.5380 at 1.1 V | - | - | - | - | no figure (stopped) | 7.1 |
| C | tt | bce1f11b | 14 | 1.2550 | 3.199926 | 83.96 | -8.04 | 0.5561 | yes / yes | 0.5561 / 0.5561 | 21.8 |
| C | fast | bce1f11b | 6 | 1.3034 | 3.199936 | 90.95 | 33.09 | 0.8268 | yes / yes | 0.8268 / 0.8268 | 22.6 |

Run C at fast (hold.py md5 83dd535f, which adds only the stop where no band can reach 3.2 GHz):
band 17 then 6, four tuning tries, both runs lock (spread 0.0002 cycle); 22.6 minutes.
No run of this form at slow yet: run A (25 steps a cycle) is the latest slow figure.

Run C at tt (40 steps a cycle, 39426 steps in the hold session, three tuning tries, two starts:
band 17 then 14): both runs lock, spread 0.0023 and 0.0022 cycle over the last 20 reference cycles,
no trend; 21.8 minutes, of which the hold session took 12.5.

Run A at tt: the run at +0.4 % stopped at 12.58 ns (timestep too small, the temperature limiter
of an npn13G2 fed NaN, the bench's stand-in diode xq_ibias_vwin named) with gmin 1, 0.1, 10 and
0.01 nS, and ran at 100 nS; ringtune measured that 100 nS moves the bandgap and f by 0.4 %, so
that theta and the fit are void, and the bench no longer tries 100 nS. The same deck run by hand
with the reference 0.3 ns later stopped 0.6 ns after the first reference edge; at 40 steps a
cycle it ran past 13 ns. The bench now takes 40 steps a cycle.

Run A at slow: the run at -0.4 % slips (1.89 cycles of spread over the last 20 reference cycles,
0.59 cycle of trend), as in the first pass, while +0.4 % locks (spread 0.0097 cycle); the fit
through both phases gives 0.425 %, but a fit with an unlocked phase has no meaning, so both
figures are 0. The range sits above the free-running frequency at slow.

Run B at tt: with the ring as it stood at 05:21 (md5 0585b822, being changed by its designer), band
17 ran 1.8897 GHz and band 31, the top band, 2.0104 GHz at vctrl 1.1 V: no band reaches 3.2 GHz,
and the bench now stops there instead of trying vctrl. The run was stopped by hand at that point.

The start's state is settled at once: in run A at tt, the free-running run at the start's own
vctrl (band 15, 1.1 V) ran 3.19089, 3.19091, 3.19079, 3.19071 and 3.19092 GHz in 2 ns windows from
2 to 12 ns (within 0.007 %), where a run at a new vctrl (tune_0, 1.1206 V) moved from 3.19416 to
3.19981 GHz over 8 ns, the ring's fine bias following vctrl.

Where the time goes (run A at slow, 18.5 minutes): each band tried costs a start (power-up 1920
steps, settling 4800 steps at 6.25 ps, 2.2 to 3 minutes) and a free-running run; the ring's law
in ringtune.py guessed band 17 at every corner, 2 to 9 bands off, so every corner started twice
(6.5 minutes); tuning 1.7 minutes (two tries); the hold session 10.3 minutes (24639 steps). Each
transient begins with an operating point held by .ic, which ngspice reaches only by dynamic gmin
stepping: 25 to 40 s each (about 250 Newton iterations at some 160 ms, against 4 ms an iteration
in the transient, by ngspice's rusage on the free-running deck), 6 to 8 of them a corner. The hold
runs themselves, 2 x 30 reference cycles, cost about 2 s a simulated nanosecond here at 12.5 ps
steps: near 10 minutes alone. The bench is not within 10 CPU-minutes a corner.

### First pass

Schematic, 2026-12-21, with circuits/ring.spice md5 3d5a3185cc10c0cd390eba589eb27143 and
circuits/pulsegen.spice md5 1ad2b27f9866a35eb10443daa9d90f10 (the band-switched ring and the
pulse generator with its vctrl port, as they stood in the working tree that day).

| corner | run | band | vctrl (V) | f_free (GHz) | theta at +0.4 % (deg) | theta at -0.4 % (deg) | K/w0 (%) | locked +/- |
|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim ... hold --corner tt` | 15 | 1.1917 | 3.200341 | 118.38 | 13.16 | 0.503 | yes / yes |
| slow | `signoff sim ... hold --corner slow` | 26 | 1.1441 | 3.200000 | 70.90 | (-55.30) | 0 | yes / no |
| fast | `make hold CORNER=ff` | 8 | 0.8630 | 3.199994 | 157.19 | 69.09 | 0.575 | yes / yes |

At slow the run at -0.4 % did not lock: the ring's cycle count against the reference spread over
1.8 cycles in the last 20 reference cycles, so it slips, and both figures are 0. That run printed
up_pct = 0.4485 under the bench's earlier rule, which kept the figure on the side that locked; a
fit with an unlocked phase has no meaning, and the bench now prints 0 for both.

The tt run took 18.1 minutes, the slow run 18.6 and the fast run about 26 on a machine loaded with other
runs, over the 10 CPU-minutes a corner that the bench aims at; the hold session's 39420 steps are
most of it, at 15 to 35 ms a step with this ring and pulse generator.

An earlier form of the bench (band and vctrl from ringtune.tune, 50 steps a cycle, 32 reference
cycles) gave 0.501 % at tt on the first-cut ring (circuits/ring.spice md5
952435b93c1b996e6ea7524cd6701f7c, capacitor bands), theta 91.55 and -14.40 degrees, in 13.6 minutes.

The fast run printed band 7: an error of the bench's band search at that time, which returned
its next guess with the deck of band 8; the deck that ran was band 8. It is fixed in the bench.

## Sweep of make hold

The sweep of the fast run above (x = +0.63, -0.63, +0.52 and -0.52 %, 0.9 and 1.1 times the
fitted 0.575 %) was stopped after the main figures, to free the machine for the slow corner's run.
It was then run by hand as the same session: the same deck, the state the run had started from
(band 8), vctrl 0.8630 V and f_free 3.199994 GHz, 30 reference cycles each, 2026-12-21.

| x (%) | locked | theta (deg) | fit's theta (deg) |
|---|---|---|---|
| +0.633 | no figure: the run stopped at 12.46 ns (timestep too small) | | beyond the fit |
| +0.518 | no, slips (0.93 cycle spread, the phase walks 0.6 cycle in five cycles) | | 177.3 |
| -0.518 | yes | 57.28 | 48.98 |
| -0.633 | yes | 46.27 | beyond the fit |

The fit does not describe the edges at fast. The range is one-sided: the ring loses lock between
+0.40 and +0.52 % and still holds at -0.63 %, while the two-point fit gives 0.575 % on both sides.
The run at +0.63 % stopped at the same instant with gmin 1e-9 and 1e-10 and with the bench's
stand-in bias diodes at selft=0, naming a different npn13G2 each time; its cause is not traced.

## The soa bench's cost (third pass, 2026-12-21)

benches/soa.py runs once for each point of its rows (2.625 V at -40 and 125 C, 2.375 V at -40 C),
three a corner. Before (the CI run of 2026-12-21, tt, 125 C, 6.1 CPU-minutes): a power-up from zero
supplies with self-heating off (2400 steps of 5 ps, 31 s), the start's settling run (an operating
point of about 55 s and 6000 steps, 209 s), the bandgap solved again, and a measured run from that
state (an operating point and 2400 steps, 122 s). Tried (not kept): the same power-up and bandgap, then one
transient with self-heating on, 31 ns of settling and the 11 ns window read (8400 steps of 5 ps,
one operating point with noopiter): the same steps, one operating point fewer.

Figures at tt (`signoff sim signoff/kaoli.toml soa --corner tt -j 1`, /tmp/hs_soaA, schematic,
2026-12-21) against the CI run's: vce_max_v 1.7415 / 1.9185 / 1.5486 V (CI 1.7417 / 1.9183 /
1.5487) and vce_min_v 0.4692 / 0.2911 / 0.4392 V (CI 0.4691 / 0.2910 / 0.4392) at 2.625 V -40 C,
2.625 V 125 C and 2.375 V -40 C; each block's largest within 1 mV of the CI log's. CPU 6.6, 5.1 and
5.4 minutes (load 7 on 8 cores), 17.1 a corner against the CI run's 17.4 (4.8, 6.1, 6.5): the
operating point saved is lost in the load, and the bench would leave the one start of the ring-level
benches (benches/start.py), so benches/soa.py stays as it was. Slow (/tmp/hs_soa2): vce_max_v 1.7313 / 1.9064 / 1.5604 V
(CI 1.7315 / 1.9063 / 1.5603), vce_min_v 0.4562 / 0.3127 / 0.4301 V (CI 0.4561 / 0.3129 / 0.4294),
6.1 + 5.3 + 5.8 = 17.2 CPU-minutes (CI 17.4). Fast (/tmp/hs_soa3): vce_max_v 1.7510 / 1.9267 / 1.5393 V (CI 1.7512 / 1.9267 /
1.5392), vce_min_v 0.4790 / 0.2974 / 0.4465 V (CI 0.4789 / 0.2975 / 0.4469), 6.3 + 5.7 + 6.2 = 18.2
CPU-minutes (CI 18.6). Every run schematic, 2026-12-21.

Tried at tt, 2.625 V, 125 C (one run each):
- 14 ns of settling in place of 31: vce_max_v 2.279 V in xring.xq3xf, the ring's cross-coupled
  reference line nx still rising (0.05 V after the power-up, 0.59 V at 20 ns, 0.73 V from about
  25 ns; docs/failures.md); 3.0 CPU-minutes.
- 6.25 ps steps in place of 5 ps: vce_max_v 1.9182 V, vce_min_v 0.3059 V against 0.2911 V: the
  least conducting VCE of the ring's xq1c is a dip that the coarser step misses; 3.1 CPU-minutes.
- Half the window (5.5 ns, from the 5 ps run's data): vce_min_v 0.3019 V against 0.2911 V at
  125 C: one reference cycle does not hold the least.
So the soa bench keeps 5 ps, 31 ns and 11 ns, and is not within 10 CPU-minutes a corner (15 to
20). Next: a start with the ring's bias at its own operating point (as the lock bench's start),
which would leave some 14 ns of settling for the thermal nodes (about 5800 steps a point, near 3.5
CPU-minutes).

## Fourth pass, 2026-12-21: three offsets, f_free with the reference running

The bench now follows the specification's Figures for hold.up_pct and hold.down_pct, and this
section replaces the Method above where they differ.

1. The start (benches/start.py) is made at the band and vctrl that tuned the deck at the corner
   before (band 14 at 1.240 V at tt, 26 at 1.120 V at slow, 6 at 1.295 V at fast), with the
   reference running and inj_en low, so that the state is settled with the sampler's latch
   clocked. A band that can't reach 3.2 GHz is replaced by one from ringtune's law as before.
2. f_free is read with the reference at 200 MHz and inj_en low: the ring's cycle count at the
   middle of each reference edge, over two whole reference periods, from 4 ns (the first run, at
   the start's own vctrl) or 8 ns after a vctrl step. Secant steps on vctrl stop within 0.03 %
   (the figure must be within 0.05 %). Each try starts from the final state of the try before.
3. The hold runs start from the final state of the try kept, inj_en high: x = 0 for 20 reference
   cycles (the last 10 read), then +0.4 % and -0.4 % for 30 (the last 20 read), one session.
4. h, x0 and theta0 are fitted to theta = theta0 + asin((x - x0)/h) through the three phases. For
   each x0 the runs at +-0.4 % give h and theta0 (the two-point fit at x - x0), and x0 is the root of
   the run at x = 0's residual. up_pct = 100 (h + x0) and down_pct = 100 (h - x0), valid where the
   runs at +-0.4 % and at 0 lock; the bench also prints fit_pct (h) and centre_pct (x0).

The deck drives the band bits and inj_en as DC levels through 1 kohm in place of six kit buffers,
saves only o1p, o1n, inj_p and inj_n, and runs with rshunt 1 pS on every node (docs/failures.md).

Runs: `signoff sim signoff/kaoli.toml hold --corner C` on copies of the working tree with the
committed sampler (md5 46a125b5), ring bce1f11b and pulse generator 2dfcc1bd, schematic, on this
machine with other benches running (load 6 to 8.5 on 8 cores). Rows marked final are the bench as
left (md5 2700b5d0).

| run | corner | form | tries | vctrl (V) | f_free (GHz) | theta 0 / +0.4 / -0.4 % (deg) | h (%) | x0 (%) | up / down (%) | run_minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| final | tt | as left | 1 | 1.2400 | 3.200515 | 67.34 / 126.60 / 22.15 | 0.5318 | -0.1000 | 0.4317 / 0.6318 | 6.6 |
| final | fast | as left | 3 | 1.2940 | 3.200393 | 75.93 / 111.82 / 48.22 | 0.8428 | -0.3113 | 0.5315 / 1.1541 | 10.0 |
| final | slow | as left | 4 | 1.1144 | 3.199261 | 63.60 / (168.91, slips) / -24.43 | - | - | 0 / 0 | 7.6 |
| 1 | tt | start without the reference, no rshunt | 2 | 1.2381 | 3.200013 | 68.69 / 129.68 / 23.59 | 0.5312 | -0.1068 | 0.4243 / 0.6380 | 7.0 |
| 2 | tt | start with the reference, tries from the start | 3 | 1.2400 | 3.199878 | 65.34 / 122.77 / 20.16 | 0.5335 | -0.0927 | 0.4408 / 0.6262 | 7.8 |
| 3 | tt | as 2, 32 steps a cycle | 3 | 1.2452 | 3.199787 | 66.91 / 125.89 / 19.55 | 0.5158 | -0.0767 | 0.4391 / 0.5925 | 6.6 |
| 4 | fast | as 1, no rshunt | 4 | 1.2936 | 3.200122 | 76.00 / stopped at 16.47 ns at both gmin | - | - | no figure | 8.0 before the retry |
| 5 | fast | as 2 | 3 | 1.2951 | 3.199763 | 73.19 / 107.65 / 45.34 | 0.8340 | -0.2678 | 0.5662 / 1.1018 | 10.1 |
| 6 | slow | as 1 | 4 | 1.1198 | 3.200029 | 56.26 / (129.40, slips) / (-42.81, slips) | - | - | 0 / 0 | 7.6 |
| 7 | slow | as 2 | 3 | 1.1224 | 3.200613 | 53.86 / (178.10, slips) / (-52.42, slips) | - | - | 0 / 0 | 7.3 |

With f_free read with the reference running, the range's centre sits below f_free: x0 is -0.09
to -0.11 % at tt and -0.27 to -0.31 % at fast, so the up side is the narrow one (0.42 to 0.44 % at
tt). The two-point fit of the second pass, through the final tt run's phases at +-0.4 % alone,
would give 0.506 % either way. The ring runs 0.24 % faster with the reference running than with
none at the same vctrl (3.20759 GHz at 1.255 V at tt in run 1, against 3.19998 GHz at 1.2548 V
in a run of the second pass's bench on the same day, its codes through kit buffers), as design review RL1 describes, so vctrl tunes some 17 mV lower. At slow the run at
+0.4 % slips (spread 0.61 cycle over the last 20) and the one at -0.4 % holds (0.057 cycle), the
opposite side from the second pass, whose f_free was read with no reference edge.

Cost: the final runs took 6.6 (tt), 7.6 (slow) and 10.0 (fast) CPU-minutes, against 21 to 25 in
the CI run of the second pass's form. The start takes 0.6 to 0.9 minutes (1920 steps of power-up,
4800 of settling), the first free-running run 0.2 to 0.4, each further tuning try 0.3 to 0.5, and
the hold session (52350 steps) 5.8 at tt and 7.8 at fast, where a step takes about 5.8 Newton
iterations against 4.2 at tt. 40 steps a cycle stay: at 32 (run 3) the session cost 20 % less,
but h moved by -3.3 % and down_pct by -5.4 % against the runs at 40, more than the 40-step runs
differ among themselves (h 0.531 to 0.534 %, x0 -0.093 to -0.107 % at tt). 25 steps a cycle took
28 % fewer Newton iterations than 40 over the same 6 ns of the tuning deck at tt, not the 37 %
fewer steps. KLU refused the deck's .ic rows (an element missing from the matrix), as ringtune.py
notes. Retries at another gmin are kept for a run that stops.

### Sweep of make hold at tt (fourth pass)

`make hold CORNER=tt` on a copy as the final runs (bench md5 2700b5d0), 15.8 CPU-minutes in all.
Its main runs gave the final tt run's figures to the last digit (theta 67.34, 126.60 and 22.15
degrees; up 0.4317 %, down 0.6318 %, h 0.5318 %, x0 -0.1000 %). Each side was then run at 0.9 and
1.1 of its own range, 30 reference cycles each.

| x (%) | of its side | locked | theta (deg) | fit's theta (deg) |
|---|---|---|---|---|
| +0.389 | 0.9 up | yes (spread 0.0039 cycle) | 124.35 | 123.25 |
| +0.475 | 1.1 up | yes (0.0043) | 140.41 | beyond the fit |
| -0.569 | 0.9 down | yes (0.0001) | 3.88 | -5.29 |
| -0.695 | 1.1 down | yes (0.0174, trend 0.0029) | -23.61 | beyond the fit |

The ring holds at 1.1 times the fitted range on both sides, so the three-offset fit gives less
than the ring holds at tt. At 0.9 of each side the fit's phase is within about 1 degree on the up
side and 9 degrees below the run on the down side, so the sine law does not describe the down side
far from the centre; the sweep does not tell whether the centre's sign is right.

## Fifth pass, 2026-12-22: the solver of the held operating points (bench economy)

The method is the fourth pass's; only the solver changes. Every transient of the bench (the
start's settling run, each tuning run, each of the three hold runs) begins with an operating point
in which the state's 977 nodes are held by .ic. For each held node, at every Newton iteration of
that operating point, ngspice clears the node's matrix row by looking up every one of the deck's
4707 equations in that row (ZeroNoncurRow in its CKTload), so an iteration there costs 20 to 60
times one of the transient, and the plain Newton try fails after its 100 iterations before dynamic
gmin stepping finds the point. The deck now runs with `.option klu noopiter` (hold.py, SOLVER), and
the start's settling run with the same and rshunt 1 pS (SETTLE_OPTIONS; start.initial_state's new
settle_options): KLU refused the .ic rows only where a node had no diagonal element (a node that
only OSDI resistors touch), which rshunt gives every node.

Measured on hand copies of the tt hold session's deck (the first run, 600 steps of 7.8 ps, `rusage
everything`, ngspice 45 of /usr/local/bin, load 8 on 8 cores, 2026-12-22):

| deck | operating point: iterations, s | transient: points, iterations, s | factor + solve, s |
|---|---|---|---|
| as committed (Sparse) | 258, 127.6 | 620, 2589, 29.1 | 7.3 |
| `.option klu` | 258, 48.4 | 620, 2589, 22.1 | 3.5 |
| `.option klu noopiter` | 157, 26.7 | 620, 2589, 22.3 | - |
| klu, noopiter, abstol 1e-10, vntol 1e-5 (not kept) | 157, 33.7 | 620, 2504, 26.6 | - |

KLU and noopiter take the same transient iterations, and their waveforms agree with Sparse's to
4e-11 V: the figures cannot move. The tolerances that ringtune.py takes saved only 3 % of the
iterations here and move the Newton path, so they are not kept. The start's settling deck at tt
with KLU, noopiter and rshunt: 148 iterations and 28 s for its operating point; without rshunt KLU
refused it ("KLU mode cannot create a new element").

Runs (schematic, 2026-12-22, worktree change on 24f5b77: benches/hold.py md5 8bb6c9da at tt and
d036a25b at slow and fast, which differ only in the docstring's Cost paragraph; start.py b2931b7d;
circuits as at 24fd992). `signoff sim signoff/kaoli.toml hold --corner C --out
build/signoff/klu_C`, two at once, on this machine with other helpers' runs (load 5 to 8 on 8
cores). None finished inside signoff's 25-minute time-out at that load: each was stopped in its
hold session, after the start, the tuning and at least hold_0; the runs of the session not yet
done were then run by hand from the session's own deck (hold.sp as the bench wrote it, the other
runs' blocks removed, /tmp/hx/*/hold_rest.sp) and read with the bench's own functions
(measure.injection_lock, hold.centred_fit). Before: the two-core CI run of 24fd992 (the same
circuits and bench), and `signoff sim ... hold --corner tt --out build/signoff/base_tt` as
committed, which reached hold_1 in 25 minutes and gave hold_0's theta to 1e-7 degree of the run
after.

| corner | run | tries | vctrl (V) | f_free (GHz) | theta 0 / +0.4 / -0.4 % (deg) | h (%) | x0 (%) | up / down (%) |
|---|---|---|---|---|---|---|---|---|
| tt | before (CI) | 1 | 1.2400 | 3.200513 | 67.34 / 126.60 / 22.15 | 0.5318 | -0.1000 | 0.4317 / 0.6318 |
| tt | before (base_tt, stopped) | 1 | 1.2400 | 3.200513 | 67.33286 / - / - | - | - | - |
| tt | after (klu_tt, hold_2 by hand) | 1 | 1.2400 | 3.200513 | 67.33286 / 126.596 / 22.150 | 0.5318 | -0.1000 | 0.4317 / 0.6318 |
| slow | before (CI) | | | | | - | - | 0 / 0 (+0.4 % slips) |
| slow | after (klu_slow, hold_1 and hold_2 by hand) | 4 | 1.1180 | 3.200322 | 60.48 / (162.63, slips: spread 0.91 cycle) / -32.70 | - | - | 0 / 0 |
| fast | before (CI) | | | | | 0.8407 | -0.304 | 0.5370 / 1.1444 |
| fast | after (klu_fast, hold_1 and hold_2 by hand) | 3 | 1.2940 | 3.200222 | 75.57 / 111.23 / 47.82 | 0.8408 | -0.3039 | 0.5368 / 1.1447 |

The figures stay: tt to the last digit, fast within 0.02 % of h, the same lock and slip verdicts at
every corner (slow: x = 0 and -0.4 % lock, +0.4 % slips). At fast tune_1 lost an npn13G2 at 1.53 ns
and ran through on its retry at reltol 1e-4, as before (docs/failures.md).

CPU-minutes on this machine at that load (the bench's run_minutes up to the hold session, then
the session's ngspice CPU, then the hand runs' /usr/bin/time user + system):

| corner | start and tuning | hold runs | all |
|---|---|---|---|
| tt after | 6.0 | 14.7 (hold_0, hold_1) + 9.8 (hold_2) | 30.5 |
| slow after | 10.2 (four tries) | 6.2 (hold_0) + 20.6 (hold_1, hold_2) | 37.0 |
| fast after | 10.6 (three tries, one retried) | 8.5 (hold_0) + 27.3 (hold_1, hold_2) | 46.4 |
| tt before (base_tt) | 7.6 | 12.6 wall for hold_0 alone (about 48 ms a step against 24 ms after) | over 25 wall, stopped |

So the bench is not within 10 CPU-minutes a corner on this machine at this load: a step cost 24
to 50 ms here, two to four times CI's. In CI's terms, with the hand decks' ratios (the operating
point 0.21 of its time, a KLU step 0.77, the power-up unchanged) on the counts of each corner
(five operating points and 61 k steps at tt, eight and 70 k at slow and fast), the CI run's 13.3 /
15.2 / 15.2 would become about 8.9 / 9.7 / 9.7: an estimate, with no margin at slow and fast, not
yet measured in a CI run. What is left there is the tuning: at fast the start at 1.295 V read
303 ppm, just outside the 300 ppm aim, and cost two more tuning runs (one retried), about 0.5
CI-minute; a FIRST_GUESS of 1.294 V at fast would save them, but changes the state the hold runs
start from and needs its own run. At slow the first reads are taken while the ring still drifts
(docs/failures.md), so a better first guess there saves little.
