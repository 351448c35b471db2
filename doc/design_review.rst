==========================
Albiq design review table
==========================

1. Scope
========

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. Each finding below was shown with a worked failing case. A second reading of the plan
and the specification added the cases S1 to S5, found by calculation with no simulation. Severity is serious where
a binding row or lock itself is lost, and minor otherwise.

2. Findings
===========

The table below lists each finding with its fix and the test or run that covers it. A finding that has no covering
test yet names its row in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The varactors on vctrl give 0.5 to 1.4 pF, most of C2. With the 0.16 pF first planned, the phase margin
       falls to 27 to 52 degrees and a model built on the drawn MIM misses the overshoot.
     - serious
     - C2 is taken as the measured capacitance of the vctrl node with the oscillator running. The filter is R
       9 kOhm, C1 40 pF, Icp 480 uA, with C1/C2 of 28 or more.
     - osc bench (cvctrl_low_pf, cvctrl_mid_pf, cvctrl_high_pf at every corner). The model's use of it and the
       overshoot comparison are not covered yet (pending: ``model``, ``albiq:spec:model_overshoot``).
   * - R2
     - A binary bank search can stop up to 1.26 steps from the target, which puts the lock point at the pump's
       rail, where the current is low and the bandwidth falls under 2.5 MHz.
     - serious
     - After the fourth bit the last count picks the nearer neighbour. search_fail is set beyond 0.6 step, and a
       lock time-out of 4 us tries the other bracketing code once.
     - Not covered yet: the logic is not written (pending: ``logic``, ``albiq:spec:logic_failures``).
   * - R3
     - The XOR and XNOR sensor nulls the mean of the I-to-Q and Ib-to-Qb spacings, so a difference of the I and Q
       high times stays in the trimmed error. 1% of duty difference leaves 1.8 degrees.
     - serious
     - I and Q paths are twins whose high times match within 5 ps, and the trim moves both edges of each
       launching stage from one DAC current.
     - divider bench, row divider_high_time (I high time less Q high time within 5 ps at every corner), with
       trim_rise_ps and trim_fall_ps printed. The quad bench and its planted 20 ps fault are not built yet
       (pending: ``quad``, ``albiq:spec:iq_trimmed``).
   * - R4
     - Two chopped comparator decisions a bit leave up to 0.73 degree of offset, and ripple sampled at a fixed
       phase does not average.
     - serious
     - The whole 5-bit search runs once straight and once chopped, and the trim is set to the mean. The filter has
       two poles, with ripple under 0.05 degree.
     - Not covered yet (pending: ``logic``, ``albiq:spec:iq_trimmed``).
   * - R5
     - Lock from two exact 256-cycle window counts takes 5.12 us, and a synchronised count in lock reads 255 or 257.
     - serious
     - Lock is declared on phase from early and late flip-flops in the PFD block, after 32 clean cycles.
     - pfd bench, rows pfd_late_500ps, pfd_early_500ps and pfd_clean_100ps at every corner. The logic's use of the
       flags is not covered yet (pending: ``albiq:spec:lock_typical_detect``).
   * - R6
     - The start error's tail decays at the filter zero, so a 2 ns wake error takes 1.6 us to settle to 10 ps.
     - serious
     - The ring and the feedback divider are released together on one reference edge, early by their latency.
     - fbdiv bench, row fbdiv_latency (hold, then release on a reference edge: three clock edges to the first
       feedback edge at every corner). The model's relock sweep is not covered yet (pending:
       ``albiq:spec:relock``).
   * - R7
     - Quad runs at the lock run's rate would take about 480 core-minutes.
     - serious
     - The quad bench is clocked from a source, faults aim at short benches, and the budget is about 260
       core-minutes.
     - CPU time of each bench at tt is recorded in the README beside the plan's budget.
   * - R8
     - A code found cold and kept through standby can need 0.68 V of vctrl when woken hot.
     - serious
     - A wake that does not lock in 4 us falls back to a cold start, and the varactor bias centres its C-V curve in
       the pump's range.
     - Not covered yet (pending: ``logic``, ``sweep-temp``).
   * - R9
     - A loop centred on a 3.9 MHz unity gain has a -3 dB bandwidth of 6.5 MHz.
     - minor
     - The rows use the closed-loop -3 dB bandwidth of the jitter transfer, centred at 3.9 MHz.
     - Not covered yet (pending: ``model``).
   * - R10
     - Without byte strobes, a write of 1 to lost_lock also writes read-only bits and was refused.
     - minor
     - Read-only bits ignore writes, and pslverr is kept for unmapped addresses and COUNT.
     - Not covered yet (pending: ``logic``).
   * - R11
     - A beta-multiplier tail current moves -40% to +80% at the crossings, and Kvco follows the swing.
     - minor
     - The tail current is regulated.
     - osc bench, row osc_swing (at least 0.8 V at every corner), with kvco_mhz_per_v printed. The crossing runs
       are not done yet (pending: ``crossings``).
   * - S1
     - The PFD has no reset, so a reference edge while the feedback divider is held leaves up set. A first
       feedback edge 0.4 ns early then reads as 9.6 ns late.
     - serious
     - The PFD has a reset input that holds both state flip-flops clear until half a reference cycle before the
       first aligned edge pair.
     - pfd bench, rows pfd_wake_early_up, pfd_wake_early_dn, pfd_wake_late_up and pfd_wake_late_dn at every
       corner (a 0.4 ns correction of the right sign in the first cycle).
   * - S2
     - vctrl floats on the filter in standby and leaks, so a long standby wakes 1 to 3% off frequency and relocks
       in about 1.8 us.
     - serious
     - Not built yet. The rule for the logic and the model: the lock voltage is kept as a code and driven back
       through the preset switch in standby, and the model's relock starts from the worst remaining voltage error.
     - Not covered yet (pending: ``standby-leakage``).
   * - S3
     - A code searched at one temperature extreme needs 0.58 V of vctrl at the other, beyond the pump's range.
     - serious
     - The varactor's C-V edge is centred by the tank's common mode, and a row takes the code searched at each
       extreme and holds vctrl in the pump's range at the other.
     - drift bench, rows drift_hot and drift_cold at every corner, on the oscillator with an exact frequency
       search. The logic's count-window search with its one-count residue is not covered yet (pending:
       ``temperature-drift``).
   * - S4
     - Logic on 10 ns reference edges cannot release the dividers early by a latency of a few ns, so the first
       feedback edge can be up to 2 ns off and relock exceeds 1.5 us.
     - serious
     - Not built yet. The rule: the release is retimed beside the dividers from refbuf, with ring and divider
       preset states that make the latency one reference period, and the first-edge error is measured at every
       corner and passed to the model.
     - Partly: the fbdiv bench measures the divider's latency. The rest is pending (``release-retiming``).
   * - S5
     - I/Q and duty rows are bound to the extracted divider, but the plan ran them on the schematic, so a 20 ps
       routing difference would pass.
     - serious
     - Not built yet. The rule: the quad bench runs the extracted divq for every I/Q and duty row, at three corners
       and ten mismatch samples, labelled as extracted.
     - Not covered yet (pending: ``layout``, ``albiq:spec:iq_trimmed``).
