# Logic: registers and start-up

The logic (rtl/, top module kaoli_logic) runs on clk_logic, a quarter of the reference, and starts,
trims and watches the loop. A band counter and the reference watchdog run on the divided clock
after one more divide-by-2 (div/2, f_out/32). Every input from the analog blocks passes a two-flop
synchroniser, and every domain has its own reset synchroniser, so rst_ni asserts asynchronously
and releases on the second edge of each domain's own clock.

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference, 150-200 MHz |
| rst_ni | in | 1 | reset, active low |
| div | in | 1 | divided clock, f_out/16 |
| early | in | 1 | sampler decision, 1 when the ring's crossing came before the sampler's clock |
| slip | in | 1 | the phase detector's sticky slip flag |
| vwin_hi, vwin_lo | in | 1 each | vctrl above 1.5 V, below 0.7 V |
| vbg_ok | in | 1 | bias good from the bandgap |
| bus_we, bus_addr, bus_wdata | in | 1, 3, 8 | register write, sampled on the rising edge of clk_logic |
| bus_rdata | out | 8 | read data of bus_addr, combinational from the registers |
| clk_logic | out | 1 | ref/4, the register bus clock |
| band | out | 5 | ring band |
| icp | out | 5 | pump current code |
| trim | out | 8 | reference delay trim, 128 at the nominal delay |
| preset | out | 2 | pump preset: 0 released, 1 Vmid - 0.25 V, 2 Vmid, 3 Vmid + 0.25 V |
| trk_en | out | 1 | pump enabled |
| inj_en | out | 1 | injection enabled |
| div_rst_n | out | 1 | divider reset, low in RESET, BIAS and FAIL |
| slip_clr | out | 1 | clears the slip flag |
| lock, lol, fail | out | 1 each | locked, sticky loss of lock, calibration failed |

## Registers

The bus is synchronous to clk_logic. A write takes effect on the rising edge of clk_logic at
which bus_we is high, so the SoC must launch it from clk_logic.

| address | name | bits | reset |
|---|---|---|---|
| 0 | control | [0] enable, [1] manual, [2] inj_en in manual, [3] trk_en in manual, [5:4] preset in manual, [6] centring hold, [7] restart (write 1, reads 0) | 0x00 |
| 1 | f_ref | reference frequency in MHz | 200 |
| 2 | band | [4:0] band for manual mode; reads the band in use | 16 |
| 3 | icp | [4:0] pump code for manual mode; reads the code in use | 16 |
| 4 | trim | [7:0] a write loads the centring trim in any mode (ALIGN's search overrides it while ALIGN runs); reads the trim in use | 128 |
| 5 | status | [3:0] state, [4] lock, [5] sticky loss of lock (write 1 to clear it and the slip count), [6] reference lost, [7] fail | |
| 6 | cause | [2:0] fail cause, [7:3] slips in INJECT, LOCKED and MANUAL since the last clear, saturating at 31 | 0 |
| 7 | count | last window's count less 1920, saturated to 0-255 (128 at exactly 16 f_ref) | 0 |

| state | code | | cause | code |
|---|---|---|---|---|
| RESET | 0 | | none | 0 |
| BIAS | 1 | | no bias | 1 |
| SEARCH | 2 | | no divider clock | 2 |
| KVCO | 3 | | no band near the target | 3 |
| TRIM | 4 | | Kvco out of the trim's range | 4 |
| TRACK | 5 | | lock time-out | 5 |
| ALIGN | 6 | | alignment out of the trim's reach | 6 |
| INJECT | 7 | | | |
| LOCKED | 8 | | | |
| FAIL | 9 | | | |
| MANUAL | 10 | | | |

## Start-up

After reset the logic waits in RESET with injection and the pump off and the preset at Vmid. The
SoC writes f_ref and then sets control.enable, and the sequencer runs:

1. BIAS waits until the synchronised vbg_ok has read high for 16 cycles. After 65536 cycles without
   it the logic fails with cause 1.
2. SEARCH holds the preset at Vmid and finds the band by a binary search, most significant bit
   first. Each trial counts div/2 over a window of 1024 clk_logic cycles, which reads 2048 when
   f_out is exactly 16 f_ref. A bit is kept while the count is 2048 or less. One more window at the
   next band up decides between the two neighbours, and the band whose count lies nearer 2048 is
   kept. When that count is more than 64 away from 2048 the logic fails with cause 3.
3. KVCO counts at the same band with the preset at Vmid - 0.25 V and at Vmid + 0.25 V. Their
   difference dN is 64 Kvco/f_ref, with Kvco in Hz per volt.
4. TRIM sets the pump code from P = dN x f_ref (f_ref in MHz), so that Icp follows 1/(dN f_ref) and
   the tracking loop's crossover stays near 2 MHz at every reference frequency. The code is the
   number of the thresholds below that exceed P. Outside 5501 to 49728 the logic fails with cause 4.
5. TRACK releases the preset and turns the pump on. Two consecutive windows within one count of
   2048 pass to ALIGN. After 16 windows without that the logic fails with cause 5.
6. ALIGN aligns the divided clock to the injection pulse. Injection stays off and tracking on, and
   the reference delay's trim is found by a successive approximation on the sampler, most
   significant bit first from code 128. Each trial code is held for 128 cycles, so that the
   tracking loop moves the ring to it, and the synchronised early bit is then counted over 64
   cycles. The bit is kept when more than 32 of them read early, because a ring that crosses zero
   before the sampler's clock needs a later reference. The search ends with the ring's crossing on
   the sampler's clock, which the pulse generator times at the injection pulse's centre. A search
   that ends at code 0 or 255 has found no balance within the trim's reach and fails with cause 6.
   The trim's own steps can set the slip flag, so the flag is then cleared and ALIGN waits for 256
   cycles with no slip and vctrl inside its window. A window exit during the search restarts it,
   each slip or window exit restarts the wait, and 16 restarts fail with cause 5.
7. INJECT turns injection on at the trim that ALIGN found and starts the centring integrator. Two consecutive windows within one
   count of 2048, with no slip and vctrl inside its window over both, assert lock (LOCKED).

The trim thresholds, from code 0 upwards, are 38434, 35952, 33771, 31840, 30117, 28572, 27177,
25913, 24458, 22879, 21491, 20262, 19166, 18182, 17295, 16628, 15826, 14804, 13906, 13111, 12402,
11765, 11191, 10614, 9965, 9321, 8756, 8255, 7809, 7408 and 7046. They are the geometric midpoints
of the pump's nominal currents for a crossover of 2 MHz with the filter's nominal 18 kohm, 20 pF and
1 pF (model/loop.py, trim_code).

The times below are from the logic bench's cold start at 200 MHz on the typical corner's
parameter set (loop model, not transistors; `make logic`, 2026-12-23). At 150 MHz every window is a
third longer.

| state | time (us) |
|---|---|
| BIAS | 1.14 |
| SEARCH | 131.06 |
| KVCO | 43.68 |
| TRIM | 0.02 |
| TRACK | 42.40 |
| ALIGN | 35.86 |
| INJECT | 42.40 |
| enable to LOCKED | 296.70 |

## In lock

The centring integrator adds one for each clk_logic cycle in which the synchronised early bit is
high and subtracts one when it is low. After 1024 cycles (4096 reference cycles) it steps the trim
one code up when the sum is positive and one code down when it is negative, within 0-255. A code
more delays the reference at the phase detector by one trim step. control.centring_hold freezes it.

Lock is lost when two consecutive windows are off by more than two counts, when a slip is seen,
when vctrl stays outside its window for four cycles, or when the reference watchdog fires. The
logic then sets the sticky loss-of-lock bit and starts again from SEARCH. In TRACK, ALIGN and INJECT
the same events restart the search without setting the bit.

One calibration does not hold over the whole temperature range. At the typical corner a band
chosen at 27 C for 3.2 GHz no longer reaches 3.2 GHz inside the vctrl window at 125 C, so vctrl
leaves the window, lock is lost and the start-up runs again from SEARCH.

## Special cases

A missing reference stops clk_logic too, so the watchdog runs on div/2. It watches a ref/16 toggle
through a synchroniser, so that each level spans four of its samples, and fires after 16 div/2
cycles without a change. It then forces inj_en and lock low directly at the outputs, without waiting
for clk_logic. When the reference returns the sequencer sees the synchronised flag and starts again
from SEARCH.

Every count window has a handshake with the div/2 domain, and a window that the divided clock does
not acknowledge within 64 cycles of its start or its end fails with cause 2, so a dead ring or
divider never hangs the sequencer.

In FAIL injection and the pump are off, the preset is at Vmid and the divider is held in reset. Any
write to the control register retries from BIAS. A restart (control bit 7) starts again from BIAS
in any state, and clearing enable returns to RESET.

Manual mode (control.manual with enable) drives band, icp, preset, trk_en and inj_en from the
registers. The count windows, slip handling and lock detection keep running, and the centring
integrator acts while inj_en is high.
