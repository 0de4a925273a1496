Design review
=============

The plan went through two reviews before and during the first cut. The first review's items
(DR1-DR14) and the runs that cover them are listed in docs/review.md. The second review worked
five cases through the plan; each that held is kept below with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 28 10 40 22

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - In a good lock the tri-state detector makes up and dn pulses of at least the reset delay
       every cycle, so a slip flag set by "a pulse longer than T_out/4" fires every cycle and
       lock is never held.
     - serious
     - The slip detector times only the interval in which one of up and dn is high alone: up,
       delayed by about 80 ps, clocks a flop that samples "dn still low", and the mirror image.
       The flag is sticky until slip_clr, so the logic at f_ref/4 can't miss it.
     - Rows slip_quiet and slip_caught (pfd bench), lock_slip_quiet (lock bench).
   * - Warming from -40 C to 125 C in lock moves vctrl past the inner window (0.7-1.5 V) when the
       fine range is 7 % over 0.6-1.6 V, so the logic drops lock while the interface runs.
     - serious
     - Open. The inner window must hold half a band step plus the whole temperature and supply
       drift each way; the ring's drift at fixed codes and its fine range set the window. Listed.
     - Pending keys temperature-sweep and drift-model-case.
   * - Centring balances the sampler's zero, not the injection's; a 10 ps offset between them
       gives a spur near -33 dBc, and no bench joins ring, pulse generator and sampler.
     - serious
     - Open. Listed until a bench measures the sampler's switching point against the injection's
       null at every corner and the model carries it.
     - Pending key sampler-null-bench.
   * - Five trim bits at 1.5 ps reach only +-23 ps, while the pulse centre alone moves 26 ps
       between 3.2 and 2.4 GHz and the path mismatch over corners adds about 45 ps.
     - serious
     - The reference delay trim has 7 bits of about 1 ps (monotonic by construction: code k
       switches k equal units). Its reach is +-64 ps at tt and +-47 ps at fast, still short of
       the 71 ps each way that the case needs. An eighth bit is the next step. Listed.
     - Rows trim_step, trim_monotonic, trim_reach_early, trim_reach_late (refdelay bench).
   * - The reference watchdog samples ref/4 exactly twice a div/2 period, so in about half of
       start-ups a rising/falling skew hides every falling toggle and the watchdog clears lock
       with a healthy reference.
     - serious
     - The watchdog will observe a slower toggle (ref/16) through a synchroniser, so each level
       spans four samples. The logic is not built yet.
     - Pending key logic-bench.
