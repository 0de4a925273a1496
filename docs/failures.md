# Design failures

Each entry: what failed, its cause, its fix, and the run that showed it.


## cp: level shifter swallows short pump pulses
A 1.2 to 2.5 V cross-coupled level shifter built from sg13_hv devices did not pass a 100 ps up
pulse. With 6 um pull-downs its output never flipped. With 30 um pull-downs the shifted node fell
only to 1.2 V at tt and to 2.1 V at slow. The cause is that an sg13_hv nmos driven by a 1.2 V gate
has about 0.5 V of overdrive, so its current per unit of drain capacitance is too low. A latch set
and reset by short pulses failed in the same way. The pump's first cut keeps the cross-coupled
shifter, with 24 um pull-downs, and needs pulses of about 150 ps or longer at tt. The fix is still
open (options: a higher-drive pull-down with an lv nmos under an hv cascode, or a longer PFD reset
delay). Run: hand decks at tt and slow, before the cp bench existed.

## cp: trap integration drifts the pump current
In a transient with trap integration, the pump's output current drifted by about 20 uA/us at code 16:
from 32 to 55 uA while up was held on, and to -16 uA with both switches off. The bias nodes did not
move. With gear integration the same deck gave 47.96 uA up, 48.04 uA down and 0.00 uA off, and
these match the operating point. The suspected cause is the source node of the off switch's cascode,
which floats with almost no conductance. This has not been confirmed. The fix is still open (steer
the off current into a dump branch so that the node never floats). Run: hand deck at tt.

## ring_bhv: free-running frequency 1.1 % low with the injection inputs tied together
What failed: the behavioural ring ran at 3.121 GHz instead of 3.157 GHz (band 20, vctrl 1.1 V)
with inj_p and inj_n both on vdd. Cause: the pulse window is 0.5 (1 + tanh(v(inj_p, inj_n)/vpulse)),
which is one half at zero difference, so the injection acted all the time. Fix: a ring with
injection off gets inj_p below inj_n (the free-running replica in benches/loop_bhv.sp has inj_p on
vss), as a cml pulse generator's idle state does. Run: hand run of ring_bhv alone at tt.

## ring_bhv: phase node far from zero at the operating point
What failed: the internal phase node sat at 1e4 rad after the operating point. Cause: with ddt
gone at dc the node has only the rate current and gmin; analysis("static") is not seen by ngspice
through OSDI. Fix: the node is pinned to zero while $abstime is zero and integrates after.
Run: hand run of the OpenVAF phase integrator alone.

## loop_bhv: ref_d to div offset scattered 4.8 ps peak to peak after lock
What failed: settled offset 4.8 ps peak to peak over the last 10 of 40 reference cycles (limit
2 ps). Cause: every adc_bridge fires at the first time point past its threshold, so 20-40 ps
dac ramps and the 100 ps reference edge, crossed between 6.25 ps steps, moved each digital edge
by up to a step, and differently each cycle. Fix: 2 ps edges on every behavioural dac_bridge
(the next adc_bridge then fires at the ramp's breakpoint), 0.5 ps steps through the ring's o3
rising crossing, and edge_watch bounding the step to 0.25 ps through the reference threshold in
refbuf_bhv. Settled offset then 0.72 ps, later 0.001 ps. Run: benches/loop_bhv.sp at tt, hand run.

## loop_bhv: timestep too small at 478.5 ns in the long run
What failed: the 1000-cycle run stopped at 478.518 ns ("timestep too small", 7.8e-24 s).
Cause: the step bound of edge_watch landed a step just short of a breakpoint, and the remainder
was below the smallest step that ngspice accepts. Fix: .options minbreak=5e-14 in the bench, so
breakpoints that close are merged. Run: benches/loop_bhv.sp at tt, hand run to 96 cycles.

## cml_div2: clock follower tails above the vce limit
The tail transistors of the clock emitter followers reached VCE = 1.80 V at vdd = 2.625 V and 125 C
(1.65 V at -40 C), against the model card's 1.6 V. Their collectors sat at the follower output, one
VBE below vdd. A 2 k rppd now sits between each follower output and its tail collector, and the
worst VCE fell to 1.47 V. Run: hand deck of the divider chain at 4.5 GHz, fast models, 2.625 V,
-40 and 125 C, schematic.

## cml2cmos: first cut too slow
The first cut took 293 ps from input crossing to output edge at tt. Its inverters were near minimum
width, the 60 k self-bias resistor added about 10 fF to the coupled gate, and a cross-coupled pair
fought the second inverters. The inverters were doubled, the resistor halved to 30 k with a 150 fF
coupling capacitor, and the cross-coupled pair removed: 171 ps. Run: hand deck of the divider chain
at 3.2 GHz, tt, schematic.

## divider benches: transient and operating-point failures in the npn13G2 model
With trap steps of 10-11 ps, runs at 1.8 GHz stopped with "timestep too small" in a latch or
follower npn13G2, and a 1 ns supply ramp stopped the 4.5 GHz run at the fast corner. The operating
point at 125 C failed with NaN node voltages after the model's self-heating temperature limiter
received NaN. The benches now ramp the supplies from zero over 2 ns (cml_div2) or 1 ns (cml2cmos)
and hold every step at 5 ps or less in the CML runs. Runs: cml_div2 bench at tt and fast,
cml2cmos bench at slow, schematic.

## cml2cmos: duty read while the coupling settled
After a 1 ns supply ramp the coupled gates take about 10 ns to return to the inverter threshold,
and a duty cycle read from 6 ns came out at 39 % at 450 MHz. The bench now reads duty, delay and
current from 12 ns on (50.1 % at tt). A real supply ramp is far slower than the coupling time
constant. Run: cml2cmos bench, tt, schematic.

## bandgap: Brokaw core latched with its collectors saturated
A first-cut Brokaw core (npn13G2 pair, pmos mirror load, pmos output stage driving the bases)
had a second stable operating point at 27 C and 125 C: vbg 1.84 V, the bases above the collectors
and the degenerated device saturated. The collectors can sit only one hv pmos Vsg (1.2-1.3 V)
below vdd, which leaves about 0.2 V before saturation at the 1.05-1.1 V base voltage. Fixed by
moving to a current-mode core (diode-connected npn13G2 with resistors across them, pmos-input
error amplifier), in which no npn13G2 has a collector away from its base. Shown by the operating
point of the first cut at tt from -40 to 125 C, hand run outside signoff.

## bandgap: vbg_ok rose during a fast supply ramp
With only the vbg against 0.445 vdd comparison, vbg_ok rose at 0.58 us of a 1 us ramp with vbg at
0.8 V, because the threshold falls with vdd. Fixed by gating the comparator with the start-up
release and holding ok for ~0.6 us (weak pull-up into 0.49 pF) before it reaches the level shifter;
vbg_ok now rises with vbg at 1.206 V (bench bandgap, tt), 1.201 V (slow) and 1.234 V (fast).

## bandgap: vbg_ok judged the supply, not the reference (first-cut review FC5)
What failed: vbg_ok asserted when 0.416 vbg passed 0.185 vdd, which at 2.625 V needs vbg above
1.168 V and on a slow ramp passes with vbg at 0.85 V and vdd near 1.9 V. Fix: vbg_ok is now start-up
released and three detectors: vdd above 1.85 vbg (divided vdd against the 0.4163 vbg tap, 1 %
hysteresis), vbg above 1.30 times the core's own vbe (a replica of branch a) and the mirrors with
headroom (vbg against the current that the loop commands, read from an uncascoded unit), then
0.5 us and the level shift. Run: bandgap bench (100 us and 1 ms ramps, static sweep 1.8-2.7 V),
tt, slow and fast, 2026-12-22, schematic: vbg_ok at 2.19 / 2.20 / 2.19 V in the static sweep, no
early or late case at any corner.

## bandgap: with two detectors vbg_ok read high at 1.5-1.65 V (slow)
What failed: with vdd_ok and the vbg/vbe ratio alone, the static sweep at slow gave vbg_ok high
from 1.50 to 1.65 V with vbg at 0.75-0.92 V. Cause: the cascodes and vbg run out of headroom, vbg
collapses below 0.56 vdd so vdd_ok reads true, and the ratio (1.36-1.60) stays above 1.30 because
the core's vbe falls only a little. Fix: the headroom detector. Run: hand DC sweep of the cell,
slow, 2026-12-22, schematic.

## bandgap: the core sits in a low state and starts late or not at all
What failed: below about 2 V the core has a second state with the diodes nearly off, pa = pb and
vbg = 3 R3/R2 x vbe = 1.12 vbe (0.55-0.62 V): in a DC sweep from 1.3-1.7 V at tt and 1.35-1.95 V at
fast; on ramps at fast the core leaves it at 1.99 V (1 ms) and 2.07 V (100 us). In mismatch sample 3
at fast it leaves only at 2.59 V on the 1 ms ramp and in the hold at 2.625 V after the 100 us ramp
(with 50 ns steps that ramp ended still in it, vbg 0.80 V; 0.97 V with the previous vbg_ok circuit,
same sample and steps). Cause: the start-up releases once vbg passes one nmos threshold, which the
low state already exceeds. vbg_ok stays low there (ratio 1.13 against 1.30); the start-up itself is
open (it could release on the same vbg/vbe ratio). Run: bandgap bench, 2026-12-22, schematic.

## bandgap: vbg moves 4.5 %/V with vdd
What failed: vbg is 1.1644 V at 2.0 V, 1.1994 V at 2.5 V and 1.2101 V at 2.7 V at tt, so it is
within 2 % of its value at the corner's supply only above 2.13 V (tt), 2.12 V (slow) and 2.17 V
(fast), and at 2.7 V a slow mismatch sample is more than 2 % above its value at 2.375 V. Cause:
the error amplifier's input offset moves from +2.5 mV at 2.0 V to -2.1 mV at 2.7 V (its mirror load
sees unequal drain voltages), and 1 mV across R1 moves the core current 0.6 %. This leaves vdd_ok a
window of 2.17-2.30 V instead of 2.0-2.3 V. Open: the core is unchanged in this pass. Run: hand DC
sweep of the cell, tt, slow, fast, 2026-12-22, schematic.

## bandgap: vdd_ok inherits vbg's mismatch
What failed: over five mismatch samples vbg is 1.227-1.276 V at tt, 1.238-1.289 V at slow and
1.213-1.268 V at fast (the corners 1.1994, 1.2000, 1.2017 V), so vdd_ok, at 1.85 vbg, trips at
2.25-2.34 V in the static sweep at tt, and slow sample 1 never reaches its trip at 2.375 V. Cause:
the comparison is against vbg by design, and the core's vbg spread (sigma about 20 mV, mostly the
npn13G2 area and pmos mirror mismatch) is wider than the window the line regulation leaves. A
lower trip fails the 2 % test at fast. Open: it needs the line regulation fixed, after which a trip
near 2.10 V fits +-7 % of vbg. Run: bandgap bench, five samples at each corner, 2026-12-22,
schematic (rows vbg_ok_late_mismatch and vbg_ok_early_mismatch).

## bandgap: a 0.1 us filter let vbg_ok glitch as vbg left the low state
What failed: with 0.1 pF on ok, the 100 us ramp at fast gave vbg_ok high for 60 ns at 2.067 V with
vbg 7 % low. Cause: while vbg climbs out of the low state (about 0.3 us) every detector reads ok,
because vbg, the commanded current and the vbe all rise together. Fix: 0.49 pF kept (0.5 us), which
costs 10-30 mV of vdd on the 100 us ramp. Run: bandgap bench, fast, 2026-12-22, schematic.

## bandgap bench: 1 ms ramps stopped on a time step too small
What failed: at fast, steps bounded at 0.5-2 us stopped the 1 ms ramp at 0.62 V (a load npn13G2)
and, with self-heating off in the loads, at 1.99 V where the core leaves its low state (trouble in
xqd, xqa or xqb8); reltol, gmin, KLU, rshunt, cshunt and backward Euler did not help. With 50 ns
steps, a tt and a fast mismatch sample still stopped in the same snap, and one such run printed its
figures without failing. Fix: self-heating off in the bench's load npn13G2s (0.1 mW each; the bias
currents read the same to five digits), gear and 20 ns steps on both ramps (about 51 k steps for
the 1 ms ramp), and no case counts printed when a ramp stops short. Run: bandgap bench,
2026-12-22, schematic.

## bandgap bench: the static sweep alternated between two states
What failed: with the default gmin (1 pS), the DC sweep's points alternated between two solutions
1.5 % apart in vbg, and its first point (1.8 V) was not solved (nodes below ground). The previous
vbg_ok circuit gave a smooth sweep. Fix: gmin of 1 fS for the sweep, which gives the 1 ms ramp's
curve. Run: bandgap bench, tt, 2026-12-22, schematic.

## outbuf: pair VCE at the limit with the ring's real common mode
With a 0.32 V common load drop the output pair reached VCE = 1.58-1.60 V at 2.625 V, -40 C, ff,
first against a stand-in input at (vdd, vdd - 0.3 V) and then against the ring, whose stage 2 sits
at 2.2-2.5 V. A lower input common mode lowers the pair's emitters while the off collector stays
at the load top. Fixed with a 0.55 V common drop (xrc 275 ohm): 1.48 V in the soa bench at
2.625 V, -40 C, ff models, hand run with vwin still missing.

## pfd_bhv: slip flag never set
What failed: with div 100 ps behind ref_d (over T_out/4 = 78 ps) the slip output stayed low.
Cause: the flag flop's instance line left out its set pin, so slip_clr went to set and the
flop's own output to reset. Fix: a null set pin. Run: hand run of pfd_bhv alone at 50 ps (no
flag) and 100 ps (flag, cleared by slip_clr); the loop runs before it could not show a slip.

## pulsegen: width far off the law at the slow and fast corners
What failed: the pulse width is +44 to +52 % off 1/(2 f(band)) at slow and -26 to -32 % at fast, against +-3 % at tt.
Cause: the width is the ramp time of two current-starved 1.2 V stages plus about four gate delays of fixed CMOS delay. Both move with lv MOS speed and vlogic, and the starving current comes from ibias, which the bench sets with an rppd from vdd.
Fix: open. Cancel the fixed part with a replica in the start path. Reference the starving current and the ramp threshold to the ring's own R and bias, so that the width follows the ring's period and not the CMOS corner.
Run: pulsegen bench, slow and fast corners, schematic.

## pulsegen: output driver tail pushed into triode
What failed: the first cut's CML swing was 0.5-0.55 V (about 1.5 mA per driver) instead of 0.35 V, and the tail node sat at 0.1 V.
Cause: the hv cascode needs about 1.2 V of gate-source voltage at 1 mA, which leaves the lv switch and the tail little drain voltage. The long-channel lv tail diode also ran at a high overdrive.
Fix: a wider short-channel tail diode (4u/0.25u), tails at 8x (32u/0.25u) and 8u switches. The swing is now 349 mV (1.0 mA) at tt. The tail still works at about 0.2 V of drain voltage.
Run: hand deck of the pulsegen at tt, schematic.

## sampler: switching point 7 ps before clk_s
What failed: early was wrong for theta = -5 and -2 ps. The decision switched at theta of about -7 ps.
Cause: in tracking, the latch output lags the input by its load time constant (746 ohm on the input and latch pairs' capacitance). The clock reaches the clock pair through only a fast follower.
Fix: cross-coupled pair cut to Nx=1, which moves the switch to -3 ps, and 2.1 fF cap_cmim on each clock follower output, which moves it to between -2 and +2 ps. All six cases are right at tt.
Run: hand deck of the sampler at tt, schematic; sampler bench at tt.

## sampler: +-2 ps cases fail at the slow and fast corners
What failed: 5 of 6 decisions right at slow (theta = +2 ps read as early) and at fast (theta = -2 ps read as late).
Cause: the switching point is the difference between the latch's tracking lag (R C) and the clock follower's delay. These two move differently with the corner, by about 3 ps either way.
Fix: open. Make the clock path a replica of the tracking path (the same load R and C behind a matched pair), so that the two delays track.
Run: sampler bench, slow and fast corners, schematic.

## refbuf: edges too slow from two inverters
What failed: a two-inverter refbuf gave 59 ps rise at tt and 83 ps at slow into 20 fF (limit 60 ps).
Cause: the 200 ps input edge reached the output stage barely sharpened, and the single-finger output
stage loaded itself. Fix: four inverters tapered 2-3x, the last two fingered: 29 ps tt, 40 ps slow.
Run: hand deck of the refbuf bench, tt and slow.

## refdelay: carry steps of a switched-mim trim
What failed: nmos switch + cap_cmim units, binary-weighted by m, gave 0.85 ps steps but 1.25 ps at the
7 to 8 carry; a bottom-plate switch instead gave 0.9-1.3 ps steps that changed with the code's history.
Cause: the top switch passes only up to vlogic - vt, so a unit's weight hung on its gate, which the
switch's channel charge kicked through one unweighted driver per bit; bottom-plate switches leave
floating plates. Fix: pmos varactor units, each bit with its own two-inverter buffer weighted by m,
every node driven: 0.99-1.05 ps steps at tt. Run: hand decks of the refdelay bench, tt.

## pfd: xor-timed slip detector never fired
What failed: up xor dn, anded with its delayed copy, clocking a flag flop: no slip at 150 ps offset.
Cause: the kit xor2 output peaked at 0.92 V in a 150 ps window, and the flop needs a long clock pulse.
Fix: sample instead: up (dn) delayed clocks a flop whose d is "dn (up) still low".
Run: hand deck of the pfd bench, tt.

## pfd: slip threshold too low
What failed: with dlygate4sd1_1 as the sampling delay, a 40 ps offset set the slip flag (tt).
Cause: the flag flop's setup takes ~75 ps of the 130 ps delay. Fix: dlygate4sd2_1, threshold between
70 and 90 ps at tt. Run: hand deck of the pfd bench, tt.

## refdelay bench: code sweep too slow
What failed: one transient stepping the code every reference period needed 2 ps steps for 0.02 ps
accuracy, ~17 min a corner; 10 ps steps left +-0.1 ps of noise on 1 ps steps.
Cause: every idle ns of 128 periods costs fine steps. Fix: one 1.8 ns run a code (code sources
altered, no re-parse), 5 ps steps: ~3 min a corner, step noise ~0.02 ps. Run: refdelay bench, tt.

## ring: first ring latched instead of oscillating
What failed: the first three-stage deck settled to a static 0.22 V differential state.
Cause: each stage wired as a non-inverting buffer, so the loop had positive feedback.
Fix: stage 1 takes o3 crossed (o3n on the transistor that pulls o1n). Run: hand ring deck, tt.

## ring: f_free fell 9.6 % from -40 to 125 C at fixed codes
What failed: band 22 at 1.1 V ran 3.24 GHz at -40 C and 2.94 GHz at 125 C with a flat 100 uA ibias.
Cause: with a flat tail current the swing shrinks against VT when hot and rppd rises 3 %, so every
stage slows. A fully ptat tail overshoots to +2.1 %. Fix: the tails follow a widlar (ten emitters
against one) mirrored up by a pmos pair, about 75 % ptat: -0.8 % over the range.
Run: hand ring deck with the cell's stand-in loads, tt at -40, 27 and 125 C.

## ring: hold range short with 0.25 mA of injection
What failed: a single half-period pulse swept over one period moved the phase by at most 0.41 rad at
3.23 GHz, h = 0.41 % (target 0.5-0.7 %). Cause: injection current sized from the tail alone.
Fix: 0.38 mA injection tail (Nx=2): 0.68 rad, h = 0.58 % up and 0.67 % down.
Run: hand ring deck with ideal 350 mV pulses into inj_p/inj_n behind 350 ohm, tt.

## osc bench: whole deck would not converge, then aborted in the first edges
What failed: the operating point of the ring with its real loads failed at the default gmin, and a
200 uA, 10 ps start-up kick stopped the transient (timestep too small in a divider transistor).
Cause: the npn13G2 model's thermal node goes to NaN on some Newton paths; which gmin avoids it changes
with the deck. Fix: gmin 1 nS with the other values tried in turn on a failed run, and a 50 uA kick
with 50 ps edges. Run: osc bench, tt.

## osc bench: 13 minutes a corner
What failed: the 66 runs took 13 min at tt. Cause: the bandgap, the pulse generator and the sampler
were three quarters of every run's time, though the first two only hold a static state with
injection off. Fix: the sweep holds the pulse generator's outputs at its own solved levels behind
its 350 ohm loads and biases through rppd, in one ngspice session per sweep; the two inj_en runs
keep the real pulse generator. Still open: with the real sampler (a third of each run) a corner takes
13-17 min on a shared machine. Run: osc bench, tt.

## cp: the trap "drift" was ringing of the meter current, not the pump
The 20 uA/us drift in the earlier entry is trap integration's undamped alternating mode: i(vmeas) from
the source holding vctrl swings +-2.5 uA from one time step to the next about the right value (two
neighbouring points average 47.95 uA against 47.96 uA with gear) after the step of a switch edge. The
pump's currents and nodes did not move. Fix: the cp bench takes static currents from operating points
and charge from the integral of the current into the real filter, which trap integrates exactly.
Run: the colleague's hand deck t1 at tt, points printed one by one.

## cp: operating point failed with en low and with several pump copies
With en in series above the up lv pull-down, en = 0 left two nodes between off devices; the
operating point failed at fast and, with several copies of the pump in one deck, at tt. Fix: en at
the bottom of the series pair, one pump in the bench and the codes stepped by alterparam; a
source-driven pull-down tried on the way conducts backwards from its driver and was dropped.
Run: hand decks t1i, t1l, cp_dc3 at tt and fast.

## cp: lv pull-down latch shifter still swallows 80-100 ps pulses
Steering pump with lv nmos pull-downs under hv cascodes at vcas ~1.5 V and a cross-coupled hv pmos
latch. An 85 ps pulse at the up port (kit buf_2 driver) reaches only ~1.0 V there and pulls the latch
node to 1.0 V; the other side's pull-down (through a nand2) does not release in time, so the latch
never flips: pulse_gain_pct 2 % at tt, charge_both_fc 2.3 fC. With 280 ps pulses it flips but the
2 um pmos pull the nodes back slowly: 182 % gain at tt, 15-17 fC both-on. 6 um pmos stop it flipping.
Cause: a ratioed latch needs the pull-down to beat the pmos for the whole set time, and its rising
edge is as slow as the pmos. Still open; next: drive both steering gates from a differential
current-mode stage (both edges actively driven), or move the down switching to lv steering switches
and the up switching to a pmos pair whose gates are capacitively coupled with a dc keeper.
Run: bench cp at tt and slow; hand decks cpt, cptw.

## cp: operating point at fast with en low still fails
At fast (-40 C) the bench's en = 0 operating point (leak_na) fails: the lv stack under the up
pull-down floats between the off en device and the hv cascode. A 0.5 um lv pmos keeper to vlogic on
that node let fast complete, but then other operating points found wrong solutions (mismatch 146 %
at fast, 207 % at tt), so it was taken out. Still open: give every latch and stack node a dc path.
Run: bench cp at fast and tt.

## vwin: thresholds followed the bench's bias resistor
With ibias from a 30 um rppd to vdd, the thresholds came out at 1.33 and 0.62 V instead of 1.5 and
0.7 V: the resistor gave 88 uA (vdd minus the 1.15 V ibias node over ~15 kohm), and the ladder is
ibias/10 through rppd, so the thresholds scale with whatever feeds ibias, vdd included. Fix: the
bench takes ibias from the bandgap cell (vbg/R), which the ladder is built to track; the thresholds
then land within 22 mV of 1.5 and 0.7 V at tt, slow and fast. Run: bench vwin at tt, schematic.

## osc bench: inj_en runs at fast found no operating point with the bandgap
What failed: the two inj_en runs, with the real bandgap and pulse generator, stopped at fast with
"no waveform written". Cause: that deck has no operating point at fast with any gmin from 0.1 nS to
0.1 uS (trouble in the bandgap core's xqa); and ngspice's errors, on stderr, landed after the run's
end marker, so the retry never started. Fix: stderr merged line-buffered into the log, a run without
its waveform counts as failed, and every run biased through rppd (the tails follow ibias only
logarithmically). Run: osc bench, fast.

## lock bench: no operating point for the whole loop
What failed: every whole-loop deck stopped at the operating point ("temperature limiting function
received NaN", trouble in an npn13G2 of the bandgap or the pulse generator), with every gmin from
1e-11 to 1e-7 and with KLU or Sparse. Cause: the npn13G2 model's self-heating node goes to NaN on
the Newton path from ngspice's own starting point; each block alone converges. A first fix, a .nodeset guess from the same deck solved with selft=0,
converged at tt by hand and failed at all three corners in CI, so the outcome hangs on the
smallest difference between decks. Started with uic from .ic values for every node, the first time point
failed the same way. Fix: .ic values for every node, without uic, taken from two smaller
solutions that do converge (the deck with the bandgap's outputs fed by rppd resistors and
selft=0, and the bandgap alone); ngspice holds every node there for the operating point, which
then converges at once, and 12 ns settle before the first reference edge. Runs: lock bench at tt
by hand; CI lock runs at tt, slow and fast; a 1 ns run of the CI's alignment deck at tt.

## lock: control voltage dumped before the first reference edge
What failed: the first transistor lock run settled to 15 ps peak to peak with a 281 ps static
offset and a slip flag set. Cause: the pump was enabled from time zero, while divided-clock edges
reached the detector 8 ns before the first reference edge; dn stayed on for nearly a reference
period and pulled vctrl from 1.008 V to 0.69 V, so the ring left the hold range and slipped.
Fix: the pump is enabled, and the slip flag cleared, half a reference period after the first
reference edge, as the sequencer must do on entering tracking. Run: lock bench at tt, hand run.

## lock: control voltage lost at the first time step
What failed: in the CI lock run at tt, vctrl fell from its preset 1.027 V to 0.09 V within the
first time step of the alignment run, so the ring ran free at 2.74 GHz and never locked. Cause:
the starting state came from an operating point of the stand-in deck solved with `op`, which does
not apply .ic, so the filter floated to 12 mV there; the .ic lines then held the cap_cmim
subcircuits' inner nodes at 12 mV against vctrl at 1.027 V, and through their 55 mohm series
resistors they won. Fix: every node of the filter (vctrl, its inner net and the plate node of each
cap_cmim) is set to the preset in the starting state, read from the filter's own subcircuit.
Run: CI lock bench at tt; the fix in the lock bench at tt, hand run.

## lock: stand-in deck with vctrl held had no operating point
What failed: the first form of the fix above, a source holding vctrl at the preset in the stand-in
deck, stopped that deck's operating point (timestep too small in the pulse generator's xqbias).
Cause: the same fragile Newton path of the npn13G2 model; any change to the deck can move it.
Fix: the stand-in deck is solved as before, with the filter floating, and only the starting
state's filter nodes are changed. Run: lock bench at tt, signoff sim.

## lock: power-up from zero supplies as the starting state
What failed: the whole deck started with uic from zero and its supplies ramped over 2 ns ran
at 6.25 ps steps, but vbg was still at 1.10 V after 65 ns and the pump's cascode bias vcas at
0.13 V, so the level shifters could not switch; with 10 to 100 ps steps (trap or gear,
self-heating on or off) the run stopped with "timestep too small" on a bias npn13G2 (pulsegen
xqref, vwin xqm, outbuf xqt1) between 35 and 60 ns. Cause: the bandgap's start-up takes over
100 ns, and the pump's bias starts from a current of a fraction of a microamp. Fix: not used; the
bench keeps the stitched operating point. The slow start of the pump's bias is for the start-up
sequence to wait out (the sequencer waits for vbg_ok). Runs: hand decks at tt.

## lock: ring-deck preset 0.55 % slow in the whole deck
What failed: the band and vctrl chosen on the ring deck (band 22, vctrl 1.027 V, 3.200 GHz with
its bias through rppd) ran at 3.1826 GHz in the whole deck, 5400 ppm slow, beyond the hold
range. Cause: the ring deck biases the tails through rppd from vdd, the whole deck through the
bandgap. Fix: short runs of the whole deck with no reference edge finish vctrl by secant steps
(1.062 V, 14 ppm); the bench fails when its best preset is over 1000 ppm off. Run: lock bench at
tt, hand run with the tune skipped.

## cp: up shifter stuck on in the whole loop
What failed: in the lock run at tt vctrl rose 43 mV in the first five reference cycles (about
180 fC a cycle, against 2 fC for the 50 ps error), the ring left the hold range, slipped one
output period and locked again with the detector 303 ps off (settled 2.9 ps, slip flag set).
With en low and dn held high before tracking starts, the down latch's nodes drifted and vctrl
fell 11 mV in 12 ns. Cause: the ratioed latch shifters (see the entries above); with the
detector's 390 ps pulses the up latch did not reset in time. Fix: the cross-coupled pmos are
replaced by 4 kohm rppd pull-ups, and the down switch is driven through three inverters from the
node that falls with dn, so both switches turn on at a driven edge and off at a resistive one
and both pulses are stretched alike. Hand deck at tt with 400 ps pulses: both together +0.2 to
+0.7 fC, up 60 ps longer +3.0 fC, dn 60 ps longer -2.0 fC (2.7 fC expected). The shifters draw
1.2 mA more. Runs: lock bench at tt, hand run; hand deck of the pump at tt.

## lock: start error under 50 ps at the fast corner
What failed: at fast the ring's phase against the reference was still moving 13 to 24 ps a cycle
at the end of the ten-cycle alignment run, so the lock run, placed 50 ps off the phase that run
read, started 27 ps off its final lock and settled to 6.4 ps peak to peak in 42 cycles. At tt and
slow the alignment had settled to within 1 to 3 ps a cycle and the start was 85 and 56 ps off.
Cause: the injection pulls in more slowly at fast from the alignment run's start. Fix: open (a
longer alignment run, or the locked phase extrapolated from its last cycles); the bench now fails
when the start is under 50 ps off the locked phase. Run: lock bench at fast, signoff sim and CI.

## lock: slip flag set at slow
What failed: at slow the slip flag was set over the last ten cycles of the lock run, cleared just
before them, while the loop stayed locked (0.27 ps peak to peak). Cause: not yet found; the
detector holds a 52 ps static offset there, so one of up and dn is alone for about 52 ps each
cycle, against a flag threshold of about 80 ps at tt that has not been measured at slow. Fix:
open. Run: CI lock bench at slow.

## swaps: transistor refdelay out of trim reach in the behavioural loop
What failed: with refbuf and refdelay on transistors and the rest behavioural, the code that
centres the detector was 196, past the 7-bit trim; at code 127 the detector sat 65 ps off and the
slip flag was set. Cause: the transistor refdelay's fixed delay is matched to the transistor
divider chain, not to the behavioural dividers' estimated delays. Fix: none in the swap deck; the
swap stays on its stand-in in the later swaps, and the whole transistor loop centres at code 103
at tt. Run: `make swaps`, tt.

## swaps: a run ending on a source breakpoint
What failed: the ring swap's lock run stopped with "timestep = 0, trouble with node ref" at
213.753 ns, after all 40 reference cycles were written. Cause: the run ended at the start of the
reference's falling edge, one of the source's breakpoints. Fix: runs end 0.4 of a reference
period after their last edge; the rerun locks at 0.896 ps. Run: `make swaps`, tt, ring swap.

## swaps: stand-ins read the refbuf cell's edge a step late
What failed: with the refbuf cell, single ref_d edges moved by up to 3.6 ps (settled 2.75 ps).
Cause: the stand-ins' adc bridges fire at the first time point past vlogic/2, and the cell's fast
edge crossed edge_watch's 0.1 V window within one 6.25 ps step. Fix: swap.py puts an edge_watch
(0.25 ps steps within 0.3 V) on every cmos net a cell drives into a stand-in: 0.33-0.49 ps.
Run: `make swaps`, tt, refbuf swap.

## swaps: no operating point with the pump cell and vctrl held
What failed: the cp swap's deck, with en low, stopped at the operating point with every gmin.
Cause: holding both vctrl and C1's node by .ic; not traced inside the pump. Fix: swap decks hold
only C1's node, and vctrl follows it through R. Run: hand decks of the cp swap, tt.

## swaps: cml2cmos swap had no operating point
What failed: NaN in xc2c.xqb at the operating point, with every gmin and with selft=0; the cell
alone converges. Cause: the npn13G2 model's Newton path in the larger deck. Fix: bipolar cells
are solved alone at the stand-in deck's levels and held by .ic for the operating point;
ngspice's transient op is capped (optran), which ran over 25 minutes at its default.
Run: `make swaps`, tt.

## swaps: ring 1.2 % slow in the loop deck
What failed: the ring-deck preset ran at 3.162 GHz in the swap deck and slipped every cycle.
Cause: 17.0 kohm bias feeds against the tuning deck's 15.7 kohm, and other loads. Fix: the swap
deck's own secant runs finish vctrl (1.1023 V, 3.20018 GHz). Run: `make swaps`, tt, ring swap.

## swaps: sampler transient stopped by self-heating NaN
What failed: before the pump change, the sampler swap stopped twice about 20 ps after a clk_s
edge on NaN in xsampler.xqbias. Cause: the npn13G2 self-heating node. Fix: a swap whose
transient stops on that model is rerun with that cell at selft=0 and says so (every sampler device
under 0.5 mW); the recorded sweep did not need it. Run: sampler swap, tt, hand reruns.

## ring: tail reference and beta helper over 1.6 V at fast
What failed: with an npn beta helper on the tail line, the reference transistor's vce was two vbe,
1.68 V at fast (-40 C), and the helper's own vce 1.598 V; the injection tail's was 1.579 V.
Cause: stacked vbe at cold and vdd 2.625 V. Fix: 1.5 kohm in the reference's collector, 5 kohm
in the helper's and 920 ohm in the injection tail's; 1.55, 1.34 and 1.27 V. Run: hand operating
point of circuits/ring.spice at fast, schematic.

## osc: runs held at a starting state drifted and read a wrong supply sensitivity
What failed: runs whose operating point held every node at the deck's starting state (power-up
and settle, benches/start.py) took about five times a plain operating point, drifted by over 2 %
for 17 cycles away from the start's band, and read the ring's supply sensitivity as 24 %/V.
Cause: that start leaves the bandgap some hundred nanoseconds from settled, so its current still
moves with vdd (2 % of ring current per 10 mV). With the deck's own operating point the same runs
read 0.25-0.4 %/V. Fix: each run from its own operating point; then the bandgap's nodes held at
its own operating point at the run's supply; the starting state last, with 30 more settling
cycles. Run: osc, tt and slow, and hand runs of the supply pair at tt, schematic.

## osc: gmin of 100 nS moved the bandgap
What failed: a supply run retried at gmin 1e-7 ran 0.45 % fast against its pair at 1e-9, giving
22.5 %/V. Cause: 100 nS from every node to ground loads the bandgap's high-impedance nodes. Fix:
measured runs retry only down to 10 nS, and compared runs (supply, injection shift) share one
gmin and one start. Run: osc, tt, schematic.

## cp
### cp: a switch under each cascode leaves the cascode's source to decay between pulses
What failed: with the 4 kohm pull-up shifters replaced by a latch (hv pmos over lv pull-downs under
hv cascodes) and both switch pairs driven on both edges, the cp bench driven by the real pfd gave
the zero of charge per cycle 80 to 125 ps off and the slope 57 % high at tt (385 ps pulses), 9 %
high with 700 ps pulses, and 700 ps from the up input to 90 % of Icp. Cause: while a pump is off
its output cascode keeps draining its own source node (po2) into vctrl below threshold, 0.3 V in
a cycle on ~40 fF, and each pulse first recharges it from the source (up to 12 fC, 270 ps of Icp);
the up and down sides, and their dump sides, decay by different amounts. Shrinking the cascodes
and sources (64u to 16u, 128u to 32u) shortened the settling but left the offset. Fix: the
steering pair is the cascode pair itself (gates between the cascode bias and the rail), so the
pair's sources are the source's drain and no node floats. Runs: hand decks h1-h8 of the cp sweep, tt.

### cp: the steering gates' drivers pump charge into the cascode bias
What failed: with the cascodes switched by their gates, vcp rose and vcn fell ~25 mV a cycle
until the sources cut off (vcp 1.43 V after 130 ns). Cause: each on edge returns the gate's charge
(~27 fC) to the bias node, ~55 fC a cycle on each side (11 uA at 200 MHz), more than the 5 uA
diodes. Fix: 40 uA diodes and 8 pF on vcp and vcn (2 pF left the slope 35 % high, 8 pF 24 %).
Runs: hand decks h9-h16 of the cp sweep, tt, with a meter in the driver's supply.

### cp: operating points need the pseudo-transient start and come out wrong
What failed: the sweep's start with C1 at 1.1 V failed (NaN from the first iteration) and the
static deck's operating points after gmin and source stepping failed came out with 50-100 uA
through a pump that was off (v(dn) 1.2001 V behind a kit buffer: not a solution). Cause: not
traced; the pump's op needs the stepping methods at every point. Fix: .nodeset of the latch and
bias nodes in the sweep and rshunt=1e12 (1 pA a volt) in both decks: every point then converges
by source stepping and the currents agree across the window. Run: cp bench at tt, hand decks dbg4-dbg9.

### cp: the up level shift is slower than the detector's pulse, and the charge slope is 18-25 % high
What failed (open): the cp bench with the real pfd gives slope_err_pct 22 % and zero_ps 23 ps at
tt, 25 % and 21 ps at slow, 18 % and 24 ps at fast (5 ps steps; 20 ps steps agreed within 1 % and
1 ps); the up side reaches 90 % of Icp 0.61-1.16 ns after its input (the latch's 1.2 V-driven
pull-downs under hv cascodes, then a 16u pull to vcp with 1.4 V of drive), longer than the
detector's ~0.7 ns pulse (a second reset delay cell, 1.06 ns pulses, left the slope 17 % high).
The slope error is on both sides of zero alike; its cause is not traced (candidates: the 4-8 mV
kicks on vcp/vcn, the cascodes' gate feedthrough into vctrl). Next: a faster up shift (the up
steering pair driven by an lv-switched current into a pmos diode, or a pmos pair with an nwell at
a vdd-1.2 V rail), then the slope. Runs: cp bench tt, slow, fast (2026-12-21), schematic.

## pulsegen: width from open-loop CMOS delay (first-cut review FC2)
What failed: the first cut's width (two starved 1.2 V stages plus gate delays) was +44 to +52 % off
T_out/2 at slow and -26 to -32 % at fast. Cause: nothing in it follows the ring's RC. Fix: the
width is the delay of replica ring stages (a quarter of the ring's stage, on its band code and vctrl);
row pulse_width on the pulsegen bench. Run: pulsegen bench, first-cut review.

## pulsegen: three replica stages were 65 % too long
What failed: a line of three replica stages (of the first, capacitor-band ring) gave 263.7 ps
against T_out/2 = 159.4 ps (+65 %). Cause: each line stage switches from a settled full swing, so it
is about 1.5 ring stage delays (the ring's stages never settle). Fix: the pulse runs over two line
stages, and the replica's node capacitor is trimmed at tt: tt +1.1 %, -1.1 %. Run: hand decks and
pulsegen bench, tt, schematic, 2026-12-21.

## pulsegen: injector half on with inj_en low
What failed: 31 % of the injector's tail flowed with inj_en low, and the pulse reached 0.26 of
0.38 mA. Cause: hv nmos switches gated from vlogic under the output pairs: 1.14-1.2 V of gate left the
npn tails in saturation, so the pairs carried half the fixed pair's current. Fix: inj_en shifted to
2.5 V levels (resistor-loaded hv nmos), every switch gated from 2.5 V, the fixed pair through an equal
switch: 1.7 % with inj_en low, 1.4 % between pulses. Run: pulsegen bench, tt, schematic, 2026-12-21.

## pulsegen: rppd bias gave the replica half its current
What failed: ibias_pg through 15.7 kohm of rppd from vdd (the first cut's bench bias) gave 53 uA, not
100 uA, into the ring-style bias input, so the replica ran at half swing. Cause: the new input sits at
two vbe plus 0.15 V (1.66 V), not one vbe. Fix: the bench biases from the bandgap cell as the top
level does, started by benches/start.py. Run: hand deck, tt, 2026-12-21.

## cp
### cp: the static deck's operating points still go wrong at fast
What failed (open): at fast, with rshunt, three of the 30 operating points still come out with
up at 151 or 153 uA or -58 uA where its neighbours give 22.6 and 129.7 uA (mismatch_max_pct 149);
the kit buffers' outputs sit 0.18 mV off their rails there. Cause: not traced (as the entry above).
Fix so far: the deck prints op_residual_uv and the bench fails above 10 uV (0.16 uV at tt), so a
wrong point is no figure. Run: cp bench at fast, hand deck fdbg.


## hold and soa: no operating point for the ring-level decks
What failed: the first soa deck found no operating point at four of its six corner and
temperature points (the npn13G2 thermal node went to NaN in the bandgap). Cause: ngspice's Newton
path through the npn13G2 model in a deck of several bipolar blocks. Fix: benches/start.py powers the
deck up from zero supplies with self-heating off, puts in the bandgap's own operating point, and
settles it for 30 ns with self-heating on, every node held by .ic for that run's operating point;
the soa bench then ran at all six points and at 2.375 V, -40 C. Run: soa bench, tt, slow, fast.

## start: settling run lost an npn13G2
What failed: the settling run stopped on "timestep too small" at the fast corner (xdv1.xq12) and,
with a 20 ps step, at tt (xbg.xqa). Cause: the thermal nodes were left for the operating point to
find with every other node held, and the step was larger than the 6.25 ps that the lock bench's
power-up had proven. Fix: the thermal nodes start from zero, held like every other node, and the
start runs at 6.25 ps. Run: hold bench, fast.

## hold: band search by switching bands from one start
What failed: free-running runs at bands 8, 16 and 24 from a start at band 16 gave 3.915, 3.454
and 3.932 GHz at tt. Cause: the band-switched ring settles slowly after its band bits change (2 uA
pull-ups in its level shifters, a 21 kohm and 0.6 pF filter on its tail line), and the band-16
state itself had not settled after 10 ns. Fix: every band that the search tries gets its own start,
and the start settles for 30 ns. Run: hold bench, tt, hand decks.

## hold: vctrl pulled down by the uncharged filter
What failed: the ring drifted 0.65 % over 9 ns in the first free-running runs. Cause: the
power-up is too short to charge C1 (20 pF behind 18 kohm), so the state held vctrl at 1.049 V
against its 1.1 V source and the ring's fine bias followed on release. Fix: start.initial_state
takes held nodes for the settling run (the filter's nodes at vctrl), and the hold deck sets vctrl
through 1 kohm, so a new vctrl settles in about 2 ns. Run: hold bench, tt, hand decks.

## soa: collector-emitter voltage of the band-switched ring and the tails at low supply
What failed: with the band-switched ring, vce_max_v is 2.28 V at tt 125 C, 2.12 V at slow -40 C
and 1.75 V at fast 125 C, over the model card's 1.6 V (xring.xq3xf in the slow and fast logs); and
vce_min_v at 2.375 V, -40 C is 0.080 V at tt, 0.060 V at slow and 0.076 V at fast, under 0.3 V
(xob.xqt1, the output buffer's tail, in the fast log). Cause: not traced; these are the ring's and the output buffer's designs.
Fix: open, for the ring's and the output buffer's designers. Run: soa bench, tt, slow, fast,
schematic, ring md5 3d5a3185, pulse generator md5 1ad2b27f.

## hold: no lock 0.4 % below the free-running frequency at slow
What failed: at slow (band 26, vctrl 1.1441 V, f_free 3.2000 GHz) the run with the reference
0.4 % below f_free/16 slipped (1.8 cycles over the last 20 reference cycles), while the run 0.4 %
above locked; hold_up and hold_down are 0 there. Cause: not traced; the hold range below the
free-running frequency is short of 0.4 % at slow with this ring and pulse generator. Fix: open,
for the ring's and pulse generator's designers. Run: hold bench, slow, schematic, 2026-12-21.

## hold: the fit misses the edges of the range at fast
What failed: `make hold CORNER=ff` fitted 0.575 % to the runs at +-0.4 %; its sweep (run by hand
from the same state after the target was stopped for time) lost lock at +0.52 % and held at
-0.63 %, and the run at +0.63 % stopped at 12.46 ns (timestep too small) with every gmin tried.
Cause: the range is not symmetric about the free-running frequency, which a two-point sine fit
cannot show; the stopped run is not traced. Fix: open; docs/hold.md records the sweep.
Run: hold bench and hand session, fast, schematic, 2026-12-21.

## outbuf: tail out of headroom at 2.375 V, -40 C
What failed: the soa bench read the output buffer's tail xob.xqt1 at VCE 0.076 V at 2.375 V,
-40 C, fast (row soa_headroom, at least 0.3 V); a hand operating point with both inputs at the
ring's crossing (vdd - 0.295 V) gave 0.053 V at tt. Cause: the dc-coupled stack. From the
crossing, the follower's vbe (0.89 V) and the pair's (0.90 V) leave 0.30 V at the tail node when
cold, and the tail's 0.25 V degeneration takes most of it; no degeneration or common drop gives
0.3 V back, and driving the pair without followers would load the ring's o2 with the pair's
Miller input. Fix: the followers reach the pair through 0.2 pF cap_cmim, and the pair's bases are
biased through 5 kohm from the ibias line, now 0.5 V (xrx, 5 kohm at 100 uA) over the tails' bias
diode, so the tail keeps about 0.5 V whatever vdd and the ring's level; the 0.55 V common drop
stays for the 1.6 V limit at 2.625 V. Least VCE in the buffer at 2.375 V, -40 C: 0.49 V fast,
0.46 V slow (soa bench, schematic, 2026-12-21); largest at 2.625 V: 1.52 V (slow, 125 C). The
bench's stand-in for ring stage 2 moved to the redesigned ring's levels (vdd, vdd - 0.59 V) behind
675 ohm, and its run to 12.5 ns so that the coupling (1.2 ns) settles before the measured 5 ns.
Run: hand decks at 2.375/2.625 V and -40/125 C at tt, slow, fast; outbuf bench tt, slow, fast;
soa bench fast and slow, schematic, 2026-12-21.

## lock: the whole deck ran 6 % fast at its preset with the band-switched ring
What failed: with the band-switched ring, the lock bench's whole deck ran 3.60 GHz at the ring
deck's preset (band 15, vctrl 1.104 V, 3.204 GHz in the ring deck) and still 3.41 GHz at 0.6 V;
the bench stopped at 62607 ppm. Cause: after the 30 ns power-up the ring's cross-coupled
reference line (nx, 0.6 pF charged by ia - iv, about 50 uA) sat at 0.07 V against 0.93 V at its
operating point, and took over 12 ns to come up, so the preset runs measured a ring with no
cross-coupled current. Fix: the starting state takes the bandgap, the ring's bias (every ring node
but its outputs, pair emitters and load taps) and the pulse generator from one operating point of
those three blocks alone; the first preset run then gave 3.2036 GHz at 1.104 V. Run: `signoff sim
signoff/kaoli.toml lock --corner tt`, hand copies of the tree at ring md5 bce1f11b, 2026-12-21.

## hold (second pass)

### hold: over its budget of 10 CPU-minutes a corner
What failed: the hold bench took 22.7 minutes at tt and 18.5 at slow (schematic, 2026-12-21, run A,
ring md5 bce1f11b) against 10. Cause: every transient starts with an operating point held by .ic
that ngspice reaches only by dynamic gmin stepping, 25 to 40 s each on this machine (about 250
Newton iterations at some 160 ms, against 4 ms an iteration in the transient), 6 to 8 of them a
corner; ringtune's law guessed band 17 at every corner, 2 to 9 bands off, so each corner paid a
second start (2.2 to 3 minutes) and free-running run; and the two hold runs (300 ns) cost about
2 s a simulated nanosecond, near 10 minutes alone. 25 steps a cycle instead of 40 saved little
(23 ms a step at 12.5 ps against 17 at 6.25 ps) and lost an npn13G2 (next entry). Fix so far: the
second tuning try by the ring's fine slope (2 to 3 tries instead of 3 to 5), one retry of a failed
run instead of four, no vctrl try where no band reaches 3.2 GHz, each stage printed with its step
count and run_minutes. Open: the start and the hold runs' operating points (a start of the whole
deck at its settled state without an operating point, uic, stopped an npn13G2 at the first step
with vctrl's filter left out of the state), and a first band guess from the deck itself.

### hold: the run at +0.4 % lost an npn13G2 at 25 steps a cycle
What failed: at tt (run A) the run at +0.4 % stopped at 12.58 ns, "timestep too small" after the
npn13G2 temperature limiter received NaN (the stand-in diode xq_ibias_vwin named), with gmin 1,
0.1, 10 and 0.01 nS; with the reference 0.3 ns later it stopped 0.6 ns after the first reference
edge. Cause: a time step of 12.5 ps across an injection pulse; the same deck at 7.8 ps ran past
13 ns. Fix: tuning and hold runs take 40 steps a cycle again. Run: hold bench and hand decks, tt.

### hold: a measured run retried at 100 nS of gmin
What failed: after four failed tries, the bench ran the +0.4 % run at tt with gmin 100 nS and
printed 0.7976 % from it. Cause: the retries took ringtune.GMIN_TRIES, whose last value moves the
bandgap and f by 0.4 % (ringtune's MEASURING_GMIN leaves it out), so the reference offset of that
run was not the one set. Fix: one retry, at 0.1 nS (RETRY_GMIN); that figure is void.

### hold: no lock 0.4 % below the free-running frequency at slow (again)
What failed: run A at slow (band 26, vctrl 1.1785 V, f_free 3.200253 GHz, 25 steps a cycle): the
run at -0.4 % slips (1.89 cycles over the last 20 reference cycles), +0.4 % locks; both figures
are 0 (fit through both phases 0.425 %). Cause: not traced; the range is not centred on the
free-running frequency at slow. Fix: open, for the ring's and pulse generator's designers.

### hold: the ring being changed reaches no band at 3.2 GHz
What failed: with circuits/ring.spice md5 0585b822 (in its designer's hands, 05:21), band 17 ran
1.8897 GHz and band 31 2.0104 GHz at 1.1 V at tt; at fast, band 17 2.8656 GHz and band 22 2.5380 GHz
(slower than band 17), and band 22's free-running run stopped once on an npn13G2 NaN at 3.52 ns
(ran at 0.1 nS). Cause: that ring's bands, not traced here. Fix: none in the bench, which now stops
when a band is twice the control window away; both runs were stopped by hand. Run: hold, tt, fast.

### start: the bandgap solved at the header's supply, thermal nodes at zero
What failed: start.py solved the bandgap alone at the header's {vdd} whatever the deck's supply
(the soa deck runs it at 2.375 V, a ring deck at vdd +-10 mV), and its final state held the
bandgap as the 30 ns settling run left it: the ring helper saw the ring current move 2 % per
10 mV of vdd and periods drift for about 17 cycles. Cause: the supply came from the header, not
the deck, and the bandgap's slow nodes (cascode bias, error amplifier, start-up) settle over
hundreds of nanoseconds. Fix: the bandgap is solved at the deck's own supply values (its source
lines), its thermal nodes included, and the final state takes its operating point again with
each bias output held at the settled deck's voltage. Run: hold bench, tt, slow (runs A to C).

## ring: cross-coupled tail off at the top of vctrl, injector saturated at 2.375 V
What failed: xring.xq3xf at 2.28 V (tt, 125 C) and 1.75 V (fast, 125 C), and xring.xqi1 at 0.14 V at
2.375 V, -40 C (soa bench, before this change). Cause: at vctrl 1.6 V the cross-coupled reference
(ia - iv) reached zero, so the cross-coupled tails carried nothing and their emitters floated a small
vbe under the outputs; the injection pair's bases sat at the pulse generator's levels near vdd, so with
o1n 0.7 V under vdd its collector fell to its emitter. Fix: a 10 uA floor into the cross-coupled
reference (xqfl, xmp5, xmp6); the injection pair's bases 0.12 vdd under the pulse generator's outputs
through compensated dividers; xqr's collector resistor 3 kohm. Hand decks (ring on sampler, output
buffer and divider, bandgap bias, injection pulsing, 8 ns; tt, slow, fast; 2.375/2.625 V, -40/125 C;
bands 0 and 31; schematic, 2026-12-21): least VCE in the ring at 2.375 V, -40 C 0.39 V (xq1c).

## ring: cross-coupled tails still over 1.6 V at 2.625 V, 125 C (open)
What failed: with the floor, the cross-coupled tails reach 1.74 V on (xq3xf, band 31, vctrl 1.6 V) and
1.84 V off (xq3x0-x4, band 0), fast, 125 C, 2.625 V (hand decks as above, schematic, 2026-12-21).
Cause: the outputs sit 0.3 V under vdd and the cross-coupled emitters one vbe (0.6-0.75 V hot) under
them; an off unit's emitter is at vss and a floor-current tail has no degeneration drop. Tried: each
load branch hung from vdd through its own common-mode resistor (0.35 V at every band, band-independent
because each resistor scales with its branch): every npn13G2 of the ring stayed at or under 1.57 V
(hand decks) but the ring's outputs, the sampler's, output buffer's and divider's inputs, fell 0.35 V
and the soa bench at tt, -40 C, 2.625 V gave xdv1.xqtm at 0.05 V (vce_min) and xring.xqi2 1.68 V with
the pulse generator's real levels, so that version was not kept. Fix: open; needs the divider's and
output buffer's headroom agreed with the ring's common mode, or the band units switched in their
collectors rather than their bases.

## ring: supply sensitivity at slow still +3 %/V
What failed: f rises +3.5 %/V at slow, band 26, vctrl 1.1 V (ringtune.run_matched, vdd +-10 mV, real
pulse generator, hand deck, schematic, 2026-12-21); band 0 gives -0.40 %/V and tt band 16 +1.2 %/V.
Cause: the bias line nt rises 0.43 mV per 20 mV of vdd (the tail currents +9 %/V; the bandgap's
ibias_ring), and the band units' tails a further +13 %/V through the drop of their base current in
the hv nmos pass switches (xmts<k>); the load switches' on-resistance (10 % of a band branch) falls as
their gate drive rises. Tried: switch gates at vgl = vdd - 1.8 V from an 18 kohm rppd: +3.0 %/V, since
the drop follows the same bias current; vgl = vdd - 2 vbe: the switches too weak at slow, 125 C (band 26
fell to about 1.7 GHz); a gate drive from a resistor also settled in over 40 ns from power-up (about 1 pF
of switch gates), past the starting state's 30 ns. Fix: open: a bias current with less supply
dependence and wider pass switches (xmts<k>), then the osc bench at tt, slow, fast.

## cml_div2: first divider's tails at 0.16-0.17 V at 2.375 V, -40 C
What failed: xdv1.xqtm and xdv1.xqts at VCE 0.16-0.17 V at 2.375 V, -40 C at tt, slow and fast (soa bench,
against soa_headroom >= 0.3 V); a hand deck of the old divider (bandgap bias, 0.59 V ring stand-in, tt,
2.375 V, -40 C, schematic, 2026-12-21) gave 0.197 V on the tails and 0.215 V on the follower tails xqtp/xqtn.
Cause: dc-coupled clock inputs put the clock pairs' emitters two cold vbe (about 0.9 V each) under the
ring's crossing at vdd - 0.3 V, less the tails' 0.17 V of degeneration; the redesigned ring's 0.59 V swing
also took the follower tails' collectors down. Fix: the followers reach the clock pairs through 0.2 pF
cap_cmim, the pairs' bases biased from the ibias pin, 6.2 kohm (xrx) over the tails' base line, so the
tails' VCE at the crossing is ibias x xrx whatever vdd and the input's level; resistor pull-downs for the
followers and a 400 ohm common collector drop. Hand decks (tt, slow, fast; 2.375/2.625 V, -40/125 C; 4.3 GHz
stand-in; measured 16-24 ns; schematic, 2026-12-21): least conducting VCE at 2.375 V, -40 C 0.441 V tt,
0.439 V slow, 0.449 V fast (xdv1 clock pair); largest VCE 1.518 V (xdv2.xq11, fast, 2.625 V, 125 C).
Tried first: xrx 5.6 kohm (first clock pair 0.34 V) and 4.7 kohm (second divider's off clock device
1.618 V at fast, 2.625 V, 125 C, once the coupling had settled: the early 6-12 ns window had read 1.556 V).

## cml_div2: ring stage 3's load 0.19 fF larger with the coupled clock inputs (open)
What failed: the first divider's small-signal input at o3p, 3.4 GHz, tt, 2.5 V, 27 C (ac hand deck, bandgap
bias, schematic, 2026-12-21): 2.15 fF and -8.7 uS, against 1.96 fF and -10.9 uS before the coupling; the
brief asked for no more load on o3. Cause: the followers' collectors 0.17 V lower (xrfc, more Cbc) and
their emitter network (coupling cap, its plates' wire loads, resistor pull-down). Tried: collector to vdd
2.11 fF; 0.1 pF coupling 2.11 fF; current-source follower tails as before 2.07 fF, with the collector at
vdd 2.03 fF; pull-down 5.2 or 8 kohm 2.17/2.16 fF. Fix: open; 0.19 fF is about 0.2 % of ring stage 3's
node (about 110 fF, estimated from 3.2 GHz and 675 ohm), for the ring's owner to accept or not.

## ring: the follow-up version was not kept
What failed: the ring's follow-up (10 uA floor under the cross-coupled reference, injector
bases 0.12 vdd under the pulse generator's levels, injection current a 30 % share of each band's
tail) was left without an osc figure: its ring deck found no operating point at tt (NaN in the
bandgap), and an intermediate version of it reached no band at 3.2 GHz in the hold bench (top
band 2.01 GHz at tt). Cause: not traced in the time left. Fix: the committed ring is the first
band-switched version (md5 bce1f11b), whose osc, hold and lock runs are recorded; the follow-up's
three ideas stay as the next attempts on soa_vce, soa_headroom and hold at slow (signoff/pending).
Run: hand ring decks and `signoff sim signoff/kaoli.toml hold --corner tt`, 2026-12-21.

## lock: the offset still drifts over the last ten cycles with the new pump
What failed: with the band-switched ring, the replica pulse generator and the cascode-steered
pump, the whole loop locked at tt (slip flag 0, start 61 ps off) but its ref_d-to-div offset
drifted by 0.22 ps a reference cycle through the run (-13.1 ps at cycle 10 to -19.0 ps at cycle
42), so the last ten cycles span 2.057 ps against the row's 2 ps. Cause: the pump's charge per
cycle crosses zero at -23 ps (cp bench, row pump_zero), while the bench sets the trim so that the
detector sits near 0 ps; the tracking loop then walks the free-running frequency, and the phase
with it, towards the pump's zero at the slow pole's pace (microseconds), which no run of 42
cycles reaches. Fix: not made in this session: the pump's zero within 2 ps (row pump_zero), or a
start at the loop's equilibrium found by short runs (net pump charge per cycle zero), as the
specification's lock figure allows. Run: `signoff sim signoff/kaoli.toml lock --corner tt`, copy of
the tree at ring md5 bce1f11b, 2026-12-21.

## cp (third pass)

### cp: the charge per cycle's zero at -23 ps was the dumps' drain voltage, not timing
What failed: pump_zero -23.2 ps at tt (cp bench, committed pump, rerun 2026-12-21). Measured in hand
decks of the sweep with meters in the four branches (tt, code 16, schematic): each of up and dn gives
~30 fC a cycle at zero offset (29.89 and 28.92 fC: both run for the detector's ~700 ps); the zero was
-24.1, -19.6 and -34.5 ps at codes 0, 16 and 31 (7-cycle fits), so neither a fixed skew nor a fixed
charge. With the four steering gates driven by ideal sources at equal timing (diagnosis only) the zero
stayed -22.3 ps, and -22.7 ps with gate swings cut to 0.8 V: not the drivers, not feedthrough. Cause:
the down sink's drain no1 sat at 0.2746 V with the current in the dump (drain at vdd) and 0.2530 V
into vctrl at 1.1 V, so each pulse took ~1 fC from its ~50 fF; po1 moved 4.7 mV only. Fix: each dump
ends in a diode near vctrl's middle (xdu, xdd): with ideal drives +3.8 ps, with the real ones -3.9 ps
(7-cycle fit). Runs: hand decks c0/c16/c31, id16, id16c (ideal drives), d16, tt, 2026-12-21.

### cp: the drivers pumped vcp and vcn apart, so the zero drifted through the sweep
What failed: with the diode dumps, the charge at zero offset rose from 0.02 to 0.98 fC over 26 cycles
at tt (cp bench: zero -9.1 ps at tt, -4.1 ps at slow, 2026-12-21): vcp rose 1.015 -> 1.18 V and vcn
fell 1.113 -> 0.965 V in 130 ns, still moving. Cause: the up drivers return each gate's charge (~1.4 V
x ~40 fF, twice a cycle) into vcp and the down drivers draw theirs from vcn; the 40 uA diodes restore
them over tens of ns. Fix: one switch rail vsw (a 36 uA diode stack with the 8 pF) for both pairs' on
level and for the reference stacks' cascodes; the up kicks go in as the down kicks come out at the
same edges. Charge at zero offset then steady at 0.16 fC from the first cycle. vcn is gone.
Runs: hand decks w16, w16b, w16c, tt.

### cp: one on level cost the down sink its headroom
What failed: with vsw at 1.04 V, mismatch_max_pct 3.30 % at tt (code 31, vctrl 1.6 V: up 106.2, down
109.8 uA), where the separate vcn had given 1.99 %; no1 fell to 0.145 V. Tried: both pairs and the
down sink twice as wide with vsw raised (xsw2 6 fingers): mismatch 1.22 % at tt but zero +20.3 ps,
slope 13.8 %, reset margin -151 ps (not kept). Kept: down pair 24u (w/l 48), its reference half 12u,
xsw2 6 of 8 fingers (vsw 1.08 V): 1.75 % at tt, 0.83 % at fast, 3.34 % at slow (2.62 % before).
Open at slow: the up source's headroom at 2.375 V and the down sink's pull against each other.

### cp bench: wrong operating points and a lost filter start
What failed: (1) the static deck's op at fast failed outright (transient op, timestep too small) with
the committed pump, and other points came back with the preset switch's gate at vdd (up 117-183 uA,
mismatch 112 % at tt) with the buffers on their rails (residual 2.8 uV, under the 10 uV gate);
(2) the sweep's op fell through gmin and source stepping to the transient op, which ignored the .ic,
so the fast and slow sweeps ran with vctrl at 0.41-0.46 V (zero -27.2 ps at fast was that). Fix: the
residual includes the preset gate, a failed point is tried again from vctrl 0.1 and 0.3 mV away;
the preset level shifter's pull-downs are 12u against 0.5u/1u pmos; the sweep sets .nodeset of the
detector's idle state and the filter, and fails when vctrl is more than 50 mV off 1.1 V at its first
edge (test in tests/test_cp_bench.py). Runs: cp bench fast, slow; hand decks op_t, sop, tt/slow/fast.

### cp: figures after the third pass (open)
cp bench, schematic, 2026-12-21 (tt, fast at 10:10 UTC, slow as below): zero_ps 3.07 / 6.39 / 1.80 ps
(tt/slow/fast; was 23.2 / 20.6 / none), slope_err_pct 8.0 / 8.0 / 7.3 % (was 22.2 / 25.1), reset_margin_ps
-96 / -144 / -82 ps (was -116 / -159), mismatch_max_pct 1.75 / 3.34 / 0.83 % (was 1.99 / 2.62),
run_minutes 4.5 / 6.4 / 4.4. Still open: the remaining zero at tt and slow (the up path's latch,
~790 ps from its input to 90 % at tt, is slower than the detector's 696 ps pulse, and its on and off
edges are set by weak releases), the full switching (next: a fast up drive: both steering gates moved
by equal driven edges from the 1.2 V side), and the mismatch at slow.

## ring benches (ringtune, osc, pulsegen)

### ringtune: "no operating point for band 26 at 1.1 V" at slow was a stop time 20 fs past the last step
What failed: ringtune.tune at slow (pulsegen and lock benches, CI run) stopped on band 26, vctrl
1.1 V, after every gmin and the held start. Cause: not the operating point: each try solved it and
then stopped at the run's last time point ("timestep too small" at 5.5691 ns on xpg.xq0b, and on
xring.xq3c in the held retry), because the stop time was rounded to four digits on its own
(5.5691 ns) while the step was 5.0628 ps: 1100 steps end at 5.56908 ns, and ngspice could not take
the 20 fs left. Every retry had the same stop time. Fix: the step is rounded first and the stop time
written as a whole number of those steps (ringtune.stop_time). The pulsegen bench at slow then found
band 26 at 1.1 V (3.1906 GHz) and printed width_err_pct 12.59 % (copy of the tree, 2026-12-21,
schematic).

### ringtune: operating points of the ring decks lost an npn13G2 thermal node in gmin stepping
What failed: at slow, 3 of 8 free-running runs of the osc sweep's deck (held pulse generator levels;
bands 0, 7, 26, 31 at 0.6 and 1.6 V) found no operating point with Sparse and 2 with KLU: dynamic
gmin stepping, true gmin and source stepping all failed after "the temperature limiting function
received NaN", and the transient op stopped on xbg.xqa. Cause: the plain Newton solve of these decks
fails from ngspice's first guess on every deck tried (with self-heating off everywhere too, and from
a .nodeset at the deck's own solution), so every operating point comes from dynamic gmin stepping,
whose default factor of 10 a step sent a thermal node to NaN on some paths. Fix: ".option
gminfactor=3" on the ring decks (ringtune.OP_OPTIONS, also start.py's bandgap alone): all 8 solved,
with Sparse and with KLU, in about the same time (hand decks, slow, 2026-12-21). Tried and not kept:
.nodeset of every node at a neighbouring band's or the deck's own solution (plain solve still failed,
gmin steps at 16 to 65 ms an iteration against 4), .ic held at the deck's own solution (248 gmin
steps at 130 ms an iteration), rshunt 1 pS, itl1 2000, noopiter (no gain), self-heating off in the
bandgap and the bench's bias diodes only (band 7 at slow still failed).

### osc: the real pulse generator's deck still finds no operating point at fast (open)
What failed: in the osc bench at fast (2026-12-21, copy of the tree, schematic) the supply pair and
the injection pair (ringtune.run_matched, real pulse generator and bandgap) failed their plain
operating points with gminfactor=3 at 1 nS (Sparse), then with the bandgap's nodes held at its own
solution, then at 0.1, 10 and 0.01 nS, and ran only from the deck's starting state (start.py):
8.5 minutes for the supply pair, and a supply sensitivity of 9.14 %/V that is not a figure to trust
(the starting state leaves the bandgap hundreds of nanoseconds from settled; see "osc: runs held at a
starting state drifted"). The trouble device is xbg.xqa in every failed log; with selft=0 on xqa
alone (12 uW) one of the two supply points solved and the other did not. Cause: not traced. Fix:
open; next is a start of these two pairs from the sweep's own solved operating point of the same
band (the held-level deck solves at fast: 60 of 60 inner runs, one after a retry).

### osc: over its 10 CPU-minutes a corner
What failed: osc took 20.6 (tt) and 18.4 (slow) CPU-minutes in the CI run and did not finish at fast
within 45. Cause: failed runs went through further tries each, and every sweep run was 22 cycles
of Sparse. Fix so far: the two entries above; KLU for the sweep sessions (18 % less than Sparse on
the same 8 runs; the compared pairs keep Sparse, since one of their operating points in two failed
with KLU at tt, and KLU can't hold by .ic a node that only OSDI resistors touch); the 60 inner band
runs at 8 settling and 6 measured cycles (every band within 1.6e-4 of 10 and 10 at slow); only the
vectors that wrdata writes are saved. Measured (copy of the tree, 2026-12-21, schematic): 13.6 CPU-minutes at
slow (8.5 in the 60-run sweep, two runs retried after KLU found no operating point), 13.9 at tt (with
8 and 8 cycles and a failed supply pair), 31.2 at fast (17.6 s a sweep run, 12 minutes in the failed
pairs above). Figures within their noise of the CI run at slow (1.3496/3.6568 GHz, 60.61 %, 3.363 %/V,
0.00029 %); the supply pair read 3.128 %/V at slow when it ran with the bandgap's nodes held, so that
figure moves by about 0.2 %/V with the start. Open: still over 10 at every corner; next are the
operating points (about a third of each sweep run) and the pairs at fast.

### ringtune.tune: every run at slow was run twice
What failed: the tune's runs at slow were each run a second time (the pulsegen bench took 11.5
CPU-minutes at slow). Cause: runs were sized by the tt law, and at slow the ring runs at about 0.8
of it, so 22 of the law's cycles held too few; the band search was a bisection (5 or 6 runs). Fix:
the first run is sized for a ring 20 % faster or slower than the law, later runs by the last
measured ratio; the next band comes from the law through the measured point (2 or 3 runs); vctrl's
first step from the law's fine slope, none where the band is already within tolerance at 1.1 V.
pulsegen at slow then took 7.69 CPU-minutes.

## ring (attempts of 2026-12-21)

### ring: soa_vce, attempt 1: a cascode over every tail (not kept: ring 14 % slower)
What failed: soa_vce, 1.918 V at tt, 125 C, 2.625 V (soa bench, schematic, ring md5 bce1f11b, pulse
generator 2dfcc1bd; xpg.xq2xf 1.918 V, xring.xq3xf 1.741 V). Cause: with band 31 and vctrl 1.6 V the
cross-coupled tails carry little or nothing, so their common collector sits a small vbe under the
outputs and the tail's emitter near vss; in the pulse generator's replica (a quarter current, Nx=1 pairs
that settle at vdd) every tail, the helper xqh (1.70 V) and the dummy stage's tail xq3tf (1.72 V) are
over 1.6 V too. Tried: one npn13G2 cascode over each stage's signal tails (Nx=4, ring; Nx=1, replica) and
one over its cross-coupled tails (Nx=1), bases on a line vcb = one vbe + 0.75 V (200 uA, 100 uA in the
replica, mirrored off the tail line into a diode and 3.75/7.5 kohm), so every tail, on or off, keeps
about 0.5-0.6 V and its cascode the rest; the replica's helper collector resistor 5 -> 10 kohm. soa
bench, tt, 125 C, 2.625 V: 1.534 V (worst now xdv2.xq11; ring 1.454 V xqh, pulse generator 1.467 V
xqnb). Not kept: osc bench at tt gave f_low 1.442 GHz and f_high 4.328 GHz against 1.702 and 4.823
(band 16 at 0.6 V 2.724 against 3.180 GHz, -14 %), since the cascode hides the tail collectors'
capacitance (about 65 fF at 1.5 V on each signal tail node, 16 fF on each cross-coupled one) that the
stage's edges draw on. Run: soa bench and osc bench, tt, schematic, 2026-12-21 (ring d0d75393,
pulse generator ab07e5b7).

### ring: soa_vce, attempt 2: the cascodes with that capacitance put back (open: ring_supply 1.51 %/V)
Tried: attempt 1 plus cap_cmim on each pair-emitter node: 54 fF on the ring's signal tail nodes and
14 fF on its cross-coupled ones (the hidden collectors less the cascode's own, from an ac deck of
the tail devices at 1.5 V, tt), 62/14 fF in the replica and 21 fF on its dummy stage. osc bench at tt:
f_low 1.717 GHz, f_high 4.871 GHz, overlap 62.51 %, band 16 at 0.6 V 3.215 GHz (+1.1 %), Kvco
426/441 MHz/V at bands 15/16 (421/439 in another helper's osc run of ring bce1f11b at tt the same
day), swing_min 292 mV (296), inj_shift 0.00031 %; but ring_supply 1.510 %/V against 1.5 (1.04-1.06
before). soa bench at tt: vce_max_v 1.535 V at 125 C, 2.625 V (xdv2.xq11; the ring's and the replica's
worst under 1.47 V), 1.543 V at -40 C, 2.625 V (xring.xqr, unchanged); soa_headroom 0.427 V at
-40 C, 2.375 V (xring.xq2t0). Cause of the supply figure not traced; the cascode line's current
comes from a pmos mirror whose output follows vdd (L = 2 um), and the tails now sit at 0.5 V of vce.
Not run: osc at slow, soa at slow and fast, the pulsegen bench (the replica's stage changed too, so
pulse_width must be re-read), hold and lock. Fix: open; next, the cascode line's current from a
cascoded or longer mirror, then ring_supply at tt and slow. Run: osc and soa benches, tt, schematic,
2026-12-21 (ring 9d0bffb6, pulse generator 615c74b8; /tmp/ring_d/ring_s2.patch).

### ring: hold at slow, attempt 1: injection current a quarter of the band's tail (not kept: no change)
What failed: hold_up/hold_down 0 at slow (the run 0.4 % below f_free slips). Tried: the injection tail
split like a stage's tail: 22 fixed units of 10 uA from the tail line plus band<4:0> binary units on
the band tail lines (a quarter of each stage tail at its density), 0.38 mA at band 16 as before and
0.46 mA at band 26 (read from the settled state at slow: +21 %). hold bench at slow (band 26,
vctrl 1.1544 V, f_free 3.200101 GHz): +0.4 % locked at theta 77.6 deg (76.3 before), -0.4 % slipped
(1.33 cycles spread); fit 0.405 % (0.425 % before): both figures 0. Cause: not traced; K did not follow
the injection current, so the current is not what limits the range at slow. A 9 ns hand rerun of the
+0.4 % deck with the injector probed: xqi1 keeps 0.51 V of vce or more in the pulse and carries up to
420 of the 460 uA (xqi2 11 uA), so the injector is not saturated either; inj_p - inj_n peaks at
0.16 V. Next: the pulse's width and place at slow (12.5 % off in an earlier hand run) against the ring.
Fix: open. Run: hold bench, slow, schematic, 2026-12-21 (ring 19a274ba, pulse generator 2dfcc1bd).

## hold and soa (bench economy, third pass)

### hold and soa: each operating point held by .ic cost 30-55 s of CPU
What failed: every transient of the hold and soa decks began with an operating point of 253 Newton
iterations, 33 s on the hold deck and 52-55 s on the soa deck, against 3.6-5.3 ms an iteration in
their transients (ngspice rusage on hand copies of the CI decks of 2026-12-21, tt); hold paid seven a
corner, soa three a point. Cause: the plain Newton try fails after 100 iterations and dynamic gmin
stepping follows, and with about 1000 nodes held by .ic each iteration of that operating point is
some 40 times slower than a transient's (perf: 64 % of it in one loop of ngspice itself, 1 % in the
PSP model). Fix: `.option noopiter` (straight to gmin stepping: 153 iterations, 27.7 s against 34 s
on the hold deck), and one operating point where there were several: soa settling and measuring in
one transient gave the same figures at 17.1-18.2 CPU-minutes a corner against 17.4-18.6 (not kept:
the gain was lost in the load, and soa would leave the ring-level benches' one start); hold's free-running part and both offsets in one transient (stop when, alter,
resume) were tried and not kept (below). KLU (`.option klu`) refuses the .ic rows ("KLU mode cannot
create a new element").
Run: hand decks in /tmp, hold and soa benches, tt, schematic, 2026-12-21.

### hold: free-running frequency read 8 ns after a vctrl step
What failed: the deck started and settled at the vctrl that the CI run had tuned at tt (band 14,
1.2548 V, 3.199978 GHz in its tuning run) ran 3.2037 GHz, 1166 ppm high. Cause: the tuning runs
start from a state at 1.1 V and read the ring 8 to 12 ns after the step, while its fine bias still
moves for some 30 ns (0.12 % to go after 0.155 V); the hold runs started from that state too, so the
ring drifted through them. Fix: open in the tree. The tried form (docs/hold.md, third pass) read
every frequency on a start settled at its own vctrl: started at the band and vctrl of an earlier
run, and where it missed, anew at the vctrl that the ring's slope gave; settled so, tt gave 0.5617 %
(40 steps a cycle) against the CI run's 0.5563 %. Run: `signoff sim ... hold --corner tt`,
schematic, 2026-12-21.

### hold: the one-transient session lost an npn13G2 at an injection pulse
What failed: the tried hold session (free-running part, then +0.4 % and -0.4 % in one transient,
stop when, alter, resume) stopped, timestep too small, 0.6 ns after a reference edge of the +0.4 %
part, where the injection pulse comes, the temperature limiter of the bench's stand-in diode
xq_ibias_vwin receiving NaN: tt at 40 steps a cycle (45.07 ns, 1 nS), at 25 (50.04 ns, 1 nS), at 32
(89.9 ns at 1 nS and 65.0 ns at 0.1 nS: no figure), fast at 32 (99.8 ns, 1 nS); five of nine
sessions. The second pass's form (each offset a transient from its own operating point) lost none
of the CI run's six at 40 steps a cycle. Cause: not traced; what the one transient changes for that
device (the reference altered while the transient is stopped, the ring settled at its own vctrl,
noopiter) is not separated. Fix: the one-transient form was not kept; benches/hold.py is the second
pass's. Run: hold bench in copies of the tree, tt, fast, schematic, 2026-12-21.

### soa: 14 ns of settling read the ring 0.54 V higher
What failed: soa at tt, 2.625 V, 125 C with 14 ns of settling with self-heating on after the
power-up (in place of the start's 30 ns and a measured run): vce_max 2.279 V in xring.xq3xf against
1.918 V (xpg.xq2xf) and xring's 1.741 V. Cause: the ring's cross-coupled reference line nx, xq3xf's
base, sits at 0.05 V after the power-up and reaches 0.73 V only some 25 ns into the run; the tail is
off until then. Fix: none kept; the one-transient soa run needs 31 ns of settling, as the start and
measured run have (figures equal to 0.3 mV); a start with the ring's bias at its operating point, as the lock bench's, would save some
17 ns a point. Run: soa bench, tt, 2.625 V, 125 C, schematic, 2026-12-21.

## lock: a start at the loop's equilibrium
What failed: the lock run at tt drifted 0.22 ps a reference cycle (entry above): the bench set the
trim so that the detector sat at 0 ps with the ring centred, where the pump's net charge is not zero.
Measured in the loop (equilibrium run, tt, committed pump before its third pass): +1.6 to +1.9 fC a
cycle at -6 to -9 ps and +0.28 fC at -38 ps, a line of 48.1 uA crossing zero at -43.4 ps, twice the
cp bench's -23 ps (the loop's detector is fed by refdelay and the divider chain, and vctrl sat at
1.114 V; not traced further). The first cycle after the pump's enable gave 0.6 fC and is left out.
Fix: the bench finds the trim at the loop's equilibrium by one short run of the whole deck (pump on,
two trims 24 codes apart, four cycles each, the pump's output current metered into the filter) and
starts the lock run there (trim 83 against the centred 54). The lock run then settled to 1.382 ps
peak to peak (row lock_typical, limit 2), slip flag 0, 44.83 mW, start 54.2 ps off. Run: `signoff
sim signoff/kaoli.toml lock --corner tt`, copy of the tree with the pump before its third pass,
2026-12-21, schematic; 65.5 minutes of wall time on the shared machine.

## lock: the refdelay step read off a wrong pair of edges at slow
What failed: the lock bench at slow stopped in its equilibrium run ("the trim moved the detector
-1.86 ps a code, against -76.75 ps from the refdelay run"; CI run of 2026-12-21, killed before its
end). Cause: trim_step took the last rising edge of each of two delayed copies of a 12 ns clock;
at slow the later copy's last edge falls past the run's end, so the two last edges were a period
apart, and the centring trim was computed with that step too. Fix: each early edge is paired with
the late edge nearest it (lock.delay_per_code, tested with a lost last edge). Run: `signoff run
signoff/kaoli.toml` (CI), lock bench at slow, schematic.

## lock: the pump's zero in the loop sits about 20 ps from the cp bench's
Seen (open): the equilibrium runs give the pump's net charge per cycle crossing zero at -43.4 ps
with the pump before its third pass (cp bench -23.2 ps) and at -24.8 ps with the third pass's pump
(cp bench -3.07 ps), at tt: the same -20 ps apart both times. Likely cause, not yet measured: the
detector's two inputs reach its flip-flops with unequal edges (ref_d from refdelay's output stage,
div from the TSPC divider; the cp bench drives both through kit and2 and buf_2 gates), so the two
flip-flops switch at different points of edges whose mid-points the bench compares. Next: equal
input buffers inside the pfd, then the cp bench driven through the loop's own refdelay and divider
outputs. The lock bench starts at the loop's equilibrium, so its lock does not rest on this.
Runs: equilibrium runs of the lock bench at tt (a copy of the tree and the CI run of 2026-12-21).

## lock: at slow the injection lock is still pulling in when the equilibrium run starts
What failed (open): the lock bench at slow stopped in its equilibrium run: "the trim at the loop's
equilibrium, 160, is outside 0-127" (CI run of commit 193e425, 2026-12-21). In its alignment run
(injection on, pump off) the detector's offset moved 27, 20, 15, 11, 8, 6, 5, 5 and 4 ps in
successive reference cycles (a ratio near 0.75 a cycle), so after 10 cycles the locked phase read
from the last five was not yet reached; in the equilibrium run the ring kept moving 4-5 ps a cycle
at both trims, and the charge per cycle was no line of the offset (-3.0, -0.6, +0.5 fC at -1, -4,
-9 ps; -0.8 to -1.2 fC at -52 to -62 ps; fitted slope 3.5 uA against 54 uA at tt). Cause: the
injection's pull at slow is weak (the hold range at slow is 0.41 % by its fit, and the run 0.4 %
below f_free slips, rows hold_up/hold_down), so the lock's own time constant is several reference
cycles; the pump's full switching also outlasts the detector's pulse by 144 ps at slow. Fix: not
made; next, the alignment run until the offset moves under 0.5 ps a cycle (sized by a step count
from the measured ratio), or a stronger injection at slow (hold rows). Run: `signoff run
signoff/kaoli.toml` (CI), lock bench at slow, schematic.

## lock: at slow the ring runs 0.5 % slow between pulses once the reference runs
What failed (open): a copy of the lock bench with 20 alignment cycles in place of 10 (and the
start 55 ps off lock) at slow: the detector's offset moved -26.6, -20.4, -15.0, -10.6, -7.9, -6.3,
then a steady -3.5 to -4.2 ps each reference cycle to the end, so the ring never locked, and the
bench stopped ("the trim that centres the detector, -15, is outside 0-127"). The preset on the same
deck, with no reference edge, had put f_free within 19 ppm of 16 f_ref (vctrl 1.1535 V), and vctrl
held 1.1533-1.1537 V through the alignment run; yet the ring's period between pulses (crossings in
the middle 60 % of each reference cycle) was 0.52-0.55 % long in cycles 5 to 19. At tt the same
reading in the locked run is 0.38 % (centring_preset_ppm 3806, CI run of 193e425). So with the
reference running, the ring's own frequency falls by some 0.4-0.5 %, more than the injection's
hold at slow (0.41 % by its fit), and most of it at tt (0.56 %). Row inj_shift (injection enabled,
no reference edge, 0.00029 %) does not see it, and the hold bench's f_free is read without
reference edges too. Cause: not traced; candidates are the pulse generator's replica or injector
disturbing the ring's bias or tail lines at each pulse, and a slow tail of the injected current
after the pulse. Next: the ring's period between pulses against its free-running period in a hold
run at tt, with the replica's and injector's currents metered. This likely explains hold at slow
and the lock at slow; the centring row (500 ppm) will need it. Run: `signoff sim
signoff/kaoli.toml lock --corner slow` on a copy of 1b6d48b with ALIGN_CYCLES 20 and PHASE_ERROR
55 ps, 2026-12-21, schematic.

## hold: the run 0.4 % above f_free stopped at fast at every gmin
What failed: in the hold bench's run at x = +0.4 % at fast (band 6, vctrl 1.2936 V, 40 steps a
cycle, the state from a tuning run with the reference running), the transient stopped at 16.47 ns,
about 0.5 ns after the fourth reference edge (timestep too small, the temperature limiting function
of an npn13G2 received NaN), at gmin 1 nS and again alone at 0.1 nS; the device named is the
deck's last npn13G2 (the stand-in bias diode xq_ibias_vwin), which ngspice checks first. Cause: not
traced to a device; with rshunt 1 pS on every node the same deck ran through, and both decks took
the same Newton iterations (12075 and 12073) and points up to 16 ns, so the option does not move
the run where it converged before. Fix: every hold and tuning run has rshunt = 1e12 (1 pA a volt).
Run: `signoff sim signoff/kaoli.toml hold --corner fast` on a copy, then its deck by hand, schematic.

## hold: at slow the ring sped up 0.1 % a reference period in every run from the start
What failed: with the reference running and inj_en low, every run of the hold bench at slow that
began from the start's state read 3.1945, 3.1972, 3.1992 GHz in its first three reference periods
(band 26, 1.12 V), and each tuning try the same way, so f_free was tuned on a moving ring; at tt
and fast the same runs settled within 0.01 % in the second period. Cause: the start puts the
bandgap's own operating point into its final state, and at slow that moves vbg from 1.1924 V (after
the 30 ns settling run) to 1.2004 V; the ring's tail line and the thermal nodes then settle to it
over some ten nanoseconds in every run. Fix: each tuning try starts from the final state of the try
before, and the hold runs from the final state of the try kept. Run: `signoff sim
signoff/kaoli.toml hold --corner slow` on a copy, schematic.

## pfd: own flip-flops' outputs taken from their feedback inverter: detector gain 1.76
What failed: with up and dn taken from the inverters that also hold the flip-flops, fed the reset
nand and the other side's slip timer, up - dn came out 35 ps for 20 ps at the inputs and the cp
bench's charge slope was 14.9 % high at tt (the row's limit is 10). Cause: the output node's load
changed with the other side's state. Fix: a separate output stage from sbu/sbd, as the kit's buf_2,
alike on both sides. Run: hand decks of the pfd bench, cp bench at tt, schematic, 2026-12-21.

## pfd: the reset line both sides share slowed the edges that came together
What failed: with the output stages apart the detector still gave up - dn = 22.2 ps for 20 ps and
64.7 for 60 (gain 1.08-1.11), the kit flip-flops' 1.06-1.08, and the cp slope 9.65 % high at tt.
Cause: rst_s sat at the top of each set stack, where the falling sbu/sbd kicked it through the wide
nmos' gate-drain capacitance: 0.2 V of dip when both sides switched together, 0.16 V less when one
did, so lone edges were 5-8 ps faster. Fix: rst_s at the foot of each stack: gain 1.01-1.04 at every
corner, cp slope 2.2 % at tt. Run: hand decks of the pfd bench (tt, slow, fast), cp bench, 2026-12-21.

## pfd: slip timer threshold from 65 to over 130 ps over corners
What failed: a timer node charged through two long pmos set the flag at 60-70 ps at tt, 85 at fast
and above 130 at slow; a slow sbu edge (300 ps at slow through three narrow nmos in series) and the
flag latch's own slow node added to it. Cause: the charging current and the latch's response both
followed the corner. Fix: wide switch pmos into an rppd and cap_cmim timer, a 2 um set nmos, the
flag latch's nodes kept off the output wire (its own inverter drives slip), and 2 um set stacks:
80-100 ps at tt, 60-80 at fast, 120-140 at slow (slip_in_lock 0 and slip_on_slip 1 at every
corner). Run: hand decks of the pfd bench with offsets 0-200 ps, tt, slow, fast, 2026-12-21.

## pfd: the operating point sat on the reset loop's balanced solution
What failed: the pfd bench's operating point had up and dn at 0.66 V and rst_n at 0.62 V; they fell
only at 1.3 ns, so the bench's edge counts were off by one and its widths came out negative. In an
earlier version a slow rst_s release (0.7 ns, a long inverter) also left the first reference edge
unfired and dn stuck high for a cycle. Cause: the loop up/dn - nand - delay - clear has a mid-rail
solution, which the operating point found; nodesets did not move it. Fix: the pfd and cp benches
hold up and dn low by .ic for the operating point; rst_s releases through a plain inverter. Run:
hand decks of the pfd bench, tt, 2026-12-21.

## sampler: retiming window never opened
What failed: the first short-window latch (clock delayed by long inverters, window = delayed clock and
not a further-delayed copy) never opened: decisions read 3 of 6 at tt. Cause: the clock comparator's
output rises slowly (0.55 to 0.66 V in 200 ps), and the narrow long stage that set the width was
kicked to 1.8 V by its input's edge and then fell as the first one rose. Fix: the width from a plain
long stage into a 15 fF cap_cmim, the window a nor of the two delayed copies: 6 of 6 at tt, 5 of 6
at slow and fast as with the kit flip-flop (the +-2 ps cases, entry above). Run: hand decks of the
sampler bench, sampler bench tt, slow, fast, 2026-12-21.

## soa: starts from the deck's own operating point found none or drifted
What failed: to cut the soa bench's start (power-up, 30 ns settling, every node held by .ic), the run
started from the deck's own operating point with only the bandgap's nodes held: found at tt (at
-40 C only with gmin 1e-10), none at slow 2.625 V 125 C or -40 C with gmin 1e-9 or 1e-10 (npn13G2
thermal node NaN at xbg.xqa), nor with a 4 ns power-up as .nodeset. A held operating point after a
4 or 12 ns power-up that solved the ring's and replica's bias lines (and the ibias lines and thermal
nodes) started with vce_max 2.0-2.6 V and was still 4-13 mV under the settled figure 12-24 ns on at
slow 125 C; solving only the bias lines before a 15 ns settling run left vce_min 15 mV low at tt
2.375 V -40 C (0.4247 against 0.4392 V). Cause: the held nodes are a power-up instant, not the
running state; with the lines solved, held tail emitters drew large currents, and the solved
thermal nodes sat at up to 24 K rise against 0.4 K settled (pulsegen deck's start), relaxing over
tens of nanoseconds. Fix: none kept; the bench keeps start.py's power-up (10 ps steps) and settling
(6.25 ps) and measures 7 ns. Run: soa bench, tt and slow, pulsegen bench tt, 2026-12-21, schematic.

## osc: the supply pair's deck found no operating point at fast, and runs after the first of a session failed
What failed: at fast the supply pair's deck (the real pulse generator, vdd 10 mV under the corner's)
found no operating point from ngspice's own first guess (NaN from an npn13G2 thermal node, xbg.xqa
first); the retries ended at the deck's starting state, which printed 9.143 %/V. At tt, once the
sampler changed (2026-12-21), the same deck's own operating point at band 16 failed too. In one
session of that deck with a few nodes held, the runs after the first lost their operating point
though each solved alone (fast, four runs; with `reset` between them as well). Cause: not traced
further than the Newton path through the pulse generator's cross-coupled replica stages and the
thermal nodes. Fix: every npn13G2 thermal node and the pulse generator's four outputs held for the
operating point only (the thermal nodes from the held-level deck's own operating point at the same
band, VMID and the run's own supply; the pulse generator's from the real deck's state at band 16),
every other node solved, each run in a session of its own. Run: osc bench at fast and tt; hand runs
of the pair at fast, schematic.

## osc: the supply figure moved with where each run's window began
What failed: at tt the supply pair read 0.880 %/V at gmin 1 nS and 1.094 %/V at 0.1 nS (held at the
corner's vdd), 0.823 held at each run's own supply, 1.031 from their own operating points. Cause: the
periods still settle, by 1500 ppm at cycle 10 down to 5 ppm at cycle 40, and a run with one more
crossing in its first nanosecond began its window, counted from the first edge, a cycle earlier in
that settling: 4e-5 of frequency against the pair's 2e-4. Fix: the supply and injection pairs are
read over their last 30 and 20 cycles (ringtune.last_frequency), so compared runs share a window in
time: then 1.003 %/V own, 1.011 held at each run's supply (0.1 nS), 1.001 (1 nS), 1.065 held at the
corner's vdd. Run: hand runs of the supply pair at tt, band 15, schematic, 2026-12-21.

## lock: the ring's frequency with injection off is not its frequency in lock
What failed: the lock bench preset vctrl with the reference running and injection off (design
review RL5) to -10 ppm of 16 f_ref at tt, and the lock run from there read the ring +1288 ppm fast
between pulses, early 10 of 10. Measured at tt at one vctrl: +356 ppm with injection off, about
+1900 ppm in lock with the pump off, some 500 ppm less with the pump on (slow: -2168, -39 and
-699 ppm); vctrl also rises about 3 mV once injection starts (the pump's own charge gives 0.5 mV)
and settles over some 30 ns. Cause of the shifts not traced (injection, the pump's enable).
Fix: the bench reads the ring between pulses in lock, pump on, divided clock aligned, corrected
for vctrl's settling, and moves the filter's start by secant steps between sessions until it is
within 250 ppm; the injection-off reading stays as preset_signed_ppm. Run: hand runs of
benches/lock.py at tt and slow (schematic, 2026-12-21); then -373 ppm in the lock run at tt.

## lock: the sampler balances only with the ring 0.24 % slow (tt)
What failed (open): nulling the sampler's early/late balance in the lock bench's search. At tt,
in lock with the pump on, the sampler's clock edge came 41.1 ps after the ring's rising crossing
with the ring +1679 ppm fast between pulses and 5.9 ps after at -1842 ppm (about 1 ps a 100 ppm,
as a hold of about 0.45 % gives), so the decision balances near -2400 ppm; there the trim at the
pump's zero was 137, outside 0-127, and the bench stopped. A run with the ring centred (-373 ppm)
kept early 10 of 10 over its last cycles. Cause: not traced; the sampling instant sits about
24 ps after the ring's crossing at centre (the clock pair's timing in the pulse generator, the
latch's aperture). The centring loop would drive the ring towards half its hold and rail the trim.
Next: the sampler's clock against the ring's crossing at centre in the sampler or hold bench.
The lock bench centres the ring instead and keeps the *_preset_* names for spur, static error and
centring. Run: `signoff sim signoff/kaoli.toml lock --corner tt` (schematic, 2026-12-21).

## soa: a 7 ns measured run read the headroom 7 mV high
What failed: with the measured run cut from 12 to 7 ns (one reference cycle after the first 1 ns),
vce_min at 2.375 V, -40 C read 0.4369 V at slow against 0.4297 V from the 12 ns run on the same
netlist. Cause: the sampler's tail (xsmp.xqtail) reads lower at each injection pulse after the
settling run; its least came 0.49 ns after the third reference edge (10.988 ns), outside 7 ns.
Fix: the 12 ns run kept (the entry above says 7 ns; 12 ns is what the bench runs). Run: soa bench,
slow, 2.375 V, -40 C, schematic, 2026-12-21.

## soa: the headroom figure moved 10 mV with the start's step sizes
What failed: the start's power-up at 10 ps and settling at 6.25 ps steps (in place of 5 ps, 22 %
fewer steps) moved vce_min at tt, 2.375 V, -40 C from 0.4392 to 0.4492 V (xsmp.xqtail at 5.9 ns in
both), while vce_max at slow 125 C stayed within 0.2 mV. Cause: after the 42 ns start the ring's
phase at the injection pulses and the sampler's latched decision depend on the integration (end of
settling: o1p 1.98 against 2.17 V, xsmp.qp/qn swapped), and the sampler tail's least VCE follows
them; the row reads one phase of many. Fix: the start's 5 ps steps kept, so the figure is the same;
the figure's dependence on the ring's phase is open. Run: soa bench and the bench of HEAD on the
same netlist, tt, 2.375 V, -40 C, schematic, 2026-12-21.

## cp bench: the static deck's operating points cost most of its time and carried 0.03 % of noise
What failed: each of the static deck's 35 operating points needed dynamic gmin stepping (14 of its
19 s at tt, most of 33 s at slow); a dc sweep of vctrl from the same states took a third of that but
gave mismatch_max_pct 3.364 at slow against 3.335, and with reltol 1e-4 the transient's operating
point at fast failed (timestep too small at xb0). Cause: at the default reltol (1e-3) both forms
stop 0.03 % of icp apart; at 1e-4 both give 3.341 at slow (icp_max 90.3316 uA either way). Fix: one
dc sweep a state at reltol 1e-4, the default back for the preset transient: 9.5 s at tt against
17.5 s (same machine load). Run: hand decks of the static deck at tt and slow, cp bench at tt, slow,
fast, 2026-12-21.

## lock: a pending down pulse at the pump's enable moved vctrl by -23 mV (slow)
What failed: in the lock bench at slow, the pump's enable right after the reference moved to meet
the divided clock gave one down pulse of about 49 uA for some 10 ns (0.5 pC), vctrl fell 23 mV and
then crept back and on through the lock run, so the ring centred at +31 ppm in the balance read
-668 ppm in the lock run. Cause: the detector's down side was left pending from the cycles before
the reference moved. Fix: one reference edge at the new place before the pump is enabled.
Run: hand run of benches/lock.py at slow (schematic, 2026-12-21). Also at slow: the centring trim
read after four pulses was -11 (the phase still pulling in); the balance's first trim is now kept
inside the range and read after six pulses, the trim at the pump's zero still refused outside it.

## lock: at fast the trim at the pump's zero is 139, outside 0-127
What failed (open): the lock bench at fast stopped: "the trim at the loop's equilibrium, 139, is
outside 0-127". The reference moved to meet the divided clock left +58 ps for the trim (code 122);
the pump's net charge was 0.65-0.80 fC a cycle at -1 to +2 ps and 1.85-1.90 fC at +23 ps (51 uA,
zero at -13.8 ps), about 0.9 ps a code, so its zero needs 17 codes more than the trim has. At tt
the same search gave 105 and at slow 58. Cause: the detector's skew at fast (refdelay's least
delay, the divider's and the reference buffer's delays) exceeds the trim's range. Next: the
refdelay range against the skew at fast (or its centre code). Run: hand run of benches/lock.py at
fast (schematic, 2026-12-21, before the pump-enable fix above).

## lock: the ring's centring moves by -400 to -700 ppm between the balance and the lock run
What failed (open): the lock bench reads the ring within 250 ppm of centre in its balance stage
(pump on, vctrl's settling corrected), yet its lock run reads -524 ppm at tt (balance -103) and
-669 ppm at slow (balance +61), over row centring's 500 ppm; with the pump-enable fix above, vctrl
ends within a few mV of the balance. Cause: not traced (the phase still pulling in at the balance,
the trim's move to the pump's zero, the 58 ps start). Next: read the centring over the lock run's
own first settled cycles and correct the filter's start by that offset. Runs: `signoff sim
signoff/kaoli.toml lock --corner tt` and a hand run at slow (schematic, 2026-12-21).

## refdelay: its fixed delay left the loop's equilibrium trim outside 0-127 at fast
What failed: with the lighter detector the lock bench's equilibrium trim was 146 at fast (refused),
103 at tt and 58 at slow: the reference path needed 64 ps more delay at fast, 40 ps more at tt and
8 ps less at slow than the trim's middle code gave. Cause: the fixed part was one long-channel
inverter and three plain ones, whose delay moves 2.1 times from fast to slow, more than the
divided clock's path against which the detector compares it. Fix: a 2.6 kohm rppd and 6 fF cap_cmim
before the output inverter, +45 ps at tt, +57 at slow and +36 at fast (a longer inverter would have
added 2.4 times as much at slow as at fast), so the trim the loop wants sits within about 5, 65 and
30 ps of the middle code; trim steps unchanged (1.08 / 1.42 / 0.80 ps). Runs: hand decks of the
refdelay bench at codes 0, 64, 127 for four rc sizes, then `signoff sim signoff/kaoli.toml refdelay
--corner tt,slow,fast` (schematic, 2026-12-21).

## hold: a tuning run at fast lost an npn13G2 at its first reference edge at both gmin
What failed: with the lighter detector, sampler and reference delay in the netlist, the hold bench's
second tuning run at fast stopped at 1.53 ns ("timestep too small", an npn13G2's temperature NaN,
first in a bias diode standing in for the window comparator, then in the first divider when that
diode's self-heating was off) with gmin 1e-9 and 1e-10. Cause: a Newton path through the thermal
node at the first reference edge; not traced further. Fix: a failed run is tried again with reltol
1e-4 before the next gmin (the same deck ran through with reltol 1e-4, or gmin 1e-8, or 3.9 ps
steps). Run: `signoff sim signoff/kaoli.toml hold --corner fast` and hand runs of its tune_1 deck
(schematic, 2026-12-21).

## lock: a secant through two close sessions sent the next one 0.3 % slow (slow)
What failed: with the first session started at the control voltage that centres the ring in lock,
the lock bench at slow read +986 ppm at 1.1130 V and +835 ppm at 1.1059 V; the secant through them
(0.021 /V) sent the third session to 1.0672 V, which read -3281 ppm. Cause: the centring read in a
session scatters by a few hundred ppm between sessions (the filter still settles from the
injection's start, and the read corrects it by the ring's law at tt), so a secant through close
points is mostly that scatter. Fix: the secant's slope kept within half and twice the ring's law,
and five sessions allowed. Run: `signoff sim signoff/kaoli.toml lock --corner slow` with the stock
ngspice build (schematic, 2026-12-21).

## bench minutes: the design runs measured a faster ngspice than CI runs
What failed: benches sized to 5-10 CPU-minutes a corner in the design runs took 2.4 to 3.4 times
as long in the two-core CI run (hold 4.7 against 13.3 at tt, lock 8.3 against 27.2 at slow), with
the same steps and the same figures. Cause: the design machines run a faster build of ngspice 45,
CI the stock one. Fix: CI minutes are measured with the stock build (FARM_NGSPICE=0 on the design
machines); the README's minutes come from the two-core CI run. Run: the same hold deck with both
builds on one core, 5.7 s against 13.4 s (2026-12-21).

## hold: over 10 CPU-minutes a corner in CI (bench economy, fifth pass)
What failed: the two-core CI run of 24fd992 took 13.3 / 15.2 / 15.2 CPU-minutes at tt / slow /
fast (issue 13 asks for 10). Cause: besides the hold runs' 52 k steps, each of the five to nine
transients a corner began with an operating point held by .ic on 977 nodes, where ngspice clears
each held row by a lookup over all 4707 equations at every Newton iteration (258 iterations, 128 s
on a hand copy of the tt session under load, against 47 ms a transient step); KLU had been refused
because a node with no diagonal element can't be held, and the settling run had no rshunt. Fix:
`.option klu noopiter` on every hold deck, with rshunt 1 pS on the start's settling run too: the
operating point in 27 s, a step 24 % cheaper, the same iterations and waveforms (4e-11 V), so the
same figures (theta at x = 0, tt, 67.33286 deg both ways). Open: under this machine's load (other
helpers' runs, load 5 to 8) no hold run, before or after, finished inside signoff's 25-minute
time-out; the runs were finished by hand from the session's own deck (docs/hold.md, fifth pass).
Run: hand decks in /tmp/hx and `signoff sim signoff/kaoli.toml hold --corner tt|slow|fast`,
schematic, 2026-12-22.

## osc: the sweep's operating points lost their gmin stepping at fast with vntol 10 uV
What failed: in the osc bench at fast, 8 of the 60 inner sweep runs found no operating point in the
sweep's session (dynamic and true gmin stepping and source stepping all failed, npn13G2 temperature
NaN, "trouble with xbg.xqa") and each ran again in a session of its own; each failed operating point
cost 2300-4000 Newton iterations before its retry. Hand decks of the held-level deck at fast (KLU, 14
operating points) failed 3 (bands 0, 3, 12 at 0.6 V). Cause: the plain Newton solve always fails on
these decks at its first iteration (singular matrix at a different node each time, then a NaN
temperature), so every operating point comes from dynamic gmin stepping; with vntol 10 uV its steps
were taken as solved before they were, and the later steps failed. Holding the bandgap's nodes, or
.nodeset of the thermal nodes or of every node at a solved state, did not help (nodesets of every
node: 12 s an operating point with Sparse against 1.5 s). Fix: the sweep's sessions take vntol 1 uV
(0.4 % more transient iterations, f moved by 3e-7 at tt) and 200 iterations a gmin step
(osc.SWEEP_VNTOL, SWEEP_OP_OPTIONS): none of 16 hand operating points failed at slow or fast; in the
bench 2 of 64 at fast (band 9 at both ends), 1 of 64 at slow (band 20 at 1.6 V, as before) and 4 of
64 at tt (bands 12, 27, 29; 1 before) still ran again, so it is not fixed: the gmin path depends on
the session's previous state as well as on the options. Figures unchanged (Kvco within 0.2 MHz/V).
Runs: hand decks at tt, slow, fast; hand runs of benches/osc.py at tt, slow, fast (2026-12-22).

## osc: a held operating point of the real pulse generator's deck cost two minutes
What failed: each supply and injection run (real pulse generator, 173 nodes held by .ic for the
operating point, Sparse) took 1471 Newton iterations at 84 ms for its operating point, 124 s of a
196 s run at tt (hand deck of supply_1), against 6 ms an iteration without the .ic rows. Cause:
Sparse's handling of the .ic rows at every load. Fix: those runs are tried with KLU first
(ringtune.run_matched klu_first; the held nodes are npn13G2 thermal nodes and the pulse generator's
outputs, which built-in devices touch): 6 ms an iteration, and at slow 86 s a supply run in all;
where KLU finds no operating point (it found none for one held tt deck) the pair runs with Sparse as
before. Tried and not kept: holding only the bandgap's 9 thermal nodes (solved the tt supply run in
12 s, failed the inj_en run); the pair from its own operating points with vntol 1 uV (failed at slow).
Runs: hand decks of supply_1 at tt and slow, osc at slow and fast (2026-12-22).

## ringtune.tune: the first operating point of the real pulse generator's deck fails at 1 nS (open)
What failed: tune's first run (real pulse generator, Sparse, gmin 1 nS) finds no operating point and
runs again with 0.1 nS at every corner (seen in the lock and hold benches' tune_00 runs). Cause: as
for the sweep above; the real deck is harder (2000-4000 iterations an operating point against 500-
1200). With vntol 1 uV and 200 iterations a gmin step the real deck solved 10 of 10 operating points
at fast and every one tried at tt, but its first at slow failed (band 15, vdd - 10 mV), so tune keeps
its settings. Next: the same test on tune's own decks at every corner, then the setting in tune.
Run: hand decks of the real pulse generator's deck at tt, slow, fast (2026-12-22).

## osc: inj_shift at tt read 0.00184 % with the pair's held operating points solved by KLU (open)
What failed: with the supply and injection pairs solved with KLU first (entry above), the injection
shift at tt read 0.00184 % against 0.00027 % in the CI run of 24fd992 (Sparse); slow (0.00031 %) and
fast (0.00026 %) read as before, and ring_supply read as before at every corner (0.988 / 3.417 /
0.309 %/V). Cause: not traced; 1.6e-5 of frequency is within the 4e-5 that a window shift gave a
supply run, but it is 7 times the old reading. Next: the shift pair with Sparse and with KLU at tt
side by side; if KLU's start is the cause, the shift pair keeps Sparse (about 1.5 minutes more a
run on a loaded machine). Run: hand run of benches/osc.py at tt (schematic, 2026-12-22).

## CI on two cores: the machine of 2026-12-22 took about 2.8 times the CPU of the run of 24fd992
What failed: the two-core CI run of 414ccc5 (`taskset -c 0,1 bash .ci/run`, fresh clone, empty HOME)
spent 23.5 / 23.0 / 24.7 CPU-minutes in osc at tt / slow / fast against 8.4 / 8.9 / 12.3 in the run
of 24fd992, and its benches ran near their time-outs (osc at fast 24.75 of 25 minutes), so it could
not end within 120 minutes. Cause: the machine, not the benches: the lock's session deck (whole
loop, Sparse, 5535 steps) took 392 s of CPU alone on an idle core, about 52 ms a step with its held
operating point, against 18.8 ms a step in the two-core CI run of 24fd992; the same commit's
benches had been measured on a faster ngspice build on the design machines (entry above), and that
machine's ngspice is the only one here now. Fix: none in the design; the bench minutes are compared
only within one machine and day, and the README keeps the two-core run of 24fd992 as the last
complete one. Run: `taskset -c 7 ngspice -b` of the fast session deck, and the CI run above
(2026-12-22).

## pulsegen bench: the 3.2 GHz run started from the 2.4 GHz run's band lines (found in work not landed; fix landed, 2026-12-22)
What failed: reading the bench for issue 13 (one level shifter a band bit), the session starts every
run from the first point's state with every node but the sources held by .ic for the operating
point, the pulse generator's 2.5 V band lines (xpg.g<k>, xpg.gb<k>) included. A bit that goes low
between the 2.4 and the 3.2 GHz codes (slow: band 14 to 26, bit 2) leaves g<k> held low, and its
~2 uA pull-up takes microseconds to raise it, so the 3.2 GHz run measured the line with a unit
still switched. Cause: SOURCE_NETS did not name the band lines. Fix: g<k>/gb<k> are never held, so
each run's operating point sets them. With the fix and the shared lines, slow reads -4.02 % at
3.2 GHz and 0.08 % at 2.4 GHz (worst 4.02 %; the two-core CI run of 24fd992 read 12.59 %, very
likely this); tt reads -1.36 / 1.31 % (CI 1.34 %). Not separated from the shared-lines change by a
run of its own. Run: `signoff sim signoff/kaoli.toml pulsegen --corner slow|tt --out
build/signoff/pg1_C`, worktree change, schematic, 2026-12-22 (tt's widths read from its w24/w32 files).
Landed alone on main (the band lines inside the pulse generator and the ring, xpg.g<k> and
xring.g<k>, left out of the held state): 1.33 / 0.07 / 2.31 % at tt / slow / fast (`signoff sim
signoff/kaoli.toml pulsegen --corner C`, schematic, 2026-12-22), so the 12.59 % at slow was this.

## pulsegen bench: the sampler's balance in an injected ring is too dear for this bench (work not landed, 2026-12-22)
What failed: balance runs added to the pulsegen bench (the real ring injected as in the top level,
the reference at f_out (1 + x)/16 for two x around the 0.21 % the ring gains in lock, 8 reference
cycles at 50 steps a period, the balance read as the lock bench reads it) took the bench to 22.2
CPU-minutes at slow, and the balance still moved 7-10 ps a cycle at the end (from -153 ps to +17 ps
over 8 cycles: the injected ring's phase converges by about 0.8 a cycle from a free-running start,
not 0.25). A first form, the ring as the width runs' load, cost as much. Cause: the lock-in from an
arbitrary phase takes some 20 reference cycles; short runs can't read a settled balance. Fix: the
bench keeps its width runs only (the band lines driven by the ring's own shifters, cut from its
subcircuit) and the lock bench stays the measure of the balance. Run: `signoff sim
signoff/kaoli.toml pulsegen --corner slow --out build/signoff/pg1_slow`, worktree change, 2026-12-22.

## pulsegen: a weighted pair of line stages 0 and 1 did not move clk_s earlier (work not landed, 2026-12-22)
What failed: clk_s from two degenerated pairs into the clock loads, 1/3 (or 2/5) of the 0.16 mA from
stage 0 and the rest from stage 1, each linear across +-0.45 V, moved the clock by +2.7 ps (1/3) and
-1.2 ps (2/5) against the ref edge instead of about -25 ps, and delayed the pulse by 2.6 ps (tt,
3.2 GHz point, band 15, vctrl 1.1 V). Cause: the line's edges are slow (stage 1 rises 4.5 mV/ps at
its crossing; stage 0 is only +0.25 V then), so the pairs' weighted input crossed 21 ps before
stage 1, but the linear pairs' small output slope through the clock node's resistance and the
sampler's load put the clock's crossing 36 ps after that. Fix: unequal line stages (below), which
keep the hard-switched clock pair. Run: nullrun design runs of the width deck (build/design,
pulsegen.simulate at the tt tune point), worktree change, schematic, 2026-12-22.

## ring decks: the first operating point fails at tt with the shared band lines (work not landed, 2026-12-22)
What failed: with the pulse generator on the ring's g<k>/gb<k>, ringtune's tuning runs at tt (band
17, 7 and 6 at vctrl 1.1 V) lost their transient operating point at gmin 1e-9 (the bandgap's
thermal node NaN) and passed on the retry at the next gmin. Hand decks of the first operating point
(build/optest): tt band 6 and fast band 7 fail with the shared lines and solve with HEAD's ring and
pulse generator; tt band 17 fails with both; leaving out the lines' new wire capacitors mended tt
band 6 only. Slow had no such failure. Cause: a Newton path only (the decks have the same DC
solution, 20 MOS fewer). Fix: open; the retry catches it at up to a minute of CPU a failed try, in
every bench that tunes the ring (pulsegen, osc, hold, lock): the pulsegen bench took 13.4
CPU-minutes at tt with six retried runs (4.4 in the CI run of 24fd992). Run: `signoff sim signoff/kaoli.toml pulsegen --corner
tt --out build/signoff/pg1_tt` and the two hand decks, worktree change, 2026-12-22.

## pulsegen: the sampler's clock came about 25 ps after a centred ring's crossing (work not landed, 2026-12-22)
What failed: the lock bench's sampler_balance_ps read 20.7 / 7.9 / 24.8 ps at centring -453 / -606 /
-261 ppm (two-core CI of 24fd992, tt / slow / fast), about 25 / 14 / 27 ps with the ring centred, so
the centring loop would have driven the ring some 2400 ppm off centre. Cause: the clock came from
stage 1 of equal line stages, at the pulse's centre (clks_offset -6.2 ps at tt), but a ring centred
in lock crosses zero before the pulse's centre; the clock pair itself adds 18 ps after stage 1's
crossing (stage 1 rises only 4.5 mV/ps there: ap, d1, d2 and clk_s cross 288, 367, 444 and 384 ps
after ref_buf at tt). The sampler's own aperture is within its bench's +-2 ps. Fix: unequal line
stages, stage 1 at 14.5 fF and stage 2 at 57.5 fF (38 fF each before): clk_s 21-22 ps earlier at tt
with the pulse's start and width kept (design runs: 18/58 fF moved it 21.3 ps and the width +4.1 ps;
24/52 fF 15.0 ps and +2.4 ps). Lock bench, worktree change, sampler balance read with the ring near
centre and carried to zero centring at 1 ps a 100 ppm: tt -3.5 ps at -121 ppm (about -2 ps at
centre, session 1's balance run), fast -4.44 ps at -665 ppm (about +2 ps), slow +2.37 ps at
+1062 ppm (about -8 ps; its balance still rose 2-4 ps a cycle, and its band lines started from the
power-up's levels, below). Run: `signoff sim signoff/kaoli.toml lock --corner C --samples 0 --out
build/signoff/lock_C`, schematic, 2026-12-22; tt and fast stopped by hand after their first session
(the slots went to the pulsegen and osc benches), tt read from session_0_so_far.txt with the bench's
own centring_signed_ppm and sampler_balance.

## lock: the band lines start from the power-up's levels once they are the top level's nets (work not landed, 2026-12-22)
What failed: with g<k>/gb<k> as kaoli-level nets, the lock bench at slow held them at their power-up
levels (g0 1.65 V for 2.375 V, g3 0.74 V and g4 1.35 V for 0 V): each session's ring started some
-11 % off (preset -75523 ppm) and drifted for tens of nanoseconds. Cause: starting_state copies from
the bandgap/ring/pulse-generator solve only nodes named xbg.*, xpg.* and xring.*; the lines were
xring.g<k> before and are g<k> now, so they keep the 20 ns power-up's values, where a ~2 uA pull-up
has not raised them. Fix (not made: benches/lock.py belongs to another task): copy g<k> and gb<k> from
that solve as well (name in g0..g4, gb0..gb4 -> nodes["xdut." + name]). The slow run then needed a
second session and hit signoff's 40-minute limit in it. Run: `signoff sim
signoff/kaoli.toml lock --corner slow --samples 0 --out build/signoff/lock_slow`, worktree change,
2026-12-22 (the .ic lines of session_1.sp).

## lock: the balance search on this branch, first readings (work not landed, 2026-12-22)
What failed (open): the lock bench with the balance search and the shared band lines copied at its
start, run at tt, slow and fast beside a two-core CI run (2026-12-22). slow: session 1 at 1.1130 V,
ring -999 ppm in the preset, +1000 ppm between pulses in lock, sampler balance +11.01 ps; session 2
at 1.1051 V, -1727 / +734 ppm, +4.59 ps (so about -2.8 ps at centre, 2.4 ps a 100 ppm); the runs were
stopped in session 3 to free the cores for the CI run. fast: session 1 stopped by ngspice at 32 ns
(time step too small at xdut.xvw.xqm, after "temperature limiting function received NaN"), with
KLU; the same deck as one batch run to 34 ns ran through with KLU and with Sparse, so the pause and
resume path, not the solver alone, set it. tt: not reached. Next: the three corners to the end, a
retry of a failed session at reltol 1e-4 as the hold bench does.

## CI of f29c01f: SIGNOFF FAIL after 56 minutes (2026-12-22)
What failed: the project's CI run of the commits up to f29c01f ended with `make test` failing (exit
2 after 3362 s). The part of its output on record is the pending list and make's error, so the
failing check is not named there. Cause (probable, not confirmed by that output): on the slower
machine of 2026-12-22 the lock bench took 33.4 / 48.9 / 51.4 CPU-minutes at tt / slow / fast by
hand (README), so slow and fast run into its 40-minute limit, and osc took 23.5-24.7 against its 25;
slow needed three whole sessions (68161 steps). Fix: the lock bench ends a session after its preset
where the preset predicts a centring in lock outside the tolerance, and aims the next by the presets'
secant (below); the osc and hold benches' limits are 40 minutes, issue 13's most, so that each keeps
a third to spare at the costs measured on the slower machine.

## lock: a session resumed from the balance's state did not converge (tried, not kept, 2026-12-22)
What failed: a failed balance wrote its state (wrnodev at its last stop) and the next session
started from it, the filter's nodes moved by the secant step, running the balance again without
preset and alignment. At slow the in-lock readings went +651, +333, -375, -433 ppm at 1.1050,
1.0957, 1.0909, 1.0934 V, and the search stopped after five sessions. Cause: the pump's enable pulls
about 24 mV off C2 in its first cycle (a down pulse pending at the detector), which then recovers
from C1 through R at about 0.8 a cycle; in a resumed session that recovery, not the filter's own
level, sets the three levels that settled_level extrapolates, so the correction of the reading by
the ring's law moved by several hundred ppm from session to session (the raw readings followed the
law: about 1400 ppm for 10 mV). Fix: not resumed; each session starts from the power-up's state as
before, and the cheap preset aims it (next entry). Run: `signoff sim signoff/kaoli.toml lock --corner
slow --out build/signoff/res_lock_slow`, schematic, 2026-12-22.

## lock: whole sessions that the preset could have refused (2026-12-22)
What failed: at slow the bench ran three whole sessions (ring -979 / -1630 / -2459 ppm in the preset,
+986 / +835 / -140 ppm in lock), each failed one costing about 11600 steps. Cause: the first
session's start assumed the centring in lock sits LOCK_SHIFT (2.1e-3) above the preset's error, and
the later ones were aimed by that; at slow the shift read 2.3-2.5e-3 in its sessions, and the preset
follows the control voltage closely (0.092 /V at slow in three sessions), while the reading in lock
scatters by a few hundred ppm. Fix: every session reads its preset (2 cycles) first and goes on only
where preset + shift is within the tolerance; the shift is taken from each whole session's reading,
and the next start is aimed by the presets' secant. Run: `signoff sim signoff/kaoli.toml lock --corner
slow --out build/signoff/base_lock_slow` (f29c01f, 18.8 CPU-minutes, 68161 steps, this machine).

## soa: three quarters of each point's CPU in its start (bench economy, issue 13)
What failed: the soa bench's three points at a corner took 25.0 CPU-minutes (issue 13 asks for 10);
on the machine of 2026-12-22 at tt, under a lighter load, 2.96 / 3.06 / 3.62 for 2.375 V -40 C,
2.625 V -40 C, 2.625 V 125 C (run folders S_base_a/b/c). Each point (signoff runs each `at`
combination as a bench run of its own, so nothing can be shared between points) spent 27 s in the
12 ns power-up, 106 s in 30 ns of settling with self-heating on (6000 steps of 5 ps) and 45 s in the
measured run. Cause: the ring's and the replica's cross-coupled lines (nx, 0.6 and 0.3 pF) are fed
by ia - iv, about 15 uA at the top of the control window, and the bandgap has not started by the end
of the power-up, so nx rose from 0.07 V at about 0.05 V/ns and reached 0.89 V only 27 ns into the
settling run (hand copy of the tt settling run, nx sampled). Tried and not kept: a 32 ns power-up
(10 ps steps, self-heating off) and 10 ns of settling: vce_max 1.913 V (xpg.xq2xf, xring.xq1xf at
1.89 V) against 1.549 V, since the bandgap had still not started in the power-up and nx sat at 0.06 V
after it; nx started at 1.0 V (held by .ic for the settling run's operating point) stopped the run,
time step too small at xpg.xqh. Fix: start.initial_state's dc_start: the deck's own operating point
with self-heating off (KLU, noopiter, rshunt 1 pS; 4 s, where Sparse was still in source stepping
after 119 s) as the first guess, which put every bias line within 4 mV of the 30 ns settled state
(nx 0.904 against 0.892 V still rising, na 1.208 against 1.211 V), then 10 ns with self-heating on
(npn13G2 rth cth about 5 ns), and KLU in the settling and measured runs. Same figures, before
against after, points as above: vce_max at 2.625 V (row soa_vce) tt 1.7417 / 1.9183 against
1.7418 / 1.9183 V, slow 1.7315 / 1.9063 against 1.7314 / 1.9063, fast 1.7512 / 1.9267 against
1.7512 / 1.9268; vce_min at 2.375 V, -40 C (row soa_headroom) tt 0.4392 against 0.4421, slow 0.4294
against 0.4369, fast 0.4469 against 0.4472 V: within the row's known scatter with the ring's phase
at the injection pulses (entries "a 7 ns measured run" and "the headroom figure moved 10 mV" above;
at tt the least is xsmp.xqtail at the second pulse against the first). CPU-minutes for the three
points, before against after: tt 2.96 + 3.06 + 3.62 = 9.64 against 1.40 + 1.56 + 1.52 = 4.48; slow
2.92 + 3.35 + 4.17 = 10.44 against 1.50 + 1.35 + 3.48 = 6.33 (the third: no operating point, entry
below); fast 3.61 + 3.64 + 4.15 = 11.40 against 1.48 + 1.39 + 1.53 = 4.40 (run_minutes on a shared
machine, load 4 to 8: the same deck's minutes moved by some 20 % between runs). Run: `signoff sim
signoff/kaoli.toml soa --corner C --at vdd=V --at temp=T`, schematic, before on a copy of HEAD f29c01f,
2026-12-22 (folders build/signoff/S_* of the soa worktree).

## start: no operating point with self-heating off for the soa deck at slow, 2.625 V, 125 C (open)
What failed: the soa deck's operating point with self-heating off (KLU, noopiter) failed at slow,
2.625 V, 125 C with gmin steps of 2, 3, 5, 10 and 30, gmin 1e-8 and 1e-10, itl2 200 (with vntol
1 uV) and 500, without rshunt, without noopiter, and from the power-up's state as .nodeset (each 6 to
39 s); Sparse with noopiter was in ngspice's
transient operating point after 87 s. Dynamic gmin stepping fails, then true gmin stepping (singular
at xcp.vcas) and source stepping (at xpg.xmv). Steps of 3 failed at fast, 2.375 V, -40 C and fast,
2.625 V, 125 C too, where ngspice's own 10 found it in 4 s. Cause: not traced. Fix (partial): the
start tries steps of 3, then 10, then one try from the power-up's state, then the power-up and its
30 ns of settling as before: that point costs about 3.4 CPU-minutes, the others about 1.5. Run: hand
copies of the bench's start_op decks at slow and fast, soa bench at slow and fast, schematic,
2026-12-22.

## pulsegen: a third of the bench's CPU in tuning runs that failed their operating point (open)
What failed: the pulse generator bench took 4.95 CPU-minutes at tt on the machine of 2026-12-22
(11.0 in issue 13's count): 196 s in ringtune.tune for the two targets, 29 s in the start, 72 s in
the measured session. Of tune's six runs, four (the first and third of each target) found no
operating point at 1 nS and ran again; two of those failed at 0.1 nS as well and passed at 10 nS.
The failed operating points cost about 70 s (10-15 s each, read from the logs' times). Cause: as in
"ringtune.tune: the first operating point of the real pulse generator's deck fails at 1 nS" above.
Fix: none made (tune is shared with the osc, hold and lock benches, which this pass did not run).
Next: tune's runs started from the previous run's final state, its operating point held by .ic
with KLU and noopiter (seconds on these decks), with the settling cycles that a start from another
band's state needs; and start.initial_state's dc_start for the bench's own start (about 15 s).
Run: `signoff sim signoff/kaoli.toml pulsegen --corner tt`, schematic, 2026-12-22 (width_err_pct
1.33 %).

## osc: a band stepped inside one transient ran on with its released bit still on (sweep not chained; issue 13)
What failed: for issue 13 the sweep was to start each band from the previous band's state instead of
its own operating point. In one transient of the held-level deck stepped from band 1 to 4 at 0.6 V
(band bits by pwl through their 1 kohm with 50 ps edges, 20 cycles a band, one step for all), band 2
ran 4.3 % fast, at band 3's frequency, and band 4 12 % fast, at about band 7's, over all 20 cycles of
each (about 10 ns); band 3, whose bits only turned on, was within 300 ppm of its own run from its
first cycle. A run started by `tran uic` from the last run's wrnodev state stopped at its first step
(time step too small at xring.xq1c): wrnodev writes 609 of the deck's 2877 unknowns, not the devices'
inner nodes. Cause: a bit turning off raises g<k> only through its 2 uA pull-up (xmu<k>) against the
load switches' gates, some hundred nanoseconds; and one transient keeps one step, so bands from 1.7 to
4.8 GHz could not each have 50 a cycle. Fix: none; each band keeps its own operating point. That is
0.6 s (635 Newton iterations) of a band's 3.7 s at tt; the rest is 700 steps at about 4 iterations and
4.5 ms a step, 78 % of it device loads, so the sweep's cost is its steps. Run: hand decks from the osc
run's bands.sp at tt (build/O_hand in the osc worktree), schematic, 2026-12-22.

## osc: four of the sweep's operating points at tt lost xbg.xqa's thermal node and ran again
What failed: in the sweep's session at tt, bands 12 (both ends), 27 (0.6 V) and 29 (1.6 V) found no
operating point (dynamic and true gmin stepping and source stepping all failed, "trouble with
xbg.xqa"), band 12's after 3950 Newton iterations, and each ran again alone at 0.1 nS, about 8 s of
CPU a failure on the machine of 2026-12-22. Cause: the Newton path to the bandgap's thermal nodes from
ngspice's own first guess. Fix (partial): the bandgap's 9 thermal nodes from the deck's own operating
point at band 16 and VMID guide every operating point of the sweep (.nodeset, osc.sweep_guide): none
failed at tt; at slow 2 (bands 2 and 20 at 1.6 V, at xbg.xqa and xring.xqx) and at fast 3 (bands 2
and 9 at 0.6 V, 17 at 1.6 V, all at xbg.xqa) still ran again, so it moves the path rather than mends it.
Guiding all 103 npn13G2 thermal nodes also solved all 64 at tt, but each operating point cost 0.28 s
more (20 of them 20.0 s against 14.5 s at the same iteration count: ngspice clears each guided row in
the first iterations of every gmin step), where the bandgap's 9 cost nothing measurable. Frequencies
where both solve agree to 1e-8. Runs: hand decks at tt; osc at tt, slow and fast, schematic,
2026-12-22.

## osc: the pairs' held operating points spent most of their time on their .ic rows (open)
What failed: each supply and injection run holds 173 nodes by .ic for its operating point; with KLU
that took 10.5 s of a 31 s supply run at tt (897 Newton iterations at 11 ms of load each, against 2 ms
a transient iteration). Cause: at every iteration ngspice clears each held row by a search over the
deck's 4724 equations; holding every node (962) made it 55 ms an iteration (184 iterations, 10 s).
Tried and not kept: the bandgap's and pulse generator's thermal nodes and its outputs held (80), the
ring's and loads' 93 thermal nodes as .nodeset: 5.5 s for that operating point and all four runs
solved at tt, the supply figure the same to 1e-5 (0.98770 %/V both ways, hand decks), and the
injection shift 0.00027 % against 0.00184 % with all 173 held (entry "inj_shift at tt read
0.00184 %" above; 0.00027 % is what Sparse read in the CI run of 24fd992); but at slow the supply pair and at fast both pairs found
no operating point so and ran again with all held, costing more than it saved. Guiding all 173 left
the supply run at vdd + 10 mV at tt without one. Run: hand decks of the tt pair; osc at tt, slow,
fast, schematic, 2026-12-22.

## osc: about 24 CPU-minutes a corner in CI against issue 13's 10 (open)
What failed: issue 13 part 4 asks osc within 10 CPU-minutes a corner; it took 23-25 on the CI
machine. On the machine of 2026-12-22 (about 3.5 times faster), HEAD f29c01f and this change side by
side at tt: 7.21 against 6.60 CPU-minutes (8 % less); alone, HEAD 6.8-6.9 at tt, 7.7 at slow, 9.5 at
fast. Cause: the steps. A corner is about 59800 transient steps at 4 Newton iterations each (inner
bands 60 x 14 x 50 and the reruns, ends 4 x 2200, the pairs 7900 on the real pulse generator's deck at
twice the cost a step, whose held operating points add 42 s at tt); operating points are a sixth of a
band's run, and bands can't be chained (entry above). Kept: one spare cycle for the inner bands
instead of two (3000 steps fewer a corner; with two, each of the 60 runs at tt had 15 edges, the 13th
that serves 2.2 periods or more before the end; each band's frequency within 1.5e-4 of HEAD's at tt,
slow and fast) and the sweep's guide (entry above). Figures, HEAD against this change (osc, schematic):
tt 1.7022 / 4.8229 GHz both, overlap 62.66 / 62.63 %, ring_supply 0.988 / 0.995 %/V, inj_shift
0.00184 / 0.00197 %; slow 1.3496 / 3.6568 GHz both, 60.61 / 60.60 %, 3.417 / 3.414 %/V, 0.00031 %
both; fast 2.1400 / 6.2862 GHz both, 66.37 / 66.35 %, 0.309 / 0.325 %/V, 0.00026 / 0.00027 % (the
pairs' step follows the middle band's frequency from the sweep). Tried and not kept: the other three
ends sized from the first end's frequency (25 cycles at 52-54 steps a cycle against 44 at 61-67):
f_high moved by -5.4e-4 (4.8229 to 4.8203 GHz at tt), past the 4.1e-4 that set the inner bands'
cycles. Next: the cost of a step (the 12 tail probes cost 3-7 % of a band's run in hand decks; the real
sampler about a third, entry "osc bench: 13 minutes a corner"); the pairs' held rows (entry above).
Runs: `signoff sim signoff/kaoli.toml osc --corner tt|slow|fast` and HEAD's benches/osc.py with
signoff's folders, side by side, 2026-12-22.

## hold: 10.4 / 12.2 / 14.7 CPU-minutes a corner against issue 13's 10 (open)
What failed: issue 13 part 4 and issue 6 part 8 ask hold within 10 CPU-minutes a corner; the two-core
CI run of 59c0417 gave 10.4 / 12.2 / 14.7 at tt / slow / fast, of which the three hold runs in one
session (52344 steps, fixed by the specification's 30 + 30 + 20 reference cycles at 40 steps a
cycle) took 8.6 / 8.8 / 11.5. Cause: the cost of a step. The fast corner's hold deck, 1964 steps of
its +0.4 % run with one ngspice thread, took 25.5 s (13 ms a step) at 5.75 Newton iterations a step,
70 % of it in device loading; no rejected steps, so the step is set by the 40-a-cycle limit and not
by error control. Looser tolerances barely moved the iterations (abstol 1e-10: 5.54, vntol 1e-4:
5.73, chgtol 1e-13: 5.75, reltol 2e-3: 5.70, all four together: 5.53) and gear took as many as trap,
so the iterations are the devices' own limiting on a ring whose nodes move about 0.1 V a step, and
none of those options is kept. Fix: open; a lighter injected-ring deck (the static band switches and
shifters of the ring and the pulse generator evaluate at every iteration) or fewer steps a cycle
with a recorded effect on h (32 moved h by 3.3 %, docs/hold.md). Run: hand decks from the CI run's
hold.sp at fast (15 ns, `ngspice -b`, `set num_threads=1`), schematic, 2026-12-22.

## lock: the pump's charge grows the detector's error in lock (wrong_corrections 22 at tt)
What failed: the project row wrong_corrections (at most 0) reads 22 at tt: in 22 of the lock run's 30
reference cycles the detector's error (divided clock less delayed reference) passes 2 ps while the
pump's net charge in that cycle, from its meter, has the sign that grows it. count_errors reads 0 (the
ring makes 16 cycles in every reference cycle). Cause: the loop settles at the pump's zero, not the
detector's. The balance stage puts the trim where the pump's net charge per cycle is zero, and in
the loop that zero lies at a detector error of -14.8 ps (pump_zero_in_loop_ps; the cp bench reads
-3.11 ps, design review RL2). So from the fourth cycle the detector reads -3.4 to -15.9 ps and settles
at -13.1 ps, while the pump adds about +0.07 fC a cycle, which speeds the ring and moves the divided
clock further early. The first three cycles, from the 56 ps start, are corrected in the right sense.
The same functions on the lock records of the runs of bf7d41f give 6 at slow (settling at -23.5 ps
with the charge near zero) and 23 at fast (-6.7 ps, +0.07 fC a cycle). Fix: open, with pump_zero. A
pump and detector whose zero is within 2 ps of the detector's would give none. Run: `signoff sim
signoff/kaoli.toml lock --corner tt --out build/signoff/L_tt`, 2026-12-22, schematic; slow and fast
from the lock.txt of the runs of bf7d41f, 2026-12-22, schematic.

## lock: 40 steps an output cycle instead of 50 (tried, not kept, 2026-12-22)
What failed: the lock bench at STEP = T_out/40 (20 % fewer steps, issue 7's CI budget) read the
ring -2411 ppm in its first preset at tt, where 50 steps a cycle and the same control voltage put it
near the shift that lock adds, and its second session stopped at 17.7 ns on a time step too small
(the window comparator's npn13G2, xdut.xvw.xqm). Cause: the trapezoidal step itself moves the ring's
frequency by a few hundred ppm at this step size (the ring runs are tuned at 50), and the coarser
step lost a fast edge's Newton path. Fix: none; the lock bench keeps 50 steps a cycle. Run:
`signoff sim signoff/kaoli.toml lock --corner tt` on a worktree change, schematic, 2026-12-22.

## model bench: the per-pulse fit of h read the ring near its unstable point
What failed: the first injected runs of the model bench fitted h to the sampled loop
theta_{k+1} = theta_k - 2 pi N h sin(theta_k - theta_0) + b with 0.5 to 10 ps rms residual, and h
at 2.8 GHz (tt) moved from 0.65 to 0.95 % between a step of 0.3 output cycle after four pulses and
steps of a quarter cycle each way; later, with steps of +-0.3 and a fit restricted to the stable side,
the run at 3.2 GHz at fast ended while the ring was still leaving the unstable point and the fit had
3 pulses to use. Cause: the ring's phase at the first pulse follows from its start and the first
reference edge, and at every corner it sat 0.3 to 0.7 cycle behind the lock point, near the unstable
point, which the ring leaves slowly; a step could land it there again; near that point the ring's
phase response is flatter than a sine. Fix: the first edge 0.4 cycle later (START_SHIFT), steps of
+0.3 cycle at the third pulse and -0.3 at the seventh, and the fit keeps only the pulses within 0.3
cycle of the lock point (modelfit.injection_fit refuses a run with fewer than 5). Run: model bench
and make model at tt, slow and fast, 2026-12-22, schematic.

## model bench: stepping vctrl inside one free-running run
What failed: runs that stepped vctrl between levels (one operating point a band) read Kvco and the
lock point wrong: after a 0.5 V step and 10 ns, band 14 at tt ran 3.224 GHz at 1.35 V where a run
started at 1.319 V ran 3.234 GHz. Cause: the ring's fine-bias mirrors (20/2 um pmos diodes at tens of
uA, with their gate capacitance) settle over some 30 ns, not the 2 ns of the cross-coupled line alone.
Fix: every level from its own operating point, on the osc bench's sweep deck (the pulse generator's
outputs held at the real cell's levels, KLU, vntol 1 uV, 200 iterations a gmin step, the bandgap's
thermal nodes guided), where the real pulse generator's deck failed its operating point in about one
run in two. Run: model bench at tt, 2026-12-22, schematic.

## hold: the +0.4 % run at fast stopped in the CI run of 24f073c (open)
What failed: at fast the hold bench's +0.4 % run stopped at 36 and 81 ns on a time step too small in
the bench's own stand-in bias diode for the window comparator (xq_ibias_vwin, an npn13G2 diode over
rppd on the bandgap's ibias_vwin), with every retry (reltol 1e-4, gmin 1e-10), so hold_up and
hold_down gave no value at fast. The same diode had stopped one tuning run at fast in the CI run of
59c0417 (its retry passed). Cause: not found. The bandgap gained its vbg_ok detector (20 MOS) between
the two runs. The diode is not the cause. A hand run with self-heating off on the bench's four
stand-in diodes failed at the same two instants (36.4 and 81.2 ns), there blamed on the first
divider's xq12. So the run meets one numerical event at those times, whatever device ngspice names.
Fix: open. Runs: CI run of 24f073c on eight cores, and `signoff sim signoff/kaoli.toml hold --corner
fast` on the worktree change (not landed), 2026-12-22, schematic.

## lock: the logic through d_cosim made the session longer and left the slip flag high
What failed: with kaoli_logic in Icarus through d_cosim driving every code line through a kit
sg13g2_inv_1 (46 MOS more) and the bench setting the codes over the register bus in manual mode,
the lock bench at tt took 58587 steps and 33.4 CPU-minutes (31.5 ms a step) where the same bench
without the logic took 43875 steps and 25.4 CPU-minutes (30.6 ms a step) on the same machine, and
slip_in_lock read 1 at tt and at slow (row lock_slip_quiet) with the logic's slip count at 0. The
other figures held: settled 0.016 ps at tt and 0.666 ps at slow, power 45.02 and 39.73 mW,
count_errors 0. Cause: each register write lands on a clk_logic edge, up to four reference cycles
after the bench asks for it, so every stage waits for its landing (session end 43200 to 54400
steps). The slip flag is not traced; the bench no longer pulses slip_clr itself, and the logic's
own slip handling did not clear it. Fix: open; not landed.
Runs: `signoff sim signoff/kaoli.toml lock` at tt and slow on the working tree, 2026-12-23, schematic,
two runs beside other work on an eight-core machine.

## start-up: at slow INJECT began 110 ps off the injection's null and never reached LOCKED
What failed: with the ring settled on the injection's null (injection on, pump off, trim 64) the
divided clock reached the detector 109.5 ps before the delayed reference at slow, 29.8 ps before at
tt and 7.1 ps after at fast. ALIGN left the trim at 64, so at slow the tracking loop had to pull the
injected ring more than a quarter output period off its null. In the logic bench with those
placements the slow cold start slipped about 0.1 us into every INJECT, went back to SEARCH and never
asserted LOCKED or fail. Cause: the reference delay's fixed part moves about 1.5 times from tt to
slow, more than the divided clock's path, and ALIGN aligned the divided clock to the delayed
reference instead of to the injection pulse. The lock bench had always started its lock run at its
own equilibrium trim and the logic bench had put the detector's zero on the null. Fix: see the next
entry. Runs: `signoff sim signoff/kaoli.toml lock --corner C` at tt, slow and fast with LOCK_WRITE=1
(tests/cases/lock_<corner>.json, rows inject_offset and logic_transistor_zero) and `make logic`,
2026-12-23, schematic and RTL around the loop model.

## start-up: ALIGN on the sampler and an eighth trim bit (fix of the entry above)
What failed, in the attempts on the way: the lock bench's balance started at the trim where ALIGN's
search ends read the ring 438 ppm off centre at tt (179 from the null's trim), so a second session
ran and stopped at 22 ns on a time step too small in the window comparator's xqm, whose thermal node
went to NaN. Cause: at that trim the pump pushes vctrl for the balance's cycles, so the centring it
reads is not the loop's. Fix: the balance starts at the null's trim as before, and the offset that
INJECT begins with is computed from the same session's readings. The fix of the start-up itself:
ALIGN searches the trim by successive approximation on the sampler with injection off (rtl/), a
search that ends at code 0 or 255 fails with cause 6, and the reference delay has an eighth bit and
most of its fixed delay in an rc, so code 128 gives 657.7 / 896.1 / 483.0 ps at tt / slow / fast
(665.5 / 983.3 / 473.9 at code 64 before). With the ring on the null the detector's zero now sits
22.5 / 21.6 / 1.8 ps after the divided clock at code 128, and INJECT begins 21.5 / 34.6 / 22.0 ps
from it (row inject_offset). What is left is where the free-running ring crosses against the
sampler's clock (22.3 / 34.6 / 22.5 ps), design review RL7. Runs: `LOCK_WRITE=1 signoff sim
signoff/kaoli.toml lock --corner C`, `signoff sim signoff/kaoli.toml refdelay --corner C` and
`make logic`, 2026-12-23, schematic and RTL around the loop model.

## refdelay: an rc before the output inverter made a 119 ps edge
What failed: the rc that carries the fixed delay, enlarged to 10.4 kohm and 6 fF and left before the
output inverter, gave 655 / 885 / 485 ps at the middle code but a 119 ps (10-90 %) edge on ref_d.
Cause: the rc's slow edge went straight into the output inverter. Fix: the rc sits after the first
squaring inverter and before an inv_1-sized stage and the output inverter, for about 60 ps. Run: hand
decks at tt, slow and fast, 2026-12-23, schematic.

## refdelay bench: one stop time a code gave false steps at fast
What failed: with the stop time set code by code, steps of +2.04 and -0.64 ps appeared at fast near
codes 32, 54 and 73, so trim_step_min read -0.64 ps. Cause: ngspice's time steps, and so the timed
edge, depend on the stop time. Fix: every code runs on one 15 ps grid to one stop time, taken 50 ps
after code 255's edge in a first run, and the operating points skip plain Newton (noopiter), which
diverged for its 100 iterations; node guesses gave nothing and an operating point skipped with uic
made a false ref_d edge. Run: `signoff sim signoff/kaoli.toml refdelay --corner fast`, 2026-12-23,
schematic.
