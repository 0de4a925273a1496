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
