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
| refdelay | refdelay_bhv.spice | fixed delay plus seven binary-weighted steps, code 64 nominal |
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
